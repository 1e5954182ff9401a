"""The lane up to the demux lines on behavioural stand-ins, with any set of blocks in transistors."""

import argparse
import hashlib
import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from madir import lane, measure, spice
from madir.prbs import prbs7

REFERENCE = spice.ROOT / "benches" / "reference"
RUNS = spice.ROOT / "build" / "reference"

BLOCKS = ["bias", "input_esd", "summing_node", "postamp", "sampler", "mux21", "iir_dfe", "idac6",
          "clock_rx", "data_delay", "divider", "retimer", "demux12", "cml2cmos"]

# SWAP ORDER
# Signal-path order, the bias last. Each step keeps the blocks of the steps before it.
STEPS = [("idac6",), ("summing_node", "input_esd"), ("postamp",), ("sampler",), ("mux21",),
         ("iir_dfe",), ("clock_rx",), ("data_delay",), ("divider",), ("retimer",), ("demux12",),
         ("cml2cmos",), ("bias",)]

CODES = {"h1": 30, "hp": 20, "lp": 30, "ioff": 57}  # tuned on the behavioural lane

# POWER-UP
SUPPLY_RAMP = 5e-9
CLOCK_START = 35e-9
DATA_START = 60e-9
POWERUP_END = DATA_START
SETTLE_BAND = 0.01
SETTLE_GRID = 5e-12
BIAS_NETS = ("vbn", "vgn", "vcas")

# STEP GUARD
# One .tran cannot change its maximum step mid-run. Transistor tails fail Newton (NaN in the HBT
# temperature limiter) at 10 to 20 ps steps while the supplies ramp and once the clock runs, so a
# 100 GHz sine pair in quadrature on its own RC holds the truncation-error step near 2.5 ps in
# those two windows. The static power-up between them runs at the 20 ps limit. Both window edges
# fall on whole guard periods, where the guard is zero, so no source jumps.
GUARD_RAMP_END = 6e-9

# DATA PHASE
# The light is placed so that the pulse peak at the sampler input lands on the effective sampling
# instant, the ckd crossing (173 ps through clock_rx and data_delay) less the sampler aperture
# (21 ps). The peak comes 94 ps after the bit's leading edge in benches/frontend.sp.
CLOCK_INSERTION = 173e-12
PEAK_DELAY = 94e-12

PREAMBLE_BITS = 96
COMPARED_BITS = 2 * 127
TAIL_BITS = 96

CPU_LIMIT = 25 * 60
POLL = 2.0

# TREE INPUT LOADS
# The tree is not in this deck. Each d1g line carries the gates of one tree sampler input, and
# ck1c the clock gates of sixteen tree samplers, their clock wire and the tree_clock inverter.
TREE_N = "sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06"
TREE_P = "sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06"
INV1_N = "sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06"
INV1_P = "sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06"


class LaneError(RuntimeError):
    pass


# NETLIST

def block_file(name, transistor):
    return (spice.ROOT / "circuits" if name in transistor else REFERENCE) / f"{name}.sp"


def subckt_blocks(text):
    """name -> (pins, body lines) for every .subckt in text, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, pins, body = words[1], [w for w in words[2:] if "=" not in w], []
        elif words and words[0].lower() == ".ends" and name:
            found[name] = (pins, body)
            name = None
        elif name:
            body.append(line)
    return found


def lane_core():
    """The lane_core subcircuit up to the cml2cmos outputs, and its pins.

    circuits/lane.sp may hold lane_core already. Otherwise it is cut from lane: the tree and
    tree_clock instances go, and ck1c becomes a pin.
    """
    subckts = subckt_blocks((spice.ROOT / "circuits" / "lane.sp").read_text())
    if "lane_core" in subckts:
        pins, body = subckts["lane_core"]
    else:
        pins, body = subckts["lane"]
        body = [line for line in body if not re.match(r"^x(tclk|tree_)", line)]
        pins = [p for p in pins if not re.match(r"^(d250_\d+|ck250|ck125)$", p)] + ["ck1c"]
    text = ".subckt lane_core " + " ".join(pins) + "\n" + "\n".join(body) + "\n.ends lane_core\n"
    return text, pins


def blob_hash(data):
    """The short hash git hash-object gives a file."""
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()[:10]


def netlist(transistor):
    """Deck netlist, lane_core pins, and the blob hash of every circuits/ file as it was read.

    circuits/ may change while a run goes on, so the hashes are taken from the bytes in the deck.
    """
    parts, found = [], {}
    for name in BLOCKS:
        data = block_file(name, transistor).read_bytes()
        if name in transistor:
            found[name] = blob_hash(data)
        parts.append(data.decode())
    for name in ("demux", "lane"):
        found[name] = blob_hash((spice.ROOT / "circuits" / f"{name}.sp").read_bytes())
    parts.append((spice.ROOT / "circuits" / "demux.sp").read_text())
    core, pins = lane_core()
    parts.append(core)
    text = "\n".join(parts)
    if re.search(r"\bsg13g2_[a-z0-9]+_[0-9]+\b", text):
        text += f"\n.include {spice.STDCELL}\n"
    return text + "\n", pins, found


# SOURCES

def ramped(level):
    return f"pwl(0 0 {SUPPLY_RAMP:.3e} {level})"


def clock_source():
    """ck8 on the vcc ramp: p held high and n low until CLOCK_START, then 8 GHz with 20 ps edges."""
    half = lane.PERIOD / 2 - lane.CLOCK_EDGE
    swing = 0.6
    return "\n".join([
        f"vckp_wave ckp_wave 0 pulse(0 {-swing} {CLOCK_START:.4e} {lane.CLOCK_EDGE:.3e} "
        f"{lane.CLOCK_EDGE:.3e} {half:.4e} {lane.PERIOD:.4e})",
        f"vckn_wave ckn_wave 0 pulse({-swing} 0 {CLOCK_START:.4e} {lane.CLOCK_EDGE:.3e} "
        f"{lane.CLOCK_EDGE:.3e} {half:.4e} {lane.PERIOD:.4e})",
        "bckp ckp_src 0 v = v(vcc) + v(ckp_wave)*min(v(vcc)/{vcc}, 1)",
        "bckn ckn_src 0 v = v(vcc) + v(ckn_wave)*min(v(vcc)/{vcc}, 1)",
        "rckp ckp_src ck8_p 50",
        "rckn ckn_src ck8_n 50",
    ])


def data_start(phase):
    first = CLOCK_START + lane.CLOCK_EDGE / 2 + CLOCK_INSERTION + lane.APERTURE - PEAK_DELAY + phase
    return first + np.ceil((DATA_START - first) / lane.UI) * lane.UI


def light(bits, start):
    """Photocurrent at its mean from t = 0, then the bits from start (lane.light_pwl edges)."""
    text = lane.light_pwl(bits, start).splitlines()
    source = next(line for line in text if line.startswith("ipd "))
    values = [float(v) for v in re.search(r"pwl\(([^)]*)\)", source).group(1).split()]
    edges = [(t, v) for t, v in zip(values[0::2], values[1::2]) if t > start + lane.RAMP / 2 + 1e-15]
    first = lane.I_ONE if bits[0] else lane.I_ZERO
    points = [(0.0, lane.I_MEAN), (start - lane.RAMP / 2, lane.I_MEAN), (start + lane.RAMP / 2, first)] + edges
    pwl = " ".join(f"{t:.5e} {v:.4e}" for t, v in points)
    return f"ipd 0 pd pwl({pwl})\ncpd pd 0 {{c_pd}}"


def step_guard():
    return lane.step_guard(CLOCK_START, GUARD_RAMP_END)


def code_sources(codes):
    lines = []
    for name, width in lane.CODE_BITS.items():
        for bit in range(width):
            level = ramped("{vdd}") if (codes[name] >> bit) & 1 else "0"
            lines.append(f"v{name}_{bit} {name}_{bit} 0 {level}")
    return "\n".join(lines)


def loads():
    lines = []
    for i in range(16):
        lines.append(f"xtree_n{i} tree_in{i} d1g_{i} 0 0 {TREE_N}")
        lines.append(f"xtree_p{i} tree_in{i} d1g_{i} vdd vdd {TREE_P}")
    lines += [
        f"xtree_ckn tree_ck ck1c 0 0 {TREE_N} m=32",
        f"xtree_ckp tree_ck ck1c vdd vdd {TREE_P} m=32",
        "ctree_ck ck1c 0 128f",
        f"xtclk_n tclk_in ck1c 0 0 {INV1_N}",
        f"xtclk_p tclk_in ck1c vdd vdd {INV1_P}",
    ]
    return "\n".join(lines)


def deck(transistor, codes, sent, start, stop, max_step):
    text, pins, found = netlist(transistor)
    nets = {"vss": "0"}
    instance = "xlane " + " ".join(nets.get(p, p) for p in pins) + " lane_core"
    saves = [f"v(d1g_{i})" for i in range(16)] + ["v(ck1c)", "i(vvcc)", "i(vvdd)", "v(iref)"]
    saves += [f"v(xlane.{net})" for net in BIAS_NETS]
    saves += [f"v(xlane.{net})" for net in ("sin_p", "sin_n", "ckd_p", "ckd_n", "ck1_p", "ck1_n")]
    body = "\n".join([
        "* SUPPLIES",
        f"vvcc vcc 0 {ramped('{vcc}')}",
        f"vvdd vdd 0 {ramped('{vdd}')}",
        f"vbg bg 0 {ramped(lane.BANDGAP)}",
        f"xrext bg iref 0 rppd {lane.R_EXT}",
        "",
        "* CLOCK, LIGHT, RESET REQUEST AND CODES",
        clock_source(),
        light(sent, start),
        "vrst rst_div 0 0",
        code_sources(codes),
        "",
        "* LANE",
        instance,
        "",
        "* TREE INPUT LOADS",
        loads(),
        "",
        "* STEP GUARD",
        step_guard(),
        "",
        f".tran 1p {stop:.5e} 0 {max_step} uic",
        ".save " + " ".join(saves),
    ])
    title = "MADIR lane to the demux lines, transistors: " + (",".join(sorted(transistor)) or "none")
    return f"* {title}\n{spice.corner_header('typical')}\n{text}\n.param c_pd={lane.PHOTODIODE_CAP}\n{body}\n.end\n", found


# RUN

def raw_points(path):
    """Variable names and the rows written so far of a binary raw file still being written."""
    data = Path(path).read_bytes()
    head_end = data.find(b"Binary:\n")
    if head_end < 0:
        return [], np.zeros((0, 0))
    header = data[:head_end].decode("latin-1")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    names = [line.split()[1].lower() for line in header.split("Variables:\n", 1)[1].splitlines()[:count]]
    body = data[head_end + 8:]
    rows = len(body) // (8 * count)
    values = np.frombuffer(body, dtype="<f8", count=rows * count).reshape(rows, count)
    return names, values


def cpu_seconds(pid):
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def simulate(text, workdir, limit):
    """ngspice in batch mode with a growing raw file, polled for CPU time against simulated time."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spice.SPICEINIT.format(osdi=spice.OSDI))
    (workdir / "lane.sp").write_text(text)
    raw = workdir / "lane.raw"
    raw.unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.PDK_ROOT), OMP_NUM_THREADS="1")
    before = spice.children_cpu()
    with open(workdir / "lane.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "-r", raw.name, "lane.sp"], cwd=workdir, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    trace, stopped = [], False
    while proc.poll() is None:
        time.sleep(POLL)
        try:
            cpu = cpu_seconds(proc.pid)
        except (FileNotFoundError, ProcessLookupError):
            break
        reached = 0.0
        if raw.exists():
            _, values = raw_points(raw)
            reached = float(values[-1, 0]) if values.size else 0.0
        trace.append((cpu, reached))
        if cpu > limit:
            proc.send_signal(signal.SIGTERM)
            try:
                proc.wait(timeout=30)
            except subprocess.TimeoutExpired:
                proc.kill()
                proc.wait()
            stopped = True
    proc.wait()
    cpu = spice.children_cpu() - before
    names, values = raw_points(raw) if raw.exists() else ([], np.zeros((0, 0)))
    waves = {name: values[:, i] for i, name in enumerate(names)}
    return waves, trace, cpu, stopped, (workdir / "lane.log").read_text(errors="replace"), proc.returncode


def failure_lines(log):
    keep = re.compile(r"(timestep too small|singular|nan|error|abort|gmin|source stepping|limiting function|"
                      r"not converge|trouble)", re.I)
    return [line.strip() for line in log.splitlines() if keep.search(line)][-8:]


def cpu_at(trace, instant):
    for (cpu0, t0), (cpu1, t1) in zip(trace, trace[1:]):
        if t0 <= instant <= t1 and t1 > t0:
            return cpu0 + (cpu1 - cpu0) * (instant - t0) / (t1 - t0)
    return None


def settle_time(t, v, end, band=SETTLE_BAND):
    """First time after which v stays within band of its value at end, and that value.

    v is averaged over two clock periods first, so the clock's ripple on the bias nets does not
    count as unsettled. Returns None for the time if v is outside the band in the last period.
    """
    grid = np.arange(0.0, end, SETTLE_GRID)
    window = int(round(2 * lane.PERIOD / SETTLE_GRID))
    smooth = np.convolve(np.interp(grid, t, v), np.ones(window) / window, mode="same")
    final = float(smooth[grid > end - 1e-9][:-window].mean())
    outside = np.nonzero(np.abs(smooth[:-window] - final) > band * abs(final))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if grid[last] > end - lane.PERIOD - window * SETTLE_GRID:
        return None, final
    return float(grid[last + 1]), final


def bit_errors(waves, sent, vdd):
    t = waves["time"]
    captures = measure.crossings(t, waves["v(ck1c)"], level=vdd / 2, direction=-1)
    captures = captures[(captures > t[0]) & (captures < t[-1])]
    lines = [(measure.sample(t, waves[f"v(d1g_{i})"], captures) > vdd / 2).astype(int) for i in range(16)]
    received = measure.interleave(lines, lane.LINE_ORDER)
    window = np.array(sent[PREAMBLE_BITS:PREAMBLE_BITS + COMPARED_BITS])
    best = None
    for shift in range(0, received.size - COMPARED_BITS + 1):
        errors = int(np.count_nonzero(received[shift:shift + COMPARED_BITS] != window))
        if best is None or errors < best[0]:
            best = (errors, shift)
    if best is None:
        raise measure.MeasurementError(f"{received.size} bits captured")
    return best


def analyse(waves, sent, start, finished, vdd):
    """Bias settling, supply currents, step size and bit errors of one run's waves."""
    found = {}
    t = waves.get("time")
    if t is None or t.size < 3:
        return found
    end = min(POWERUP_END, float(t[-1]))
    for net in BIAS_NETS:
        wave = waves[f"v(xlane.{net})"]
        settled, final = settle_time(t, wave, end)
        found[f"{net}_settle_ns"] = None if settled is None else round(1e9 * settled, 2)
        found[f"{net}_at_powerup_end_v"] = round(final, 4)
        found[f"{net}_end_v"] = round(float(wave[-1]), 4)
    window = (t > start + PREAMBLE_BITS * lane.UI) & (t < start + (PREAMBLE_BITS + COMPARED_BITS) * lane.UI)
    if window.sum() < 2:
        window = t > t[-1] - 2e-9
    for supply, source in (("vcc", "i(vvcc)"), ("vdd", "i(vvdd)")):
        found[f"i_{supply}_ma"] = round(-1e3 * measure.average(t, waves[source], t[window][0], t[window][-1]), 3)
    found["vbn_ripple_mv"] = round(1e3 * float(np.ptp(waves["v(xlane.vbn)"][window])), 2)
    steps = np.diff(t[t > start])
    found["data_mean_step_ps"] = round(1e12 * float(steps.mean()), 3) if steps.size else None
    if finished:
        found["bits_compared"] = COMPARED_BITS
        try:
            found["bit_errors"], found["shift"] = bit_errors(waves, sent, vdd)
        except measure.MeasurementError:
            found["bit_errors"], found["shift"], found["capture_error"] = COMPARED_BITS, None, True
    return found


def run(name, transistor, codes, phase, max_step, limit):
    workdir = RUNS / name
    bits_total = PREAMBLE_BITS + COMPARED_BITS + TAIL_BITS
    sent = prbs7(bits_total)
    start = data_start(phase)
    stop = start + bits_total * lane.UI
    text, found = deck(transistor, codes, sent, start, stop, max_step)
    started = time.time()
    waves, trace, cpu, stopped, log, returncode = simulate(text, workdir, limit)
    corner = spice.corner_values(spice.corner_header("typical"))
    result = {
        "name": name, "transistor": sorted(transistor), "versions": found, "codes": codes,
        "phase_ps": 1e12 * phase, "max_step": max_step, "data_start_ns": 1e9 * start, "stop_ns": 1e9 * stop,
        "wall_s": round(time.time() - started, 1), "cpu_s": round(cpu, 1),
    }
    reached = float(waves["time"][-1]) if waves.get("time") is not None and waves["time"].size else 0.0
    result["reached_ns"] = round(1e9 * reached, 3)
    result["finished"] = bool((not stopped) and reached >= stop * (1 - 1e-6))
    result["stopped_at_limit"] = stopped
    result["ngspice_exit"] = returncode
    result["messages"] = failure_lines(log)
    powerup = cpu_at(trace, POWERUP_END)
    result["powerup_cpu_s"] = round(powerup, 1) if powerup is not None else None
    static = cpu_at(trace, CLOCK_START)
    result["static_cpu_s"] = round(static, 1) if static is not None else None

    result.update(analyse(waves, sent, start, result["finished"], corner["vdd"]))
    if result.pop("capture_error", None):
        result["messages"].append("no decisions at the demux lines")
    (workdir / "result.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    return result


def reanalyse(name):
    """The analysis of a finished run again from its raw file, keeping its CPU figures."""
    workdir = RUNS / name
    result = json.loads((workdir / "result.json").read_text())
    names, values = raw_points(workdir / "lane.raw")
    waves = {key: values[:, i] for i, key in enumerate(names)}
    sent = prbs7(PREAMBLE_BITS + COMPARED_BITS + TAIL_BITS)
    vdd = spice.corner_values(spice.corner_header("typical"))["vdd"]
    result.update(analyse(waves, sent, 1e-9 * result["data_start_ns"], result["finished"], vdd))
    result.pop("capture_error", None)
    (workdir / "result.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    return result


def report(result):
    lines = [f"run {result['name']}: transistors {','.join(result['transistor']) or 'none'}"]
    lines.append("versions " + " ".join(f"{k}={v}" for k, v in result["versions"].items()))
    lines.append(f"codes {result['codes']}, phase {result['phase_ps']:g} ps, max step {result['max_step']}")
    state = "finished" if result["finished"] else (
        "stopped at the CPU limit" if result["stopped_at_limit"] else "failed")
    lines.append(f"{state} at {result['reached_ns']} of {result['stop_ns']:.3f} ns, "
                 f"ngspice exit {result['ngspice_exit']}, CPU {result['cpu_s']} s, wall {result['wall_s']} s")
    lines.append(f"power-up CPU to {1e9 * POWERUP_END:g} ns: {result['powerup_cpu_s']} s, "
                 f"of which {result['static_cpu_s']} s to the clock start at {1e9 * CLOCK_START:g} ns")
    for net in BIAS_NETS:
        if f"{net}_settle_ns" in result:
            when = result[f"{net}_settle_ns"]
            lines.append(f"{net}: " + (f"settles at {when} ns" if when is not None else "not settled")
                         + f" to {result[f'{net}_at_powerup_end_v']} V, {result[f'{net}_end_v']} V at the end")
    if "i_vcc_ma" in result:
        lines.append(f"vcc {result['i_vcc_ma']} mA, vdd {result['i_vdd_ma']} mA, "
                     f"vbn ripple {result.get('vbn_ripple_mv')} mV pp, "
                     f"mean step after data start {result['data_mean_step_ps']} ps")
    if "bit_errors" in result:
        lines.append(f"bit errors {result['bit_errors']} of {result['bits_compared']} (shift {result['shift']})")
    for message in result["messages"]:
        lines.append(message if message.startswith("no decisions") else f"ngspice: {message}")
    return "\n".join(lines)


def parse_codes(text):
    codes = dict(CODES)
    for item in filter(None, text.split(",")):
        key, value = item.split("=")
        if key not in codes:
            raise LaneError(f"unknown code {key}")
        codes[key] = int(value)
    return codes


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m madir.reference", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("run")
    one.add_argument("name")
    one.add_argument("--transistor", default="", help="blocks taken from circuits/, comma separated")
    one.add_argument("--codes", default="", help="h1=30,hp=20,lp=30,ioff=57 or any of them")
    one.add_argument("--phase", type=float, default=0.0, help="ps")
    one.add_argument("--max-step", default="20p")
    one.add_argument("--limit", type=float, default=CPU_LIMIT, help="CPU seconds")
    again = sub.add_parser("report", help="analyse finished runs again from their raw files")
    again.add_argument("names", nargs="+")
    sub.add_parser("steps")
    args = parser.parse_args(argv)
    if args.command == "report":
        for name in args.names:
            print(report(reanalyse(name)))
        return 0
    if args.command == "steps":
        done = []
        for step in STEPS:
            done += step
            print(",".join(done))
        return 0
    transistor = set(filter(None, args.transistor.split(",")))
    unknown = transistor - set(BLOCKS)
    if unknown:
        print(f"error: not a lane block: {','.join(sorted(unknown))}", file=sys.stderr)
        return 2
    try:
        codes = parse_codes(args.codes)
    except (LaneError, ValueError) as error:
        print(f"error: codes: {error}", file=sys.stderr)
        return 2
    result = run(args.name, transistor, codes, 1e-12 * args.phase, args.max_step, args.limit)
    print(report(result))
    return 0 if result["finished"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
