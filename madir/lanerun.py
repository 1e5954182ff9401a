"""The transistor lane at the corner: PRBS7 light in, 16 demux lines out, eye, ISI, energy."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from madir import lane, measure, model, netlist as netlist_tools, spice, tree_bench
from madir.lane import BenchError, UI
from madir.prbs import prbs7

CODE_ORDER = ("h1", "hp", "lp", "ioff", "mon_off", "mon_dly")
EYE_OFFSETS = np.arange(-31e-12, 31.5e-12, 1e-12)
ENERGY_WINDOW = 16e-9
BIAS_NETS = ("vbn", "vgn", "vcas")
# Block groups of lane_core, each behind its own zero-volt supply sense.
SUPPLY_GROUPS = {
    "front": "vcc", "decide": "vcc", "clock": "vcc", "demux": "vcc", "level": "vcc", "bias": "vcc", "monitor": "vcc",
    "dac": "vdd", "divider": "vdd", "cmos": "vdd",
}
# Settling bands in current terms: 1.5 mV on vbn and 1 mV on vgn move a tail or a DAC unit by
# about 1 % (benches/bias_powerup.sp reads the unit's gm/Id), and vcas, a cascode base, takes 1 %.
BIAS_BANDS_V = {"vbn": 1.5e-3, "vgn": 1.0e-3}
VCAS_BAND = 0.01
# Two whole ck125 periods of the tree bench give its power; its own bench compares the bits.
TREE_STOP = 36e-9
TREE_POWER_WINDOW = (20e-9, 36e-9)

# TREE INPUT LOADS
# The tree's latches hold dynamic nodes that no static clock can solve, so the lane deck ends at
# the demux lines. Each line drives the gates of a tree sampler's first stage, and ck1c the clock
# gates of the sixteen samplers and the tree clock's first inverter.
TREE_LOADS = """.subckt tree_input d vdd vss
xn load d vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp load d vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
.ends tree_input
.subckt tree_clock_input ck vdd vss
xn load ck vss vss sg13_lv_nmos w=0.84u l=0.13u m=16 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp load ck vdd vdd sg13_lv_pmos w=1.68u l=0.13u m=16 ad=0.571p as=0.571p pd=4.04u ps=4.04u
xinv ck_n ck vdd vss sg13g2_inv_1
.ends tree_clock_input
"""


def lane_instance():
    pins = ["vcc", "vdd", "0", "pd", "ck8_p", "ck8_n", "iref", "rst_div"]
    for name in CODE_ORDER:
        pins += [f"{name}_{bit}" for bit in range(lane.LANE_CODES[name])]
    pins += [f"d1g_{i}" for i in range(16)] + ["ck1c", "mon"]
    lines = ["xlane " + " ".join(pins) + " lane_core"]
    lines += [f"xload_{i} d1g_{i} vdd 0 tree_input" for i in range(16)]
    lines.append("xload_ck1 ck1c vdd 0 tree_clock_input")
    lines.append("xload_mon mon vdd 0 tree_input")
    return "\n".join(lines)


def lv_nodes(text):
    subckts = netlist_tools.parse(text, spice.ROOT)
    if "lane_core" not in subckts:
        raise BenchError("the lane_core subcircuit was not found")
    pins = subckts["lane_core"][0]
    nets = {pin: ("0" if pin == "vss" else pin) for pin in pins}
    devices = netlist_tools.lv_devices(subckts, "lane_core", "xlane.", nets)
    if not devices:
        raise BenchError("no lv device found in the lane")
    return devices


def bench_body(codes, sent, start, clock_delay):
    """Sources and the lane instance: supplies, clock, photodiode, reset request and static codes."""
    body = [
        TREE_LOADS,
        lane.supplies(),
        lane.clock_source(clock_delay),
        lane.light_pwl(sent, start),
        "vrst rst_div 0 0",
        lane_instance(),
    ]
    for name in CODE_ORDER:
        body.append(lane.bit_sources(name, codes[name], lane.LANE_CODES[name]))
    return "\n".join(body) + "\n"


def build_deck(header, netlist, codes, sent, start, clock_delay):
    body = bench_body(codes, sent, start, clock_delay)
    return lane.deck("MADIR lane", header, netlist, body, levels=lane.LEVELS)


def run(header, netlist, workdir, found, codes, params, with_tree=True,
        fine_frequency=lane.LANE_GUARD_FREQUENCY, observer=None):
    """The lane transient and its figures. An observer adds its saves to the run and its figures to
    the result: it is called with the data window's waves, the decided bit of each sent bit in the
    compared window (-1 elsewhere), the light's start and the front end's delay."""
    missing = [name for name in CODE_ORDER if name not in codes]
    if missing:
        raise BenchError(f"the lane has no code for {', '.join(missing)}")
    bits_total = lane.PREAMBLE_BITS + lane.COMPARED_BITS + lane.TAIL_BITS
    sent = prbs7(bits_total)
    clock_delay = found["hp"]["clock_delay"]
    # The light is aligned to a settled instant of the data clock, then moved back by whole periods.
    instants = found["hp"]["clock_instants"]
    settled = instants[instants > lane.CLOCK_START + lane.CLOCK_SETTLED][0]
    first = settled - 2 * UI * np.floor((settled - lane.CLOCK_START - 2e-9) / (2 * UI))
    start = first - found["tau"]
    stop = start + bits_total * UI

    text = build_deck(header, netlist, codes, sent, start, clock_delay)
    devices = lv_nodes(text)
    lv_saves = sorted({node for device in devices for node in device if node != "0"})
    probes = list(lane.SAMPLER_INPUT + lane.DATA_CLOCK)
    probes += [f"xlane.{node}" for node in lane.MUX_CLOCK + lane.LATCH_CLOCK]
    probes += [f"d1g_{i}" for i in range(16)] + ["ck1c"]
    probes += [f"xlane.{node}" for node in BIAS_NETS]
    saves = [f"v({node})" for node in sorted(set(probes) | set(lv_saves))] + ["i(vvcc)", "i(vvdd)"]
    saves += [f"i(v.xlane.vsense_{group})" for group in SUPPLY_GROUPS]
    saves += [name for name in (observer.saves if observer else []) if name not in saves]
    # The tree's own run needs nothing from the lane's, so it goes beside it. Only the energy needs
    # it, and the energy is judged at typical alone, so with_tree leaves it out elsewhere.
    with ThreadPoolExecutor(1) as pool:
        tree_run = None
        if with_tree:
            tree_run = pool.submit(tree_bench.run, header, netlist, workdir / "tree", stop=TREE_STOP,
                                   power_window=TREE_POWER_WINDOW)
        before = spice.children_cpu()
        waves = lane.run_transient("lane", text, workdir / "lane", saves, stop, lane.CLOCK_START,
                                   save_from=0.0, fine_frequency=fine_frequency)
        tree = tree_run.result() if tree_run else None
    lane_cpu = spice.children_cpu() - before - (tree["cpu_s"] if tree else 0.0)

    # BIAS START-UP
    t_all = waves["time"]
    settle = 0.0
    overshoot = 0.0
    # Judged up to the clock start: once the clock runs, the tails' base charge ripples vbn by a few mV.
    for net in BIAS_NETS:
        wave = waves[f"v(xlane.{net})"]
        final = measure.sample(t_all, wave, [lane.CLOCK_START])[0]
        if net == "vbn":
            overshoot = max(0.0, float(np.max(wave[t_all < lane.CLOCK_START])) - final)
        band = BIAS_BANDS_V[net] / abs(final) if net in BIAS_BANDS_V else VCAS_BAND
        settle = max(settle, measure.settle_time(t_all, wave, final, band, lane.CLOCK_START))
    bias_settle = settle - lane.SUPPLY_RAMP

    # DATA WINDOW
    window_start = np.searchsorted(t_all, start - 1e-9)
    waves = {name: wave[window_start:] for name, wave in waves.items()}
    t = waves["time"]
    vdd = spice.corner_values(header)["vdd"]
    vcc = spice.corner_values(header)["vcc"]

    # BITS AT THE DEMUX LINES
    captures = measure.crossings(t, waves["v(ck1c)"], level=vdd / 2, direction=-1)
    captures = captures[captures > start]
    lines = [(measure.sample(t, waves[f"v(d1g_{i})"], captures) > vdd / 2).astype(int) for i in range(16)]
    received = measure.interleave(lines, lane.LINE_ORDER)
    window = slice(lane.PREAMBLE_BITS, lane.PREAMBLE_BITS + lane.COMPARED_BITS)
    compared = np.array(sent[window])
    best = None
    for shift in range(0, received.size - lane.COMPARED_BITS + 1):
        errors = int(np.count_nonzero(received[shift:shift + lane.COMPARED_BITS] != compared))
        if best is None or errors < best[0]:
            best = (errors, shift)
    if best is None:
        raise BenchError(f"too few captures at the demux lines ({received.size} bits)")
    bit_errors = best[0]
    decided = np.full(bits_total, -1)
    decided[window] = received[best[1]:best[1] + lane.COMPARED_BITS]

    # EYE AT THE SAMPLER INPUT
    v_in = lane.differential(waves, lane.SAMPLER_INPUT)
    instants = measure.crossings(t, lane.differential(waves, lane.DATA_CLOCK)) + lane.APERTURE
    index = np.rint((instants - found["tau"] - start) / UI).astype(int)
    keep = (index >= window.start) & (index < window.stop)
    instants, index = instants[keep], index[keep]
    if instants.size < lane.COMPARED_BITS - 2:
        raise BenchError(f"only {instants.size} sampling instants in the compared window")
    bits = np.array(sent)[index]
    previous = 2.0 * np.array(sent)[index - 1] - 1.0
    h1_term = codes["h1"] * found["responses"].h1_step * previous
    heights = []
    for offset in EYE_OFFSETS:
        heights.append(measure.eye_height(measure.sample(t, v_in, instants + offset) - h1_term, bits))
    at_centre = measure.sample(t, v_in, instants) - h1_term
    eye_height = measure.eye_height(at_centre, bits)
    eye_width = measure.eye_width(EYE_OFFSETS, np.array(heights)) / UI
    centre = measure.eye_centre(at_centre, bits)
    isi_index = np.arange(index[0] - 8, index[-1] + 1)
    raw = measure.sample(t, v_in, instants)
    full_bits = np.array(sent)[index[0] - 8:index[-1] + 1]
    values = np.full(isi_index.size, np.nan)
    values[index - isi_index[0]] = raw
    if np.any(np.isnan(values[8:])):
        raise BenchError("sampling instants skip a bit in the compared window")
    residual = measure.residual_isi_pct(values[8:], full_bits[8:])

    trace_time = np.arange(-UI, UI + 0.5e-12, 1e-12)
    traces = np.array([measure.sample(t, v_in, instant + trace_time) - term
                       for instant, term in zip(instants, h1_term)
                       if instant - UI > t[0] and instant + UI < t[-1]])
    np.savez(workdir / "eye.npz", trace_time_ps=1e12 * trace_time, traces=traces)

    # MODEL AGAINST TRANSISTORS
    modelled = model.decision_values(sent, found["responses"], codes)[index]
    model_eye = measure.eye_height(modelled, bits)
    model_error = 100 * abs(model_eye - eye_height) / abs(eye_height) if eye_height else float("inf")

    # SUPPLIES
    t0 = start + lane.PREAMBLE_BITS * UI
    t1 = t0 + ENERGY_WINDOW
    if t1 > t[-1]:
        raise BenchError("run too short for the energy window")
    powers = measure.supply_power(t, {"vcc": (vcc, -waves["i(vvcc)"]), "vdd": (vdd, -waves["i(vvdd)"])}, t0, t1)
    energy = {}
    if tree:
        if tree["bit_errors"] != 0:
            raise BenchError(f"the tree bench at this corner had {tree['bit_errors']} errors")
        energy["power_tree_mw"] = tree["vdd_power_mw"]
        energy["energy_pj_per_bit"] = 1e12 * measure.energy_per_bit(
            {**powers, "tree": 1e-3 * tree["vdd_power_mw"]}, lane.BIT_RATE)
    levels = {"vcc": vcc, "vdd": vdd}
    groups = measure.supply_power(
        t, {group: (levels[supply], waves[f"i(v.xlane.vsense_{group})"]) for group, supply in SUPPLY_GROUPS.items()},
        t0, t1)
    unassigned = powers["vcc"] + powers["vdd"] - sum(groups.values())
    if abs(unassigned) > 0.01 * (powers["vcc"] + powers["vdd"]):
        raise BenchError(f"the block groups miss {1e3 * unassigned:.2f} mW of the lane's supplies")

    # DEVICES AND CLOCKS
    node_waves = {name[2:-1]: value for name, value in waves.items() if name.startswith("v(")}
    lv_max, _ = measure.max_terminal_voltage(devices, node_waves)
    skew = measure.skew(
        measure.crossings(t, lane.differential(waves, tuple(f"xlane.{n}" for n in lane.LATCH_CLOCK))),
        measure.crossings(t, lane.differential(waves, tuple(f"xlane.{n}" for n in lane.MUX_CLOCK))))

    observed = observer(t, waves, decided, start, found["tau"]) if observer else {}

    return {
        **observed,
        "bit_errors": bit_errors,
        "bits_compared": lane.COMPARED_BITS,
        "eye_height_mv": 1e3 * eye_height,
        "eye_width_ui": eye_width,
        "residual_isi_pct": residual,
        **energy,
        "power_vcc_mw": 1e3 * powers["vcc"],
        "power_vdd_mw": 1e3 * powers["vdd"],
        **{f"power_{group}_{SUPPLY_GROUPS[group]}_mw": 1e3 * value for group, value in groups.items()},
        "lv_vmax_v": lv_max,
        "eye_centre_mv": abs(1e3 * centre),
        "mux_skew_ps": abs(1e12 * skew),
        "model_eye_error_pct": model_error,
        "model_eye_same_bits_mv": 1e3 * model_eye,
        "bias_settle_ns": 1e9 * bias_settle,
        "vbn_overshoot_mv": 1e3 * overshoot,
        "lane_cpu_s": lane_cpu,
    }
