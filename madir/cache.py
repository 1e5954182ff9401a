"""Block runs shared by the model and lane benches of one corner, keyed by every input they read."""

import fcntl
import hashlib
import pickle

from madir import spice

FOLDER = spice.ROOT / "build" / "cache"


def key(*parts):
    """Hash of the inputs without their comment lines: signoff names the bench in the netlist's first."""
    digest = hashlib.sha256()
    for part in parts:
        text = "\n".join(line for line in part.splitlines() if not line.lstrip().startswith("*"))
        digest.update(text.encode())
        digest.update(b"\0")
    for path in sorted((spice.ROOT / "madir").glob("*.py")) + [spice.ROOT / "circuits" / "lane.sp"]:
        digest.update(path.read_bytes())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


def shared(name, parts, compute):
    """compute() once for these inputs; a second bench asking meanwhile waits for the first.

    Returns (value, True when it came from an earlier run).
    """
    FOLDER.mkdir(parents=True, exist_ok=True)
    stem = FOLDER / f"{name}-{key(*parts)}"
    store = stem.with_suffix(".pickle")
    with open(stem.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if store.exists():
            return pickle.loads(store.read_bytes()), True
        value = compute()
        partial = stem.with_suffix(".partial")
        partial.write_bytes(pickle.dumps(value))
        partial.replace(store)
        return value, False
