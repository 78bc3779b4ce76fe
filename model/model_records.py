import argparse
import math
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from erdrive_measure import (am_pm, curve_tone_flatness, deviation_at_output,  # noqa: E402
                             efficiency_at_compression, gain_flatness, one_db_compression,
                             saturated_output, small_signal_gain, tone_flatness, worst,
                             write_records)
from erdrive_measure.model_fit import read_parameters  # noqa: E402

SOURCES = [ROOT / "model" / "erdrive_model.sv", ROOT / "rtl" / "cal_fsm.sv",
           ROOT / "model" / "calibration_harness.sv", ROOT / "model" / "model_records.sv"]
LIMITS = ROOT / "signoff" / "erdrive.limits.toml"
TONE_OUTPUT_DBM = 6.0
TONE_TOLERANCE_DB = 0.2
SMALL_SIGNAL_BELOW_TONE_DB = 24.0
CURVE_STEP_DB = 0.5
CURVE_ABOVE_TONE_DB = 24.0
STEP_DB = 6.02
MID_CODE = 16
TONE_OFFSETS_DB = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
COMPARATOR_OFFSETS_MV = [-4.0, -2.0, 0.0, 2.0, 4.0]
RUN_LIMIT_S = 900
# tone corrections, as in model/model_records.sv
CALIBRATIONS = 6

# fields of each line that the bench prints, by its first word
LINES = {
    "start_tone": (float,),
    "tone": (float,),
    "calibration": (int, float, int, int, int, float, float),
    "curve": (int, float, float, float, float),
    "sweep": (float, int, int, int, float, float, float),
    "end": (),
}
OFFSET_ECHO = "erdrive_model: comparator offset "

# rows of the specification that the model's figures at the calibrated code are set against:
# row, figure, and whether the limit holds the magnitude
SPEC_ROWS = [
    ("gain_small_signal", "ss_gain_db", False),
    ("gain_flat_6dbm", "dev6_db", True),
    ("gain_flat_8dbm", "dev8_db", True),
    ("function_corners", "flat6_db", True),
    ("pae_p1db", "pae_p1db_pct", False),
    ("am_pm", "ampm_deg", False),
]
FIGURE_NAMES = {
    "ss_gain_db": "small-signal gain",
    "dev6_db": "flatness at +6 dBm",
    "dev8_db": "flatness at +8 dBm",
    "flat6_db": "tone flatness",
    "pae_p1db_pct": "PAE at P1dB",
    "ampm_deg": "AM-PM to +6 dBm",
}


class BenchError(Exception):
    pass


def parse_log(text, offset_mv=None):
    """Lines of one bench run by their first word, every line read or the run fails."""
    found = {name: [] for name in LINES}
    echoed = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(OFFSET_ECHO):
            try:
                echoed = float(line[len(OFFSET_ECHO):].split()[0])
            except (IndexError, ValueError):
                raise BenchError(f"line {number} does not read: {line!r}") from None
            continue
        words = line.split()
        kinds = LINES.get(words[0]) if words else None
        if kinds is None or len(words) - 1 != len(kinds):
            raise BenchError(f"line {number} does not read: {line!r}")
        try:
            values = tuple(kind(word) for kind, word in zip(kinds, words[1:]))
        except ValueError:
            raise BenchError(f"line {number} does not read: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"line {number} holds a value that is not finite: {line!r}")
        found[words[0]].append(values)
    if len(found["end"]) != 1:
        raise BenchError("the run stopped before its end")
    if offset_mv is not None and (echoed is None or abs(echoed * 1e3 - offset_mv) > 1e-6):
        raise BenchError(f"the model did not confirm a comparator offset of {offset_mv} mV")
    return found


def run_bench(image, log, arguments, offset_mv=None):
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True,
                             text=True, timeout=RUN_LIMIT_S, cwd=log.parent)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log.name}: no end within {RUN_LIMIT_S} s") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise BenchError(f"{log}: the bench failed (exit {run.returncode}):\n"
                         + (run.stdout + run.stderr)[-1500:])
    try:
        return parse_log(run.stdout, offset_mv)
    except BenchError as error:
        raise BenchError(f"{log}: {error}") from None


def nominal(image, folder, corner, parameters):
    found = run_bench(image, folder / corner / "nominal.log",
                      [f"+parameters={parameters}", "+records=nominal",
                       f"+curve_above_tone_db={CURVE_ABOVE_TONE_DB}"])
    if len(found["start_tone"]) != 1 or len(found["tone"]) != 1:
        raise BenchError(f"{corner}: the run did not print its tone once")
    if not 1 <= len(found["calibration"]) <= CALIBRATIONS:
        raise BenchError(f"{corner}: {len(found['calibration'])} calibrations")
    tone = found["tone"][0][0]
    calibrations = [dict(zip(["calibration", "tone_dbm", "code", "done", "code_at_limit",
                              "time_ns", "output_dbm"], values))
                    for values in found["calibration"]]
    points = {}
    for code, *values in found["curve"]:
        points.setdefault(code, []).append(values)
    if sorted(points) != list(range(32)):
        raise BenchError(f"{corner}: curves of codes {sorted(points)} instead of 0 to 31")
    curves = {code: np.array(rows) for code, rows in points.items()}
    grid = curves[0][:, 0]
    expected = tone - SMALL_SIGNAL_BELOW_TONE_DB + CURVE_STEP_DB * np.arange(grid.size)
    if np.max(np.abs(grid - expected)) > 1e-5 or grid[-1] < tone + CURVE_ABOVE_TONE_DB - 0.01:
        raise BenchError(f"{corner}: the curves do not run from {SMALL_SIGNAL_BELOW_TONE_DB} dB "
                         f"below to {CURVE_ABOVE_TONE_DB} dB above the tone")
    for code, curve in curves.items():
        if curve.shape != curves[0].shape or np.any(curve[:, 0] != grid):
            raise BenchError(f"{corner}: code {code} is not on the drive grid of code 0")
    return {"start_tone_dbm": found["start_tone"][0][0], "tone_dbm": tone,
            "calibrations": calibrations, "curves": curves}


def sweep(image, folder, corner, parameters, tone, offset_mv):
    low, high = TONE_OFFSETS_DB[0], TONE_OFFSETS_DB[-1]
    step = (high - low) / (len(TONE_OFFSETS_DB) - 1)
    found = run_bench(image, folder / corner / f"sweep_{offset_mv:+g}mV.log",
                      [f"+parameters={parameters}", "+records=sweep", f"+tone_dbm={tone:.6f}",
                       f"+tone_low_db={low}", f"+tone_step_db={step}",
                       f"+tone_steps={len(TONE_OFFSETS_DB)}",
                       f"+comparator_offset={offset_mv * 1e-3:.6g}"], offset_mv)
    if len(found["sweep"]) != len(TONE_OFFSETS_DB):
        raise BenchError(f"{corner}, {offset_mv:+g} mV: {len(found['sweep'])} calibrations "
                         f"where {len(TONE_OFFSETS_DB)} were asked")
    rows = []
    for offset_db, values in zip(TONE_OFFSETS_DB, found["sweep"]):
        level, code, done, at_limit, time_ns, pout_tone, pout_below = values
        if abs(level - (tone + offset_db)) > 1e-4:
            raise BenchError(f"{corner}, {offset_mv:+g} mV: a tone of {level} dBm where "
                             f"{tone + offset_db:.6f} dBm was asked")
        rows.append({"corner": corner, "comparator_offset_mv": offset_mv,
                     "tone_offset_db": offset_db, "tone_dbm": level, "code": code, "done": done,
                     "code_at_limit": at_limit, "time_ns": time_ns, "pout_tone_dbm": pout_tone,
                     "pout_below_dbm": pout_below,
                     "flat6_db": tone_flatness(level, pout_tone, pout_below, STEP_DB)})
    return rows


def run_all(pool, image, folder, parameters, started):
    nominal_runs = {corner: pool.submit(nominal, image, folder, corner, path)
                    for corner, path in parameters.items()}
    sweep_runs, nominals = {}, {}
    for corner, future in nominal_runs.items():
        nominals[corner] = future.result()
        last = nominals[corner]["calibrations"][-1]
        print(f"{corner}: tone {nominals[corner]['tone_dbm']:.3f} dBm, code {last['code']} "
              f"after {len(nominals[corner]['calibrations'])} calibrations, "
              f"{time.monotonic() - started:.0f} s", flush=True)
        for offset_mv in COMPARATOR_OFFSETS_MV:
            sweep_runs[corner, offset_mv] = pool.submit(
                sweep, image, folder, corner, parameters[corner],
                nominals[corner]["tone_dbm"], offset_mv)
    sweeps = []
    for (corner, offset_mv), future in sweep_runs.items():
        sweeps += future.result()
        print(f"{corner}: sweep at {offset_mv:+g} mV done, "
              f"{time.monotonic() - started:.0f} s", flush=True)
    return nominals, sweeps


def figures(curve, tone):
    pin, pout, phase, supply = curve.T
    return {
        "ss_gain_db": small_signal_gain(pin, pout),
        "dev6_db": deviation_at_output(pin, pout, 6.0),
        "dev8_db": deviation_at_output(pin, pout, 8.0),
        "flat6_db": curve_tone_flatness(pin, pout, tone, STEP_DB),
        "p1db_dbm": one_db_compression(pin, pout)[1],
        "psat_dbm": saturated_output(pin, pout),
        "pae_p1db_pct": efficiency_at_compression(pin, pout, supply),
        "ampm_deg": am_pm(pin, pout, phase, 6.0),
    }


def spec_limits():
    try:
        rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the specification's limits in {LIMITS}: {error}") from None
    missing = [name for name, _, _ in SPEC_ROWS if name not in rows]
    if missing:
        raise BenchError(f"{LIMITS} lacks the rows {missing}")
    return rows


def misses(corner, row, limits):
    """Figures at the calibrated code outside the specification's limits, as sentences."""
    found = []
    for name, figure, magnitude in SPEC_ROWS:
        spec = limits[name]
        if spec.get("corners") and corner not in spec["corners"]:
            continue
        value = abs(row[figure]) if magnitude else row[figure]
        shown = f"|{row[figure]:+.3f}|" if magnitude else f"{row[figure]:.3f}"
        kind = "stretch row" if spec.get("stretch") else "row"
        if "max" in spec and value > spec["max"]:
            found.append(f"{FIGURE_NAMES[figure]} {shown} {spec.get('unit', '')} is above the "
                         f"{spec['max']} of the {kind} {name}")
        if "min" in spec and value < spec["min"]:
            found.append(f"{FIGURE_NAMES[figure]} {shown} {spec.get('unit', '')} is below the "
                         f"{spec['min']} of the {kind} {name}")
    return [" ".join(sentence.split()) for sentence in found]


def stack_reach_ma(corners):
    """Highest primary current of the output stack tables in the corners' parameter files, mA."""
    reach = []
    for corner in corners:
        try:
            table = read_parameters(ROOT / "model" / "parameters" / f"{corner}.txt")
        except ValueError as error:
            raise BenchError(str(error)) from None
        if "stack_drive" not in table:
            raise BenchError(f"the parameters of {corner} have no output stack table")
        reach.append(max(table["stack_drive"].values()) * 1e3)
    return min(reach)


def fitted_at(parameters):
    """What the parameter file's own first line says generated it."""
    first = Path(parameters).read_text().splitlines()[0]
    return first.removeprefix("# generated by ").strip()


def table(header, rows):
    """A reStructuredText simple table."""
    cells = [[str(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(),
             rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in cells[1:]]
    return "\n".join(lines + [rule])


def signed(value, digits=3):
    return f"{value:+.{digits}f}"


def curve_facts(nominals):
    """Sentences on how the recorded curves behave, read from the curves themselves."""
    falls, steps, spreads = [], [], []
    for corner, result in nominals.items():
        tops = []
        for code, curve in result["curves"].items():
            rise = np.diff(curve[:, 1])
            if np.any(rise < 0):
                falls.append(f"{corner} code {code} ({rise.min():.4f} dB)")
            change = (np.diff(curve[:, 2]) + 180.0) % 360.0 - 180.0
            steps.append((float(np.abs(change).max()), corner, code))
            tops.append(curve[:, 1].max())
        spreads.append(f"{max(tops) - min(tops):.4f} dB at {corner}")
    largest, corner, code = max(steps)
    text = ["Along every curve the output never falls as the drive rises." if not falls else
            "The output falls as the drive rises along the curves of " + ", ".join(falls) + ".",
            f"The largest phase change between neighbouring points of a curve is "
            f"{largest:.2f} degrees, at {corner} code {code}.",
            "The highest outputs of the 32 codes spread by " + ", ".join(spreads) + "."]
    return " ".join(text)


def page(run, corners, nominals, summary, sweeps, limits):
    facts = [curve_facts(nominals)]
    flat_limit = limits["function_corners"]["max"]
    files = ", ".join(f"model/parameters/{corner}.txt" for corner in corners)
    text = [
        "Model records",
        "=============",
        "",
        f".. Generated by make model-records at commit {run['commit']} "
        "(model/model_records.py). Rerun the target rather than editing this page.",
        "",
        f"These records come from one run of ``make model-records`` at commit {run['commit']}. "
        "It runs the real-number model model/erdrive_model.sv with the calibration logic "
        "rtl/cal_fsm.sv in Icarus Verilog, at each corner with the parameters that "
        "``make model-parameters`` fitted from block simulations of the extracted core "
        f"({files}). No transistor simulation takes part, so every figure here is the model's. "
        "The sign-off row model_agreement holds the model to the transistors at small signal, "
        f"+6 dBm and +8 dBm. The run took {run['seconds']:.0f} s of wall time with "
        f"{run['jobs']} simulations at a time, and its CSV files and the plots that "
        "``make datasheet-plots`` draws from them are in doc/.",
        "",
        "Runs",
        "----",
        "",
        "At each corner the bench sets the available tone that gives +6 dBm out at code 16 and "
        "calibrates. While the output at the chosen code misses +6 dBm by more than "
        f"{TONE_TOLERANCE_DB} dB it moves the tone by the miss and calibrates again, "
        f"{CALIBRATIONS} calibrations at most, as benches/model_tb.sv does. It then drives every "
        "code from "
        f"{SMALL_SIGNAL_BELOW_TONE_DB:g} dB below the final tone, which is small signal, to "
        f"{CURVE_ABOVE_TONE_DB:g} dB above it in {CURVE_STEP_DB} dB steps and records the "
        "model's steady output power, phase and supply power of both rails. Last, it "
        f"calibrates once at each of {len(TONE_OFFSETS_DB)} tones from "
        f"{TONE_OFFSETS_DB[0]:+g} to {TONE_OFFSETS_DB[-1]:+g} dB around the final tone, with "
        "no correction, for each comparator offset of "
        + ", ".join(f"{offset:+g}" for offset in COMPARATOR_OFFSETS_MV)
        + " mV given to the model as ``+comparator_offset``.",
        "",
        table(["corner", "parameters fitted by", "start tone (dBm)", "calibrations",
               "final tone (dBm)", "code", "output at the tone (dBm)", "code_at_limit",
               "time (ns)"],
              [[corner, fitted_at(ROOT / "model" / "parameters" / f"{corner}.txt"),
                f"{nominals[corner]['start_tone_dbm']:.3f}", len(nominals[corner]["calibrations"]),
                f"{nominals[corner]['tone_dbm']:.3f}", nominals[corner]["calibrations"][-1]["code"],
                f"{nominals[corner]['calibrations'][-1]['output_dbm']:.3f}",
                nominals[corner]["calibrations"][-1]["code_at_limit"],
                f"{nominals[corner]['calibrations'][-1]['time_ns']:.1f}"] for corner in corners]),
        "",
        table(["file", "contents"], [
            ["doc/model_curves.csv", "output, gain, phase and supply power against available "
             "input power, every code and corner"],
            ["doc/model_flatness.csv", "gain less small-signal gain against output power at "
             "code 16 and at the calibrated code"],
            ["doc/model_calibration.csv", "each calibration of the tone setting, with its "
             "tone, code and output"],
            ["doc/model_summary.csv", "the figures of the summary below"],
            ["doc/model_calibration_sweep.csv", "the calibrations over tone and comparator "
             "offset"],
        ]),
        "",
        "Figures of the curves",
        "---------------------",
        "",
        "Small-signal gain is the gain at the first point of a curve. The flatness at +6 or "
        "+8 dBm is the gain where the output first reaches that level less the small-signal "
        "gain, read between the two points around it, so positive flatness is expansion. "
        "The tone flatness is the gain at the final tone less the gain "
        f"{STEP_DB} dB below it, which is what the calibration sets to zero. P1dB is the output "
        "where the gain first falls 1 dB below the small-signal gain, past any expansion. Psat "
        "is the highest output of the curve, which must be flat to within 0.01 dB over its last "
        "2 dB of drive. PAE at P1dB is (Pout - Pin) / Pdc there, with Pin the available tone "
        "and Pdc both rails. AM-PM is the largest phase change from small signal up to the "
        "drive that gives +6 dBm out. The computation is in python/erdrive_measure/"
        "large_signal.py.",
        "",
        "Beyond the last point of its output stack table "
        f"({stack_reach_ma(corners):.0f} mA of primary current) the model holds the stack's "
        "output, phase and supply at their last values, so every code saturates at the same "
        "output. The stack's phase is a function of its drive and the driver's of its gate "
        "swing, both taken at code 16, so the model's AM-PM changes little with code.",
        "",
        *facts,
        "",
        table(["corner", "code", "role", "small-signal gain (dB)", "flatness +6 dBm (dB)",
               "flatness +8 dBm (dB)", "tone flatness (dB)", "P1dB (dBm)", "Psat (dBm)",
               "PAE at P1dB (%)", "AM-PM (deg)"],
              [[row["corner"], row["code"], row["role"], f"{row['ss_gain_db']:.2f}",
                signed(row["dev6_db"]), signed(row["dev8_db"]), signed(row["flat6_db"]),
                f"{row['p1db_dbm']:.2f}", f"{row['psat_dbm']:.2f}", f"{row['pae_p1db_pct']:.1f}",
                f"{row['ampm_deg']:.2f}"] for row in summary]),
        "",
    ]

    failures = []
    for corner in corners:
        last = nominals[corner]["calibrations"][-1]
        if not last["done"]:
            failures.append(f"At {corner} the last calibration did not finish within 2 us.")
        if abs(TONE_OUTPUT_DBM - last["output_dbm"]) >= TONE_TOLERANCE_DB:
            miss = TONE_OUTPUT_DBM - last["output_dbm"]
            failures.append(f"At {corner} the output stays {miss:+.3f} dB from +6 dBm after "
                            f"{CALIBRATIONS} calibrations.")
        if last["code_at_limit"]:
            failures.append(f"At {corner} the calibration ended at code {last['code']}, "
                            "a limit of the range.")
        calibrated = next(row for row in summary
                          if row["corner"] == corner and row["role"] == "calibrated")
        failures += [f"At {corner} the {sentence}." for sentence in misses(corner, calibrated,
                                                                           limits)]
    if failures:
        text += ["Against the specification's limits in signoff/erdrive.limits.toml, the model "
                 "fails at the calibrated code as follows.", ""]
        text += [f"- {failure}" for failure in failures] + [""]
    else:
        text += ["At the calibrated code every corner's figures lie within the limits of the "
                 "specification's rows gain_small_signal, gain_flat_6dbm, gain_flat_8dbm and "
                 "function_corners"
                 + (", and at tt within the stretch rows pae_p1db and am_pm" if "tt" in corners
                    else "") + " (signoff/erdrive.limits.toml).", ""]

    text += [
        "Calibration over tone and comparator offset",
        "-------------------------------------------",
        "",
        "Each case is one calibration at a tone offset from the corner's final tone, with a "
        "comparator offset. Its tone flatness is the gain at that tone less the gain "
        f"{STEP_DB} dB below it, at the code where the search ended. A case fails when its "
        f"tone flatness exceeds the {flat_limit} dB of the row function_corners in magnitude, when "
        "the search ends at code 0 or 31 (code_at_limit high), or when done does not rise.",
        "",
    ]
    outcome, failed = [], []
    for corner in corners:
        rows = [row for row in sweeps if row["corner"] == corner]
        codes = sorted({row["code"] for row in rows})
        beyond = [row for row in rows if abs(row["flat6_db"]) > flat_limit]
        at_limit = [row for row in rows if row["code_at_limit"]]
        unfinished = [row for row in rows if not row["done"]]
        outcome.append([corner, len(rows), ", ".join(map(str, codes)),
                        signed(worst([row["flat6_db"] for row in rows])), len(beyond),
                        len(at_limit), len(unfinished)])
        failed += [row for row in rows
                   if abs(row["flat6_db"]) > flat_limit or row["code_at_limit"] or not row["done"]]
    text += [table(["corner", "cases", "codes reached", "worst tone flatness (dB)",
                    f"beyond {flat_limit} dB", "ended at a limit", "not finished"], outcome), ""]
    if failed:
        text += [f"{len(failed)} of {len(sweeps)} cases fail.", "",
                 table(["corner", "comparator offset (mV)", "tone offset (dB)", "tone (dBm)",
                        "code", "code_at_limit", "done", "tone flatness (dB)",
                        "output at the tone (dBm)"],
                       [[row["corner"], signed(row["comparator_offset_mv"], 0),
                         signed(row["tone_offset_db"], 0), f"{row['tone_dbm']:.3f}", row["code"],
                         row["code_at_limit"], row["done"], signed(row["flat6_db"]),
                         f"{row['pout_tone_dbm']:.2f}"]
                        for row in failed]), ""]
    else:
        text += [f"All {len(sweeps)} cases calibrate to within {flat_limit} dB, and none ends "
                 "at a limit.", ""]

    repeats = []
    for corner in corners:
        again = [row["code"] for row in sweeps if row["corner"] == corner
                 and row["comparator_offset_mv"] == 0 and row["tone_offset_db"] == 0]
        expected = nominals[corner]["calibrations"][-1]["code"]
        if again != [expected]:
            repeats.append(f"{corner} (codes {again} against {expected})")
    if repeats:
        text += ["With no comparator offset and the final tone, the search does not repeat the "
                 "tone setting's code at " + ", ".join(repeats) + ".", ""]
    else:
        text += ["With no comparator offset and the final tone, the search repeats the tone "
                 "setting's code at every corner.", ""]

    text += ["The tables below give the code and the tone flatness in dB of each case, one row a "
             "comparator offset and one column a tone offset.", ""]
    for corner in corners:
        rows = {(row["comparator_offset_mv"], row["tone_offset_db"]): row
                for row in sweeps if row["corner"] == corner}
        text += [f"{corner}, final tone {nominals[corner]['tone_dbm']:.3f} dBm:", "",
                 table(["offset (mV)"] + [f"{offset:+g} dB" for offset in TONE_OFFSETS_DB],
                       [[signed(offset_mv, 0)]
                        + [f"{rows[offset_mv, offset_db]['code']} "
                           f"{signed(rows[offset_mv, offset_db]['flat6_db'], 2)}"
                           for offset_db in TONE_OFFSETS_DB]
                        for offset_mv in COMPARATOR_OFFSETS_MV]), ""]

    text += [
        "Plots",
        "-----",
        "",
        "The plots are drawn by ``make datasheet-plots`` from the CSV files of this run only.",
        "",
    ]
    for name, caption in [
        ("flatness", "Gain less small-signal gain against output power at code 16 and at the "
                     "calibrated code."),
        ("compression", "Gain against output power of all 32 codes."),
        ("ampm", "Phase change from small signal against output power at the calibrated code."),
        ("calibration_sweep", "Tone flatness after one calibration against tone offset, one "
                              "line a comparator offset, with failing cases marked."),
    ]:
        text += [f".. figure:: {name}.png", "",
                 f"   {caption} The model with parameters fitted on the extracted core, "
                 f"``make model-records`` at commit {run['commit']}.", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    started = time.monotonic()

    limits = spec_limits()
    parameters = {corner: ROOT / "model" / "parameters" / f"{corner}.txt"
                  for corner in arguments.corners}
    for corner, path in parameters.items():
        if not path.is_file():
            raise BenchError(f"no parameter file for {corner}: {path}")

    # each run starts in its own folder, so the image is named from the root
    arguments.folder = arguments.folder.resolve()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    image = arguments.folder / "model_records.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                               *map(str, SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise BenchError("the bench does not compile cleanly:\n" + compiled.stdout
                         + compiled.stderr)

    # the long sweeps go to the pool as each corner's tone is known
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        try:
            nominals, sweeps = run_all(pool, image, arguments.folder, parameters, started)
        except BenchError:
            pool.shutdown(cancel_futures=True)
            raise

    curve_rows, flatness_rows, calibration_rows, summary = [], [], [], []
    for corner in arguments.corners:
        result = nominals[corner]
        for code, curve in result["curves"].items():
            for pin, pout, phase, supply in curve:
                curve_rows.append({"corner": corner, "code": code, "pin_dbm": pin,
                                   "pout_dbm": pout, "gain_db": pout - pin, "phase_deg": phase,
                                   "supply_mw": supply})
        calibration_rows += [{"corner": corner, **row} for row in result["calibrations"]]
        chosen = result["calibrations"][-1]["code"]
        for role, code in (("code 16", MID_CODE), ("calibrated", chosen)):
            curve = result["curves"][code]
            try:
                row = figures(curve, result["tone_dbm"])
            except ValueError as error:
                raise BenchError(f"{corner}, code {code}: {error}") from None
            summary.append({"corner": corner, "role": role, "code": code,
                            "tone_dbm": result["tone_dbm"], **row})
            output, flatness = gain_flatness(curve[:, 0], curve[:, 1])
            flatness_rows += [{"corner": corner, "role": role, "code": code, "pin_dbm": pin,
                               "pout_dbm": pout, "flatness_db": value}
                              for pin, pout, value in zip(curve[:, 0], output, flatness)]

    run = {"commit": arguments.commit, "seconds": time.monotonic() - started,
           "jobs": arguments.jobs}
    generator = (f"make model-records at commit {arguments.commit} from model/erdrive_model.sv "
                 "with " + ", ".join(f"model/parameters/{corner}.txt"
                                     for corner in arguments.corners))
    arguments.doc.mkdir(parents=True, exist_ok=True)
    for name, rows in [("curves", curve_rows), ("flatness", flatness_rows),
                       ("calibration", calibration_rows), ("summary", summary),
                       ("calibration_sweep", sweeps)]:
        write_records(arguments.doc / f"model_{name}.csv", name, generator, rows)
    (arguments.doc / "model_records.rst").write_text(
        page(run, arguments.corners, nominals, summary, sweeps, limits) + "\n")
    print(f"records written to {arguments.doc} in {run['seconds']:.0f} s")

    # the records stand, but a corner whose tone setting did not calibrate fails the target
    unsettled = [corner for corner in arguments.corners
                 if not nominals[corner]["calibrations"][-1]["done"]
                 or nominals[corner]["calibrations"][-1]["code_at_limit"]
                 or abs(TONE_OUTPUT_DBM - nominals[corner]["calibrations"][-1]["output_dbm"])
                 >= TONE_TOLERANCE_DB]
    if unsettled:
        raise BenchError("the tone setting did not calibrate at " + ", ".join(unsettled)
                         + ", see doc/model_records.rst")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
