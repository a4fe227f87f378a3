"""Ring tuning curves per band, from a ring bench run's command.log or from the sweep's ring_tuning.csv."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet import SWEEP_COLUMNS, DatasheetError, read_csv  # noqa: E402

POINTS = ("lo", "mid", "hi")


def read(log_path, params_path):
    text = open(log_path).read()
    values = {(int(band), point): float(value) for band, point, value in
              re.findall(r"^f_b(\d)_(lo|mid|hi)_mhz = (\S+)$", text, re.M)}
    if len(values) != 8 * len(POINTS):
        raise SystemExit(f"{log_path} does not hold the 24 tuning figures")
    params = dict(re.findall(r"\b(sw_min|sw_max)\s*=\s*([0-9.]+)", open(params_path).read()))
    low, high = float(params["sw_min"]), float(params["sw_max"])
    return values, (low, (low + high) / 2, high)


def main(log_path, params_path, output, title):
    values, swings = read(log_path, params_path)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in range(8):
        axes.plot(swings, [values[band, point] for point in POINTS], marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(400, 800, color="0.9", zorder=0)
    axes.set_xlabel("VDD - vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_yscale("log")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def read_sweep(path):
    """{(process, vdd): {band: {point: [(temperature, frequency)]}}} from ring_tuning.csv."""
    try:
        rows = read_csv(path, SWEEP_COLUMNS["ring_tuning.csv"])
    except DatasheetError as error:
        raise SystemExit(str(error))
    conditions = {}
    for row in rows:
        bands = conditions.setdefault((row["process"], row["vdd_v"]), {})
        bands.setdefault(row["band"], {}).setdefault(row["point"], []).append((row["temp_c"], row["frequency_mhz"]))
    for (process, vdd), bands in conditions.items():
        for band, points in bands.items():
            temperatures = [sorted(temp for temp, _ in points.get(point, [])) for point in POINTS]
            if not temperatures[0] or temperatures.count(temperatures[0]) != len(POINTS):
                raise SystemExit(f"{path}: {process} at {vdd:g} V, band {band} lacks a point at some temperature")
    return conditions


def sweep(table, output, title):
    conditions = read_sweep(table)
    order = {"tt": 0, "ss": 1, "ff": 2}
    processes = sorted({process for process, _ in conditions}, key=lambda process: (order.get(process, 3), process))
    supplies = sorted({vdd for _, vdd in conditions})

    # a row of panels for each supply and a column for each process, which keeps the picture under 100 kB
    figure, panels = plt.subplots(len(supplies), len(processes), sharex=True, sharey=True,
                                  figsize=(2.6 * len(processes) + 1.8, 2.3 * len(supplies) + 0.6), dpi=85,
                                  squeeze=False)
    for row, vdd in enumerate(supplies):
        for column, process in enumerate(processes):
            axes = panels[row][column]
            if (process, vdd) not in conditions:
                axes.set_visible(False)
                continue
            draw_panel(axes, conditions[process, vdd])
            axes.set_title(f"{process}, {vdd:g} V", fontsize=8)
            if row == len(supplies) - 1:
                axes.set_xlabel("temperature (°C)")

    first = panels[0][0]
    bottom, top = first.get_ylim()
    first.set_yticks([tick for tick in (100, 200, 400, 800, 1600, 3200) if bottom <= tick <= top])
    first.set_ylim(bottom, top)
    first.yaxis.set_major_formatter(ScalarFormatter())
    first.yaxis.set_minor_formatter(NullFormatter())
    for row in panels:
        row[0].set_ylabel("ring frequency (MHz)", fontsize=8)
    handles, labels = first.get_legend_handles_labels()
    figure.legend(handles, labels, loc="center right", fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=(0, 0, 0.9, 1))
    figure.savefig(output)


def draw_panel(axes, bands):
    temperatures = [temp for points in bands.values() for temp, _ in points["mid"]]
    coldest, hottest = min(temperatures), max(temperatures)
    span = max(hottest - coldest, 40)
    shift = span * 0.012
    axes.set_xlim((coldest + hottest) / 2 - 0.6 * span, (coldest + hottest) / 2 + 0.6 * span)
    for band in sorted(bands):
        edges = {point: dict(bands[band][point]) for point in POINTS}
        temperatures = sorted(edges["mid"])
        middle = [edges["mid"][temp] for temp in temperatures]
        low = [edges["mid"][temp] - edges["lo"][temp] for temp in temperatures]
        high = [edges["hi"][temp] - edges["mid"][temp] for temp in temperatures]
        axes.errorbar([temp + (band - 3.5) * shift for temp in temperatures], middle, yerr=[low, high],
                      marker="o", markersize=3, capsize=2, label=f"band {band}")
    axes.axhspan(400, 800, color="0.9", zorder=0)
    axes.set_yscale("log")
    axes.grid(True, which="both", alpha=0.3)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "--sweep":
        sweep(*sys.argv[2:])
    elif len(sys.argv) == 5:
        main(*sys.argv[1:])
    else:
        raise SystemExit("usage: plot_tuning.py COMMAND_LOG PLL_PARAMS OUTPUT.png TITLE\n"
                         "       plot_tuning.py --sweep RING_TUNING.csv OUTPUT.png TITLE")
