import argparse
import sys

import numpy as np

from erdrive_run import (BenchError, bias_settling, environment, gain_at_output, ladder,
                         ladder_start)
from whole import find_tone, start_up

# drive points relative to the tone, small signal first
LADDER_DB = [-24.0, -12.0, -6.0, -3.0, 0.0, 1.0, 2.0, 3.0, 4.0]


def measure(env, code, tone_dbm):
    """The drive ladder at a code, with its small-signal point repeated at the end.

    The first window opens once a bias-only run at the code has settled, and the repeat
    shows whether the drive points left the bias where it was.
    """
    settled = bias_settling(env, code)
    drives = [tone_dbm + offset for offset in LADDER_DB + LADDER_DB[:1]]
    points = ladder(env, code, drives, f"ladder_{code}", ladder_start(settled))
    curve = {key: values[:-1] for key, values in points.items()}
    curve["ss_repeat_db"] = float(points["gain"][-1] - points["gain"][0])
    curve["settled_ns"] = settled * 1e9
    return curve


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
    else:
        code = options.code
        tone = options.tone_dbm if options.tone_dbm is not None else find_tone(env)

    curve = measure(env, code, tone)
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
    if options.code is not None:
        print(f"ss_repeat_db = {abs(curve['ss_repeat_db']):.4f}")
        return

    neighbours = [n for n in (code - 1, code + 1) if 0 <= n <= 31]
    worse, steps, repeats = [], [], [abs(curve["ss_repeat_db"])]
    for neighbour in neighbours:
        neighbour_curve = measure(env, neighbour, tone)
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
