import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
# the sweep bench reads its code list the same way
sys.path.insert(0, str(ROOT / "benches"))
from erdrive_measure import next_code_steps, read_code_rows  # noqa: E402
from sweep import parse_codes  # noqa: E402

FIELDS = ["corner", "code", "ss_db", "dev6_db", "dev8_db", "step6_db", "flat6_db",
          "ss_repeat_db", "ss_estimate_db", "settle_ns", "top_dbm", "reason", "run"]
MAIN_FIELDS = ["ss_db", "dev6_db", "dev8_db", "flat6_db"]
# figure, axis label, and the axis range where the calibration can land (None: the data's own)
PANELS = [
    ("ss_db", "small-signal gain (dB)", None),
    ("flat6_db", "gain at +6 dBm less gain at\n6.02 dB lower drive (dB)", (-1.5, 1.5)),
    ("dev6_db", "gain at +6 dBm less\nsmall-signal gain (dB)", (-1.5, 1.5)),
    ("step6_db", "change of the +6 dBm deviation\nto the next code (dB)", (-0.3, 0.3)),
    ("dev8_db", "gain at +8 dBm less\nsmall-signal gain (dB)", (-1.5, 1.5)),
]


def corner_rows(folder, codes, run):
    """Rows of a corner's run folder for the codes asked, with a reason where a code is missing."""
    corner = folder.name
    try:
        found = {row["code"]: row for row in read_code_rows(folder / "sweep.csv")}
    except ValueError as error:
        found, missing = {}, f"no result: {error}"
    else:
        missing = f"no result: the run stopped before this code, see {folder}/command.log"
    rows = []
    for code in codes:
        row = dict(found.get(code, {"code": code, "reason": missing}))
        row.update(corner=corner, run=run)
        rows.append(row)
    steps = next_code_steps([row["code"] for row in rows], [row.get("dev6_db") for row in rows])
    for row in rows:
        row["step6_db"] = steps[row["code"]]
    return rows


def write_table(path, rows, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generator}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            cells = {}
            for name in FIELDS:
                value = row.get(name)
                if value is None:
                    cells[name] = ""
                elif isinstance(value, float):
                    cells[name] = f"{value:.4f}"
                else:
                    cells[name] = value
            writer.writerow(cells)


def plot(path, rows, corners, generator):
    figure, axes = plt.subplots(3, 2, sharex=True, figsize=(8.5, 8.0))
    axes = axes.flatten()
    for axis, (name, label, limits) in zip(axes, PANELS):
        for corner in corners:
            own = [row for row in rows if row["corner"] == corner]
            codes = np.array([row["code"] for row in own])
            values = np.array([row.get(name) if row.get(name) is not None else np.nan
                               for row in own], dtype=float)
            if limits is None:
                axis.plot(codes, values, marker=".", label=corner)
                continue
            # off-scale points sit on the edge as triangles pointing where they lie
            shown = np.clip(values, *limits)
            line, = axis.plot(codes, shown, marker=".", label=corner)
            below, above = values < limits[0], values > limits[1]
            axis.plot(codes[below], shown[below], "v", color=line.get_color())
            axis.plot(codes[above], shown[above], "^", color=line.get_color())
            axis.set_ylim(limits[0] * 1.05, limits[1] * 1.05)
            axis.axhline(0.0, color="grey", linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
        axis.set_xlim(-0.5, 31.5)
        axis.set_xticks(range(0, 32, 4))
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    # the lowest panel of each column carries the code axis
    for axis in axes[3:5]:
        axis.set_xlabel("bias code", fontsize=8)
        axis.tick_params(labelbottom=True)

    notes = axes[-1]
    notes.axis("off")
    handles, labels = axes[0].get_legend_handles_labels()
    notes.legend(handles, labels, loc="upper left", fontsize=8, frameon=False)
    counts = []
    for corner in corners:
        own = [row for row in rows if row["corner"] == corner]
        missing = sum(1 for row in own if any(row.get(name) is None for name in MAIN_FIELDS))
        counts.append(f"{corner}: {missing} with a figure missing, "
                      f"{sum(1 for row in own if row['reason']) - missing} more with a remark")
    notes.text(0.0, 0.45, "codes (reasons in doc/sweep.csv)\n" + "\n".join(counts), fontsize=8,
               va="top", transform=notes.transAxes)
    figure.suptitle("erdrive 32-code compression sweep, forced code, 915 MHz", fontsize=10)
    figure.text(0.01, 0.005, generator, fontsize=6, va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 0.97))
    figure.savefig(path, dpi=80, metadata={"Description": generator})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path,
                        help="run folders, each named by its corner")
    parser.add_argument("--codes", default="0-31")
    parser.add_argument("--command", required=True, help="the command that made the run folders")
    parser.add_argument("--commit", required=True, help="the commit that the run simulated")
    parser.add_argument("--views", default="", help="what signoff said it simulated")
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    options = parser.parse_args()
    codes = parse_codes(options.codes)

    rows = []
    for folder in options.folders:
        rows += corner_rows(folder, codes,
                            f"{options.command} at commit {options.commit}, folder {folder}")
    views = options.views or "signoff did not say which netlists it simulated"
    generator = (f"generated by make sweep at commit {options.commit}: {options.command}, then "
                 f"python3 doc/sweep_report.py. {views}")
    write_table(options.csv, rows, generator)
    plot(options.plot, rows, [folder.name for folder in options.folders], generator)

    failed = [f"{row['corner']} code {row['code']}" for row in rows
              if row["reason"].startswith(("simulation failed", "no result"))]
    if failed:
        print(f"sweep report: no figures for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
