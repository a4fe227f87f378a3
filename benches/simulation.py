"""Running ngspice from the command benches, at the corner that signoff hands over."""

import os
import re
import resource
import signal
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# ngspice says these when a run is worthless
FAILURE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|singular matrix|"
    r"unable to open|no such (vector|command)|undefined parameter|can't find|is not a valid|too (few|many) parameters",
    re.I | re.M,
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str

    @property
    def includes(self):
        """The lines that load the models and the cells, for the top of every deck."""
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'


def corner():
    """The corner of this run. Every variable must be there: a bench never guesses its corner."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"run this bench through signoff: {', '.join(missing)} not set")
    environ = os.environ
    return Corner(environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]),
                  Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]),
                  environ.get("SIGNOFF_SEED", ""))


def stated_corners(config=ROOT / "signoff" / "pll.toml"):
    """{name: (vdd, temp)} of every sign-off corner, from the configuration and the limits it includes."""
    config = Path(config)
    try:
        settings = tomllib.loads(config.read_text())
        corners = list(settings.get("corner", []))
        if "include" in settings:
            corners += tomllib.loads((config.parent.parent / settings["include"]).read_text()).get("corner", [])
        stated = {entry["name"]: (float(entry["vdd"]), float(entry["temp"])) for entry in corners}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"can't read the corners from {config}: {error}") from None
    if not stated:
        raise SimulationError(f"{config} names no corner")
    return stated


def off_corner(corner, stated=None):
    """True when signoff runs this corner at another supply or temperature, as a row's `at` asks.

    A row at the corner's own conditions can't be told apart from the corner's own run.
    """
    stated = stated_corners() if stated is None else stated
    if corner.name not in stated:
        raise SimulationError(f"corner {corner.name!r} is not in the sign-off configuration")
    vdd, temp = stated[corner.name]
    return abs(corner.vdd - vdd) > 1e-6 or abs(corner.temp - temp) > 1e-6


def include(name):
    """An .include line for one of the project's circuit files (parameters, wires, the top level)."""
    path = CIRCUITS / name
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    return f'.include "{path}"\n'


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode and return its log. Any error, or a failed measure, raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    return _simulate(folder, name, minutes)


def _simulate(folder, name, minutes):
    # The limit is on ngspice's CPU time, not the clock: a niced run on a shared machine can wait
    # for a core far longer than it computes.
    seconds = max(1, round(minutes * 60))

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 5))

    before = _children_cpu()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              preexec_fn=limit)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    if done.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise SimulationError(f"{name}: ngspice had used {minutes:g} CPU minutes without finishing")
    # CPU of each run, for finding where a bench spends its time
    with open(folder / "cpu_runs.csv", "a") as record:
        record.write(f"{name},{_children_cpu() - before:.2f}\n")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    failed = FAILURE.search(log)
    if failed:
        raise SimulationError(f"{name}: {failed.group(0).strip()}; see {folder / name}.log")
    measure = re.search(r"^\s*(\w+)\s*=\s*failed|measure\s+(\w+).*failed", log, re.M | re.I)
    if measure:
        raise SimulationError(f"{name}: the measure {measure.group(1) or measure.group(2)} failed; see {folder / name}.log")
    return log


def figures(log, *names):
    """The named 'name = number' lines of a log, each required."""
    found = {key.lower(): float(value) for key, value in FIGURE.findall(log)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"the log has no value for {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds():
    """CPU seconds of every ngspice run of this process so far."""
    times = os.times()
    return times.children_user + times.children_system
