"""Run one signoff sim of the sweeps and keep its log, times and exit code beside its output folder."""

import json
import resource
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path


def main(argv):
    if len(argv) < 3 or argv[1] != "--":
        print("usage: run.py RECORD -- COMMAND ...", file=sys.stderr)
        return 2
    record = Path(argv[0])
    command = argv[2:]
    record.parent.mkdir(parents=True, exist_ok=True)

    started = datetime.now(timezone.utc)
    wall = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(record.with_suffix(".log"), "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ngspice runs are grandchildren, reaped by signoff, so they count here too
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    record.write_text(json.dumps({
        "command": " ".join(command),
        "started_utc": started.strftime("%Y-%m-%d %H:%M:%S"),
        "wall_s": round(time.monotonic() - wall, 1),
        "cpu_s": round(cpu, 1),
        "returncode": done.returncode,
    }, indent=1) + "\n")

    # A failed run is recorded, not fatal here: the collector writes it down and fails the target.
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
