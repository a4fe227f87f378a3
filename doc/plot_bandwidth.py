"""Closed-loop bandwidth against N, one line a corner, from the sweep's model_n.csv (model)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet import CORNERS, SWEEP_COLUMNS, DatasheetError, read_csv  # noqa: E402

LOW_MHZ = 2
HIGH_MHZ = 5


def lines(path):
    """{corner: ([N], [bandwidth])}, N rising; a corner with two rows at one N is refused."""
    try:
        rows = read_csv(path, SWEEP_COLUMNS["model_n.csv"])
    except DatasheetError as error:
        raise SystemExit(str(error))
    found = {}
    for row in rows:
        points = found.setdefault(row["corner"], {})
        if row["n"] in points:
            raise SystemExit(f"{path}: two rows for {row['corner']} at N = {row['n']}")
        points[row["n"]] = row["bandwidth_mhz"]
    return {corner: (sorted(points), [points[n] for n in sorted(points)])
            for corner, points in sorted(found.items(), key=lambda item: CORNERS.index(item[0]))}


def main(table, output, title):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner, (divides, bandwidths) in lines(table).items():
        axes.plot(divides, bandwidths, marker="o", markersize=4, label=corner)
    axes.axhspan(LOW_MHZ, HIGH_MHZ, color="0.9", zorder=0, label=f"limits, {LOW_MHZ} to {HIGH_MHZ} MHz")
    axes.set_ylim(0, HIGH_MHZ + 1)
    axes.set_xticks(range(8, 17, 2))
    axes.set_xlabel("N")
    axes.set_ylabel("-3 dB bandwidth (MHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_bandwidth.py MODEL_N.csv OUTPUT.png TITLE")
    main(*sys.argv[1:])
