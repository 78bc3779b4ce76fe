import argparse
import sys

from .fourier import fundamental
from .power import dbm_from_peak
from .wrdata import read_wrdata


def run_fundamental(arguments):
    data = read_wrdata(arguments.file)
    scale = next(iter(data))
    if arguments.node not in data:
        raise ValueError(f"{arguments.file}: no vector named {arguments.node}")
    phasor = fundamental(data[scale], data[arguments.node], arguments.frequency,
                         arguments.start, arguments.cycles)
    if arguments.dbm_load is None:
        print(f"{abs(phasor):.6g}")
    else:
        print(f"{dbm_from_peak(abs(phasor), arguments.dbm_load):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m erdrive_measure.cli")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser(
        "fundamental", help="peak amplitude of one vector at one frequency")
    command.add_argument("file", help="wrdata file with wr_singlescale and wr_vecnames")
    command.add_argument("--node", required=True, help="vector name as in the header")
    command.add_argument("--frequency", type=float, required=True, help="Hz")
    command.add_argument("--start", type=float, required=True, help="window start in s")
    command.add_argument("--cycles", type=int, required=True, help="whole periods")
    command.add_argument("--dbm-load", type=float, metavar="OHM",
                         help="print power in dBm into this load instead")
    command.set_defaults(handler=run_fundamental)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
