"""Phase noise at 800 MHz by source, from the model bench's phase_noise.csv (an estimate)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"ring": "ring (ISF and .noise)", "bias": "bias generator", "prop_pump": "proportional pump",
          "int_pump": "integral pump"}


def main(table, output, title):
    with open(table) as handle:
        names = handle.readline().strip().split(",")
    data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2 or names[0] != "frequency_hz":
        raise SystemExit(f"{table} is not a phase-noise table")
    frequency = data[:, 0]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    total = np.zeros_like(frequency)
    for column, name in enumerate(names[1:], start=1):
        source = name.removesuffix("_dbc_per_hz")
        axes.semilogx(frequency, data[:, column], label=LABELS.get(source, source))
        total += 10 ** (data[:, column] / 10)
    axes.semilogx(frequency, 10 * np.log10(total), color="black", linewidth=1.5, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_phase_noise.py PHASE_NOISE.csv OUTPUT.png TITLE")
    main(*sys.argv[1:])
