import argparse
import sys

from erdrive_run import (BenchError, code_at, crossing, emf_for_dbm, environment, input_dbm,
                         output_dbm, run_deck, set_driver_ground_offset, set_source_ohm,
                         tone_lines, transient)

TONE_OUTPUT_DBM = 6.0
TONE_TOLERANCE_DB = 0.2
CALIBRATIONS = 3
RELEASE = 100e-9
TONE_END = 1300e-9
STOP = 1450e-9
PROBE_VECTORS = ["v(rf_out)", "v(tone_p)"]
CALIBRATION_VECTORS = PROBE_VECTORS + [
    "v(done)", "v(reset_pad)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)",
    "v(xdut.hold_a)", "v(xdut.hold_b)"]


def find_tone(env):
    """Output at two drive levels with reset held (code 16, 0 dB), solved for +6 dBm out."""
    first = -18.0
    second = first + 3.0
    body = tone_lines([(0.0, emf_for_dbm(first)), (300e-9, emf_for_dbm(second))])
    body += ".param release=1\n"
    columns = run_deck(env, "tone", body, transient(500e-9), PROBE_VECTORS, with_logic=True)
    points = [(input_dbm(columns, 200e-9, 300e-9), output_dbm(columns, 200e-9, 300e-9)),
              (input_dbm(columns, 400e-9, 500e-9), output_dbm(columns, 400e-9, 500e-9))]
    (pin_a, pout_a), (pin_b, pout_b) = points
    slope = (pout_b - pout_a) / (pin_b - pin_a)
    if not 0.3 < slope < 2.0:
        raise BenchError(f"output moves {slope:.2f} dB per dB of drive with reset held")
    return pin_b + (TONE_OUTPUT_DBM - pout_b) / slope


def calibrate(env, tone_dbm, name):
    """One start-up calibration at a tone, then the tone and the tone 6.02 dB lower."""
    emf = emf_for_dbm(tone_dbm)
    body = tone_lines([(0.0, emf), (TONE_END, emf / 2)])
    body += f".param release={RELEASE:.6g}\n"
    columns = run_deck(env, name, body, transient(STOP), CALIBRATION_VECTORS, with_logic=True)
    released = crossing(columns, "v(reset_pad)", env["vdd"] / 2)
    done = crossing(columns, "v(done)", env["vdd"] / 2, after=released)
    if done > TONE_END - 150e-9:
        raise BenchError(f"done rose at {done * 1e9:.0f} ns, too late for the measurement windows")
    result = {
        "time_ns": (done - released) * 1e9,
        "code": code_at(columns, TONE_END - 10e-9, env["vdd"]),
        "pout_tone": output_dbm(columns, TONE_END - 100e-9, TONE_END),
        "pin_tone": input_dbm(columns, TONE_END - 100e-9, TONE_END),
        "pout_low": output_dbm(columns, STOP - 100e-9, STOP),
        "pin_low": input_dbm(columns, STOP - 100e-9, STOP),
    }
    result["gain_tone"] = result["pout_tone"] - result["pin_tone"]
    result["gain_low"] = result["pout_low"] - result["pin_low"]
    return result


def start_up(env):
    """Tone from the reset-held output, then calibrations and tone corrections until the
    calibrated output lies within the tolerance of +6 dBm."""
    tone = find_tone(env)
    history = []
    for count in range(1, CALIBRATIONS + 1):
        result = calibrate(env, tone, f"calibration_{count}")
        history.append(f"{tone:.2f} dBm tone to code {result['code']} at "
                       f"{result['pout_tone']:.2f} dBm")
        miss = TONE_OUTPUT_DBM - result["pout_tone"]
        if abs(miss) <= TONE_TOLERANCE_DB:
            return tone, result, count
        tone += miss
    raise BenchError(f"the calibrated output did not come within {TONE_TOLERANCE_DB} dB of "
                     f"{TONE_OUTPUT_DBM:+.0f} dBm in {CALIBRATIONS} calibrations ("
                     + ", ".join(history) + ")")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--source-ohm", type=float, default=50.0,
                        help="tone source resistance a side, 50 ohm unless a mismatched source is modelled")
    parser.add_argument("--driver-ground-mv", type=float, default=0.0,
                        help="static offset of the driver's ground above the bias DAC's, in mV")
    options = parser.parse_args()
    set_source_ohm(options.source_ohm)
    set_driver_ground_offset(options.driver_ground_mv * 1e-3)
    env = environment()
    tone, result, runs = start_up(env)
    print(f"tone_dbm = {result['pout_tone']:.3f}")
    print(f"time_ns = {result['time_ns']:.1f}")
    print(f"code = {result['code']}")
    print(f"flat6_db = {abs(result['gain_tone'] - result['gain_low']):.3f}")
    print(f"pin_dbm = {result['pin_tone']:.3f}")
    print(f"gain_tone_db = {result['gain_tone']:.3f}")
    print(f"gain_low_db = {result['gain_low']:.3f}")
    print(f"calibrations = {runs}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"whole bench failed: {error}", file=sys.stderr)
        sys.exit(1)
