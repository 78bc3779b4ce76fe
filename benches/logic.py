import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE_LIST = ROOT / "tests" / "cases" / "logic_cases.csv"
PARAMETERS = ROOT / "model" / "parameters"
HARNESS = ROOT / "model" / "calibration_harness.sv"
CHECK_SOURCES = [ROOT / "model" / "erdrive_model.sv", ROOT / "rtl" / "cal_fsm.sv", HARNESS,
                 ROOT / "benches" / "logic_check.sv"]
RESET_SOURCES = [ROOT / "rtl" / "cal_fsm.sv", HARNESS, ROOT / "benches" / "logic_reset.sv"]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
HEADER = ["case", "corner", "tone_db", "offset_mv", "release_ns", "expect"]
# codes that logic_check.sv gives each expectation
EXPECTATIONS = {"search": 0, "flattest": 1, "limit": 2}
NO_TONE_DBM = -200.0
# The model's step, twice its default. Every case gave the same decisions at 0.25 ns.
STEP_NS = 0.5
# one simulation a core
WORKERS = 2
RUN_TIMEOUT_S = 600
SHOWN_FAILURES = 40

LEVEL_LINE = re.compile(r"^logic_check: level (-?\d+\.\d+) dBm at code (\d+) after (\d+) "
                        r"calibrations, (-?\d+\.\d+) dB from \+6 dBm$")
CASE_LINE = re.compile(r"^logic_check: case (\S+) ends at code (\d+), settled search (\d+), "
                       r"decisions ([01]{5}), (\d+) failed$")
CHECK_SUMMARY = re.compile(r"^logic_check: (\d+) cases, (\d+) checks, (\d+) failed, "
                           r"(\d+) unknown outputs$")
RESET_SUMMARY = re.compile(r"^logic_reset: (\d+) samples, (\d+) unknown outputs, (\d+) failed$")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    tone_db: float | None
    offset_mv: float
    release_ns: float
    expect: str


def number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"line {line}: {what} {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"line {line}: {what} {text!r} is not finite")
    return value


def read_cases(path):
    """Cases of the logic bench, in file order. Lines that start with # are remarks."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the case list {path}: {error}") from None
    numbered = [(index, line) for index, line in enumerate(text.splitlines(), 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise BenchError(f"the case list {path} is empty")
    rows = list(csv.reader(line for _, line in numbered))
    if [field.strip() for field in rows[0]] != HEADER:
        raise BenchError(f"the case list {path} must start with the header {','.join(HEADER)}")
    cases = []
    for (line, _), row in zip(numbered[1:], rows[1:]):
        if len(row) != len(HEADER):
            raise BenchError(f"line {line}: {len(row)} fields where {len(HEADER)} are expected")
        name, corner, tone, offset, release, expect = (field.strip() for field in row)
        if not re.fullmatch(r"[\w/+\-.]+", name):
            raise BenchError(f"line {line}: case name {name!r} is empty or holds other characters")
        if corner not in CORNERS:
            raise BenchError(f"line {line}: corner {corner!r} is not one of {', '.join(CORNERS)}")
        tone_db = None if tone == "none" else number(tone, "tone_db", line)
        release_ns = number(release, "release_ns", line)
        # a release on a clock edge would race the synchroniser
        if not 0.0 < release_ns < 50.0 or release_ns == 25.0:
            raise BenchError(f"line {line}: release_ns {release} must lie strictly inside a "
                             "half period of the 50 ns clock")
        if expect not in EXPECTATIONS:
            raise BenchError(f"line {line}: expectation {expect!r} is not one of "
                             f"{', '.join(EXPECTATIONS)}")
        cases.append(Case(name, corner, tone_db, number(offset, "offset_mv", line), release_ns,
                          expect))
    if not cases:
        raise BenchError(f"the case list {path} holds no case")
    names = [case.name for case in cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchError(f"the case list repeats {', '.join(repeated)}")
    return cases


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(sources, image, options=()):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", *options, "-o", str(image),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{image.stem} does not compile:\n{compiled.stdout}{compiled.stderr}")


def simulate(image, arguments, log):
    """Run one simulation, keep its log, and return its output."""
    try:
        run = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True,
                             text=True, timeout=RUN_TIMEOUT_S, cwd=log.parent)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log.name}: the simulation ran past {RUN_TIMEOUT_S} s") from None
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0 or re.search(r"FATAL|^ERROR|Error:", text, re.MULTILINE):
        raise BenchError(f"{log.name}: the simulation failed (exit {run.returncode}):\n"
                         + text[-2000:])
    return text


def lines_matching(text, pattern):
    return [pattern.match(line.strip()) for line in text.splitlines()
            if pattern.match(line.strip())]


def single(text, pattern, what):
    """The one line of a log that matches a pattern."""
    found = lines_matching(text, pattern)
    if len(found) != 1:
        raise BenchError(f"{what}: expected one summary line, found {len(found)}")
    return found[0]


def parse_level(text):
    """Tone level in dBm from a run with +find_level."""
    return float(single(text, LEVEL_LINE, "tone level").group(1))


def parse_check(text, names):
    """Failed checks, unknown outputs and each case's final code from a run of logic_check."""
    summary = single(text, CHECK_SUMMARY, "logic_check")
    cases, _, failed, unknown = (int(group) for group in summary.groups())
    ends = {}
    case_failures = 0
    for match in lines_matching(text, CASE_LINE):
        ends[match.group(1)] = int(match.group(2))
        case_failures += int(match.group(5))
    if cases != len(names) or list(ends) != list(names):
        raise BenchError(f"logic_check: ran {', '.join(ends) or 'no case'} where "
                         f"{', '.join(names)} were given")
    if case_failures != failed:
        raise BenchError(f"logic_check: cases report {case_failures} failed checks, the summary "
                         f"{failed}")
    if any(code > 31 for code in ends.values()):
        raise BenchError("logic_check: a final code lies outside 0 to 31")
    return failed, unknown, ends


def parse_reset(text):
    """Failed checks and unknown outputs from a run of logic_reset."""
    samples, unknown, failed = (int(group) for group in
                                single(text, RESET_SUMMARY, "logic_reset").groups())
    if samples == 0:
        raise BenchError("logic_reset: no output was sampled")
    return failed, unknown


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL ")]


def case_file_line(case, level):
    tone = NO_TONE_DBM if case.tone_db is None else level + case.tone_db
    return f"{case.name} {tone:.6f} {case.release_ns:g} {EXPECTATIONS[case.expect]}\n"


def run(folder):
    cases = read_cases(CASE_LIST)
    corners = [corner for corner in CORNERS if any(case.corner == corner for case in cases)]
    for corner in corners:
        if not (PARAMETERS / f"{corner}.txt").is_file():
            raise BenchError(f"the parameters of corner {corner} are missing")

    check_image = folder / "logic_check.vvp"
    reset_image = folder / "logic_reset.vvp"
    compile_bench(CHECK_SOURCES, check_image, [f"-Plogic_check.STEP_NS={STEP_NS}"])
    compile_bench(RESET_SOURCES, reset_image)

    # each corner's tone level, with no comparator offset
    def level(corner):
        text = simulate(check_image, [f"+parameters={PARAMETERS / corner}.txt",
                                      "+comparator_offset=0", "+find_level"],
                        folder / f"level_{corner}.log")
        return corner, parse_level(text)

    # one simulation for each corner and offset, since the model reads both at time 0
    groups = {}
    for case in cases:
        groups.setdefault((case.corner, case.offset_mv), []).append(case)

    def check(key, levels):
        corner, offset_mv = key
        label = f"{corner}_{offset_mv:+g}mV"
        case_file = folder / f"cases_{label}.txt"
        case_file.write_text("".join(case_file_line(case, levels[corner]) for case in groups[key]))
        text = simulate(check_image, [f"+parameters={PARAMETERS / corner}.txt",
                                      f"+comparator_offset={offset_mv / 1000.0:.6g}",
                                      f"+cases={case_file}"],
                        folder / f"check_{label}.log")
        return text, parse_check(text, [case.name for case in groups[key]])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        reset_run = pool.submit(simulate, reset_image, [], folder / "logic_reset.log")
        levels = dict(pool.map(level, corners))
        checks = list(pool.map(lambda key: check(key, levels), groups))
        reset_text = reset_run.result()

    failures = []
    failed = unknown = 0
    ends = {}
    for text, (group_failed, group_unknown, group_ends) in checks:
        failures += failure_lines(text)
        failed += group_failed
        unknown += group_unknown
        ends.update(group_ends)
    reset_failed, reset_unknown = parse_reset(reset_text)
    failures += failure_lines(reset_text)

    # both ends of the range must be reached
    for end in (0, 31):
        if end not in ends.values():
            failed += 1
            failures.append(f"FAIL coverage: no case ends at code {end}")

    for corner in corners:
        print(f"tone level at {corner}: {levels[corner]:.3f} dBm")
    print(f"logic_check: {len(cases)} cases in {len(groups)} runs, "
          f"{sum(code == 0 for code in ends.values())} ending at code 0 and "
          f"{sum(code == 31 for code in ends.values())} at code 31")
    for line in failures[:SHOWN_FAILURES]:
        print(line)
    if len(failures) > SHOWN_FAILURES:
        print(f"{len(failures) - SHOWN_FAILURES} more failures are in the logs of {folder}")
    return failed + reset_failed, unknown + reset_unknown


def main():
    configured = os.environ.get("SIGNOFF_DIR")
    try:
        if configured:
            folder = Path(configured)
            folder.mkdir(parents=True, exist_ok=True)
            failures, unknown = run(folder.resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="logic-") as scratch:
                failures, unknown = run(Path(scratch))
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
