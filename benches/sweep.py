import argparse
import sys

from erdrive_run import (LOAD_OHM, REPEAT_STEPS, SOURCE_OHM, BenchError, bias_settling, carrier,
                         environment, forced_code_lines, ladder, ladder_start, run_deck)
from erdrive_measure import compression, dbm_from_peak, differential_available_dbm, write_code_rows

# outputs that the drive points give at the estimated small-signal gain, small signal first and last
PLAN_DBM = [-18.0, -6.0, -3.0, 0.0, 3.0, 5.0, 7.0, 9.0, 11.0, -18.0]
REPEAT_TOLERANCE_DB = 0.02


def parse_codes(text):
    """Codes from a list of codes and ranges, such as 0-31 or 3,8-10."""
    codes = []
    for part in text.split(","):
        try:
            first, _, last = part.partition("-")
            span = range(int(first), int(last or first) + 1)
        except ValueError:
            raise ValueError(f"cannot read {part!r} as a code or a range of codes") from None
        if not span or span[0] < 0 or span[-1] > 31:
            raise ValueError(f"{part!r} is not a range within codes 0 to 31")
        codes.extend(span)
    if len(set(codes)) != len(codes):
        raise ValueError(f"{text!r} names a code twice")
    return codes


def ac_gain_db(output_phasor, emf):
    """Transducer gain of a differential source of this EMF a side into the 50 ohm load."""
    return dbm_from_peak(abs(output_phasor), LOAD_OHM) - differential_available_dbm(emf, SOURCE_OHM)


def estimate(env, code):
    """Small-signal gain at a code from an AC analysis at the carrier."""
    body = "vtone_p tone_p 0 dc 0 ac 1\nvtone_n tone_n 0 dc 0 ac 1 180\n"
    body += forced_code_lines(env, code)
    columns = run_deck(env, f"estimate_{code}", body, f".ac lin 1 {carrier():.6g} {carrier():.6g}\n",
                       ["v(rf_out)"], with_logic=False)
    return ac_gain_db(columns["v(rf_out)"][0], 1.0)


def measure_code(env, code):
    """One code's row, and whether its simulations ran."""
    row = {"code": code}
    try:
        row["ss_estimate_db"] = estimate(env, code)
        settled = bias_settling(env, code)
        row["settle_ns"] = settled * 1e9
        drives = [level - row["ss_estimate_db"] for level in PLAN_DBM]
        points = ladder(env, code, drives, f"ladder_{code}", ladder_start(settled),
                        lengths=[1] * (len(drives) - 1) + [REPEAT_STEPS])
    except (BenchError, ValueError) as error:
        row["reason"] = f"simulation failed: {error}"
        return row, False

    row["ss_db"] = float(points["gain"][0])
    row["ss_repeat_db"] = float(points["gain"][-1] - points["gain"][0])
    row["top_dbm"] = float(points["pout"][-2])
    try:
        figures, reasons = compression(row["ss_db"], points["pin"][1:-1], points["pout"][1:-1])
    except ValueError as error:
        row["reason"] = str(error)
        return row, True
    row.update(figures)
    if abs(row["ss_repeat_db"]) > REPEAT_TOLERANCE_DB:
        reasons.append(f"the small-signal gain moved by {row['ss_repeat_db']:+.3f} dB over the "
                       "ladder, so the bias had not recovered from the large drive")
    row["reason"] = "; ".join(reasons)
    return row, True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", default="0-31", help="codes and ranges, such as 0-31 or 3,8-10")
    options = parser.parse_args()
    codes = parse_codes(options.codes)
    env = environment()

    rows, failed = [], []
    for code in codes:
        row, ran = measure_code(env, code)
        rows.append(row)
        if not ran:
            failed.append(code)
        # rewritten after every code, so a run that stops keeps what it measured
        write_code_rows(env["folder"] / "sweep.csv", rows)
        names = ("ss_db", "dev6_db", "dev8_db", "flat6_db", "ss_repeat_db")
        figures = ", ".join(f"{name} {row[name]:+.3f}" for name in names
                            if row.get(name) is not None)
        print(f"code {code}: {figures}{'; ' if row.get('reason') else ''}{row.get('reason', '')}")

    print(f"codes = {len(rows)}")
    print(f"failed_codes = {len(failed)}")
    if failed:
        print(f"sweep bench: the simulations of codes {failed} failed, see sweep.csv",
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
