import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from erdrive_measure.results_table import (CORNERS, markdown, read_benches,  # noqa: E402
                                           read_limits, read_values, rst)


def main():
    parser = argparse.ArgumentParser(description="table of a sign-off run's figures by corner")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--rows", nargs="*", help="rows to print, in this order (default: all)")
    parser.add_argument("--limits", nargs="*", help="configuration files whose [[spec]] bounds fill a limit column")
    parser.add_argument("--format", choices=["markdown", "rst"], default="markdown")
    parser.add_argument("--model-bench", default="model",
                        help="bench whose figures come from the model, marked M (needs --limits)")
    parser.add_argument("--logic-benches", nargs="*", default=["logic", "flow"],
                        help="benches of the logic, marked L (needs --limits)")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    options = parser.parse_args()
    try:
        table = read_values(options.values)
        limits = read_limits(options.limits) if options.limits is not None else None
        rows = options.rows if options.rows is not None else list(table)
        benches = read_benches(options.limits) if options.limits is not None else {}
        marks = {row: "M" for row in rows if benches.get(row) == options.model_bench}
        marks.update({row: "L" for row in rows if benches.get(row) in options.logic_benches})
        if options.format == "markdown":
            print(markdown(table, rows, limits, marks), end="")
        else:
            print(rst(table, rows, limits, marks, tuple(options.corners)), end="")
    except ValueError as error:
        print(f"results table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
