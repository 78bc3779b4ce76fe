import argparse
import io
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from erdrive_measure import read_records  # noqa: E402

LIMITS = ROOT / "signoff" / "erdrive.limits.toml"
LARGEST_BYTES = 100_000
DPI = 72


class PlotError(Exception):
    pass


def records(doc):
    """Every record table of one make model-records run, and the commit it names."""
    tables, generators = {}, set()
    for name in ["curves", "flatness", "summary", "calibration_sweep"]:
        try:
            generator, rows = read_records(doc / f"model_{name}.csv", name)
        except ValueError as error:
            raise PlotError(str(error)) from None
        tables[name] = rows
        generators.add(generator)
    if len(generators) != 1:
        raise PlotError(f"the record tables come from different runs: {sorted(generators)}")
    match = re.match(r"make model-records at commit (\S+) ", generators.pop())
    if match is None:
        raise PlotError("the record tables do not name the make model-records run")
    corners = list(dict.fromkeys(row["corner"] for row in tables["summary"]))
    return tables, match.group(1), corners


def source(commit):
    return (f"erdrive model with parameters fitted on the extracted core\n"
            f"make model-records at commit {commit}, drawn by make datasheet-plots")


def chosen_code(tables, corner):
    codes = [row["code"] for row in tables["summary"]
             if row["corner"] == corner and row["role"] == "calibrated"]
    if len(codes) != 1:
        raise PlotError(f"the summary gives {len(codes)} calibrated codes at {corner}")
    return codes[0]


def columns(rows, *names):
    if not rows:
        raise PlotError("a plotted curve has no points")
    return [np.array([row[name] for row in rows], dtype=float) for name in names]


def corner_axes(corners, **options):
    if len(corners) > 4:
        raise PlotError(f"{len(corners)} corners do not fit a 2 by 2 figure")
    figure, axes = plt.subplots(2, 2, figsize=(9, 6.6), layout="constrained", **options)
    for axis in axes.flatten()[len(corners):]:
        axis.set_visible(False)
    return figure, axes.flatten()[:len(corners)]


def save(figure, path, commit, title):
    figure.suptitle(f"{title}\n{source(commit)}", fontsize=9)
    picture = io.BytesIO()
    figure.savefig(picture, dpi=DPI)
    plt.close(figure)
    # a palette of 256 colours keeps 32 anti-aliased curves within the size budget
    picture.seek(0)
    Image.open(picture).convert("RGB").quantize(colors=256).save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST_BYTES:
        raise PlotError(f"{path} takes {size} bytes, more than {LARGEST_BYTES}")
    print(f"{path}: {size} bytes")


def plot_flatness(tables, commit, corners, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.2), sharey=True, layout="constrained")
    for axis, role in zip(axes, ["code 16", "calibrated"]):
        for corner in corners:
            rows = [row for row in tables["flatness"]
                    if row["corner"] == corner and row["role"] == role]
            output, flatness = columns(rows, "pout_dbm", "flatness_db")
            axis.plot(output, flatness, label=f"{corner}, code {rows[0]['code']}")
        for level in (6.0, 8.0):
            axis.axvline(level, color="grey", linestyle=":", linewidth=0.8)
        axis.axhline(0.0, color="black", linewidth=0.6)
        axis.set_title(f"{role}" if role == "code 16" else "calibrated code", fontsize=9)
        axis.set_xlabel("output power (dBm)")
        axis.set_xlim(-20, 15)
        axis.set_ylim(-2.0, 1.0)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
    axes[0].set_ylabel("gain less small-signal gain (dB)")
    save(figure, path, commit, "Gain flatness against output power")


def plot_compression(tables, commit, corners, path):
    figure, axes = corner_axes(corners, sharex=True)
    colours = plt.get_cmap("viridis")
    for axis, corner in zip(axes, corners):
        chosen = chosen_code(tables, corner)
        lowest, highest = np.inf, -np.inf
        for code in range(32):
            rows = sorted((row for row in tables["curves"]
                           if row["corner"] == corner and row["code"] == code),
                          key=lambda row: row["pin_dbm"])
            output, gain = columns(rows, "pout_dbm", "gain_db")
            lowest, highest = min(lowest, gain[0]), max(highest, gain.max())
            if code == chosen:
                axis.plot(output, gain, color="red", linewidth=1.4, zorder=3,
                          label=f"calibrated, code {code}")
            else:
                axis.plot(output, gain, color=colours(code / 31), linewidth=0.7)
        # past saturation the gain falls 1 dB for each dB of drive at one output, which is cut
        axis.set_ylim(lowest - 2.0, highest + 0.5)
        axis.set_title(corner, fontsize=9)
        axis.set_xlim(-25, 17)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
        if axis.get_subplotspec().is_last_row():
            axis.set_xlabel("output power (dBm)")
        axis.set_ylabel("gain (dB)")
    bar = figure.colorbar(plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, 31)),
                          ax=list(axes), shrink=0.8)
    bar.set_label("bias code")
    save(figure, path, commit, "Compression of all 32 codes")


def plot_ampm(tables, commit, corners, path):
    figure, axis = plt.subplots(figsize=(7, 4.4), layout="constrained")
    for corner in corners:
        code = chosen_code(tables, corner)
        rows = [row for row in tables["curves"] if row["corner"] == corner and row["code"] == code]
        rows.sort(key=lambda row: row["pin_dbm"])
        output, phase = columns(rows, "pout_dbm", "phase_deg")
        change = (phase - phase[0] + 180.0) % 360.0 - 180.0
        axis.plot(output, change, label=f"{corner}, code {code}")
    axis.axvline(6.0, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlim(-20, 17)
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("phase change from small signal (deg)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    save(figure, path, commit, "AM-PM at the calibrated code")


def flatness_limit():
    try:
        rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
        return float(rows["function_corners"]["max"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read function_corners from {LIMITS}: {error}") from None


def plot_calibration_sweep(tables, commit, corners, path):
    limit = flatness_limit()
    figure, axes = corner_axes(corners, sharex=True)
    for axis, corner in zip(axes, corners):
        rows = [row for row in tables["calibration_sweep"] if row["corner"] == corner]
        for offset in sorted({row["comparator_offset_mv"] for row in rows}):
            own = sorted((row for row in rows if row["comparator_offset_mv"] == offset),
                         key=lambda row: row["tone_offset_db"])
            tone, flatness = columns(own, "tone_offset_db", "flat6_db")
            axis.plot(tone, flatness, marker=".", label=f"{offset:+g} mV")
        failed = [row for row in rows
                  if abs(row["flat6_db"]) > limit or row["code_at_limit"] or not row["done"]]
        if failed:
            tone, flatness = columns(failed, "tone_offset_db", "flat6_db")
            axis.plot(tone, flatness, linestyle="none", marker="o", markersize=9,
                      markerfacecolor="none", markeredgecolor="red", label="fails")
            for row in failed:
                axis.annotate(f"code {row['code']}", (row["tone_offset_db"], row["flat6_db"]),
                              textcoords="offset points", xytext=(6, -3), fontsize=6,
                              color="red")
        for edge in (-limit, limit):
            axis.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        if axis.get_subplotspec().is_last_row():
            axis.set_xlabel("tone offset from the calibration tone (dB)")
        axis.set_ylabel("tone flatness (dB)")
        axis.grid(alpha=0.3)
    # every panel has the same lines, so one legend serves them all
    handles, labels = axes[0].get_legend_handles_labels()
    if "fails" not in labels:
        for axis in axes[1:]:
            more, names = axis.get_legend_handles_labels()
            if "fails" in names:
                handles.append(more[names.index("fails")])
                labels.append("fails")
                break
    figure.legend(handles, labels, loc="outside right center", fontsize=7,
                  title="comparator\noffset", title_fontsize=7)
    save(figure, path, commit, "Tone flatness after one calibration against tone and comparator "
                               "offset")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    tables, commit, corners = records(arguments.doc)
    plot_flatness(tables, commit, corners, arguments.doc / "flatness.png")
    plot_compression(tables, commit, corners, arguments.doc / "compression.png")
    plot_ampm(tables, commit, corners, arguments.doc / "ampm.png")
    plot_calibration_sweep(tables, commit, corners, arguments.doc / "calibration_sweep.png")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)
