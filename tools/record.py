import csv
import fcntl
import subprocess
from pathlib import Path

SOURCES = ["circuit", "benches", "bolsplit", "layout", "signoff", "tools"]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    # the sources only, since a record that a run writes is itself tracked
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *SOURCES],
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes to its sources" if dirty else "")


def load(path):
    if not path.exists():
        return []
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def cell(row, name, digits=2):
    value = row.get(name, "")
    if value in ("", None):
        return ""
    return f"{float(value):.{digits}f}"


def replace_corner(path, corner, fresh, write):
    # two corners may finish together
    lock = Path("build") / f"{path.stem}.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        write([row for row in load(path) if row["corner"] != corner] + fresh)
