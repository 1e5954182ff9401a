"""The transistor lane at the corner: PRBS7 light in, 16 demux lines out, eye, ISI, energy."""

import numpy as np

from madir import lane, measure, model, netlist as netlist_tools, seed, spice
from madir.lane import BenchError, UI
from madir.prbs import prbs7

CODE_ORDER = ("h1", "hp", "lp", "ioff")
EYE_OFFSETS = np.arange(-31e-12, 31.5e-12, 1e-12)


def lane_instance():
    pins = ["vcc", "vdd", "0", "pd", "ck8_p", "ck8_n", "iref", "rst_div"]
    for name in CODE_ORDER:
        pins += [f"{name}_{bit}" for bit in range(lane.CODE_BITS[name])]
    pins += [f"d1g_{i}" for i in range(16)] + [f"d250_{i}" for i in range(64)]
    pins += ["ck250", "ck125"]
    return "xlane " + " ".join(pins) + " lane"


def lv_nodes(text):
    subckts = netlist_tools.parse(text, spice.ROOT)
    if "lane" not in subckts:
        raise BenchError("the lane subcircuit was not found")
    pins = subckts["lane"][0]
    nets = {pin: ("0" if pin == "vss" else pin) for pin in pins}
    devices = netlist_tools.lv_devices(subckts, "lane", "xlane.", nets)
    if not devices:
        raise BenchError("no lv device found in the lane")
    return devices


def bench_body(codes, sent, start, clock_delay):
    """Sources and the lane instance: supplies, clock, photodiode, reset request and static codes."""
    body = [
        f".param c_pd={lane.PHOTODIODE_CAP}",
        lane.supplies(),
        lane.clock_source(clock_delay),
        lane.light_pwl(sent, start),
        "vrst rst_div 0 0",
        lane_instance(),
    ]
    for name in CODE_ORDER:
        body.append(lane.bit_sources(name, codes[name], lane.CODE_BITS[name]))
    return "\n".join(body) + "\n"


def build_deck(header, netlist, codes, sent, start, clock_delay, seeds=""):
    body = bench_body(codes, sent, start, clock_delay) + seeds
    return lane.deck("MADIR lane", header, netlist, body, levels=lane.LEVELS)


def run(header, netlist, workdir, found):
    codes = found["codes"]
    bits_total = lane.PREAMBLE_BITS + lane.COMPARED_BITS + lane.TAIL_BITS
    sent = prbs7(bits_total)
    clock_delay = found["hp"]["clock_delay"]
    first_instant = found["hp"]["clock_instants"][0]
    start = first_instant - found["tau"]
    while start < 0.2e-9:
        start += lane.PERIOD
    stop = start + bits_total * UI

    seeds = seed.staged_nodeset(header, netlist, workdir, bench_body(codes, sent, start, clock_delay))
    text = build_deck(header, netlist, codes, sent, start, clock_delay, seeds)

    devices = lv_nodes(text)
    lv_saves = sorted({node for device in devices for node in device if node != "0"})
    probes = list(lane.SAMPLER_INPUT + lane.DATA_CLOCK)
    probes += [f"xlane.{node}" for node in lane.MUX_CLOCK + lane.LATCH_CLOCK]
    probes += [f"d1g_{i}" for i in range(16)] + ["xlane.ck1c"]
    saves = [f"v({node})" for node in sorted(set(probes) | set(lv_saves))] + ["i(vvcc)", "i(vvdd)"]
    waves = lane.run_transient("lane", text, workdir / "lane", saves, stop)
    t = waves["time"]
    vdd = spice.corner_values(header)["vdd"]
    vcc = spice.corner_values(header)["vcc"]

    # BITS AT THE DEMUX LINES
    captures = measure.crossings(t, waves["v(xlane.ck1c)"], level=vdd / 2, direction=-1)
    lines = [(measure.sample(t, waves[f"v(d1g_{i})"], captures) > vdd / 2).astype(int) for i in range(16)]
    received = measure.interleave(lines, lane.LINE_ORDER)
    window = slice(lane.PREAMBLE_BITS, lane.PREAMBLE_BITS + lane.COMPARED_BITS)
    best = None
    for shift in range(0, received.size - lane.COMPARED_BITS + 1):
        errors = int(np.count_nonzero(received[shift:shift + lane.COMPARED_BITS] != np.array(sent[window])))
        if best is None or errors < best[0]:
            best = (errors, shift)
    if best is None:
        raise BenchError("too few captures at the demux lines")
    bit_errors = best[0]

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
                       for instant, term in zip(instants, h1_term)])
    np.savez(workdir / "eye.npz", trace_time_ps=1e12 * trace_time, traces=traces)

    # MODEL AGAINST TRANSISTORS
    modelled = model.decision_values(sent, found["responses"], codes)[index]
    model_eye = measure.eye_height(modelled, bits)
    model_error = 100 * abs(model_eye - eye_height) / abs(eye_height) if eye_height else float("inf")

    # SUPPLIES
    t0 = start + lane.PREAMBLE_BITS * UI
    t1 = t0 + 16e-9
    if t1 > t[-1]:
        raise BenchError("run too short for the energy window")
    powers = measure.supply_power(t, {"vcc": (vcc, -waves["i(vvcc)"]), "vdd": (vdd, -waves["i(vvdd)"])}, t0, t1)
    energy = measure.energy_per_bit(powers, lane.BIT_RATE)

    # DEVICES AND CLOCKS
    node_waves = {name[2:-1]: value for name, value in waves.items() if name.startswith("v(")}
    lv_max, _ = measure.max_terminal_voltage(devices, node_waves)
    skew = measure.skew(
        measure.crossings(t, lane.differential(waves, tuple(f"xlane.{n}" for n in lane.LATCH_CLOCK))),
        measure.crossings(t, lane.differential(waves, tuple(f"xlane.{n}" for n in lane.MUX_CLOCK))))

    return {
        "bit_errors": bit_errors,
        "bits_compared": lane.COMPARED_BITS,
        "eye_height_mv": 1e3 * eye_height,
        "eye_width_ui": eye_width,
        "residual_isi_pct": residual,
        "energy_pj_per_bit": 1e12 * energy,
        "power_vcc_mw": 1e3 * powers["vcc"],
        "power_vdd_mw": 1e3 * powers["vdd"],
        "lv_vmax_v": lv_max,
        "eye_centre_mv": abs(1e3 * centre),
        "mux_skew_ps": abs(1e12 * skew),
        "model_eye_error_pct": model_error,
        "model_eye_height_mv": 1e3 * model_eye,
    }
