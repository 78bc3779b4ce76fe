import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from erdrive_run import (REPEAT_STEPS, ROOT, SPICE_INIT, STEP_FRACTION, BenchError,
                         bias_settling, carrier, environment, ladder, ladder_start, largest_step,
                         mean_over, phasor, progress, standard_cell_include, window)
from erdrive_measure import differential_emf, read_wrdata
from erdrive_measure.model_fit import (dac_weights, equivalent_time_constant, read_parameters,
                                       write_parameters)

MODEL_SOURCES = [ROOT / "model" / "erdrive_model.sv", ROOT / "rtl" / "cal_fsm.sv",
                 ROOT / "model" / "calibration_harness.sv", ROOT / "benches" / "model_tb.sv"]
CODES = range(32)
BACK_CODE = 16

# driver transfer
TRANSFER_START = 0.0
TRANSFER_STOP = 1.5
TRANSFER_STEP = 0.005

# ladder of the current through the primary from dp to dn, peak, in A
# (+8 dBm out takes about 1.3 mA at typical, and the output comes within 0.2 dB of its
# saturation at about 10 mA)
BACK_DRIVES = [0.1e-3, 0.5e-3, 0.8e-3, 1.0e-3, 1.2e-3, 1.4e-3, 1.7e-3, 2.0e-3, 2.5e-3, 3.2e-3,
               4.5e-3, 7e-3, 10e-3, 14e-3]
BACK_START = 60e-9
BACK_STEP = 70e-9
BACK_WINDOW = 35e-9

# tone ladder of the driver with its drains held at vdd, available power in dBm, for the
# driver's own phase against drive
DRIVER_DRIVES = [-36.0, -16.0, -12.0, -9.5, -7.5, -5.5, -3.5, -2.0]
DRIVER_STEP = 70e-9
DRIVER_WINDOW = 35e-9

# Detector path steps: name, duration, rf_out peak amplitude, tap state, and which of sample_a,
# sample_b and latch is high. The law is read at the end of each law step through the direct
# tap, the tap's two gains at 0.3 V, and then one trial is taken as the logic takes it, with a
# second reading b on the other side of a so that cmp changes once. The detector settles at
# reading a's level before hold_a tracks, so hold_a's acquisition is the hold's own, and both
# holds are read once more before the first decision, whose kickback would move them.
DETECTOR_STEPS = [
    ("rest", 60e-9, 0.0, 0, ""),
    ("law", 30e-9, 0.15, 0, ""),
    ("law", 30e-9, 0.25, 0, ""),
    ("law_settling", 40e-9, 0.3, 0, ""),
    ("tap", 30e-9, 0.3, 1, ""),
    ("law", 30e-9, 0.35, 0, ""),
    ("law", 30e-9, 0.45, 0, ""),
    ("law", 30e-9, 0.6, 0, ""),
    ("before_a", 30e-9, 0.3, 0, ""),
    ("reading_a", 40e-9, 0.3, 0, "sample_a"),
    ("reading_b", 40e-9, 0.62, 1, "sample_b"),
    ("held", 20e-9, 0.62, 1, ""),
    ("decision", 20e-9, 0.62, 1, "latch"),
    ("reading_b", 40e-9, 0.58, 1, "sample_b"),
    ("decision", 20e-9, 0.58, 1, "latch"),
]

# The detector path takes half the step of the other transients and prints twice a step. The
# code step of vb1 has no tone and takes 0.1 ns at 915 MHz, as vb1_settling does.
DETECTOR_STEP_FRACTION = STEP_FRACTION / 2
BIAS_STEP_FRACTION = 0.0915
# means of the holds in the detector path: each window the whole periods of a segment this long
HOLD_SEGMENT = 3e-9
# a hold's switch opens this long after its control steps, through the kit buffer
HOLD_OPENS = 0.6e-9


def period():
    return 1.0 / carrier()


def tran(stop, fraction=STEP_FRACTION, printed=None):
    """A transient to stop in a deck's control, its largest step a fixed fraction of the period."""
    step = largest_step(fraction)
    return f"tran {largest_step(printed or fraction):.6g} {stop:.6g} 0 {step:.6g}\n"


# transistor drives against the model: small signal, then the drives for +6 and +8 dBm out
SMALL_SIGNAL_BELOW_TONE_DB = 24.0


def erdrive_instances():
    """Instance lines of the erdrive top level, keyed by instance name, in file order."""
    text = (ROOT / "spice" / "erdrive.spice").read_text()
    # continuation lines join the line above
    lines = re.sub(r"\n\s*\+", " ", text).splitlines()
    instances, inside = {}, False
    for line in lines:
        stripped = line.strip()
        if stripped.lower().startswith(".subckt erdrive"):
            inside = True
            continue
        if not inside:
            continue
        if stripped.lower().startswith(".ends"):
            return instances
        if stripped and not stripped.startswith("*"):
            instances[stripped.split()[0].lower()] = stripped
    raise BenchError("spice/erdrive.spice has no complete erdrive subcircuit")


def rewire(line, old, new):
    """An instance line with one node renamed."""
    fields = line.split()
    if fields.count(old) != 1:
        raise BenchError(f"node {old} is not on {fields[0]} exactly once")
    fields[fields.index(old)] = new
    return " ".join(fields)


SUPPLIES = """vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvss vss 0 0
iiref vdd iref 10u
"""


def code_sources(code):
    return "".join(f"vcode{bit} code{bit} 0 {{vdd*{(code >> bit) & 1}}}\n" for bit in range(5))


# the static band pin, from the band file through a kit buffer
BAND_PIN = ("vband band_source 0 {vdd*band_select}\n"
            "xbuffer_band band_source vss vss vdd vdd band sky130_fd_sc_hd__buf_2\n")


def pin_sources(**levels):
    pins = ["att_in", "att_tap", "sample_a", "sample_b", "latch", "det_en"]
    return "".join(f"v{pin} {pin} 0 {{vdd*{levels.get(pin, 0)}}}\n" for pin in pins) + BAND_PIN


def run_block_deck(env, name, body, control):
    """Run one deck of blocks with the corner's header and netlist, return its log text."""
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    header = Path(env["header"]).read_text()
    deck.write_text(
        f"erdrive model {name}\n"
        f".include {env['header']}\n"
        f".include {env['netlist']}\n"
        f"{standard_cell_include(header)}"
        f".include {ROOT}/spice/passives.spice\n"
        f"{body}"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"{control}"
        ".endc\n"
        ".end\n")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    failures = [line for line in text.splitlines() if "error" in line.lower()]
    if failures:
        raise BenchError(f"ngspice reported an error in {log}: {failures[0]}")
    return text


def echoed(text, tag, count):
    """Rows of numbers that a deck echoed after a tag, exactly count of them."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                rows.append([float(value) for value in fields[1:]])
            except ValueError:
                raise BenchError(f"unreadable {tag} line: {line}") from None
    if len(rows) != count:
        raise BenchError(f"{count} {tag} lines expected, {len(rows)} found")
    return np.array(rows)


def folder_file(env, name):
    return env["folder"] / name


def read_columns(path):
    try:
        return read_wrdata(path)
    except ValueError as error:
        raise BenchError(str(error)) from None


def front(env, instances):
    """Driver transfer, code law and input network, with one driver half's drain on a meter."""
    circuit = list(instances.values())
    circuit[list(instances).index("xdriver")] = rewire(instances["xdriver"], "dp", "dp_meter")
    common = ("\n".join(circuit) + "\nvmeter_p dp dp_meter 0\n" + SUPPLIES
              + "rsource_p tone_p rf_inp 50\nrsource_n tone_n rf_inn 50\n"
              + "vtone_p tone_p 0 dc 0 ac 1\nvtone_n tone_n 0 dc 0 ac 1 180\nrload rf_out 0 50\n")

    # transfer: vb1 forced, the DAC's current taken by the source
    transfer = folder_file(env, "transfer.data")
    run_block_deck(
        env, "transfer",
        common + code_sources(BACK_CODE) + pin_sources() + "vforce vb1 0 0.5\n",
        f"dc vforce {TRANSFER_START} {TRANSFER_STOP} {TRANSFER_STEP}\n"
        f"wrdata {transfer} i(vmeter_p)\n")
    columns = read_columns(transfer)
    if "v-sweep" not in columns or "i(vmeter_p)" not in columns:
        raise BenchError(f"{transfer} lacks the sweep or the drain current")
    sweep = np.asarray(columns["v-sweep"], dtype=float)
    drain = np.asarray(columns["i(vmeter_p)"], dtype=float)
    grid = TRANSFER_START + TRANSFER_STEP * np.arange(drain.size)
    if (drain.size != round((TRANSFER_STOP - TRANSFER_START) / TRANSFER_STEP) + 1
            or np.max(np.abs(sweep - grid)) > 1e-6):
        raise BenchError(f"the transfer sweep gave {drain.size} points off the model's grid")
    if np.any(np.diff(drain) < -1e-9):
        raise BenchError("the driver's drain current falls as its gate rises")

    # code law and input network at every code, both input attenuator states
    control = []
    for code in CODES:
        control += [f"alter @vcode{bit}[dc] = {env['vdd'] * ((code >> bit) & 1):.6g}"
                    for bit in range(5)]
        control += ["alter @vatt_in[dc] = 0", "op",
                    "let idle = i(vmeter_p)", "let supply = -i(vvdd)", "let stack = -i(vvpa)",
                    "let bias = v(vb1)",
                    f"echo code {code} $&idle $&supply $&stack $&bias"]
        for state in (0, 1):
            control += [f"alter @vatt_in[dc] = {env['vdd'] * state:.6g}",
                        f"ac lin 1 {carrier():.6g} {carrier():.6g}",
                        "let gate = (v(xdriver.gate_p) - v(xdriver.gate_n)) / 2",
                        "let gate_re = real(gate)", "let gate_im = imag(gate)",
                        f"echo input {code} {state} $&gate_re $&gate_im"]
    text = run_block_deck(env, "codes", common + code_sources(BACK_CODE) + pin_sources(),
                          "\n".join(control) + "\n")
    operating = echoed(text, "code", 32)
    network = echoed(text, "input", 64)
    return {"drain": drain, "operating": operating, "network": network}


def driver_phase(env, instances, network):
    """Phase of the driver's differential drain current against the tone, and its amplitude,
    over a tone ladder at code 16 with both drains held at vdd through meters.

    The quasi-static transfer carries no phase, so this table gives the driver's share of the
    AM-PM: its input capacitance and cascode pole move with drive.
    """
    circuit = list(instances.values())
    line = rewire(rewire(instances["xdriver"], "dp", "dp_meter"), "dn", "dn_meter")
    circuit[list(instances).index("xdriver")] = line
    envelope = [(0.0, differential_emf(DRIVER_DRIVES[0], 50.0))]
    for index, drive in enumerate(DRIVER_DRIVES[1:], 1):
        start = BACK_START + index * DRIVER_STEP
        envelope += [(start, differential_emf(DRIVER_DRIVES[index - 1], 50.0)),
                     (start + 0.5e-9, differential_emf(drive, 50.0))]
    envelope.append((1.0, differential_emf(DRIVER_DRIVES[-1], 50.0)))
    points = ", ".join(f"{t:.6g}, {e:.6g}" for t, e in envelope)
    stop = BACK_START + len(DRIVER_DRIVES) * DRIVER_STEP
    data = folder_file(env, "driver_phase.data")
    run_block_deck(
        env, "driver_phase",
        "\n".join(circuit) + "\n" + SUPPLIES + code_sources(BACK_CODE) + pin_sources()
        + "vmeter_p vdd dp_meter 0\nvmeter_n vdd dn_meter 0\nrload rf_out 0 50\n"
        + "rsource_p tone_p rf_inp 50\nrsource_n tone_n rf_inn 50\n"
        + f"btone_p tone_p 0 v = pwl(time, {points}) * sin(6.283185307 * {carrier():.6g} * time)\n"
        + f"btone_n tone_n 0 v = -pwl(time, {points}) * sin(6.283185307 * {carrier():.6g} * time)\n",
        tran(stop) + f"wrdata {data} v(tone_p) i(vmeter_p) i(vmeter_n)\n")
    columns = read_columns(data)
    gain = network[(network[:, 0] == BACK_CODE) & (network[:, 1] == 0)][0]
    magnitude = abs(complex(gain[2], gain[3]))
    events = [BACK_START + index * DRIVER_STEP for index in range(1, len(DRIVER_DRIVES))] + [stop]
    rows = []
    for index, drive in enumerate(DRIVER_DRIVES):
        end = BACK_START + (index + 1) * DRIVER_STEP
        span = window(end - DRIVER_WINDOW, end, events)
        tone = phasor(columns, "v(tone_p)", span)
        # a meter's current flows into the drain, so half their difference is the primary's
        current = (phasor(columns, "i(vmeter_p)", span) - phasor(columns, "i(vmeter_n)", span)) / 2
        rows.append((magnitude * 2 * abs(tone), abs(current),
                     float(np.degrees(np.angle(current / tone)))))
    phases = np.unwrap(np.radians([row[2] for row in rows]))
    small = phases[0]
    return [(amplitude, current, float(np.degrees(phase - small)))
            for (amplitude, current, _), phase in zip(rows, phases)]


def bias_time_constant(env, instances):
    """Equivalent time constant of vb1 after the code step from 8 to 4, with no tone."""
    circuit = "\n".join(instances.values()) + "\n"
    steps = (
        "vcode4 code4 0 0\nvcode1 code1 0 0\nvcode0 code0 0 0\n"
        "vcode3 code3 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)\n"
        "vcode2 code2 0 pwl(0 0 40n 0 40.1n {vdd})\n")
    data = folder_file(env, "bias_step.data")
    run_block_deck(
        env, "bias_step",
        circuit + SUPPLIES + steps + pin_sources()
        + "rsource_p rf_inp 0 50\nrsource_n rf_inn 0 50\nrload rf_out 0 50\n",
        tran(200e-9, BIAS_STEP_FRACTION) + f"wrdata {data} v(vb1)\n")
    columns = read_columns(data)
    try:
        return equivalent_time_constant(columns["time"], columns["v(vb1)"], 40.1e-9, 1e-3, 20e-9)
    except ValueError as error:
        raise BenchError(f"vb1 after the code step: {error}") from None


def back(env, instances):
    """Output power, phase and vpa current against a current through the primary from dp to dn.

    The driver stays in place, biased at code 16 with its input at rest, so the primary sees
    its output capacitance, and the detector path is off as after calibration.
    """
    circuit = "\n".join(instances.values()) + "\n"
    envelope = [(0.0, BACK_DRIVES[0])]
    for index, drive in enumerate(BACK_DRIVES[1:], 1):
        start = BACK_START + index * BACK_STEP
        envelope += [(start, BACK_DRIVES[index - 1]), (start + 0.5e-9, drive)]
    envelope.append((1.0, BACK_DRIVES[-1]))
    points = ", ".join(f"{t:.6g}, {i:.6g}" for t, i in envelope)
    stop = BACK_START + len(BACK_DRIVES) * BACK_STEP
    data = folder_file(env, "back.data")
    run_block_deck(
        env, "back",
        circuit + SUPPLIES + code_sources(BACK_CODE) + pin_sources()
        + "rsource_p rf_inp 0 50\nrsource_n rf_inn 0 50\nrload rf_out 0 50\n"
        + f"bdrive dp dn i = pwl(time, {points}) * sin(6.283185307 * {carrier():.6g} * time)\n"
        + f"bprobe probe 0 v = pwl(time, {points}) * sin(6.283185307 * {carrier():.6g} * time)\n",
        tran(stop) + f"wrdata {data} v(rf_out) v(probe) i(vvpa)\n")
    columns = read_columns(data)
    events = [BACK_START + index * BACK_STEP for index in range(1, len(BACK_DRIVES))] + [stop]
    rows = []
    for index, drive in enumerate(BACK_DRIVES):
        end = BACK_START + (index + 1) * BACK_STEP
        span = window(end - BACK_WINDOW, end, events)
        output = phasor(columns, "v(rf_out)", span)
        reference = phasor(columns, "v(probe)", span)
        supply = -mean_over(columns, "i(vvpa)", span)
        rows.append((drive, abs(output), np.degrees(np.angle(output / reference)), supply))
    phases = np.unwrap(np.radians([row[2] for row in rows]))
    return [(d, v, float(np.degrees(p)), s) for (d, v, _, s), p in zip(rows, phases)]


def moving_period_mean(time, value):
    """Mean over one carrier period ending at each point of a uniform grid."""
    grid = np.arange(time[0], time[-1], period() / 64)
    samples = np.interp(grid, time, value)
    kernel = np.ones(64) / 64
    return grid[63:], np.convolve(samples, kernel, mode="valid")


def detector_path(env, instances):
    """Detector law, tap gains, detector and hold time constants, pedestals, droop and the
    comparator's delay and sense, from the bias DAC, tap, detector, holds and comparator."""
    circuit = "\n".join(instances[name] for name in
                        ["xdac", "xtap", "xdetector", "xhold", "xcompare"]) + "\n"
    starts = np.cumsum([0.0] + [step[1] for step in DETECTOR_STEPS])
    stop = starts[-1]

    def waveform(value, edge):
        points = [(0.0, value(DETECTOR_STEPS[0]))]
        for index, step in enumerate(DETECTOR_STEPS[1:], 1):
            points += [(starts[index], value(DETECTOR_STEPS[index - 1])),
                       (starts[index] + edge, value(step))]
        points.append((1.0, value(DETECTOR_STEPS[-1])))
        return points

    envelope = ", ".join(f"{t:.6g}, {v:.6g}" for t, v in waveform(lambda step: step[2], 0.5e-9))
    sources = []
    for pin, value in (("tap", lambda step: step[3]),
                       ("sa", lambda step: step[4] == "sample_a"),
                       ("sb", lambda step: step[4] == "sample_b"),
                       ("latch", lambda step: step[4] == "latch")):
        points = " ".join(f"{t:.6g} {{vdd*{int(v)}}}" for t, v in waveform(value, 0.1e-9))
        sources.append(f"v{pin}_src {pin}_src 0 pwl({points})")
    controls = "\n".join(sources) + "\n" + (
        "ven_src en_src 0 {vdd}\n"
        "xbuffer_tap tap_src vss vss vdd vdd att_tap sky130_fd_sc_hd__buf_2\n"
        "xbuffer_sa sa_src vss vss vdd vdd sample_a sky130_fd_sc_hd__buf_2\n"
        "xbuffer_sb sb_src vss vss vdd vdd sample_b sky130_fd_sc_hd__buf_2\n"
        "xbuffer_latch latch_src vss vss vdd vdd latch sky130_fd_sc_hd__buf_2\n"
        "xbuffer_en en_src vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2\n") + BAND_PIN
    # the match's 50 ohm output drives the tap
    source = (f"bemf emf 0 v = 2 * pwl(time, {envelope}) * sin(6.283185307 * {carrier():.6g} * time)\n"
              "rsource emf rf_out 50\nrload rf_out 0 50\n")
    data = folder_file(env, "detector.data")
    run_block_deck(
        env, "detector",
        circuit + SUPPLIES + code_sources(BACK_CODE) + "vatt_in att_in 0 0\n" + controls + source,
        tran(stop, DETECTOR_STEP_FRACTION, DETECTOR_STEP_FRACTION / 2)
        + f"wrdata {data} v(rf_out) v(det_in) v(v_det) v(hold_a) v(hold_b) v(latch) v(cmp)\n")
    columns = read_columns(data)
    time = columns["time"]
    events = list(starts[1:])

    def amplitude(name, end):
        return abs(phasor(columns, name, window(end - 10e-9, end, events, "end")))

    grid, det_mean = moving_period_mean(time, columns["v(v_det)"])

    def one_period_mean(end):
        window(end - period(), end, events, "end")
        return float(np.interp(end, grid, det_mean))

    def held_mean(name, begin, end, align):
        return mean_over(columns, name, window(begin, end, events, align))

    def logic_level(name, begin, end):
        inside = (time >= begin) & (time <= end)
        return float(np.mean(columns[name][inside]))

    law, ends = [], {}
    for index, (kind, _, level, _, _) in enumerate(DETECTOR_STEPS):
        end = starts[index + 1]
        ends.setdefault(kind, []).append((starts[index], end))
        if kind in ("rest", "law", "law_settling"):
            law.append((amplitude("v(det_in)", end) if level > 0 else 0.0, one_period_mean(end)))
    law.sort()
    (_, direct_end), = ends["law_settling"]
    (_, switched_end), = ends["tap"]
    tap_direct = amplitude("v(det_in)", direct_end) / amplitude("v(rf_out)", direct_end)
    tap_attenuated = amplitude("v(det_in)", switched_end) / amplitude("v(rf_out)", switched_end)

    (settling_start, settling_end), = ends["law_settling"]
    (a_start, a_end), = ends["reading_a"]
    try:
        step = (grid > settling_start - 20e-9) & (grid <= settling_end)
        detector_tau = equivalent_time_constant(grid[step], det_mean[step],
                                                settling_start + 0.5e-9, 1e-2, 3 * period())
        hold_grid, hold_a_mean = moving_period_mean(time, columns["v(hold_a)"])
        step = (hold_grid > a_start - 5e-9) & (hold_grid <= a_end - 0.2e-9)
        hold_tau = equivalent_time_constant(hold_grid[step], hold_a_mean[step],
                                            a_start + 0.5e-9, 1e-2, 3 * period())
    except ValueError as error:
        raise BenchError(f"detector path settling: {error}") from None

    # pedestal: a hold's level a few ns after it opens less its level until its control steps;
    # droop: each hold's slope from then until the first decision
    (b_start, b_end), _ = ends["reading_b"]
    (_, held_end), = ends["held"]
    pedestals, droops = [], []
    for name, closing in (("v(hold_a)", a_end), ("v(hold_b)", b_end)):
        opened = closing + HOLD_OPENS
        tracking = held_mean(name, closing - HOLD_SEGMENT, closing, "end")
        early = window(opened + 2e-9, opened + 2e-9 + HOLD_SEGMENT, events, "start")
        late = window(held_end - HOLD_SEGMENT, held_end, events, "end")
        level = mean_over(columns, name, early)
        pedestals.append(level - tracking)
        droops.append((mean_over(columns, name, late) - level)
                      / ((late[0] + late[1]) / 2 - (early[0] + early[1]) / 2))
    pedestal_a, pedestal_b = pedestals
    droop_a, droop_b = droops

    # the two decisions: cmp must take opposite levels, and the one that moves it gives the delay
    vdd = env["vdd"]
    decisions = []
    for begin, end in ends["decision"]:
        difference = (held_mean("v(hold_a)", begin - HOLD_SEGMENT, begin, "end")
                      - held_mean("v(hold_b)", begin - HOLD_SEGMENT, begin, "end"))
        before = logic_level("v(cmp)", begin - 3e-9, begin) > vdd / 2
        after = logic_level("v(cmp)", end - 2e-9, end) > vdd / 2
        rose = np.nonzero((time > begin) & (columns["v(latch)"] > vdd / 2))[0]
        if rose.size == 0:
            raise BenchError("the latch pin never rose in the detector deck")
        moved = np.nonzero((time > time[rose[0]])
                           & ((columns["v(cmp)"] > vdd / 2) == after))[0]
        delay = time[moved[0]] - time[rose[0]] if before != after and moved.size else None
        decisions.append((difference, after, delay))
    (first_difference, first_level, first_delay), (second_difference, second_level,
                                                   second_delay) = decisions
    if first_level == second_level or first_difference * second_difference >= 0:
        raise BenchError("the two trial decisions do not differ: hold differences "
                         f"{first_difference * 1e3:.2f} and {second_difference * 1e3:.2f} mV, "
                         f"cmp {int(first_level)} and {int(second_level)}")
    delay = first_delay if first_delay is not None else second_delay
    if delay is None:
        raise BenchError("cmp did not move at either decision")
    sense = 1.0 if first_level == (first_difference > 0) else -1.0
    return {
        "law": law, "tap": (tap_direct, tap_attenuated), "detector_tau": detector_tau,
        "hold_tau": hold_tau, "pedestal": (pedestal_a, pedestal_b),
        "droop": (droop_a, droop_b), "rest": law[0][1],
        "comparator_delay": delay, "comparator_sense": sense,
        "difference": first_difference,
    }


def fit(env):
    """Block simulations at the corner, and the model's parameters drawn from them."""
    instances = erdrive_instances()
    progress(f"block simulations at {carrier() / 1e6:.6g} MHz: driver transfer, code law and "
             "input network")
    measured = front(env, instances)
    progress("block simulations: vb1 after a code step")
    tau_bias = bias_time_constant(env, instances)
    progress(f"block simulations: driver phase ladder, {len(DRIVER_DRIVES)} drive points")
    driver_side = driver_phase(env, instances, measured["network"])
    progress(f"block simulations: output side ladder, {len(BACK_DRIVES)} drive points")
    output_side = back(env, instances)
    progress(f"block simulations: detector path, {len(DETECTOR_STEPS)} steps")
    path = detector_path(env, instances)

    operating = measured["operating"]
    codes, idle = operating[:, 0].astype(int), operating[:, 1]
    offset, weights = dac_weights(codes, idle)
    residual = idle - (offset + ((codes[:, None] >> np.arange(5)) & 1) @ np.array(weights))
    print(f"fit: code law offset {offset * 1e3:.4f} mA, weights "
          + ", ".join(f"{w * 1e6:.2f}" for w in weights)
          + f" uA, worst residual {np.max(np.abs(residual)) * 1e6:.3f} uA")

    entries = [("vdd", 0, env["vdd"]), ("vpa", 0, env["vpa"]), ("source_ohm", 0, 50.0),
               ("load_ohm", 0, 50.0), ("comparator_offset", 0, 0.0),
               ("comparator_sense", 0, path["comparator_sense"]),
               ("comparator_delay_ns", 0, path["comparator_delay"] * 1e9),
               ("idle_offset", 0, offset)]
    entries += [("idle_weight", bit, weight) for bit, weight in enumerate(weights)]
    entries.append(("bias_time_constant_ns", 0, tau_bias * 1e9))
    for code, state, real, imaginary in measured["network"]:
        gain = complex(real, imaginary)
        entries.append((f"input_gain_magnitude_{int(state)}", int(code), abs(gain)))
        entries.append((f"input_gain_phase_deg_{int(state)}", int(code),
                        float(np.degrees(np.angle(gain)))))
    entries += [("transfer_start", 0, TRANSFER_START), ("transfer_step", 0, TRANSFER_STEP)]
    table = [(0.0, 0.0, 0.0)] + driver_side
    for k, (amplitude, current, phase) in enumerate(table):
        entries += [("driver_amplitude", k, amplitude), ("driver_phase_deg", k, phase)]
    for amplitude, current, phase in driver_side:
        print(f"fit: driver at {amplitude * 1e3:.2f} mV of gate swing gives {current * 1e3:.4f} mA "
              f"at {phase:+.2f} degrees")
    entries += [("drain_current", k, float(i)) for k, i in enumerate(measured["drain"])]
    # the output side starts from no drive, where its output is zero
    first = output_side[0]
    table = [(0.0, 0.0, first[2], first[3])] + output_side
    for k, (drive, peak, phase, supply) in enumerate(table):
        entries += [("stack_drive", k, drive), ("stack_output", k, peak),
                    ("stack_phase_deg", k, phase), ("stack_supply", k, supply)]
    for code, _, supply, _, _ in operating:
        entries.append(("bias_supply", int(code), supply - 2 * idle[int(code)]))
    entries += [("tap_gain", 0, path["tap"][0]), ("tap_gain", 1, path["tap"][1])]
    for k, (amplitude, level) in enumerate(path["law"]):
        entries += [("detector_amplitude", k, amplitude), ("detector_output", k, level)]
    entries += [("detector_rest", 0, path["rest"]),
                ("detector_time_constant_ns", 0, path["detector_tau"] * 1e9),
                ("hold_time_constant_ns", 0, path["hold_tau"] * 1e9),
                ("pedestal", 0, path["pedestal"][0]), ("pedestal", 1, path["pedestal"][1]),
                ("droop_per_ns", 0, path["droop"][0] * 1e-9),
                ("droop_per_ns", 1, path["droop"][1] * 1e-9)]
    print(f"fit: vb1 {tau_bias * 1e9:.2f} ns, detector {path['detector_tau'] * 1e9:.2f} ns, "
          f"hold {path['hold_tau'] * 1e9:.2f} ns, tap gains {path['tap'][0]:.4f} and "
          f"{path['tap'][1]:.4f} ({20 * np.log10(path['tap'][0] / path['tap'][1]):.3f} dB), "
          f"pedestals {path['pedestal'][0] * 1e3:.3f} and {path['pedestal'][1] * 1e3:.3f} mV, "
          f"comparator {path['comparator_delay'] * 1e9:.2f} ns at "
          f"{path['difference'] * 1e3:.2f} mV, sense {path['comparator_sense']:+.0f}")
    return entries


def run_model(env, parameters):
    """Compile and run the model's bench in Icarus, return the figures that it prints."""
    folder = env["folder"]
    image = folder / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                               *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("the model does not compile:\n" + compiled.stdout + compiled.stderr)
    run = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}"],
                         capture_output=True, text=True, timeout=1200, cwd=folder)
    (folder / "model_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError("the model's bench failed, see model_tb.log:\n" + run.stdout[-2000:]
                         + run.stderr[-2000:])
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^model: (\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = ["code", "tone_dbm", "pin_ss_dbm", "pout_ss_dbm", "pin6_dbm", "pout6_dbm",
              "pin8_dbm", "pout8_dbm", "pae_p1db_pct", "ampm_deg", "time_ns", "supply8_mw",
              "flat6_db", "step_db"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError("the model's bench did not print " + ", ".join(missing))
    return figures


def transistors(env, code, drives):
    """Output power, supply power and output phase against the tone of the whole transmit path
    on transistors at a forced code."""
    settled = bias_settling(env, code)
    points = ladder(env, code, list(drives) + [drives[0]], "transistors", ladder_start(settled),
                    lengths=[1] * len(drives) + [REPEAT_STEPS])
    columns = points["columns"]
    phases = []
    for span in points["windows"][:len(drives)]:
        output = phasor(columns, "v(rf_out)", span)
        tone = phasor(columns, "v(tone_p)", span)
        phases.append(float(np.degrees(np.angle(output / tone))))
    return (points["pout"][:len(drives)], points["power"][:len(drives)],
            np.unwrap(phases, period=360),
            points["gain"][-1] - points["gain"][0])


def main():
    env = environment()
    entries = fit(env)
    parameters = env["folder"] / "erdrive_parameters.txt"
    write_parameters(parameters, entries,
                     [f"generated by benches/model.py at corner {env['corner']} from block "
                      "simulations of this corner, for model/erdrive_model.sv"])
    read_parameters(parameters)

    progress("the model calibrates in Icarus")
    model = run_model(env, parameters)
    code = int(model["code"])
    progress(f"the model chose code {code}; the transistors follow at that code")
    drives = [model["pin_ss_dbm"], model["pin6_dbm"], model["pin8_dbm"]]
    measured, supply, phases, repeat = transistors(env, code, drives)
    errors = []
    for label, drive, predicted, simulated in zip(("small signal", "+6 dBm", "+8 dBm"), drives,
                                                  (model["pout_ss_dbm"], model["pout6_dbm"],
                                                   model["pout8_dbm"]), measured):
        errors.append(predicted - simulated)
        print(f"compare {label}: drive {drive:.3f} dBm, model {predicted:.3f} dBm, "
              f"transistors {simulated:.3f} dBm, model less transistors {predicted - simulated:+.3f} dB")
    print(f"supply at +8 dBm: model {model['supply8_mw']:.2f} mW, transistors {supply[2]:.2f} mW")
    print(f"transistor ladder: small signal repeated at the end moves the gain by {repeat:+.4f} dB")
    print("figures from the model: code, tone_dbm, time_ns, flat6_db, step_db, pae_p1db_pct "
          "and ampm_deg; pout_err_db is the model less the transistors; ampm_transistors_deg "
          "is the transistors'")
    print(f"code = {code}")
    print(f"tone_dbm = {model['tone_dbm']:.3f}")
    print(f"time_ns = {model['time_ns']:.1f}")
    print(f"flat6_db = {abs(model['flat6_db']):.3f}")
    print(f"step_db = {model['step_db']:.3f}")
    print(f"pout_err_db = {max(abs(error) for error in errors):.3f}")
    print(f"pae_p1db_pct = {model['pae_p1db_pct']:.2f}")
    print(f"ampm_deg = {model['ampm_deg']:.3f}")
    # The transistors' phase is read at small signal and +6 dBm only, so it is a check of the
    # model's figure and no row reads it.
    print(f"ampm_transistors_deg = {abs(phases[1] - phases[0]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
