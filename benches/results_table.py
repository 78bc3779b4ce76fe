import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from erdrive_measure.results_table import markdown, read_limits, read_values  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="markdown table of a sign-off run's figures by corner")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--rows", nargs="*", help="rows to print, in this order (default: all)")
    parser.add_argument("--limits", nargs="*", help="configuration files whose [[spec]] bounds fill a limit column")
    options = parser.parse_args()
    try:
        limits = read_limits(options.limits) if options.limits is not None else None
        print(markdown(read_values(options.values), options.rows, limits), end="")
    except ValueError as error:
        print(f"results table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
