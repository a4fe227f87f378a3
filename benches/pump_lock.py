"""PFD and pump gain near lock against its gain farther out, on the pump bench's deck, at the middle of the control window."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import pump  # noqa: E402
from benches import pump_measure as measure  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402

# Offsets as sent, in one rising sweep. The 10 ps points cover the crossing with room for the drivers'
# -5 to +17 ps between sent and measured, and three points a side reach into the 60 to 200 ps fit.
NEAR = pump.OFFSET_STEP * np.arange(-7, 8)
SCHEDULE = np.concatenate((1e-12 * np.array([-200, -150, -100]), NEAR, 1e-12 * np.array([100, 140, 180])))
REACH = 20e-12
SPAN = 3 * pump.OFFSET_STEP


def main():
    corner = sim.corner()
    swing = stimulus.window()[1]
    code = pump.HIGHEST_CODE
    name = f"pump_{swing:.4f}_{code}"
    text, _ = pump.deck(corner, swing, code, SCHEDULE)
    sim.run(text, corner.folder, name)
    sweep = pump.read_sweep(corner, name, SCHEDULE)

    print(f"net charge into C1 per reference cycle at VDD - vctrl = {swing:.3f} V, code {code}")
    print("  sent_ps  measured_ps  charge_fc")
    for sent, offset, charge in zip(sweep["sent"], sweep["offset"], sweep["charge"]):
        print(f"  {sent * 1e12:7.0f}  {offset * 1e12:11.2f}  {charge * 1e15:9.4f}")

    near, far = measure.lock_gain(sweep["offset"], sweep["charge"], REACH, pump.FIT_FROM, pump.OFFSET_SPAN, SPAN)
    crossing = measure.farthest_crossing(sweep["offset"], sweep["charge"])
    print(f"zero_crossing_ps = {crossing * 1e12:.2f}")
    print(f"gain_near_lock_ua = {near * 1e6:.3f}")
    print(f"gain_far_ua = {far * 1e6:.3f}")
    print(f"lock_gain_ratio = {near / far:.3f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"pump_lock bench: {error}", file=sys.stderr)
        sys.exit(1)
