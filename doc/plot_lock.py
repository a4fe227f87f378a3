"""Lock transient of the transistor loop with the model's step response overlaid, and vctrl."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import read_waveforms  # noqa: E402


def errors(path):
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise SystemExit(f"{path} is not a table of time and phase error")
    return data[:, 0], data[:, 1]


def main(folder, vdd, output, title):
    folder, vdd = Path(folder), float(vdd)
    wave = read_waveforms(folder / "loop.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=110)
    times, measured = errors(folder / "loop_errors.csv")
    top.plot(times * 1e-3, measured, marker=".", markersize=3, label="transistors")
    model_times, predicted = errors(folder / "model_errors.csv")
    top.plot(model_times * 1e-3, predicted, linestyle="--", label="model")
    top.axhspan(-150, 150, color="0.9", zorder=0)
    top.set_ylabel("t_fb - t_ref (ps)")
    top.set_title(title, fontsize=9)
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    bottom.plot(wave["time"] * 1e6, vdd - wave["vctrl"])
    bottom.set_ylabel("VDD - vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_lock.py LOOP_RUN_FOLDER VDD OUTPUT.png TITLE")
    main(*sys.argv[1:])
