"""PRBS7 testbench of the CMOS 1:4 tree: sixteen lines and their clock divider at one corner."""

import sys

import numpy as np

from madir import spice
from madir.measure import align_lines, average, crossings
from madir.prbs import prbs7


# STIMULUS

LINES = 16
PERIOD = 1e-9                  # ck1 period and bit time
STOP = 148e-9
DATA_DELAY = 0.12e-9           # d changes this long after ck1 rising
EDGE = 40e-12                  # data and clock edges, 0 to 100 %
SETTLE = 12e-9                 # captures before this hold start-up state
POWER_WINDOW = (20e-9, 148e-9)  # whole ck125 periods


def data_pwl(bits, vdd):
    points = [(0.0, bits[0] * vdd)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            middle = n * PERIOD + DATA_DELAY
            points.append((middle - EDGE / 2, bits[n - 1] * vdd))
            points.append((middle + EDGE / 2, bits[n] * vdd))
    return " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points)


def deck(header, netlist, sent, vdd, stop=STOP):
    lines = ["tree testbench: PRBS7 on 16 lines", header, netlist]
    lines.append("* SUPPLIES")
    lines.append("vtree vdd_tree 0 {vdd}")
    lines.append("vclock vdd_clock 0 {vdd}")
    lines.append("")
    lines.append("* CK1 FROM A CMOS DRIVER")
    lines.append(f"vck1 ck1_source 0 pulse(0 {{vdd}} {PERIOD - EDGE / 2:.4g} {EDGE:.3g} {EDGE:.3g} "
                 f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.3g})")
    lines.append("rck1 ck1_source ck1 100")
    lines.append("")
    lines.append("* DATA THROUGH 1 KOHM")
    for i, bits in enumerate(sent):
        lines.append(f"vd{i} d{i}_source 0 pwl({data_pwl(bits, vdd)})")
        lines.append(f"rd{i} d{i}_source d{i} 1k")
        lines.append(f"cd{i} d{i} 0 15f ; cml2cmos output and d1g port route")
    lines.append("")
    lines.append("* LINES AND CLOCKS")
    for i in range(LINES):
        outputs = " ".join(f"q{i}_{b}" for b in range(4))
        lines.append(f"xtree{i} d{i} ck1 ck500 ck250 {outputs} vdd_tree 0 tree")
    lines.append("xclock ck1 ck500 ck250 ck125 vdd_clock 0 tree_clock")
    lines.append("")
    saved = ["v(ck1_source)", "v(ck1)", "v(ck500)", "v(ck250)", "v(ck125)", "v(d0)",
             "i(vtree)", "i(vclock)", "i(vck1)"]
    saved += [f"v(q{i}_{b})" for i in range(LINES) for b in range(4)]
    saved += [f"v(xtree0.{n})" for n in ("sn", "e500", "p0", "p1", "e250a")]
    lines.append(".save " + " ".join(saved))
    # The print step also caps ngspice's internal step: 10 ps nearly doubled the CPU time. From
    # zero (uic) with KLU the run costs 455 CPU s at typical against 530 from the operating point
    # with Sparse; the captures before SETTLE hold the start-up state either way.
    lines.append(f".tran 50p {stop * 1e9:g}n uic")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set filetype=binary")
    lines.append("run")
    lines.append("write tree.raw")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# WAVEFORMS

def separation(data_changes, clock_edges, start):
    """Smallest time from a data change to the next clock edge, and from an edge to the next change."""
    setup = hold = np.inf
    for edge in clock_edges[clock_edges > start]:
        before = data_changes[data_changes < edge]
        after = data_changes[data_changes > edge]
        if before.size:
            setup = min(setup, edge - before[-1])
        if after.size:
            hold = min(hold, after[0] - edge)
    return setup, hold


def run(header, netlist, workdir, stop=STOP, power_window=POWER_WINDOW):
    """The 16-line tree with PRBS7 at the corner: figures by name, in print order.

    A shorter stop and power window serve a caller that needs only the tree's power.
    """
    vdd = spice.corner_values(header)["vdd"]
    for name in ("tree", "tree_clock"):
        if name not in spice.subckt_names(netlist):
            raise spice.SimulationError(f"cell netlist has no {name}")
    figures = {}

    bits = int(stop / PERIOD) + 1
    sent = [prbs7(bits, phase=8 * i) for i in range(LINES)]

    before = spice.children_cpu()
    spice.run(deck(header, netlist, sent, vdd, stop), workdir, name="tree", solver="klu")
    cpu = spice.children_cpu() - before

    wave = spice.read_raw(workdir / "tree.raw")
    wanted = ["time", "v(ck1_source)", "v(ck250)", "i(vtree)", "i(vclock)", "i(vck1)"]
    wanted += [f"v(q{i}_{b})" for i in range(LINES) for b in range(4)]
    missing = [name for name in wanted if name not in wave]
    if missing:
        raise spice.SimulationError(f"raw file lacks {', '.join(missing)}")
    time = wave["time"]
    half = vdd / 2

    # CAPTURE ON CK250 RISING
    captures = crossings(time, wave["v(ck250)"], half, direction=1)
    captures = captures[captures > SETTLE]
    received = []
    for i in range(LINES):
        words = [np.interp(captures, time, wave[f"v(q{i}_{b})"]) > half for b in range(4)]
        received.append([int(words[b][w]) for w in range(captures.size) for b in range(4)])
    # Received bit k left the sampler about 4 ns before its capture, hence the window of shifts.
    first_bit = int(captures[0] / PERIOD) if captures.size else 0
    shifts = range(first_bit - 16, first_bit + 1)
    errors, compared, alignment = align_lines(sent, received, shifts)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared
    # From the ck1 falling edge that samples the earliest bit to its capture in the logic.
    latency = captures[0] - (alignment + 0.5) * PERIOD
    figures["latency_ns"] = latency * 1e9

    # POWER
    def mean(current):
        return -average(time, current, *power_window)

    tree_mw = mean(wave["i(vtree)"]) * vdd * 1e3
    clock_mw = mean(wave["i(vclock)"]) * vdd * 1e3
    # The ck1 driver belongs to cml2cmos; this is the power it spends on the tree clock load.
    ck1_mw = mean(wave["i(vck1)"] * wave["v(ck1_source)"]) * 1e3
    figures["tree_uw"] = tree_mw / LINES * 1e3
    figures["tree_clock_uw"] = clock_mw * 1e3
    figures["ck1_driver_uw"] = ck1_mw * 1e3
    figures["vdd_power_mw"] = tree_mw + clock_mw

    # TIMING
    # Separations between data changes and the clock edge that samples them, line 0.
    stages = [
        ("sampler", "v(d0)", "v(ck1)", -1),
        ("even500", "v(xtree0.sn)", "v(ck500)", 1),
        ("odd500", "v(xtree0.sn)", "v(ck500)", -1),
        ("even250", "v(xtree0.p0)", "v(ck250)", 1),
        ("odd250", "v(xtree0.p1)", "v(ck250)", -1),
        ("output", "v(q0_0)", "v(ck250)", 1),
    ]
    for name, data, clock, direction in stages:
        if data not in wave or clock not in wave:
            raise spice.SimulationError(f"raw file lacks {data} or {clock}")
        changes = crossings(time, wave[data], half)
        edges = crossings(time, wave[clock], half, direction=direction)
        setup, hold = separation(changes, edges, SETTLE)
        figures[f"{name}_setup_ps"] = setup * 1e12
        figures[f"{name}_hold_ps"] = hold * 1e12
    # Lockup latches close on the edge that changes their input, so the flop delay is the hold.
    for name, data, clock in (("lock500", "v(xtree0.e500)", "v(ck500)"),
                              ("lock250", "v(xtree0.e250a)", "v(ck250)")):
        changes = crossings(time, wave[data], half)
        edges = crossings(time, wave[clock], half, direction=1)
        hold = separation(changes, edges, SETTLE)[1]
        figures[f"{name}_hold_ps"] = hold * 1e12
    figures["cpu_s"] = cpu
    return figures


def main():
    return spice.bench_main("tree", run, ["tree", "tree_clock"])


if __name__ == "__main__":
    sys.exit(main())
