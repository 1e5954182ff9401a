"""Scan delay over all 64 codes, as segments of benches/delay.sp run side by side."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from madir import lane, netlist as netlist_tools, spice

CELLS = ["bias", "clock_rx", "delay_stage", "phase_mixer", "scan_delay", "monitor_slicer", "mon_capture",
         "cml2cmos"]
DECK = spice.ROOT / "benches" / "delay.sp"

# CODE SWEEP
# A segment applies its entry code from the power-up and then steps through first to last. The
# entry code is read only to join the segment to the one before, so every code of the sweep is
# read after a change of one step, code 0 after a step down from code 1. Two segments side by
# side cut the bench's wall time to about that of the longer one. They join at code 15, because
# an idle vector's state depends on how long it has been idle: at code 15 the same three vectors
# have been idle since the power-up in both runs. Joined at code 32, where the first segment had
# left vectors I and A idle 18 and 4 ns before, the step across the join read 0.15 ps short.
CODES = 64
BITS = 6
SEGMENTS = ((1, 0, 15), (15, 16, 63))
PERIOD_PS = 125.0              # 8 GHz clock, the modulus of every reading
EDGE = "50p"

# HOLDS
# A change settles within about 0.05 ps of its final reading 0.75 ns after it at slow. A change
# that wakes a vector or leaves it idle settles more slowly, because the idle pair's emitter node
# floats on its clock inputs and is charged or drained through the pair, so it is held IDLE_NS
# longer.
HOLD_NS = 1.0
IDLE_NS = 1.0

# SETTLING
# The carry from code 31 to 32 crosses from segment A to B into B to I inverted, toggles every
# bit and leaves vector A idle. Code 32 is held SETTLE_NS there and read again every
# SETTLE_STEP_NS, so each run's log shows how that change settles.
SETTLE = (31, 32)
SETTLE_NS = 4.0
SETTLE_STEP_NS = 0.25


# OTHER SUPPLY END
# One short segment, from code 32 through the wake of vector I inverted, runs with both supplies
# at the other end of their range, where heat meets high vcc (slow) or cold meets low vcc (fast).
# It reads the highest voltage on any net at an lv device terminal of the deck there, in the read
# windows, where every code has settled. The standard cells' own internal nets are left out: a
# code edge leaves the stack nodes of a mux2 or and2 decode cell floating up to 0.2 V over vdd or
# under ground until the next edge, at every supply.
OTHER_SEGMENT = (32, 33, 34)
SUPPLY_ENDS = ({"vcc": 2.375, "vdd": 1.14}, {"vcc": 2.625, "vdd": 1.26})


class DelayError(ValueError):
    pass


# SEGMENT DECKS

def vectors(code):
    """Mixer vectors that carry current at a code: the segment's first, and its second unless j is 0."""
    segment, j = divmod(code, 16)
    return {segment, segment + 1} if j else {segment}


def settle_index(entry, first, last):
    """Position in first to last of the code that the settling step enters, or None."""
    before = entry
    for index, code in enumerate(range(first, last + 1)):
        if (before, code) == SETTLE:
            return index
        before = code
    return None


def holds(entry, first, last):
    """Hold of each code first to last, in ns."""
    out = []
    before = entry
    for code in range(first, last + 1):
        hold = HOLD_NS + (IDLE_NS if vectors(code) != vectors(before) else 0.0)
        if (before, code) == SETTLE:
            hold = SETTLE_NS
        out.append(hold)
        before = code
    return out


def ends(entry, first, last):
    """End of the entry code and of each code's hold, in ns after the first change."""
    out = [0.0]
    for hold in holds(entry, first, last):
        out.append(out[-1] + hold)
    return out


def code_points(bit, entry, first, last):
    """PWL points of one code bit as deck expressions: the entry code from the power-up, then first to last."""
    level = (entry >> bit) & 1
    points = [("0", level)]
    for code, start in zip(range(first, last + 1), ends(entry, first, last)):
        new = (code >> bit) & 1
        if new != level:
            change = f"sweep + {start:.3f}n" if start else "sweep"
            points += [(f"{{{change}}}", level), (f"{{{change} + {EDGE}}}", new)]
            level = new
    return points


def code_source(bit, entry, first, last):
    words = [f"{time} {'{vdd}' if level else '0'}" for time, level in code_points(bit, entry, first, last)]
    lines = [f"vcode{bit} code{bit}_src 0 pwl("]
    line = "+"
    for word in words:
        if len(line) + len(word) > 98:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line + ")")
    return "\n".join(lines)


def substitute(text, pattern, new):
    text, count = re.subn(pattern, new.replace("\\", r"\\"), text, flags=re.M)
    if count != 1:
        raise DelayError(f"{DECK.name}: no single line for {new.split(chr(10))[0]}")
    return text


def segment_deck(text, header, netlist, entry, first, last, clock_start=None):
    """The bench deck over one segment, with the corner header and cells after its title."""
    start = lane.CLOCK_START if clock_start is None else clock_start
    times = ends(entry, first, last)
    text = substitute(text, r"^\.param clock_start=\S+$", f".param clock_start={start * 1e9:.6g}n")
    text = substitute(text, r"^\.param entry_code=\d+ first_code=\d+ last_code=\d+ span=\S+$",
                      f".param entry_code={entry} first_code={first} last_code={last} span={times[-1]:.3f}n")
    text = substitute(text, r"^compose ends values .*$", ends_line(entry, first, last))
    index = settle_index(entry, first, last)
    windows = 0 if index is None else round((SETTLE_NS - 0.5) / SETTLE_STEP_NS) + 1
    text = substitute(text, r"^\.param settle_change=\d+ settle_windows=\d+ settle_step=\S+$",
                      f".param settle_change={index or 0} settle_windows={windows} "
                      f"settle_step={SETTLE_STEP_NS * 1e3:g}p")
    for bit in range(BITS):
        text = substitute(text, rf"^vcode{bit} [^)]*\)", code_source(bit, entry, first, last))
    title, body = text.split("\n", 1)
    return title + "\n" + header + netlist + body


def ends_line(entry, first, last):
    return "compose ends values " + " ".join(f"{end:.3f}" for end in ends(entry, first, last))


# READINGS

def readings(log):
    """Delay (ps) and latch clock swing (mV) of every code that a segment's log reports, and its entry reading."""
    found = {}
    for match in re.finditer(r"^scan code (\S+) delay_ps (\S+) swing_mv (\S+)", log, re.M):
        try:
            code, delay, swing = (float(word) for word in match.groups())
        except ValueError:
            raise DelayError(f"unreadable line: {match.group(0)}") from None
        found[int(code)] = (delay, swing)
    match = re.search(r"^entry code (\S+) delay_ps (\S+)", log, re.M)
    if not match:
        raise DelayError("no entry code reading")
    try:
        entry = (int(float(match.group(1))), float(match.group(2)))
    except ValueError:
        raise DelayError(f"unreadable line: {match.group(0)}") from None
    return found, entry


def settling(log, final, period=PERIOD_PS):
    """(ns after the change, reading less the final one in ps) of each settle line of a log."""
    out = []
    for match in re.finditer(r"^settle code \S+ after_ns (\S+) delay_ps (\S+)", log, re.M):
        try:
            after, delay = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise DelayError(f"unreadable line: {match.group(0)}") from None
        if not (math.isfinite(after) and math.isfinite(delay)):
            raise DelayError(f"unreadable line: {match.group(0)}")
        deviation = delay - final
        out.append((after, deviation - period * math.floor(deviation / period + 0.5)))
    if not out:
        raise DelayError("no settle reading")
    return out


def settle_figure(rows, after_ns=HOLD_NS):
    """Largest deviation, either sign, of the readings taken after_ns or later after the change."""
    late = [deviation for after, deviation in rows if after >= after_ns - 1e-9]
    if not late:
        raise DelayError(f"no settle reading at {after_ns} ns or later")
    return max(late, key=abs)


def unwrap(pairs, period=PERIOD_PS):
    """Readings of adjacent codes, each moved by whole periods next to the one before."""
    out = []
    for code, delay in pairs:
        if out:
            before_code, before = out[-1]
            if abs(code - before_code) != 1:
                raise DelayError(f"codes {before_code} and {code} are not adjacent")
            delay += period * math.floor((before - delay) / period + 0.5)
        out.append((code, delay))
    return out


def join(segments, period=PERIOD_PS):
    """One delay per code from segments of (entry code, its reading, {code: delay_ps}).

    Each segment is unwrapped from its entry code on and moved by whole periods so that its entry
    reading meets the earlier segments' reading of that code, which was taken after a change.
    """
    joined = {}
    for entry, entry_delay, delays in segments:
        if not delays:
            raise DelayError(f"segment after entry code {entry} has no reading")
        pairs = unwrap([(entry, entry_delay)] + sorted(delays.items()))
        shift = 0.0
        if joined:
            if entry not in joined:
                raise DelayError(f"entry code {entry} is not read by an earlier segment")
            shift = period * math.floor((joined[entry] - pairs[0][1]) / period + 0.5)
        for code, delay in pairs[1:]:
            joined.setdefault(code, delay + shift)
    return joined


def figures(delays, swings, codes=CODES):
    """Steps, range and reversals over codes 0 to codes - 1, and the smallest latch clock swing."""
    missing = [code for code in range(codes) if code not in delays]
    if missing:
        raise DelayError(f"no reading at code {', '.join(str(code) for code in missing)}")
    ordered = [delays[code] for code in range(codes)]
    if not all(math.isfinite(value) for value in ordered + list(swings)):
        raise DelayError("a delay or swing reading is not finite")
    steps = [after - before for before, after in zip(ordered, ordered[1:])]
    return {
        "step_max_ps": max(steps),
        "step_min_ps": min(steps),
        "range_ps": ordered[-1] - ordered[0],
        "reversals": sum(step <= 0 for step in steps),
        "swing_min_mv": min(swings),
    }


# OTHER SUPPLY END

def other_ends(header):
    corner = spice.corner_values(header)
    return [end for end in SUPPLY_ENDS if abs(end["vcc"] - corner["vcc"]) > 0.01]


def end_header(header, end):
    for key in ("vdd", "vcc"):
        header, count = re.subn(rf"^\.param\s+{key}\s*=.*$", f".param {key}={end[key]}", header, flags=re.M)
        if count != 1:
            raise DelayError(f"header has no single .param {key}")
    return header


def lv_devices(deck):
    """Terminal nets of every lv MOS of a whole deck, as ngspice saves them."""
    subckts = netlist_tools.top_level(deck, spice.ROOT)
    missing = netlist_tools.unknown_models(subckts, netlist_tools.KIT_DEVICES)
    if missing:
        raise DelayError(f"no subcircuit for {', '.join(missing)}")
    devices = netlist_tools.lv_devices(subckts, netlist_tools.TOP)
    if not devices:
        raise DelayError("no lv device found in the deck")
    cells = tuple(prefix for prefix, model, _ in netlist_tools.instances(subckts, netlist_tools.TOP)
                  if model.startswith("sg13g2_"))
    return devices, cells


def run_other_end(text, header, netlist, end, workdir):
    """The short segment at one supply end: its steps and the highest lv terminal over vdd, in mV."""
    found_times = re.search(r"^\.param wait=([0-9.]+)n read=([0-9.]+)n$", text, re.M)
    if not found_times:
        raise DelayError(f"{DECK.name}: no .param wait and read line")
    wait, read = (1e-9 * float(value) for value in found_times.groups())
    deck = segment_deck(text, end_header(header, end), netlist, *OTHER_SEGMENT)
    devices, cells = lv_devices(deck)
    nodes = sorted({node for device in devices for node in device if node != "0" and not node.startswith(cells)})
    deck = substitute(deck, r"^\.save .*$", "\n".join(
        [re.search(r"^\.save .*$", deck, re.M).group(0)] + [f".save v({node})" for node in nodes]))
    deck = substitute(deck, r"^run$", "run\nwrite delay.raw")
    log = spice.run(deck, workdir, name="delay", solver="klu")
    found, entry = readings(log)
    missing = [code for code in range(OTHER_SEGMENT[1], OTHER_SEGMENT[2] + 1) if code not in found]
    if entry[0] != OTHER_SEGMENT[0] or missing:
        raise DelayError(f"the segment at vcc {end['vcc']} V misses a reading")
    waves = spice.read_raw(Path(workdir) / "delay.raw")
    windows = np.zeros(len(waves["time"]), dtype=bool)
    for end_ns in ends(*OTHER_SEGMENT):
        stop = lane.CLOCK_START + wait + 1e-9 * end_ns
        windows |= (waves["time"] >= stop - read) & (waves["time"] <= stop - 50e-12)
    node_waves = {name[2:-1]: value[windows] for name, value in waves.items() if name.startswith("v(")}
    unsaved = [node for node in nodes if node not in node_waves]
    if unsaved:
        raise DelayError(f"node {unsaved[0]} was not saved")
    worst = max(float(np.max(node_waves[node])) for node in nodes)
    delays = [delay for _, delay in unwrap([entry] + sorted((code, delay) for code, (delay, _) in found.items()))]
    steps = [after - before for before, after in zip(delays, delays[1:])]
    return {"lv_over_vdd_mv": 1e3 * (worst - end["vdd"]), "step_max_ps": max(steps), "step_min_ps": min(steps)}


# RUNS

def run_segment(text, header, netlist, segment, workdir):
    log = spice.run(segment_deck(text, header, netlist, *segment), workdir, name="delay", solver="klu")
    found, entry = readings(log)
    entry_code, first, last = segment
    if entry[0] != entry_code:
        raise DelayError(f"segment {first}-{last} read entry code {entry[0]}, not {entry_code}")
    missing = [code for code in range(first, last + 1) if code not in found]
    if missing:
        raise DelayError(f"segment {first}-{last} has no reading at code {missing[0]}")
    power = spice.measures(log).get("scan_power_mw", math.nan)
    settle = None if settle_index(*segment) is None else settling(log, found[SETTLE[1]][0])
    return found, entry[1], power, settle


def run(header, netlist, workdir, segments=SEGMENTS):
    """All segments side by side, one ngspice thread each: figures by name, in print order."""
    if "scan_delay" not in spice.subckt_names(netlist):
        raise spice.SimulationError("cell netlist has no scan_delay")
    text = DECK.read_text()
    workdir = Path(workdir)

    ends = other_ends(header)
    before = spice.children_cpu()
    # The short runs at the other supply end go first, so none of them waits for a core at the end.
    with ThreadPoolExecutor(max_workers=len(segments) + len(ends)) as pool:
        end_futures = [pool.submit(run_other_end, text, header, netlist, end, workdir / f"vcc{end['vcc']}")
                       for end in ends]
        futures = [pool.submit(run_segment, text, header, netlist, segment, workdir / f"segment{index}")
                   for index, segment in enumerate(segments)]
        results = [future.result() for future in futures]
        end_results = [future.result() for future in end_futures]
    cpu = spice.children_cpu() - before

    delays = join([(segment[0], entry, {code: delay for code, (delay, _) in found.items()})
                   for segment, (found, entry, _, _) in zip(segments, results)])
    swings = [swing for found, _, _, _ in results for _, swing in found.values()]
    result = figures(delays, swings)
    powers = [power for _, _, power, _ in results]
    if not all(math.isfinite(power) for power in powers):
        raise DelayError("a segment has no finite scan_power_mw")
    result["scan_power_mw"] = sum(powers) / len(powers)

    # Each later segment's entry code, read within 0.7 ns of its clock start, against the earlier
    # segment's reading of that code after a change. The join moves a segment by whole periods
    # only, so this is printed to show how far two runs' readings of one code stray.
    for segment, (_, entry_delay, _, _) in zip(segments[1:], results[1:]):
        offset = entry_delay - delays[segment[0]]
        offset -= PERIOD_PS * math.floor(offset / PERIOD_PS + 0.5)
        print(f"join at code {segment[0]}: entry from the power-up reads {offset:+.3f} ps against the "
              f"reading after a change", file=sys.stderr)
    settled = [settle for *_, settle in results if settle is not None]
    if len(settled) != 1:
        raise DelayError(f"{len(settled)} segments hold the settling step, not one")
    print(f"carry from code {SETTLE[0]} to {SETTLE[1]}, a hold of t ns reads (ps against {SETTLE_NS:g} ns): "
          + ", ".join(f"{after:g} {deviation:+.3f}" for after, deviation in settled[0]), file=sys.stderr)
    print(f"carry from code {SETTLE[0]} to {SETTLE[1]}: worst reading from {HOLD_NS:g} ns on "
          f"{settle_figure(settled[0]):+.3f} ps", file=sys.stderr)
    for end, figures_there in zip(ends, end_results):
        print(f"vcc {end['vcc']} V, vdd {end['vdd']} V: " + ", ".join(
            f"{key} {value:.3f}" for key, value in figures_there.items()), file=sys.stderr)
    result["lv_over_vdd_other_mv"] = max(figures_there["lv_over_vdd_mv"] for figures_there in end_results)
    result["step_max_other_ps"] = max(figures_there["step_max_ps"] for figures_there in end_results)
    result["step_min_other_ps"] = min(figures_there["step_min_ps"] for figures_there in end_results)
    result["delay_cpu_s"] = cpu

    with open(workdir / "delays.txt", "w") as table:
        table.write("code delay_ps\n")
        for code in range(CODES):
            table.write(f"{code} {delays[code]:.4f}\n")
    return result


def main():
    return spice.bench_main("delay", run, CELLS, (DelayError,))


if __name__ == "__main__":
    sys.exit(main())
