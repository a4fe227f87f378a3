"""Lock transient of the transistor loop: phase error at the PFD per reference cycle, and vctrl."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_measure as measure  # noqa: E402
from benches.loop import read_waveforms  # noqa: E402


def main(waveforms, vdd, output, title):
    vdd = float(vdd)
    wave = read_waveforms(waveforms)
    reference = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    feedback = measure.crossings(wave["time"], wave["fdiv"], vdd / 2)
    times, errors = measure.phase_errors(reference, feedback)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=110)
    top.plot(times * 1e6, errors * 1e12, marker=".", markersize=3)
    top.axhspan(-150, 150, color="0.9", zorder=0)
    top.set_ylabel("t_fb - t_ref (ps)")
    top.set_title(title, fontsize=9)
    top.grid(True, alpha=0.3)
    bottom.plot(wave["time"] * 1e6, vdd - wave["vctrl"])
    bottom.set_ylabel("VDD - vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_lock.py LOOP_WAVEFORMS VDD OUTPUT.png TITLE")
    main(*sys.argv[1:])
