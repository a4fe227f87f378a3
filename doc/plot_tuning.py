"""Ring tuning curves per band, from the figures a ring bench run printed (its command.log)."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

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


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_tuning.py COMMAND_LOG PLL_PARAMS OUTPUT.png TITLE")
    main(*sys.argv[1:])
