"""ngspice runs on the SG13G2 kit: corner headers, cell netlists, batch runs and raw files."""

import fcntl
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# CORNERS
# The same corners as signoff/madir.limits.toml, for runs outside signoff.
CORNERS = {
    "typical": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", vdd=1.2, vcc=2.5, temp=25),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.14, vcc=2.375, temp=85),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.26, vcc=2.625, temp=0),
}


# The lane, model and logic benches, whose limits leave them the most room (the lane and model
# benches end near a quarter of their 60 minutes), run at this niceness and yield the cores to the
# benches with 10 and 20 minute limits, the delay bench's segments first.
BACKGROUND_NICENESS = 5


class SimulationError(RuntimeError):
    pass


def corner_header(corner, temp=None):
    """Header of a named corner, or of a dict with the keys of CORNERS' entries (named by 'name')."""
    c = corner if isinstance(corner, dict) else CORNERS[corner]
    name = c.get("name", "corner") if isinstance(corner, dict) else corner
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['dio']}",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd']}",
        f".param vcc={c['vcc']}",
    ]
    return "\n".join(lines) + "\n"


def header_from_env():
    """The corner header that signoff wrote, or the local copy when run by hand."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return corner_header(os.environ.get("SIGNOFF_CORNER", "typical"))


def corner_values(header):
    """vdd, vcc and temperature as written in a header."""
    values = {}
    for key in ("vdd", "vcc"):
        found = re.search(rf"^\.param\s+{key}\s*=\s*([0-9.eE+-]+)", header, re.M)
        if not found:
            raise SimulationError(f"header has no {key}")
        values[key] = float(found.group(1))
    found = re.search(r"^\.temp\s+([0-9.eE+-]+)", header, re.M)
    if not found:
        raise SimulationError("header has no .temp")
    values["temp"] = float(found.group(1))
    return values


# CELL NETLISTS

def subckt_names(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def cell_netlist(names):
    """Concatenated circuits/NAME.sp files, each once, with kit standard cells when used."""
    parts = []
    for name in names:
        parts.append((ROOT / "circuits" / f"{name}.sp").read_text())
    text = "\n".join(parts)
    if re.search(r"\bsg13g2_[a-z0-9]+_[0-9]+\b", text) and ".subckt sg13g2_" not in text.lower():
        parts.append(f".include {STDCELL}")
    return "\n".join(parts) + "\n"


def netlist_from_env(names):
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return cell_netlist(names)


# RUNS

SPICEINIT = """set num_threads=1
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""


# KLU factors the lane's matrix in about a third of Sparse's time, with the same time points
# (a 10 ns lane power-up at fast: 134 against 187 CPU s); the device models take the rest. Only
# the power-ups from zero (uic) take it: in an operating point KLU cannot place a .nodeset on a
# node without a matrix entry of its own, and it found the tree deck's matrix singular at a PSP
# noise node, where Sparse solves both.
SOLVERS = ("klu", "sparse")


# CORE SLOTS
# signoff starts as many benches as there are cores and counts one core a bench, but the lane,
# model and delay benches start several ngspice runs side by side. With more runs than cores each
# run's own CPU grows: the tree run at typical costs 213 CPU s alone and 217 to 225 s each with
# eight copies at once on eight cores, but 449 to 525 s in a CI run that had about thirty runs on
# eight cores. So every run first takes one of as many slots as the machine has cores, each a
# file lock that the kernel frees when its holder exits. A run whose process is niced (the lane
# and model benches') looks for a free slot ten times less often, so a run of the delay, jitter or
# tree bench waiting beside it mostly gets the slot first.
SLOTS = len(os.sched_getaffinity(0))
SLOT_DIR = Path(tempfile.gettempdir()) / f"madir-ngspice-slots-{os.getuid()}"
SLOT_POLL_S = 0.05
BACKGROUND_SLOT_POLL_S = 0.5


@contextmanager
def core_slot(slots=None, folder=None):
    """Hold one of the machine's ngspice slots for the body of the with statement; yields its index."""
    slots = SLOTS if slots is None else slots
    folder = Path(SLOT_DIR if folder is None else folder)
    folder.mkdir(parents=True, exist_ok=True)
    poll = BACKGROUND_SLOT_POLL_S if os.getpriority(os.PRIO_PROCESS, 0) > 0 else SLOT_POLL_S
    while True:
        for index in range(slots):
            handle = os.open(folder / f"slot{index}", os.O_CREAT | os.O_RDWR, 0o600)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(handle)
                continue
            try:
                yield index
            finally:
                os.close(handle)
            return
        time.sleep(poll)


def run(deck, workdir, name="run", solver="sparse"):
    """Run one batch deck in its own folder. Returns the log text; raises on any error."""
    if solver not in SOLVERS:
        raise ValueError(f"spice.run: solver {solver!r} is not one of {SOLVERS}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    title, _, rest = deck.partition("\n")
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(f"{title}\n.options {solver}\n{rest}")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    log_path = workdir / f"{name}.log"
    # wait4 gives this run's own CPU time, which the children's total cannot while runs go side by side.
    with core_slot(), open(log_path, "w") as output:
        proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, env=env,
                                stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"ngspice {workdir.name}/{name}: {cpu:.1f} CPU s", file=sys.stderr, flush=True)
    log = log_path.read_text(errors="replace")
    fatal = re.search(r"^(Error|ERROR|.*fatal error|.*Timestep too small|.*singular matrix|"
                      r".*could not find a valid modelname|.*unknown subckt|.*Unknown model).*$", log, re.M)
    if proc.returncode != 0 or fatal:
        line = fatal.group(0) if fatal else f"exit {proc.returncode}"
        raise SimulationError(f"{deck_path}: {line}")
    return log


def children_cpu():
    """User and system CPU seconds of every finished child process, ngspice runs included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measures(log):
    """name = value lines that .meas or print wrote."""
    found = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            continue
    return found


def read_raw(path):
    """Binary or ascii ngspice raw file of one plot: dict of vector name to numpy array."""
    data = Path(path).read_bytes()
    head_end = data.find(b"Binary:\n")
    binary = head_end >= 0
    if not binary:
        head_end = data.find(b"Values:\n")
    if head_end < 0:
        raise SimulationError(f"{path}: no data section")
    header = data[:head_end].decode("latin-1")
    nvars = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    npoints = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    complex_data = "complex" in re.search(r"Flags:\s*(.*)", header).group(1)
    names = []
    var_block = header.split("Variables:\n", 1)[1].splitlines()
    for line in var_block[:nvars]:
        names.append(line.split()[1].lower())
    body = data[head_end + 8:]
    if binary:
        width = 2 if complex_data else 1
        count = npoints * nvars * width
        values = np.frombuffer(body, dtype="<f8", count=count)
        if values.size != count:
            raise SimulationError(f"{path}: truncated raw file")
        values = values.reshape(npoints, nvars * width)
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        rows = body.decode().split()
        raise SimulationError(f"{path}: ascii raw files are not read ({len(rows)} words)")
    return {name: values[:, i] for i, name in enumerate(names)}


def bench_main(name, run, cells, errors=()):
    """A signoff command bench: run(header, netlist, workdir) at $SIGNOFF_CORNER, its figures printed.

    Exits 1 with the message on a simulation error or one of errors.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / f"{name}.{corner}")
    try:
        result = run(header_from_env(), netlist_from_env(cells), workdir)
    except (SimulationError, *errors) as error:
        print(f"{name}_bench: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv):
    """python3 -m madir.spice DECK CORNER CELL [CELL ...]: run a block bench by hand."""
    if len(argv) < 2:
        print(main.__doc__)
        return 2
    deck_path, corner, cells = Path(argv[0]), argv[1], argv[2:]
    body = deck_path.read_text().split("\n", 1)
    deck = body[0] + "\n" + corner_header(corner) + cell_netlist(cells) + body[1]
    workdir = ROOT / "build" / "bench" / f"{deck_path.stem}.{corner}"
    log = run(deck, workdir, name=deck_path.stem)
    for key, value in measures(log).items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
