import argparse
import sys

from erdrive_run import (BenchError, carrier, code_at, crossing, emf_for_dbm, environment,
                         input_dbm, output_dbm, phasor, progress, run_deck, set_driver_ground_offset,
                         set_source_ohm, tone_lines, transient, window)

TONE_OUTPUT_DBM = 6.0
TONE_TOLERANCE_DB = 0.2
CALIBRATIONS = 3
# Calibrated output against the tone, in dB per dB, for each band and corner. A corner without a
# value takes the mean of its band.
# At 915 MHz these are the least-squares slopes of the model's calibrations at the seven tones
# from 3 dB below to 3 dB above the nominal level, with no comparator offset (Model records,
# Calibration over tone and offset).
# The model's records do not cover 433 MHz yet, so its slopes are those that the whole bench
# measured between its first two calibrations. At tt, ss_cold and ff_cold the code held while the
# tone moved by 0.3 to 1.5 dB, so the output followed the tone whole. At ss_hot the code rose from
# 18 to 20 while the tone fell 0.77 dB, and the output fell half as much.
RECORDED_SLOPES = {
    "915": {"tt": 0.77, "ss_cold": 0.67, "ss_hot": 0.60, "ff_cold": 0.62},
    "433": {"tt": 1.0, "ss_cold": 1.0, "ss_hot": 0.50, "ff_cold": 1.0},
}
# Two calibrations give a measured slope, which replaces the recorded one where it is plausible,
# an output that moves the same way as the tone by 0.2 to 1.2 dB per dB.
MEASURED_SLOPES = (0.2, 1.2)
# timeline in ns: tone search, then calibration, tone and tone 6.02 dB lower
SEARCH_FIRST_DBM = -18.0
SEARCH_STEP_DB = 3.0
SEARCH_LEVEL = 300e-9
SEARCH_STOP = 500e-9
RELEASE = 100e-9
TONE_END = 1300e-9
STOP = 1450e-9
# each reading is taken over the whole periods of the last 100 ns before the next event
MEASURE = 100e-9
# done must rise this long before the tone's reading begins, for vb1 to settle
SETTLING = 50e-9
PROBE_VECTORS = ["v(rf_out)", "v(tone_p)"]
CALIBRATION_VECTORS = PROBE_VECTORS + [
    "v(done)", "v(reset_pad)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)",
    "v(code_at_limit)", "v(xdut.hold_a)", "v(xdut.hold_b)"]


def find_tone(env):
    """Output at two drive levels with reset held (code 16, 0 dB), solved for +6 dBm out."""
    first = SEARCH_FIRST_DBM
    second = first + SEARCH_STEP_DB
    body = tone_lines([(0.0, emf_for_dbm(first)), (SEARCH_LEVEL, emf_for_dbm(second))])
    body += ".param release=1\n"
    progress(f"tone search with reset held: {first:+.1f} then {second:+.1f} dBm")
    columns = run_deck(env, "tone", body, transient(SEARCH_STOP), PROBE_VECTORS, with_logic=True)
    events = [SEARCH_LEVEL, SEARCH_STOP]
    spans = [window(SEARCH_LEVEL - MEASURE, SEARCH_LEVEL, events),
             window(SEARCH_STOP - MEASURE, SEARCH_STOP, events)]
    (pin_a, pout_a), (pin_b, pout_b) = [(input_dbm(columns, span), output_dbm(columns, span))
                                        for span in spans]
    slope = (pout_b - pout_a) / (pin_b - pin_a)
    if not 0.3 < slope < 2.0:
        raise BenchError(f"output moves {slope:.2f} dB per dB of drive with reset held")
    tone = pin_b + (TONE_OUTPUT_DBM - pout_b) / slope
    progress(f"tone search: {pin_a:+.3f} dBm in gives {pout_a:+.3f} dBm out, {pin_b:+.3f} dBm "
             f"gives {pout_b:+.3f} dBm, so the tone starts at {tone:+.3f} dBm")
    return tone


def calibrate(env, tone_dbm, name):
    """One start-up calibration at a tone, then the tone and the tone 6.02 dB lower.

    With no tone (tone_dbm None) the inputs rest at zero, and the output is read as a level.
    """
    if tone_dbm is None:
        body = "vtone_p tone_p 0 0\nvtone_n tone_n 0 0\n"
        progress(f"{name}: calibration with no tone at the input")
    else:
        emf = emf_for_dbm(tone_dbm)
        body = tone_lines([(0.0, emf), (TONE_END, emf / 2)])
        progress(f"{name}: calibration at a tone of {tone_dbm:+.3f} dBm")
    body += f".param release={RELEASE:.6g}\n"
    columns = run_deck(env, name, body, transient(STOP), CALIBRATION_VECTORS, with_logic=True)
    released = crossing(columns, "v(reset_pad)", env["vdd"] / 2)
    done = crossing(columns, "v(done)", env["vdd"] / 2, after=released)
    if done > TONE_END - MEASURE - SETTLING:
        raise BenchError(f"done rose at {done * 1e9:.0f} ns, too late for the measurement windows")
    settled = TONE_END - 10e-9
    events = [released, done, TONE_END, STOP]
    tone_span = window(TONE_END - MEASURE, TONE_END, events)
    low_span = window(STOP - MEASURE, STOP, events)
    result = {
        "time_ns": (done - released) * 1e9,
        "code": code_at(columns, settled, env["vdd"]),
        "code_at_limit": code_at(columns, settled, env["vdd"], ("code_at_limit",)),
    }
    if tone_dbm is None:
        result["out_uv"] = abs(phasor(columns, "v(rf_out)", tone_span)) * 1e6
        progress(f"{name}: code {result['code']}, code_at_limit {result['code_at_limit']}, done "
                 f"{result['time_ns']:.1f} ns after the release, {result['out_uv']:.3g} uV "
                 "at the carrier on rf_out")
        return result
    result.update({
        "pout_tone": output_dbm(columns, tone_span),
        "pin_tone": input_dbm(columns, tone_span),
        "pout_low": output_dbm(columns, low_span),
        "pin_low": input_dbm(columns, low_span),
    })
    result["gain_tone"] = result["pout_tone"] - result["pin_tone"]
    result["gain_low"] = result["pout_low"] - result["pin_low"]
    progress(f"{name}: code {result['code']}, code_at_limit {result['code_at_limit']}, done "
             f"{result['time_ns']:.1f} ns after the release, {result['pout_tone']:+.3f} dBm out "
             "at the tone")
    return result


def recorded_slope(band, corner):
    """Slope of the calibrated output against the tone recorded for a band and corner."""
    if band not in RECORDED_SLOPES:
        raise BenchError(f"no recorded slopes for the {band} MHz band")
    slopes = RECORDED_SLOPES[band]
    if corner in slopes:
        return slopes[corner]
    return sum(slopes.values()) / len(slopes)


def band_of_run():
    """The band that signoff runs, named by its carrier in MHz."""
    return f"{carrier() / 1e6:.0f}"


def start_up(env):
    """Tone from the reset-held output, then calibrations and tone corrections until the
    calibrated output lies within the tolerance of +6 dBm.

    Each correction divides the miss by the slope of the calibrated output against the tone, the
    recorded slope of the corner until two calibrations have measured it.
    """
    tone = find_tone(env)
    slope = recorded_slope(band_of_run(), env.get("corner"))
    history = []
    for count in range(1, CALIBRATIONS + 1):
        result = calibrate(env, tone, f"calibration_{count}")
        history.append((tone, result["pout_tone"], result["code"]))
        miss = TONE_OUTPUT_DBM - result["pout_tone"]
        if abs(miss) <= TONE_TOLERANCE_DB:
            progress(f"calibration {count} lands within {TONE_TOLERANCE_DB} dB of "
                     f"{TONE_OUTPUT_DBM:+.0f} dBm")
            return tone, result, count
        if len(history) >= 2:
            (tone_a, out_a, _), (tone_b, out_b, _) = history[-2:]
            measured = (out_b - out_a) / (tone_b - tone_a)
            if MEASURED_SLOPES[0] <= measured <= MEASURED_SLOPES[1]:
                slope = measured
        tone += miss / slope
        if count < CALIBRATIONS:
            progress(f"calibration {count} misses by {miss:+.3f} dB, so the tone moves by "
                     f"{miss / slope:+.3f} dB at {slope:.2f} dB of output per dB")
    raise BenchError(f"the calibrated output did not come within {TONE_TOLERANCE_DB} dB of "
                     f"{TONE_OUTPUT_DBM:+.0f} dBm in {CALIBRATIONS} calibrations ("
                     + ", ".join(f"{t:.2f} dBm tone to code {c} at {p:.2f} dBm"
                                 for t, p, c in history) + ")")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--source-ohm", type=float, default=50.0,
                        help="tone source resistance a side, 50 ohm unless a mismatched source is modelled")
    parser.add_argument("--driver-ground-mv", type=float, default=0.0,
                        help="static offset of the driver's ground above the bias DAC's, in mV")
    parser.add_argument("--no-tone", action="store_true",
                        help="calibrate once with no tone at the input, as at bring-up")
    options = parser.parse_args()
    set_source_ohm(options.source_ohm)
    set_driver_ground_offset(options.driver_ground_mv * 1e-3)
    env = environment()
    if options.no_tone:
        result = calibrate(env, None, "no_tone")
        print(f"time_ns = {result['time_ns']:.1f}")
        print(f"code = {result['code']}")
        print(f"code_at_limit = {result['code_at_limit']}")
        print(f"out_uv = {result['out_uv']:.3g}")
        return
    tone, result, runs = start_up(env)
    print(f"tone_dbm = {result['pout_tone']:.3f}")
    print(f"time_ns = {result['time_ns']:.1f}")
    print(f"code = {result['code']}")
    print(f"flat6_db = {abs(result['gain_tone'] - result['gain_low']):.3f}")
    print(f"pin_dbm = {result['pin_tone']:.3f}")
    print(f"gain_tone_db = {result['gain_tone']:.3f}")
    print(f"gain_low_db = {result['gain_low']:.3f}")
    print(f"calibrations = {runs}")
    print(f"code_at_limit = {result['code_at_limit']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"whole bench failed: {error}", file=sys.stderr)
        sys.exit(1)
