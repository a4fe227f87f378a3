"""Finished ngspice runs kept by their deck, so that a deck simulated once is read back, not rerun."""

import fcntl
import hashlib
import os
import re
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "runs"
FORMAT = "1"
RUN = "@run@"

INCLUDE = re.compile(r"""^\.(include|inc|lib)\s+(?:"([^"]+)"|'([^']+)'|(\S+))(.*)$""", re.I)
TOKEN = re.compile(r"[\s=(),{}'\"]+")

# A deck that reads anything but its includes could change without its key, so it always runs.
OTHER_INPUT = re.compile(r"\b(d_cosim|file|source|load|osdi|pre_osdi|codemodel)\b", re.I)

_loaded = {}


def _statements(text):
    """Lines with continuations joined, blank and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _included(line, base):
    """(path, the line without its path) for an .include or .lib line, else None."""
    match = INCLUDE.match(line)
    if not match:
        return None
    path = Path(match.group(2) or match.group(3) or match.group(4))
    return (path if path.is_absolute() else base / path), f".{match.group(1).lower()}{match.group(5)}"


def _tokens(lines):
    return {token for line in lines for token in TOKEN.split(line.lower()) if token}


def _load(path, seen=()):
    """Digest of an included file's top-level statements (its own includes by their digests), its
    .subckt bodies with theirs, and the words of its top level. Read once a process while unchanged."""
    if path in seen or not path.is_file():
        return f"missing {path}", {}, set()
    stat = path.stat()
    cached = _loaded.get(path)
    if cached and cached[0] == (stat.st_mtime_ns, stat.st_size):
        return cached[1]
    loose, blocks, body, depth = [], {}, [], 0
    words_of_loose = set()
    for line in _statements(path.read_text(errors="replace")):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if depth == 0:
                name, body = words[1].lower(), []
            depth += 1
        if depth:
            body.append(line)
        elif included := _included(line, path.parent):
            digest, child_blocks, child_words = _load(included[0], (*seen, path))
            loose.append(f"{included[1]} {digest}")
            words_of_loose |= child_words
            for child, text in child_blocks.items():
                blocks.setdefault(child, text)
        else:
            loose.append(line)
        if head == ".ends" and depth:
            depth -= 1
            if depth == 0:
                blocks[name] = ("\n".join(body), _tokens(body))
    words_of_loose |= _tokens(loose)
    result = hashlib.sha256("\n".join(loose).encode()).hexdigest(), blocks, words_of_loose
    _loaded[path] = ((stat.st_mtime_ns, stat.st_size), result)
    return result


def _reached(words, blocks):
    """Bodies of the subcircuits named in words, and of those they instantiate in turn."""
    found, queue = set(), list(words)
    while queue:
        name = queue.pop()
        if name in blocks and name not in found:
            found.add(name)
            queue.extend(blocks[name][1])
    return [blocks[name][0] for name in sorted(found)]


def key(deck, name, folder, environ=os.environ):
    """Digest of everything a run depends on, with the run's own name taken out; None when it can't be had.

    The title line and comments are left out, and an included netlist counts only for the
    subcircuits that the deck reaches, so another bench's copy of the same cells gives the same key.
    """
    folder = Path(folder)
    statements = _statements("\n".join(deck.splitlines()[1:]))
    if any(OTHER_INPUT.search(line) for line in statements):
        return None
    own, digests, blocks, words = [], [], {}, set()
    for line in statements:
        included = _included(line, folder)
        if included:
            digest, file_blocks, file_words = _load(included[0])
            own.append(included[1])
            digests.append(digest)
            words |= file_words
            for name_of_block, block in file_blocks.items():
                if name_of_block in blocks and blocks[name_of_block][0] != block[0]:
                    block = (blocks[name_of_block][0] + "\n" + block[0], blocks[name_of_block][1] | block[1])
                blocks[name_of_block] = block
        else:
            own.append(line)
    words |= _tokens(own)
    parts = [FORMAT, "\n".join(own).replace(name, RUN)] + digests + _reached(words, blocks)

    # ngspice's own start-up files and binary
    for candidate in (Path(environ.get("SPICE_USERINIT_DIR", folder)) / ".spiceinit", folder / ".spiceinit",
                      Path(environ.get("HOME", "/nonexistent")) / ".spiceinit"):
        if candidate.is_file():
            parts.append(candidate.read_text(errors="replace"))
    binary = shutil.which("ngspice", path=environ.get("PATH"))
    if binary is None:
        return None
    stat = Path(binary).stat()
    parts.append(f"{binary} {stat.st_size} {stat.st_mtime_ns}")
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


@contextmanager
def claimed(digest):
    """Hold the key while it is looked up and run, so a second bench with the same deck waits for the first."""
    STORE.mkdir(parents=True, exist_ok=True)
    with open(STORE / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


def fetch(digest, folder, name):
    """Copy a kept run's outputs into folder under this run's name. Returns (log, source) or None."""
    entry = STORE / digest
    try:
        manifest = (entry / "outputs").read_text().split("\n")
        log = (entry / "log").read_text()
        source = (entry / "source").read_text()
    except FileNotFoundError:
        return None
    kept = [stored for stored in manifest if stored]
    if not all((entry / "files" / stored).is_file() for stored in kept):
        shutil.rmtree(entry)
        return None
    for stored in kept:
        shutil.copyfile(entry / "files" / stored, Path(folder) / stored.replace(RUN, name))
    return log.replace(RUN, name), source


def keep(digest, folder, name, log, outputs):
    """Keep a finished run: its log and the files it wrote (names relative to folder)."""
    temporary = Path(tempfile.mkdtemp(prefix=".new_", dir=STORE))
    (temporary / "files").mkdir()
    stored = [output.replace(name, RUN) for output in outputs]
    for output, kept in zip(outputs, stored):
        shutil.copyfile(Path(folder) / output, temporary / "files" / kept)
    (temporary / "log").write_text(log.replace(name, RUN))
    (temporary / "source").write_text(str(Path(folder) / name))
    (temporary / "outputs").write_text("\n".join(stored))
    entry = STORE / digest
    if entry.exists():
        shutil.rmtree(entry)
    os.rename(temporary, entry)


def snapshot(folder):
    stamps = {}
    for path in Path(folder).iterdir():
        if path.is_file():
            stat = path.stat()
            stamps[path.name] = (stat.st_mtime_ns, stat.st_size)
    return stamps


def written(before, after, name):
    """Files that a run created or changed, less its deck, its log and the benches' records."""
    skip = {f"{name}.sp", f"{name}.log", "cpu_runs.csv", "reused_runs.csv"}
    return sorted(file for file, stamp in after.items() if before.get(file) != stamp and file not in skip)
