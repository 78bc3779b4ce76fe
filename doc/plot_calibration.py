import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from erdrive_measure import read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder of the whole bench")
    parser.add_argument("target", type=Path, help="PNG to write")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--band", required=True, help="band of the run, in MHz")
    parser.add_argument("--view", required=True, help="which blocks ran extracted and which as schematics")
    parser.add_argument("--run", required=True, help="the command and commit that made the data")
    options = parser.parse_args()
    folder, target = options.folder, options.target
    # the last calibration is the one whose figures the bench printed
    runs = sorted(folder.glob("calibration_*.data"), key=lambda path: int(path.stem.split("_")[1]))
    if not runs:
        sys.exit(f"no calibration data in {folder}")
    columns = read_wrdata(runs[-1])
    time_ns = columns["time"] * 1e9
    vdd = float(np.max(columns["v(done)"]))
    code = sum((columns[f"v(code{bit})"] > vdd / 2).astype(int) << bit for bit in range(5))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.step(time_ns, code, where="post", color="black")
    upper.set_ylabel("bias code")
    upper.set_ylim(-1, 32)
    lower.plot(time_ns, columns["v(xdut.hold_a)"] * 1e3, label="hold_a (attenuated drive)")
    lower.plot(time_ns, columns["v(xdut.hold_b)"] * 1e3, label="hold_b (direct drive)")
    lower.set_ylabel("held reading (mV)")
    lower.set_xlabel("time (ns)")
    lower.legend(loc="lower right")
    # the view goes on a line of its own, which keeps a long one inside the figure
    upper.set_title(f"erdrive start-up calibration, {options.corner}, {options.band} MHz band\n"
                    f"{options.view}", fontsize=9)
    figure.text(0.01, 0.005, options.run, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()
