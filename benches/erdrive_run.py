import functools
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from erdrive_measure import (carrier_window, code_from_levels, dbm_from_peak,  # noqa: E402
                             differential_available_dbm, differential_emf, fundamental,
                             gain_at_output, read_wrdata, rising_crossing, settling_time,
                             window_mean)

LADDER_START = 150e-9
LADDER_STEP = 100e-9
LADDER_WINDOW = 60e-9
# A ladder's small signal repeated after its top drive lasts two steps, because the output
# network rings down from 28 dB above for about 30 ns at 915 MHz and 80 ns at 433 MHz.
REPEAT_STEPS = 2
BIAS_NODES = ["v(xdut.vb1)", "v(xdut.vb2)"]
# 0.1 mV of vb1 is about 0.01 dB of gain
BIAS_TOLERANCE = 0.1e-3
BIAS_STOP = 1.5e-6
BIAS_QUIET = 300e-9
# Largest transient step as a fraction of the carrier period: 40 ps at 915 MHz, 27.3 points a
# period. The bias-only run has no tone and steps 25 times coarser.
STEP_FRACTION = 0.0366
BIAS_STEP_FRACTION = 0.915
# tone source resistance a side; the source-match case of make source-match changes it
SOURCE_OHM = 50.0
# static offset of the driver's ground above the bias DAC's, in V; a record models it
DRIVER_GROUND_OFFSET = 0.0
LOAD_OHM = 50.0
STANDARD_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
LOGIC_IMAGE = ROOT / "build" / "rtl" / "cal_fsm_cosim.vvp"
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


def environment():
    """Corner settings that signoff passes to a command bench."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vpa": float(os.environ["SIGNOFF_VPA"]),
            "root": ROOT,
            "corner": os.environ["SIGNOFF_CORNER"],
        }
    except KeyError as missing:
        raise BenchError(f"signoff variable {missing} is not set") from None


def band_file(header):
    """The band file that the signoff header includes, one and only one."""
    included = re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', header, re.IGNORECASE | re.MULTILINE)
    bands = [Path(path) for path in included if re.fullmatch(r"band_\w+\.spice", Path(path).name)]
    if len(bands) != 1:
        raise BenchError(f"the signoff header includes {len(bands)} band files, not one")
    return bands[0]


def band_carrier(text):
    """Carrier frequency in Hz from the text of a band file."""
    values = re.findall(r"^\s*\.param\b.*?\bcarrier\s*=\s*([0-9.eE+-]+)", text,
                        re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"the band file sets the carrier {len(values)} times, not once")
    carrier = float(values[0])
    if not 1e8 < carrier < 1e10:
        raise BenchError(f"a carrier of {carrier:.6g} Hz is not a carrier of this driver")
    return carrier


@functools.cache
def carrier():
    """Carrier of the band that signoff runs, from the band file in its header."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        return band_carrier(band_file(header).read_text())
    except KeyError:
        raise BenchError("signoff variable SIGNOFF_HEADER is not set") from None
    except OSError as error:
        raise BenchError(f"cannot read the band's carrier: {error}") from None


def standard_cell_include(header):
    """An .include of the kit's standard cells, or nothing where the header already brings them."""
    included = re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', header, re.IGNORECASE | re.MULTILINE)
    if any(Path(path).name == STANDARD_CELLS.name for path in included):
        return ""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    library = Path(kit) / STANDARD_CELLS
    if not library.is_file():
        raise BenchError(f"the kit's standard cells are missing at {library}")
    return f".include {library}\n"


def largest_step(fraction=STEP_FRACTION):
    """Largest transient step, a fixed fraction of the band's carrier period."""
    return fraction / carrier()


def transient(stop, fraction=STEP_FRACTION):
    """Analysis line of a transient to stop, whose print and largest steps are a fixed fraction
    of the carrier period."""
    step = largest_step(fraction)
    return f".tran {step:.6g} {stop:.6g} 0 {step:.6g}\n"


def window(begin, end, events, align="start"):
    """Start, stop and period count of the whole carrier periods that the segment from begin to
    end holds, which must not cross an event of the bench's timeline."""
    try:
        start, cycles = carrier_window(begin, end, carrier(), events, align)
    except ValueError as error:
        raise BenchError(f"measurement window: {error}") from None
    return start, start + cycles / carrier(), cycles


def mean_over(columns, name, span):
    """Mean of a saved vector over a window of whole periods."""
    start, stop, _ = span
    try:
        return window_mean(columns["time"], columns[name], start, stop)
    except (KeyError, ValueError) as error:
        raise BenchError(f"mean of {name}: {error}") from None


class Progress:
    """Progress lines of a long bench, each written out at once with the seconds since it began.

    signoff sends a command bench's output to command.log in the run folder and shows it only
    when the bench ends, so these lines are what a user can follow there while it runs.
    """

    def __init__(self):
        self.began = time.monotonic()

    def __call__(self, message):
        print(f"[{time.monotonic() - self.began:5.0f} s] {message}", flush=True)


progress = Progress()


def set_source_ohm(ohm):
    """Resistance a side of the tone source, for the benches that model a mismatched source."""
    global SOURCE_OHM
    if not (np.isfinite(ohm) and ohm > 0):
        raise BenchError(f"the source resistance must be positive, got {ohm}")
    SOURCE_OHM = float(ohm)


def set_driver_ground_offset(volts):
    """Raise the driver's ground above the bias DAC's by a static offset, for the record that
    shows the calibration absorbing a ground offset or a gradient between replica and driver."""
    global DRIVER_GROUND_OFFSET
    if not (np.isfinite(volts) and abs(volts) < 0.1):
        raise BenchError(f"a driver ground offset of {volts} V is not a small offset")
    DRIVER_GROUND_OFFSET = float(volts)


def top_level(folder):
    """Path of the erdrive top level that a deck includes, with the driver's ground offset
    written into a copy in the run folder when one is set."""
    top = ROOT / "spice" / "erdrive.spice"
    if DRIVER_GROUND_OFFSET == 0.0:
        return top
    lines = top.read_text().splitlines()
    driver = [index for index, line in enumerate(lines) if line.startswith("xdriver ")]
    if len(driver) != 1 or not lines[driver[0]].endswith(" vss driver"):
        raise BenchError("spice/erdrive.spice has no single xdriver line ending in its vss pin")
    lines[driver[0]] = lines[driver[0]][:-len(" vss driver")] + " vss_driver driver"
    lines.insert(driver[0] + 1, f"vdriver_ground vss_driver vss {DRIVER_GROUND_OFFSET:.6g}")
    copy = folder / "erdrive_offset.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def emf_for_dbm(pin_dbm):
    """Peak EMF a side of the differential tone for an available power in dBm."""
    return differential_emf(pin_dbm, SOURCE_OHM)


def tone_lines(steps):
    """B sources for a tone whose EMF steps through (time, emf) pairs with 0.5 ns edges."""
    points = []
    for index, (start, emf) in enumerate(steps):
        if index:
            points.append((start, steps[index - 1][1]))
            points.append((start + 0.5e-9, emf))
        else:
            points.append((0.0, emf))
    # a B-source pwl extrapolates past its last point, so the last level is held to 1 s
    points.append((1.0, steps[-1][1]))
    envelope = ", ".join(f"{t:.6g}, {e:.6g}" for t, e in points)
    return (
        f"btone_p tone_p 0 v = pwl(time, {envelope}) * sin(6.283185307 * {carrier():.6g} * time)\n"
        f"btone_n tone_n 0 v = -pwl(time, {envelope}) * sin(6.283185307 * {carrier():.6g} * time)\n"
    )


def run_ngspice(folder, deck, log, timeout):
    """Run a deck in batch in its folder with the benches' .spiceinit, and return its output."""
    (folder / ".spiceinit").write_text(SPICE_INIT)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    return log.read_text()


def run_deck(env, name, body, analysis, vectors, with_logic):
    """Write one deck around the bench fragments, run ngspice, return its wrdata columns."""
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.data"
    log = folder / f"{name}.log"
    logic = ""
    if with_logic:
        if not LOGIC_IMAGE.exists():
            raise BenchError(f"{LOGIC_IMAGE} is missing: run make rtl")
        # ngspice lowercases the deck, sim_args included, so Icarus gets the image by a
        # lower-case name in the run folder, where ngspice starts.
        shutil.copyfile(LOGIC_IMAGE, folder / LOGIC_IMAGE.name.lower())
        logic = (
            f".model cal_logic d_cosim(simulation=\"ivlng\" sim_args=[\"{LOGIC_IMAGE.name.lower()}\"] delay=10p)\n"
            f".include {ROOT}/benches/erdrive_logic.cir\n")
    try:
        header = Path(env["header"]).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the signoff header {env['header']}: {error}") from None
    text = (
        f"erdrive {name}\n"
        f".include {env['header']}\n"
        f".include {env['netlist']}\n"
        f"{standard_cell_include(header)}"
        f".include {ROOT}/spice/passives.spice\n"
        f".include {top_level(folder)}\n"
        f".param source_ohm={SOURCE_OHM:.6g}\n"
        f".include {ROOT}/benches/erdrive_core.cir\n"
        f"{logic}{body}"
        f"{analysis}"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "run\n"
        f"wrdata {data} {' '.join(vectors)}\n"
        ".endc\n"
        ".end\n")
    deck.write_text(text)
    output = run_ngspice(folder, deck, log, timeout=3000)
    unloaded = [line for line in output.splitlines()
                if "co-simulator" in line or "Unable to open input file" in line]
    if with_logic and unloaded:
        raise BenchError(f"the logic did not load in {log}: {unloaded[0].strip()}")
    # Icarus cannot step back in time, so each rejected analog step at a clock edge
    # is reported as a time reversal of a few ps and the logic keeps its own time.
    failures = [line for line in output.splitlines()
                if "error" in line.lower() and "time reversal" not in line.lower()]
    if failures:
        raise BenchError(f"ngspice reported an error in {log}: {failures[0]}")
    return read_wrdata(data)


def phasor(columns, name, span):
    """Phasor of a saved vector at the carrier over a window of whole periods."""
    start, _, cycles = span
    try:
        return fundamental(columns["time"], columns[name], carrier(), start, cycles)
    except (KeyError, ValueError) as error:
        raise BenchError(f"{name} at the carrier: {error}") from None


def output_dbm(columns, span):
    """Output power at the carrier over a window of whole periods."""
    return dbm_from_peak(abs(phasor(columns, "v(rf_out)", span)), LOAD_OHM)


def input_dbm(columns, span):
    """Available power of the tone over the same window, from the sources' own EMF."""
    return differential_available_dbm(abs(phasor(columns, "v(tone_p)", span)), SOURCE_OHM)


def crossing(columns, name, level, after=0.0):
    """First rising crossing of a saved node through level after a time."""
    try:
        return rising_crossing(columns["time"], columns[name], level, after)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def code_at(columns, moment, vdd, pins=tuple(f"code{bit}" for bit in range(5))):
    """Number read from logic pins at a time, least significant pin first."""
    levels = [float(np.interp(moment, columns["time"], columns[f"v({pin})"])) for pin in pins]
    try:
        return code_from_levels(levels, vdd)
    except ValueError as error:
        raise BenchError(f"{', '.join(pins)} at {moment:.3g} s: {error}") from None


def forced_code_lines(env, code, attenuate_at=1.0):
    """Deck lines that hold the code pins at a code through kit buffers, with the detector idle.

    The input attenuator switches to 6.02 dB at attenuate_at, by default long after any run.
    """
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside 0 to 31")
    lines = "".join(f".param code{bit}_bit={(code >> bit) & 1}\n" for bit in range(5))
    lines += f".param att_in_at={attenuate_at:.6g}\n"
    return lines + f".include {env['root']}/benches/erdrive_forced.cir\n"


def bias_settling(env, code):
    """Time after the supply ramp starts at which vb1 and vb2 have settled at a code, with no tone.

    Without a carrier the run takes steps of most of a period, so it costs a few seconds.
    """
    body = "vtone_p tone_p 0 0\nvtone_n tone_n 0 0\n" + forced_code_lines(env, code)
    columns = run_deck(env, f"bias_{code}", body, transient(BIAS_STOP, BIAS_STEP_FRACTION),
                       BIAS_NODES, with_logic=False)
    try:
        return max(settling_time(columns["time"], columns[node], BIAS_TOLERANCE, BIAS_QUIET)
                   for node in BIAS_NODES)
    except ValueError as error:
        raise BenchError(f"the bias does not settle within {BIAS_STOP * 1e9:.0f} ns: "
                         f"{error}") from None


def ladder_start(settled):
    """Start of a ladder whose first window opens once the bias has settled."""
    return max(LADDER_START, settled - (LADDER_STEP - LADDER_WINDOW))


def ladder_ends(start, lengths):
    """End of each drive point of a ladder whose points last the given numbers of steps."""
    return [start + count * LADDER_STEP for count in np.cumsum(lengths)]


def ladder(env, code, drives_dbm, name, start=LADDER_START, extra_vectors=(), attenuate_at=1.0,
           lengths=None):
    """Input, output, gain and supply power at each drive point of one transient at a forced code.

    The first drive point lasts from the supply ramp to start plus its length, each later one its
    length, one step unless lengths says more, and each is measured over the whole periods of the
    last window of its length.
    """
    lengths = [1] * len(drives_dbm) if lengths is None else list(lengths)
    if len(lengths) != len(drives_dbm) or min(lengths) < 1:
        raise BenchError(f"each of the {len(drives_dbm)} drive points needs a length of one "
                         "step or more")
    ends = ladder_ends(start, lengths)
    steps = [(begin, emf_for_dbm(drive))
             for begin, drive in zip([start] + ends[:-1], drives_dbm)]
    body = (tone_lines([(0.0, steps[0][1])] + steps[1:])
            + forced_code_lines(env, code, attenuate_at))
    stop = ends[-1]
    events = [begin for begin, _ in steps[1:]] + [attenuate_at, stop]
    progress(f"{name}: {len(steps)} drive points at code {code}, "
             f"{stop * 1e9:.0f} ns of transient")
    columns = run_deck(env, name, body, transient(stop),
                       ["v(rf_out)", "v(tone_p)", "i(vvdd)", "i(vvpa)", *extra_vectors],
                       with_logic=False)
    pin, pout, power, windows = [], [], [], []
    for end in ends:
        span = window(end - LADDER_WINDOW, end, events)
        windows.append(span)
        pin.append(input_dbm(columns, span))
        pout.append(output_dbm(columns, span))
        supply = (env["vdd"] * -mean_over(columns, "i(vvdd)", span)
                  + env["vpa"] * -mean_over(columns, "i(vvpa)", span))
        power.append(supply * 1e3)
    pin, pout = np.array(pin), np.array(pout)
    return {"pin": pin, "pout": pout, "gain": pout - pin, "power": np.array(power),
            "columns": columns, "windows": windows}
