import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from erdrive_measure import read_wrdata, worst_stability  # noqa: E402

CODES = 32
STATES = 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = []
    for code in range(CODES):
        for state in range(STATES):
            columns = read_wrdata(folder / f"sparameters-{code}-{state}.data")
            if columns["frequency"][0] > 10e6 * 1.001 or columns["frequency"][-1] < 6e9 * 0.999:
                raise ValueError(f"code {code} state {state} does not span 10 MHz to 6 GHz")
            runs.append(tuple(columns[f"{name}_re"] + 1j * columns[f"{name}_im"]
                              for name in ("s11", "s12", "s21", "s22")))
    k_min, delta_max = worst_stability(runs)
    print(f"k_min = {k_min:.4g}")
    print(f"delta_max = {delta_max:.4f}")


if __name__ == "__main__":
    main()
