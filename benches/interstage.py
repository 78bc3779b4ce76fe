import math
import re
import sys
from pathlib import Path

from erdrive_run import (ROOT, BenchError, band_file, environment, run_ngspice,
                         standard_cell_include)

# the specification's band, against which every other band's interstage is held
REFERENCE_BAND = "915"
INCLUDE = re.compile(r'^(\s*\.include\s+)"?([^"\s]+)"?(.*)$', re.IGNORECASE)
FIGURE = re.compile(r"^\s*transimpedance_ohm\s*=\s*(\S+)\s*$", re.MULTILINE)

# The blocks of erdrive at code 16 with the controls where the logic leaves them after done, a
# unit differential current sunk at the driver's drains and no tone, so the stack's gate voltage
# is the interstage's transimpedance. The gate is read after the stack's own gate resistor, where
# the die's share of the interstage loss lies.
CIRCUIT = """
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvss vss 0 0
iiref vdd iref 10u
vcarrier carrier_value 0 {carrier}

rsource_p rf_inp 0 50
rsource_n rf_inn 0 50
xatt rf_inp rf_inn ap an att_in vdd vss input_atten
xdriver ap an gp gn dp dn vb1 vcas vss driver
xgate_coil_p gp vb1 coil l={gate_coil}
xgate_coil_n gn vb1 coil l={gate_coil}
isink_p dp 0 dc 0 ac 0.5
isink_n dn 0 dc 0 ac -0.5
xinterstage dp vdd dn sec vb2 transformer lp={interstage_primary} ls={interstage_secondary}
+ k={interstage_coupling} cp={interstage_primary_cap} cs={interstage_secondary_cap}
xstack sec drain vb2 ib_stack vpa vss output_stack
xmatch drain rf_out vpa output_match
rload rf_out 0 50

xdac iref code4 code3 code2 code1 code0 vb1 vb1 vcas ib_stack ib_det vdd vpa vss bias_dac
xtap rf_out det_in att_tap vdd vss tap_atten
xdetector det_in v_det ib_det det_en band vdd vss envelope_det
xhold v_det hold_a hold_b sample_a sample_b vdd vss sample_hold
xcompare hold_a hold_b latch cmp vdd vss comparator

xbuffer_code4 vdd vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer_code3 vss vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer_code2 vss vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer_code1 vss vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer_code0 vss vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuffer_att_in vss vss vss vdd vdd att_in sky130_fd_sc_hd__buf_2
xbuffer_att_tap vss vss vss vdd vdd att_tap sky130_fd_sc_hd__buf_2
xbuffer_sample_a vss vss vss vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuffer_sample_b vss vss vss vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuffer_latch vss vss vss vdd vdd latch sky130_fd_sc_hd__buf_2
xbuffer_det_en vss vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
vband band_source 0 {vdd*band_select}
xbuffer_band band_source vss vss vdd vdd band sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let f0 = @vcarrier[dc]
ac lin 1 $&f0 $&f0
let transimpedance = abs(v(xstack.g1))
echo "transimpedance_ohm = $&transimpedance"
.endc
.end
"""


def band_files(current):
    """Every band file beside the one in use, by band name."""
    bands = {path.stem.removeprefix("band_"): path
             for path in sorted(Path(current).parent.glob("band_*.spice"))}
    if REFERENCE_BAND not in bands or len(bands) < 2:
        raise BenchError(f"{Path(current).parent} holds the bands {sorted(bands)}, "
                         f"not band {REFERENCE_BAND} and another")
    return bands


def header_for_band(header, path):
    """The signoff header with its one band file include naming another band file."""
    lines = header.splitlines()
    found = []
    for index, line in enumerate(lines):
        match = INCLUDE.match(line)
        if match and re.fullmatch(r"band_\w+\.spice", Path(match.group(2)).name):
            found.append(index)
            lines[index] = f'{match.group(1)}"{path}"{match.group(3)}'
    if len(found) != 1:
        raise BenchError(f"the signoff header includes {len(found)} band files, not one")
    return "\n".join(lines) + "\n"


def read_transimpedance(output):
    """Transimpedance in ohm from the log of one run."""
    values = FIGURE.findall(output)
    if len(values) != 1:
        raise BenchError(f"the run printed {len(values)} transimpedances, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"the run printed a transimpedance of {values[0]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"the run printed a transimpedance of {value}")
    return value


def difference_db(reference, other):
    """Level of one transimpedance above another, in dB."""
    if not (reference > 0 and other > 0):
        raise BenchError(f"transimpedances of {reference} and {other} ohm cannot be compared")
    return 20 * math.log10(other / reference)


def run_band(env, header, band, path):
    """The AC deck with one band's passives, its transimpedance in ohm."""
    folder = env["folder"]
    band_header = folder / f"header_{band}.spice"
    band_header.write_text(header_for_band(header, path))
    deck = folder / f"interstage_{band}.sp"
    log = folder / f"interstage_{band}.log"
    deck.write_text(
        f"erdrive interstage with the {band} MHz passives\n"
        f".include {band_header}\n"
        f".include {env['netlist']}\n"
        f"{standard_cell_include(header)}"
        f".include {ROOT}/spice/passives.spice\n"
        f"{CIRCUIT}")
    output = run_ngspice(folder, deck, log, timeout=600)
    failures = [line for line in output.splitlines() if "error" in line.lower()]
    if failures:
        raise BenchError(f"ngspice reported an error in {log}: {failures[0]}")
    return read_transimpedance(output)


def main():
    env = environment()
    try:
        header = Path(env["header"]).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the signoff header {env['header']}: {error}") from None
    bands = band_files(band_file(header))
    transimpedance = {band: run_band(env, header, band, path) for band, path in bands.items()}
    for band, value in transimpedance.items():
        print(f"transimpedance_{band}_ohm = {value:.6g}")
    for band, value in transimpedance.items():
        if band != REFERENCE_BAND:
            change = difference_db(transimpedance[REFERENCE_BAND], value)
            print(f"transimpedance_{band}_difference_db = {change:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"interstage: {error}", file=sys.stderr)
        sys.exit(1)
