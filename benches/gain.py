import argparse
import sys

import numpy as np

from erdrive_run import (BenchError, emf_for_dbm, environment, gain_at_output, input_dbm,
                         output_dbm, run_deck, tone_lines)
from whole import find_tone, start_up

STEP = 100e-9
WINDOW = 60e-9
START = 150e-9
# drive points relative to the tone, small signal first
LADDER_DB = [-24.0, -12.0, -6.0, -3.0, 0.0, 1.0, 2.0, 3.0, 4.0]


def ladder(env, code, tone_dbm):
    """Gain and supply power at each drive point with the code forced through kit buffers."""
    steps = [(START + index * STEP, emf_for_dbm(tone_dbm + offset))
             for index, offset in enumerate(LADDER_DB)]
    body = tone_lines([(0.0, steps[0][1])] + steps[1:])
    body += "".join(f".param code{bit}_bit={(code >> bit) & 1}\n" for bit in range(5))
    body += f".include {env['root']}/benches/erdrive_forced.cir\n"
    stop = START + len(LADDER_DB) * STEP
    columns = run_deck(env, f"ladder_{code}", body, stop,
                       ["v(rf_out)", "v(tone_p)", "i(vvdd)", "i(vvpa)"], with_logic=False)
    time = columns["time"]
    pout, gain, power = [], [], []
    for index in range(len(LADDER_DB)):
        end = START + (index + 1) * STEP
        begin = end - WINDOW
        out = output_dbm(columns, begin, end)
        pout.append(out)
        gain.append(out - input_dbm(columns, begin, end))
        inside = (time >= begin) & (time <= end)
        supply = (env["vdd"] * -np.trapezoid(columns["i(vvdd)"][inside], time[inside])
                  + env["vpa"] * -np.trapezoid(columns["i(vvpa)"][inside], time[inside]))
        power.append(supply / (time[inside][-1] - time[inside][0]) * 1e3)
    return {"pout": np.array(pout), "gain": np.array(gain), "power": np.array(power)}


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
        tone, result, _ = start_up(env)
        code = result["code"]
    else:
        code = options.code
        tone = options.tone_dbm if options.tone_dbm is not None else find_tone(env)

    curve = ladder(env, code, tone)
    dev6 = deviation(curve, 6.0)
    dev8 = deviation(curve, 8.0)
    power8 = float(np.interp(8.0, curve["pout"], curve["power"]))
    for offset, out, gain, power in zip(LADDER_DB, curve["pout"], curve["gain"], curve["power"]):
        print(f"ladder {offset:+.1f} dB: out {out:.3f} dBm, gain {gain:.3f} dB, {power:.2f} mW")
    print(f"code = {code}")
    print(f"ss_db = {curve['gain'][0]:.3f}")
    print(f"dev6_db = {abs(dev6):.3f}")
    print(f"dev8_db = {abs(dev8):.3f}")
    print(f"power_mw = {power8:.2f}")
    if options.code is not None:
        return

    neighbours = [n for n in (code - 1, code + 1) if 0 <= n <= 31]
    worse, steps = [], []
    for neighbour in neighbours:
        neighbour_dev6 = deviation(ladder(env, neighbour, tone), 6.0)
        worse.append(abs(dev6) - abs(neighbour_dev6))
        steps.append(abs(neighbour_dev6 - dev6))
    print(f"excess_db = {max(worse):.3f}")
    print(f"step_db = {max(steps):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
