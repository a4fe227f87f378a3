import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from analog import Ring  # noqa: E402

# band 0 reaches 30 % below its middle and 40 % above it; the others 50 % either way
EVEN = [(100.0 * (1 - 0.5), 100.0, 100.0 * (1 + 0.5)) for _ in range(8)]


def table(band, low_reach, high_reach):
    rows = list(EVEN)
    rows[band] = (200.0 * (1 - low_reach), 200.0, 200.0 * (1 + high_reach))
    return rows


def test_middles_in_hz_and_the_least_reach():
    ring = Ring.from_tuning("test", table(0, 0.3, 0.4))
    assert ring.middles == pytest.approx((200e6,) + (100e6,) * 7)
    assert ring.span == pytest.approx(0.3)
    assert ring.frequency(0, -1) == pytest.approx(140e6)


@pytest.mark.parametrize("band", [0, 7])
@pytest.mark.parametrize("low_reach, high_reach", [(0.2, 0.45), (0.45, 0.2)])
def test_least_reach_on_either_side_of_any_band(band, low_reach, high_reach):
    assert Ring.from_tuning("test", table(band, low_reach, high_reach)).span == pytest.approx(0.2)


@pytest.mark.parametrize("rows", [
    EVEN[:7],
    EVEN + [EVEN[0]],
    [(100.0, 100.0)] + EVEN[1:],
    [(150.0, 100.0, 50.0)] + EVEN[1:],
    [(0.0, 100.0, 150.0)] + EVEN[1:],
])
def test_short_or_falling_tables_are_refused(rows):
    with pytest.raises(ValueError):
        Ring.from_tuning("test", rows)
