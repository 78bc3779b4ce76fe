import argparse
import sys

import numpy as np

from erdrive_run import (REPEAT_STEPS, BenchError, bias_settling, environment, gain_at_output,
                         ladder, ladder_ends, ladder_start, mean_over, phasor, progress)
from erdrive_measure import peak_across, return_loss_db, swing_share
from whole import find_tone, start_up

# drive points relative to the tone, small signal first
LADDER_DB = [-24.0, -12.0, -6.0, -3.0, 0.0, 1.0, 2.0, 3.0, 4.0]
TONE_POINT = LADDER_DB.index(0.0)
# a neighbouring code needs only its small signal and the drive around +6 dBm
NEIGHBOUR_DB = [-24.0, -1.0, 0.0, 1.0]

# device terminals for the voltage stress at the ladder's top drive
DRIVER_SIDES = [("dp", "pair_drain_p", "gate_p"), ("dn", "pair_drain_n", "gate_n")]
STRESS_VECTORS = ["v(xdut.dp)", "v(xdut.dn)", "v(xdut.vcas)", "v(xdut.drain)",
                  "v(xdut.xdriver.pair_drain_p)", "v(xdut.xdriver.pair_drain_n)",
                  "v(xdut.xdriver.gate_p)", "v(xdut.xdriver.gate_n)",
                  "v(xdut.xstack.mid)", "v(xdut.xstack.g1)", "v(xdut.xstack.g2)",
                  "l.xdut.xmatch.xchoke.lcoil#branch"]

# input match at the tone, with the attenuator switched to 6.02 dB for the ladder's last two
# steps and measured over the second, long after the switches have settled
INPUT_VECTORS = ["v(tone_n)", "v(rf_inp)", "v(rf_inn)", "v(xdut.ap)", "v(xdut.an)"]
SOURCE_OHM = 100.0


def measure(env, code, tone_dbm, offsets_db=LADDER_DB, extra_vectors=(), input_states=False):
    """The drive ladder at a code, with its small-signal point repeated at the end.

    The first window opens once a bias-only run at the code has settled, and the repeat
    shows whether the drive points left the bias where it was. With input_states, two more
    steps at the tone follow with the input attenuator at 6.02 dB.
    """
    settled = bias_settling(env, code)
    drives = [tone_dbm + offset for offset in list(offsets_db) + [offsets_db[0]]]
    lengths = [1] * len(offsets_db) + [REPEAT_STEPS]
    start = ladder_start(settled)
    attenuate_at = 1.0
    if input_states:
        attenuate_at = ladder_ends(start, lengths)[-1]
        drives += [tone_dbm, tone_dbm]
        lengths += [1, 1]
    points = ladder(env, code, drives, f"ladder_{code}", start, extra_vectors=extra_vectors,
                    attenuate_at=attenuate_at, lengths=lengths)
    count = len(offsets_db)
    curve = {key: points[key][:count] for key in ("pin", "pout", "gain", "power")}
    curve["ss_repeat_db"] = float(points["gain"][count] - points["gain"][0])
    curve["settled_ns"] = settled * 1e9
    curve["columns"] = points["columns"]
    curve["windows"] = points["windows"]
    return curve


def stress(curve):
    """Peak voltages across the driver and stack devices at the ladder's top drive, the stack's
    mid-node share of the drain swing there, and the stack's idle current at small signal."""
    columns = curve["columns"]
    time = columns["time"]
    begin, end, _ = curve["windows"][len(LADDER_DB) - 1]

    def node(name):
        return columns[f"v(xdut.{name})"]

    zero = np.zeros_like(time)
    figures = {"driver_vds_v": [], "driver_vdg_v": [], "cascode_vds_v": [], "cascode_vdg_v": []}
    for drain, pair_drain, gate in DRIVER_SIDES:
        pair = node(f"xdriver.{pair_drain}")
        figures["driver_vds_v"].append(peak_across(time, pair, zero, begin, end))
        figures["driver_vdg_v"].append(
            peak_across(time, pair, node(f"xdriver.{gate}"), begin, end))
        figures["cascode_vds_v"].append(peak_across(time, node(drain), pair, begin, end))
        figures["cascode_vdg_v"].append(peak_across(time, node(drain), node("vcas"), begin, end))
    result = {name: max(values) for name, values in figures.items()}
    mid, drain = node("xstack.mid"), node("drain")
    result["stack_bottom_vds_v"] = peak_across(time, mid, zero, begin, end)
    result["stack_bottom_vdg_v"] = peak_across(time, mid, node("xstack.g1"), begin, end)
    result["stack_top_vds_v"] = peak_across(time, drain, mid, begin, end)
    result["stack_top_vdg_v"] = peak_across(time, drain, node("xstack.g2"), begin, end)
    result["stack_mid_share"] = swing_share(time, mid, drain, begin, end)
    choke = mean_over(columns, "l.xdut.xmatch.xchoke.lcoil#branch", curve["windows"][0])
    result["stack_idle_ma"] = abs(choke) * 1e3
    return result


def input_match(curve):
    """Input step at the driver's input and return loss at rf_inp, at the tone, in both states."""
    columns = curve["columns"]
    states = []
    for span in (curve["windows"][TONE_POINT], curve["windows"][-1]):

        def difference(positive, negative):
            return phasor(columns, positive, span) - phasor(columns, negative, span)

        source = difference("v(tone_p)", "v(tone_n)")
        pin = difference("v(rf_inp)", "v(rf_inn)")
        drive = difference("v(xdut.ap)", "v(xdut.an)")
        states.append((return_loss_db(source, pin, SOURCE_OHM), abs(drive)))
    (return_loss_0, drive_0), (return_loss_6, drive_6) = states
    return {"input_step_db": 20 * np.log10(drive_0 / drive_6),
            "input_rl0_db": return_loss_0, "input_rl6_db": return_loss_6}


def deviation(curve, level_dbm):
    """Signed gain at an output level less the small-signal gain."""
    return gain_at_output(curve["pout"], curve["gain"], level_dbm) - curve["gain"][0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="skip the calibration and force this code")
    parser.add_argument("--tone-dbm", type=float, help="available tone power with --code")
    options = parser.parse_args()
    env = environment()

    if options.code is None:
        tone, result, calibrations = start_up(env)
        code = result["code"]
        print(f"calibrations = {calibrations}")
        print(f"code_at_limit = {result['code_at_limit']}")
    else:
        code = options.code
        tone = options.tone_dbm if options.tone_dbm is not None else find_tone(env)

    curve = measure(env, code, tone, LADDER_DB, STRESS_VECTORS + INPUT_VECTORS, input_states=True)
    dev6 = deviation(curve, 6.0)
    dev8 = deviation(curve, 8.0)
    power8 = float(np.interp(8.0, curve["pout"], curve["power"]))
    for offset, out, gain, power in zip(LADDER_DB, curve["pout"], curve["gain"], curve["power"]):
        print(f"ladder {offset:+.1f} dB: out {out:.3f} dBm, gain {gain:.3f} dB, {power:.2f} mW")
    print(f"ladder code {code}: bias settled {curve['settled_ns']:.0f} ns after the ramp began, "
          f"small signal repeated at the end moves the gain by {curve['ss_repeat_db']:+.4f} dB")
    print(f"code = {code}")
    print(f"ss_db = {curve['gain'][0]:.3f}")
    print(f"dev6_db = {abs(dev6):.3f}")
    print(f"dev8_db = {abs(dev8):.3f}")
    print(f"power_mw = {power8:.2f}")
    for name, value in stress(curve).items():
        print(f"{name} = {value:.4f}")
    for name, value in input_match(curve).items():
        print(f"{name} = {value:.4f}")
    if options.code is not None:
        print(f"ss_repeat_db = {abs(curve['ss_repeat_db']):.4f}")
        return

    neighbours = [n for n in (code - 1, code + 1) if 0 <= n <= 31]
    worse, steps, repeats = [], [], [abs(curve["ss_repeat_db"])]
    for neighbour in neighbours:
        progress(f"neighbouring code {neighbour}")
        neighbour_curve = measure(env, neighbour, tone, NEIGHBOUR_DB)
        neighbour_dev6 = deviation(neighbour_curve, 6.0)
        print(f"ladder code {neighbour}: bias settled {neighbour_curve['settled_ns']:.0f} ns after "
              "the ramp began, small signal repeated at the end moves the gain by "
              f"{neighbour_curve['ss_repeat_db']:+.4f} dB")
        worse.append(abs(dev6) - abs(neighbour_dev6))
        steps.append(abs(neighbour_dev6 - dev6))
        repeats.append(abs(neighbour_curve["ss_repeat_db"]))
    print(f"excess_db = {max(worse):.3f}")
    print(f"step_db = {max(steps):.3f}")
    print(f"ss_repeat_db = {max(repeats):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
