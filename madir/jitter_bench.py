"""Clock-path jitter: a seeded jittered clock at the pins against the data clock and the scan clock."""

import math
import sys
from pathlib import Path

import numpy as np

from madir import lane, spice

CELLS = ["bias", "clock_rx", "delay_stage", "phase_mixer", "data_delay", "scan_delay", "sampler", "mux21",
         "divider", "monitor_slicer", "mon_capture"]

# PIN CLOCK
# Two 1 ns half periods after the power-up let every node reach its full level, then the 8 GHz
# clock runs clean while the data clock's phase settles, then at each level in turn. Every edge
# of a level moves by its own Gaussian offset, so the half periods spread by the level, rms.
SEED = 23
HALF = lane.PERIOD / 2
LONG_HALF = 1e-9
SETTLE_EDGES = 48
LEVELS_PS = (0.25, 0.5, 1.0)
LEVEL_EDGES = 64
# The first half periods of a level still hold an edge of the level before.
SKIP_EDGES = 2
# Clean edges after the last level, so that its last edges reach both clocks before the run ends.
TRAIL_EDGES = 4
PAIRS_PER_LINE = 16

# SCAN CODE
# Half way from I to A, where the mixer sums two edges of the same pin edge. Between B and
# I inverted it sums edges of two successive pin edges and averages their jitter (gain 0.6 at
# slow), and there the long half periods leave the mixer near zero.
SCAN_CODES = (8,)

RUNT = 0.4


class JitterError(RuntimeError):
    pass


# DECK

def edge_times(levels=LEVELS_PS, seed=SEED):
    """Differential zero crossings of the pin clock, and the index of each level's first 8 GHz edge."""
    rng = np.random.default_rng(seed)
    first = lane.CLOCK_START + 2 * LONG_HALF
    count = SETTLE_EDGES + len(levels) * LEVEL_EDGES + TRAIL_EDGES
    offsets = np.zeros(count)
    starts = []
    for index, level in enumerate(levels):
        start = SETTLE_EDGES + index * LEVEL_EDGES
        starts.append(start)
        offsets[start:start + LEVEL_EDGES] = rng.normal(0.0, level * 1e-12 / math.sqrt(2), LEVEL_EDGES)
    fast = first + HALF * np.arange(1, count + 1) + offsets
    return np.concatenate([[lane.CLOCK_START, lane.CLOCK_START + LONG_HALF, first], fast]), starts


def clock_pwl(times, swing=lane.CLOCK_SWING, edge=lane.CLOCK_EDGE):
    """PWL pairs of one side: zero until the first edge, then +swing and -swing in turn."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, time in enumerate(times):
        new = swing if index % 2 == 0 else -swing
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    return points


def pwl_source(name, plus, minus, points, sign=1):
    pairs = [f"{time:.6e} {sign * value:.4g}" for time, value in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(pairs), PAIRS_PER_LINE):
        lines.append("+ " + " ".join(pairs[start:start + PAIRS_PER_LINE]))
    lines[-1] += ")"
    return "\n".join(lines)


def code_sources(prefix, code):
    return "\n".join(f"v{prefix}_{bit} {prefix}_{bit} 0 {lane.ramped('{vdd}') if (code >> bit) & 1 else '0'}"
                     for bit in range(6))


def scan_path(code):
    name = f"sd{code}"
    codes = " ".join(f"{name}_code_{bit}" for bit in range(6))
    return "\n".join([
        f"x{name} ckr_p ckr_n cks{code}_p cks{code}_n {codes} vbn vdd vcc 0 scan_delay",
        code_sources(f"{name}_code", code),
        f"xmon{code} din_p din_n cks{code}_p cks{code}_n fb_p fb_n mq{code}_p mq{code}_n moff{code}_p moff{code}_n "
        f"mih1_{code} vbn vcc 0 monitor_slicer",
        f"rmih1_{code} mih1_{code} 0 1meg",
        f"xcap{code} mq{code}_p mq{code}_n cks{code}_p cks{code}_n ck1h_p ck1h_n mc{code}_p mc{code}_n vbn vcc 0 "
        f"mon_capture",
    ])


def body(times):
    points = clock_pwl(times)
    return "\n".join([
        "* SUPPLIES AND BIAS",
        lane.supplies(),
        "xbias iref vbn vgn vcas vcc vdd 0 bias",
        "",
        "* PIN CLOCK",
        f"vckcm ckcm 0 {lane.ramped('{vcc-0.3}')}",
        pwl_source("vckp", "ckp_src", "ckcm", points),
        pwl_source("vckn", "ckn_src", "ckcm", points, sign=-1),
        "rckp ckp_src ck8_p 50",
        "rckn ckn_src ck8_n 50",
        "",
        "* DATA CLOCK AND ITS LOADS",
        "xrx ck8_p ck8_n ckr_p ckr_n vbn vcc 0 clock_rx",
        "xdd ckr_p ckr_n ckd_p ckd_n vbn vdd vcc 0 data_delay",
        "xse din_p din_n ckd_p ckd_n lato_p lato_n late_p late_n qe_p qe_n ih1e vbn vcc 0 sampler",
        "xso din_p din_n ckd_n ckd_p late_p late_n lato_p lato_n qo_p qo_n ih1o vbn vcc 0 sampler",
        "xmux late_p late_n lato_p lato_n ckd_p ckd_n mx_p mx_n vbn vcc 0 mux21",
        "xdiv ckd_p ckd_n rst_div ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n vbn vdd vcc 0 divider",
        "vrst rst_div 0 0",
        "rh1e ih1e 0 1meg",
        "rh1o ih1o 0 1meg",
        "* the retimer's clock pair and the spine to it, and the demux's divided clock inputs",
        "cret_p ckd_p 0 15f",
        "cret_n ckd_n 0 15f",
        "cl4_p ck4_p 0 20f",
        "cl4_n ck4_n 0 20f",
        "cl2_p ck2_p 0 40f",
        "cl2_n ck2_n 0 40f",
        "cl1_p ck1_p 0 90f",
        "cl1_n ck1_n 0 90f",
        "",
        "* SCAN CLOCKS AND THEIR LOADS",
        "* The monitors decide a static input, and the word clock is held static.",
        *[scan_path(code) for code in SCAN_CODES],
        f"vdin_p din_p 0 {lane.ramped('{vcc-0.45}')}",
        f"vdin_n din_n 0 {lane.ramped('{vcc-0.55}')}",
        f"vfb_p fb_p 0 {lane.ramped('{vcc}')}",
        f"vfb_n fb_n 0 {lane.ramped('{vcc-0.2}')}",
        f"vck1h_p ck1h_p 0 {lane.ramped('{vcc-0.3}')}",
        f"vck1h_n ck1h_n 0 {lane.ramped('{vcc}')}",
    ])


# PROBES

CHAIN = ["i", "c1", "c2", "a", "c4", "c5", "b", "mx"]


def probes():
    """Differential pairs by name: the pins, the receiver, and each node of both kinds of line."""
    pairs = {"pins": ("ck8_p", "ck8_n"), "ckr": ("ckr_p", "ckr_n"), "ckd": ("ckd_p", "ckd_n"),
             "latch": ("xse.ckl_p", "xse.ckl_n")}
    for node in CHAIN:
        pairs[f"data.{node}"] = (f"xdd.{node}_p", f"xdd.{node}_n")
    for code in SCAN_CODES:
        pairs[f"cks{code}"] = (f"cks{code}_p", f"cks{code}_n")
        for node in CHAIN:
            pairs[f"scan{code}.{node}"] = (f"xsd{code}.{node}_p", f"xsd{code}.{node}_n")
    return pairs


# FIGURES

def match_edges(reference, edges, delay):
    """Each reference crossing's output crossing, one slot of a half period around it plus delay.

    Returns the matched times (nan for an empty slot) and the count of slots that did not hold
    exactly one crossing.
    """
    matched = np.full(len(reference), np.nan)
    errors = 0
    for index, time in enumerate(reference):
        inside = edges[(edges > time + delay - HALF / 2) & (edges <= time + delay + HALF / 2)]
        if inside.size == 1:
            matched[index] = inside[0]
        else:
            errors += 1
    return matched, errors


def spread(times):
    """Rms half-period spread of a run of edges, each parity about its own line in time.

    A half period that touches an unmatched edge (nan) is left out.
    """
    halves = np.diff(times)
    deviations = []
    for parity in (0, 1):
        values = halves[parity::2]
        index = np.arange(values.size)
        kept = np.isfinite(values)
        if np.count_nonzero(kept) < 4:
            raise JitterError("fewer than four half periods of one parity in a spread window")
        fit = np.polyfit(index[kept], values[kept], 1)
        deviations.append(values[kept] - np.polyval(fit, index[kept]))
    return float(np.sqrt(np.mean(np.concatenate(deviations) ** 2)))


def runts(times):
    """Half periods shorter or longer than RUNT of a half period away from it."""
    halves = np.diff(times[np.isfinite(times)])
    return int(np.sum(np.abs(halves - HALF) > RUNT * HALF))


def settled_share(t, v, edge):
    """Share of its level that a node has reached a half period after its crossing that follows edge.

    The level is read over the last 0.2 ns before the next long edge.
    """
    window = (t > edge + LONG_HALF - 0.2e-9) & (t < edge + LONG_HALF - 0.01e-9)
    level = float(np.mean(v[window]))
    after = (t > edge) & (t < edge + LONG_HALF - 0.01e-9)
    ta, va = t[after], v[after]
    crossing = ta[np.nonzero(np.sign(va) == np.sign(level))[0][0]]
    return float(np.interp(crossing + HALF, ta, va) / level)


def figures(waves, times, starts):
    t = waves["time"]
    pairs = probes()

    def wave(name):
        positive, negative = pairs[name]
        return waves[f"v({positive})"] - waves[f"v({negative})"]

    def crossings(name):
        v = wave(name)
        above = v > 0
        index = np.nonzero(above[1:] != above[:-1])[0]
        return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])

    pins = crossings("pins")
    first = lane.CLOCK_START + 2 * LONG_HALF
    fast = pins[pins > first + HALF / 2]
    expected = len(times) - 3
    if fast.size != expected:
        raise JitterError(f"the pins cross {fast.size} times at 8 GHz, the source has {expected} edges")
    isolated = pins[np.argmin(np.abs(pins - (lane.CLOCK_START + LONG_HALF)))]
    result = {}

    # SPREAD AND EDGES
    # The data clock's delay is read on the isolated edge of the long half periods, so each of its
    # edges is matched to its own pin edge and both spreads cover the same edges. That edge leaves
    # fully settled nodes, and it reads 26 ps under the 8 GHz delay of benches/clock.sp at typical.
    clocks = {"data": ["ckd"], "scan": [f"cks{code}" for code in SCAN_CODES]}
    pin_spreads = [spread(fast[start + SKIP_EDGES:start + LEVEL_EDGES]) for start in starts]
    for level, value in zip(LEVELS_PS, pin_spreads):
        result[f"pin_spread_{level * 100:03.0f}_ps"] = 1e12 * value
    data = crossings("ckd")
    delay = float(data[data > isolated][0] - isolated)
    result["data_isolated_delay_ps"] = 1e12 * delay
    settled, _ = match_edges(fast[SETTLE_EDGES - 16:SETTLE_EDGES], data, delay)
    for group, names in clocks.items():
        gains = {level: 0.0 for level in LEVELS_PS}
        floor = 0.0
        errors = 0
        for name in names:
            edges = crossings(name)
            # A scan clock's own isolated edge can be lost in the mixer, so its delay is read
            # against the data clock at 8 GHz.
            lead = np.median([edges[np.argmin(np.abs(edges - time))] - time for time in settled])
            matched, missing = match_edges(fast[SETTLE_EDGES // 2:-TRAIL_EDGES], edges, delay + lead)
            errors += missing + runts(matched)
            matched = np.concatenate([np.full(SETTLE_EDGES // 2, np.nan), matched])
            floor = max(floor, spread(matched[SETTLE_EDGES // 2:SETTLE_EDGES]))
            for level, start, reference in zip(LEVELS_PS, starts, pin_spreads):
                value = spread(matched[start + SKIP_EDGES:start + LEVEL_EDGES]) / reference
                gains[level] = max(gains[level], value)
        for level in LEVELS_PS:
            result[f"{group}_jitter_gain_{level * 100:03.0f}"] = gains[level]
        result[f"{group}_jitter_gain"] = max(gains.values())
        result[f"{group}_jitter_floor_ps"] = 1e12 * floor
        result[f"{group}_edge_errors"] = errors

    # SETTLING
    # Read on the second long half period: the smallest share of its level that a node of each
    # line has reached a half period after its own crossing.
    edge = lane.CLOCK_START + LONG_HALF
    for group, prefix in (("data", "data."), ("scan", "scan")):
        names = [name for name in pairs if name.startswith(prefix)]
        names += ["ckd", "latch"] if group == "data" else [f"cks{code}" for code in SCAN_CODES]
        result[f"{group}_settled_pct"] = 100 * min(settled_share(t, wave(name), edge) for name in names)

    # SWING
    last = t > fast[-LEVEL_EDGES]
    latch = wave("latch")[last]
    result["latch_swing_vppd"] = float(latch.max() - latch.min())
    return result


# STEP CONTROL
# The lane's guard on its RC node lets the step grow to about 5.5 ps wherever the clock rests.
# After each long half period that step met latches still moving, and at fast a Newton iteration
# sent the self-heating of mon_capture's output latch tail to NaN. So a 50 GHz pair on bare
# capacitors holds the step near 2.7 ps from the clock start until the 8 GHz clock has run for half
# a nanosecond. The power-up takes the lane's guard and a 30 ps limit. A 0.1 nA current tolerance
# saves about a sixth of the CPU and moves no gain by more than 1.1 %.
START_GUARD_FREQUENCY = 50e9
START_GUARD_AFTER = 0.5e-9
HELD_STEP = "30p"


def pair(name, frequency, start, stop):
    """A sine pair in quadrature on bare capacitors from start to stop, each edge on a whole period."""
    edges = [start + np.ceil((edge - start) * frequency - 1e-6) / frequency for edge in (start, stop)]
    window = f"(time > {edges[0]:.6e} && time < {edges[1]:.6e})"
    phase = f"2*pi*{frequency:.4e}*(time - {edges[0]:.6e})"
    return "\n".join([
        f"b{name}_s {name}_s 0 v = {window} ? sin({phase}) : 0",
        f"b{name}_c {name}_c 0 v = {window} ? cos({phase}) - 1 : 0",
        f"c{name}_s {name}_s 0 10f",
        f"c{name}_c {name}_c 0 10f",
    ])


def transient(text, workdir, saves, stop, fine_from):
    first = lane.CLOCK_START + 2 * LONG_HALF
    control = "\n".join([
        pair("start", START_GUARD_FREQUENCY, fine_from, first + START_GUARD_AFTER),
        lane.step_guard(fine_from),
        ".options abstol=1e-10",
        f".tran 1p {stop:.5e} {fine_from:.5e} {HELD_STEP} uic",
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        "run",
        "write jitter.raw",
        ".endc",
    ])
    spice.run(text.replace("\n.end\n", "\n" + control + "\n.end\n"), workdir, name="jitter", solver="klu")
    return spice.read_raw(Path(workdir) / "jitter.raw")


# RUN

def run(header, netlist, workdir):
    if not {"data_delay", "scan_delay"} <= spice.subckt_names(netlist):
        raise spice.SimulationError("cell netlist lacks data_delay or scan_delay")
    times, starts = edge_times()
    text = lane.deck("clock-path jitter from a seeded jittered pin clock", header, netlist, body(times))
    saves = [f"v({node})" for pair in probes().values() for node in pair]
    stop = times[-1] + 0.3e-9
    before = spice.children_cpu()
    waves = transient(text, workdir, saves, stop, lane.CLOCK_START - 0.1e-9)
    result = figures(waves, times, starts)
    result["jitter_cpu_s"] = spice.children_cpu() - before
    return result


def main():
    return spice.bench_main("jitter", run, CELLS, (JitterError, IndexError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
