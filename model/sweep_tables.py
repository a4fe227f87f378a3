"""Ring tuning tables at the sweeps' conditions, read from the committed doc/sweeps/ring_tuning.csv."""

import csv
from pathlib import Path

SWEEPS = Path(__file__).resolve().parent.parent / "doc" / "sweeps" / "ring_tuning.csv"
POINTS = ("lo", "mid", "hi")
BANDS = range(8)


class SweepError(Exception):
    pass


def table(process, temp_c, vdd, path=SWEEPS):
    """Eight (lo, mid, hi) rows in MHz for one process, temperature and supply, and the supply in volts."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from error

    found = {}
    where = f"{process} {vdd:g} V {temp_c} C"
    try:
        for row in csv.DictReader(lines):
            if row["process"] != process or int(row["temp_c"]) != temp_c or abs(float(row["vdd_v"]) - vdd) > 1e-6:
                continue
            key = (int(row["band"]), row["point"])
            if key in found:
                raise SweepError(f"{path}: {where} band {key[0]} {key[1]} appears twice")
            found[key] = float(row["frequency_mhz"])
    except (KeyError, TypeError, ValueError) as error:
        raise SweepError(f"{path}: unreadable row ({error})") from error

    rows = []
    for band in BANDS:
        missing = [point for point in POINTS if (band, point) not in found]
        if missing:
            raise SweepError(f"{path}: {where} band {band} has no {', '.join(missing)}")
        row = tuple(found[(band, point)] for point in POINTS)
        if not 0 < row[0] < row[1] < row[2]:
            raise SweepError(f"{path}: {where} band {band} does not rise over the window: {row}")
        rows.append(row)
    return tuple(rows), float(vdd)
