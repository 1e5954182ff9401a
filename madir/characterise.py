"""Block runs at the corner for the model: DC balance, front-end pulse, injection paths and h1 step.

Every run is a power-up transient from zero, so none needs an operating point.
"""

import re

import numpy as np

from madir import lane, measure, model, spice
from madir.lane import BenchError, PERIOD, UI

PULSE_CURSORS = 12
HOLD = 6e-9
INJECTION_LEAD = lane.CLOCK_SETTLED
HOLD_READ = 2e-9
STEP_EDGE = 0.2e-9


def dac_units():
    """idac6 unit parameters as the lane instantiates them."""
    text = (spice.ROOT / "circuits" / "lane.sp").read_text()
    units = {}
    for name in lane.CODE_BITS:
        found = re.search(rf"^x\S*dac_{name}\w*\s.*\bunit\s*=\s*([0-9.]+)", text, re.M | re.I)
        if not found:
            raise BenchError(f"circuits/lane.sp has no idac6 for {name} with a unit")
        units[name] = float(found.group(1))
    return units


def stepped(levels, first_step=lane.CLOCK_START):
    """PWL text of a source that rises with the supplies to levels[0], then steps every HOLD."""
    points = [(0.0, 0.0), (lane.SUPPLY_RAMP, levels[0])]
    for k, level in enumerate(levels[1:]):
        edge = first_step + k * HOLD
        points += [(edge, levels[k]), (edge + STEP_EDGE, level)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.6g}" for t, v in points) + ")"


def hold_windows(count, first_step=lane.CLOCK_START):
    """Read window (start, stop) of each held level, the last HOLD_READ of its hold."""
    ends = [first_step + k * HOLD for k in range(count)]
    return [(end - HOLD_READ, end) for end in ends]


# DECK FRAGMENTS

def monitor_load(prefix, inputs, clock, fb):
    """A monitor slicer as a load, with its offset DAC at mid code and its h1 tail open.

    Its outputs are PREFIXq_p and PREFIXq_n.
    """
    return "\n".join([
        f"x{prefix}mon {inputs} {clock} {fb} {prefix}q_p {prefix}q_n {prefix}off_p {prefix}off_n {prefix}ih1 "
        "vbn vcc 0 monitor_slicer",
        f"xdac_{prefix}mon " + " ".join(f"{prefix}mon_off_{bit}" for bit in range(6))
        + f" {prefix}off_n {prefix}off_p vgn vcas vdd 0 offset_dac",
        lane.bit_sources(f"{prefix}mon_off", 32, 6),
        f"r{prefix}ih1 {prefix}ih1 0 1meg",
    ])


def front_end(units, ioff_code, hp_code=0, lp_code=0, iir_input=None, ioff_sources=None):
    """Bias, photodiode node, summing node, post-amplifier with the samplers and monitor as its loads,
    DACs and IIR-DFE."""
    lines = [
        "xbias iref vbn vgn vcas vcc vdd 0 bias",
        "xesd pd vcc 0 input_esd",
        "xsum pd tia_out rep_out hp_p hp_n lp_p lp_n ilp ioffm vbn vcc 0 summing_node",
        "vioff ioffm ioffd 0",
        "xpa rep_out tia_out sin_p sin_n vbn vcc 0 postamp",
        "xla sin_p sin_n lck_p lck_n lfb_p lfb_n lla_p lla_n llq_p llq_n lih1 vbn vcc 0 sampler",
        "xlb sin_p sin_n lck_p lck_n lfb_p lfb_n llb_p llb_n llr_p llr_n lih1 vbn vcc 0 sampler",
        f"vlck_p lck_p 0 {lane.ramped('{vcc-0.3}')}",
        f"vlck_n lck_n 0 {lane.ramped('{vcc}')}",
        f"vlfb_p lfb_p 0 {lane.ramped('{vcc}')}",
        f"vlfb_n lfb_n 0 {lane.ramped('{vcc-0.2}')}",
        "rlih1 lih1 0 1meg",
        monitor_load("lm", "sin_p sin_n", "lck_p lck_n", "lfb_p lfb_n"),
        f"xdac_ioff {lane.code_pins('ioff', 7)} ioffd vgn vcas vdd 0 idac6 unit={units['ioff']}",
        f"xdac_hp {lane.code_pins('hp')} ihp vgn vcas vdd 0 idac6 unit={units['hp']}",
        f"xdac_lp {lane.code_pins('lp')} ilp vgn vcas vdd 0 idac6 unit={units['lp']}",
        ioff_sources or lane.bit_sources("ioff", ioff_code, 7),
        lane.bit_sources("hp", hp_code, 6),
        lane.bit_sources("lp", lp_code, 6),
        "xiir mx_p mx_n hp_p hp_n lp_p lp_n ihp vbn vcc 0 iir_dfe",
        lane.supplies(),
    ]
    if iir_input is None:
        lines += [f"vmx_p mx_p 0 {lane.ramped('{vcc-0.1}')}", f"vmx_n mx_n 0 {lane.ramped('{vcc-0.1}')}"]
    else:
        lines.append(iir_input)
    return "\n".join(lines)


# DC BALANCE

def dc_at_codes(header, netlist, workdir, units, codes, name):
    """Differential DC at the sampler input and DAC current for each ioff code, at the mean light."""
    vdd = spice.corner_values(header)["vdd"]
    sources = []
    for bit in range(7):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in codes]
        sources.append(f"vioff_{bit} ioff_{bit} 0 {stepped(levels)}")
    body = front_end(units, 0, ioff_sources="\n".join(sources))
    body += f"\nipd 0 pd {lane.ramped(f'{lane.I_MEAN:.4e}')}\ncpd pd 0 {{c_pd}}"
    stop = lane.CLOCK_START + (len(codes) - 1) * HOLD + 1e-12
    text = lane.deck("dc balance", header, netlist, body)
    waves = lane.run_transient(name, text, workdir / name, ["v(sin_p)", "v(sin_n)", "i(vioff)"], stop,
                               lane.CLOCK_START - HOLD_READ - 1e-9, fine=None)
    t = waves["time"]
    v = lane.differential(waves, ("sin_p", "sin_n"))
    found = {}
    for code, (t0, t1) in zip(codes, hold_windows(len(codes))):
        found[code] = (measure.average(t, v, t0, t1), measure.average(t, waves["i(vioff)"], t0, t1))
    return found


def dc_balance(header, netlist, workdir, units):
    """Balance of the ioff DAC against the mean photocurrent: rails first, then around the crossing."""
    found = dc_at_codes(header, netlist, workdir, units, [0, 127], "dc_rails")
    (dc0, _), (dc1, _) = found[0], found[127]
    if np.sign(dc0) == np.sign(dc1):
        raise BenchError(f"ioff cannot balance the mean photocurrent: {dc0:.4f} V at code 0, {dc1:.4f} V at 127")
    estimate = int(np.clip(np.rint(127 * dc0 / (dc0 - dc1)), 4, 123))
    near = list(range(estimate - 4, estimate + 5))
    found.update(dc_at_codes(header, netlist, workdir, units, near, "dc_near"))
    codes = np.array(sorted(found))
    dc = np.array([found[c][0] for c in codes])
    current = np.array([found[c][1] for c in codes])
    return codes, dc, current


# FRONT-END PULSE

def pulse_response(header, netlist, workdir, units, ioff_code):
    """1 UI light pulse on the zero level: p(t) per unit symbol, t from the bit's leading edge."""
    bits = [0] * 24 + [1] + [0] * (PULSE_CURSORS + 12)
    start = lane.CLOCK_START
    body = front_end(units, ioff_code) + "\n" + lane.light_pwl(bits, start)
    stop = start + len(bits) * UI
    text = lane.deck("front-end pulse", header, netlist, body)
    waves = lane.run_transient("pulse", text, workdir / "pulse", ["v(sin_p)", "v(sin_n)"], stop,
                               start - 1e-9)
    t = waves["time"]
    v = lane.differential(waves, ("sin_p", "sin_n"))
    edge = start + 24 * UI
    baseline = measure.sample(t, v, [edge - 0.2e-9])[0]
    offsets = np.arange(0, (PULSE_CURSORS + 10) * UI, 1e-12)
    response = (measure.sample(t, v, edge + offsets) - baseline) / 2
    return offsets, response


def cursors_at(offsets, response, tau, count):
    times = tau + np.arange(count) * UI
    if times[-1] > offsets[-1]:
        raise BenchError("pulse response is too short for the cursors asked")
    return np.interp(times, offsets, response)


# INJECTION PATHS

CLOCK_DELAY = 0.3e-9


def decision_path(data_p, data_n):
    """Clock source, clock_rx, data_delay, both samplers on data_p and data_n, and mux21.

    The h1 pins ih1e and ih1o are left to the caller.
    """
    return "\n".join([
        lane.clock_source(CLOCK_DELAY),
        "xckrx ck8_p ck8_n ckr_p ckr_n vbn vcc 0 clock_rx",
        "xdd ckr_p ckr_n ckd_p ckd_n vbn vcc 0 data_delay",
        f"xse {data_p} {data_n} ckd_p ckd_n lato_p lato_n late_p late_n qe_p qe_n ih1e vbn vcc 0 sampler",
        f"xso {data_p} {data_n} ckd_n ckd_p late_p late_n lato_p lato_n qo_p qo_n ih1o vbn vcc 0 sampler",
        "xmux late_p late_n lato_p lato_n ckd_p ckd_n mx_p mx_n vbn vcc 0 mux21",
    ])


def sampling_instants(header, netlist, workdir):
    """Sampling instants of the data path's clock, with the samplers and mux21 as its loads, and the
    monitor clock's delay at a few mon_dly codes, with the monitor slicer and mon_capture as its loads."""
    vdd = spice.corner_values(header)["vdd"]
    first_step = lane.CLOCK_START + INJECTION_LEAD + 1e-9
    body = "\n".join([
        "xbias iref vbn vgn vcas vcc vdd 0 bias",
        lane.supplies(),
        decision_path("dd", "dd"),
        f"vdcm dd 0 {lane.ramped('{vcc-0.5}')}",
        "rh1e ih1e 0 1meg",
        "rh1o ih1o 0 1meg",
        "xsd ckr_p ckr_n cks_p cks_n " + " ".join(f"mon_dly_{bit}" for bit in range(6)) + " vbn vcc 0 scan_delay",
        monitor_load("m", "dd dd", "cks_p cks_n", "lato_p lato_n"),
        "xcap mq_p mq_n cks_p cks_n ck1h_p ck1h_n mc_p mc_n vbn vcc 0 mon_capture",
        f"vck1h_p ck1h_p 0 {lane.ramped('{vcc-0.3}')}",
        f"vck1h_n ck1h_n 0 {lane.ramped('{vcc}')}",
        scan_levels(SCAN_CODES, vdd, first_step),
    ])
    stop = first_step + (len(SCAN_CODES) - 1) * SCAN_HOLD + 1e-12
    text = lane.deck("sampling instants", header, netlist, body)
    waves = lane.run_transient("clock", text, workdir / "clock",
                               ["v(ckd_p)", "v(ckd_n)", "v(cks_p)", "v(cks_n)"], stop, lane.CLOCK_START,
                               powerup_step=lane.POWERUP_STEP_MONITOR)
    instants = measure.crossings(waves["time"], lane.differential(waves, ("ckd_p", "ckd_n"))) + lane.APERTURE
    # At slow the data delay's limiting stages take about 2.5 ns from the clock start to follow it.
    early = instants[(instants > lane.CLOCK_START + 3e-9) & (instants < first_step)]
    periods = np.diff(early)
    if periods.size < 4 or np.any(np.abs(periods - UI) > 5e-12):
        raise BenchError("the data clock is not running at 8 GHz after its start")
    delays = monitor_phase(waves, first_step)
    return instants[instants < first_step], delays


# MONITOR PHASE

# Switching loads in settles over a few ns at slow (the gate lines' filters), switching them
# out within a few hundred ps, so code 63 comes before code 0 and each code is held 4 ns.
SCAN_CODES = (32, 63, 0)
SCAN_HOLD = 4e-9
SCAN_READ = 1e-9


def scan_levels(codes, vdd, first_step):
    """PWL of each mon_dly pin: codes[0] from the power-up, then the others every SCAN_HOLD."""
    lines = []
    for bit in range(6):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in codes]
        points = [(0.0, 0.0), (lane.SUPPLY_RAMP, levels[0])]
        for k, level in enumerate(levels[1:]):
            edge = first_step + k * SCAN_HOLD
            points += [(edge, levels[k]), (edge + STEP_EDGE, level)]
        text = " ".join(f"{t:.5e} {v:.6g}" for t, v in points)
        lines.append(f"vmon_dly_{bit} mon_dly_{bit} 0 pwl({text})")
    return "\n".join(lines)


def monitor_phase(waves, first_step, codes=SCAN_CODES):
    """Lead of the monitor's clock (cks) on the data clock (ckd) per held mon_dly code, s.

    Both clocks reach alike latch stages through alike followers, so the crossing times compare
    directly. Returns a dict of code to delay, positive when the monitor samples later.
    """
    t = waves["time"]
    data = measure.crossings(t, lane.differential(waves, ("ckd_p", "ckd_n")), direction=1)
    scan = measure.crossings(t, lane.differential(waves, ("cks_p", "cks_n")), direction=1)
    found = {}
    for k, code in enumerate(codes):
        end = first_step + k * SCAN_HOLD
        start = end - SCAN_READ
        edges = scan[(scan > start) & (scan < end)]
        if edges.size < 4:
            raise BenchError(f"monitor clock: {edges.size} edges at mon_dly {code}, the scan delay is not running")
        ahead = np.array([data[data <= edge][-1] if np.any(data <= edge) else np.nan for edge in edges])
        delay = edges - ahead
        if np.any(np.isnan(delay)):
            raise BenchError("monitor clock: no data clock edge before the monitor's")
        # a lag of more than half a period is a lead of the other edge
        delay = np.where(delay > PERIOD / 2, delay - PERIOD, delay)
        found[code] = float(np.mean(delay))
    return found


def monitor_delay_terms(delays):
    """mon_dly step (s per code) and the code that meets the data phase, from the held codes."""
    codes = np.array(sorted(delays), dtype=float)
    values = np.array([delays[int(code)] for code in codes])
    step, intercept = np.polyfit(codes, values, 1)
    if not step > 0:
        raise BenchError(f"monitor clock: the scan delay falls with its code ({1e12 * step:.3g} ps per code)")
    return float(step), float(-intercept / step)


def injection_response(header, netlist, workdir, units, ioff_code, path, instants):
    """One isolated decision of a one through samplers, mux21 and iir_dfe; response at the sampler input.

    The one is centred on a sampling instant from sampling_instants, so it is decided cleanly.
    """
    codes = {"hp": 0, "lp": 0, path: lane.CHARACTERISE_CODE}
    bits = [0] * 40 + [1] + [0] * 24
    centre = instants[instants > lane.CLOCK_START + INJECTION_LEAD][0]
    start = centre - UI / 2 - 40 * UI
    points = [(0.0, -0.1)]
    for k, bit in enumerate(bits):
        level = 0.1 if bit else -0.1
        if level != points[-1][1]:
            edge = start + k * UI
            points += [(edge - 8e-12, points[-1][1]), (edge + 8e-12, level)]
    pwl_p = " ".join(f"{t:.5e} {v:.3f}" for t, v in points)
    pwl_n = " ".join(f"{t:.5e} {-v:.3f}" for t, v in points)
    body = "\n".join([
        front_end(units, ioff_code, codes["hp"], codes["lp"],
                  iir_input="* iir_dfe driven by mux21 below"),
        decision_path("dd_p", "dd_n"),
        # the monitor's h1 pair on the odd master latch, as in the lane, with its clock static
        monitor_load("f", "dd_p dd_n", "lck_p lck_n", "lato_p lato_n"),
        f"vdp dsrc_p dcm pwl({pwl_p})",
        f"vdn dsrc_n dcm pwl({pwl_n})",
        f"vdcm dcm 0 {lane.ramped('{vcc-0.5}')}",
        "rdp dsrc_p dd_p 300",
        "rdn dsrc_n dd_n 300",
        f"xdac_h1e {lane.code_pins('h1')} ih1e vgn vcas vdd 0 idac6 unit={units['h1']}",
        f"xdac_h1o {lane.code_pins('h1')} ih1o vgn vcas vdd 0 idac6 unit={units['h1']}",
        lane.bit_sources("h1", 0, 6),
        f"ipd 0 pd {lane.ramped(f'{lane.I_MEAN:.4e}')}",
        "cpd pd 0 {c_pd}",
    ])
    stop = start + len(bits) * UI
    saves = ["v(sin_p)", "v(sin_n)", "v(ckd_p)", "v(ckd_n)", "v(mx_p)", "v(mx_n)",
             "v(xmux.ckl_p)", "v(xmux.ckl_n)", "v(xse.ckl_p)", "v(xse.ckl_n)"]
    text = lane.deck(f"{path} injection", header, netlist, body)
    waves = lane.run_transient(path, text, workdir / path, saves, stop, lane.CLOCK_START)
    t = waves["time"]
    v = lane.differential(waves, ("sin_p", "sin_n"))
    clock = lane.differential(waves, ("ckd_p", "ckd_n"))
    instants = measure.crossings(t, clock) + lane.APERTURE
    mux = lane.differential(waves, ("mx_p", "mx_n"))
    rise = measure.crossings(t, mux, direction=1)
    if rise.size != 1:
        raise BenchError(f"{path} injection: mux21 output rose {rise.size} times, expected once")
    deciding = instants[instants < rise[0]][-1]
    baseline = measure.sample(t, v, [deciding - 0.1e-9])[0]
    offsets = np.arange(0, 14 * UI, 1e-12)
    response = -(measure.sample(t, v, deciding + offsets) - baseline) / 2 / lane.CHARACTERISE_CODE
    skew = measure.skew(measure.crossings(t, lane.differential(waves, ("xse.ckl_p", "xse.ckl_n"))),
                        measure.crossings(t, lane.differential(waves, ("xmux.ckl_p", "xmux.ckl_n"))))
    return {"offsets": offsets, "response": response, "skew": skew,
            "clock_instants": instants, "clock_delay": CLOCK_DELAY, "mux_delay": rise[0] - deciding}


# H1 STEP

def h1_step(header, netlist, workdir, units):
    """Input-referred h1 per code: summer output change for fb flipped, over the summer's gain."""
    vcc = spice.corner_values(header)["vcc"]
    cases = {"in_up": (0.01, 1), "in_down": (-0.01, 1), "fb_up": (0.0, 1), "fb_down": (0.0, -1)}
    levels = {
        "in_p": [vcc - 0.5 + delta / 2 for delta, _ in cases.values()],
        "in_n": [vcc - 0.5 - delta / 2 for delta, _ in cases.values()],
        "fb_p": [vcc - (0.0 if fb > 0 else 0.2) for _, fb in cases.values()],
        "fb_n": [vcc - (0.2 if fb > 0 else 0.0) for _, fb in cases.values()],
    }
    body = "\n".join([
        "xbias iref vbn vgn vcas vcc vdd 0 bias",
        lane.supplies(),
        "xs in_p in_n ck_p ck_n fb_p fb_n lat_p lat_n q_p q_n ih1 vbn vcc 0 sampler",
        f"xdac_h1 {lane.code_pins('h1')} ih1 vgn vcas vdd 0 idac6 unit={units['h1']}",
        lane.bit_sources("h1", lane.CHARACTERISE_CODE, 6),
        f"vck_p ck_p 0 {lane.ramped('{vcc-0.3}')}",
        f"vck_n ck_n 0 {lane.ramped('{vcc}')}",
    ] + [f"v{pin} {pin} 0 {stepped(values)}" for pin, values in levels.items()])
    stop = lane.CLOCK_START + (len(cases) - 1) * HOLD + 1e-12
    text = lane.deck("h1 step", header, netlist, body)
    waves = lane.run_transient("h1", text, workdir / "h1", ["v(xs.sum_p)", "v(xs.sum_n)"], stop,
                               lane.CLOCK_START - HOLD_READ - 1e-9, fine=None)
    t = waves["time"]
    v = lane.differential(waves, ("xs.sum_p", "xs.sum_n"))
    found = {name: measure.average(t, v, t0, t1) for name, (t0, t1) in zip(cases, hold_windows(len(cases)))}
    gain = (found["in_up"] - found["in_down"]) / 0.02
    if gain <= 0:
        raise BenchError("h1 step: summer gain is not positive")
    step = -(found["fb_up"] - found["fb_down"]) / 2 / gain / lane.CHARACTERISE_CODE
    return step, gain


# ALL

def best_phase(offsets, response, responses_for):
    """Sampling phase after the bit's leading edge that gives the widest model eye."""
    peak = offsets[int(np.argmax(response))]
    best = None
    for tau in np.arange(peak - 25e-12, peak + 10.5e-12, 1e-12):
        if tau < 0:
            continue
        precursor = float(cursors_at(offsets, response, tau - UI, 1)[0]) if tau >= UI else 0.0
        responses = responses_for(cursors_at(offsets, response, tau, PULSE_CURSORS), precursor)
        codes = model.solve_codes(responses)
        eye = model.peak_distortion_eye(model.equalised(responses, codes["hp"], codes["lp"], codes["h1"]),
                                        responses.precursor)
        if best is None or eye > best[0]:
            best = (eye, tau, responses, codes)
    return best


def run_all(header, netlist, workdir):
    units = dac_units()
    codes_dc, dc, current = dc_balance(header, netlist, workdir, units)
    ioff_code = model.solve_ioff(codes_dc, dc)
    lsb = float((current[-1] - current[0]) / (codes_dc[-1] - codes_dc[0]))
    slope = float((dc[-1] - dc[0]) / (codes_dc[-1] - codes_dc[0]))
    z_dc = abs(slope / lsb) if lsb else float("nan")
    if ioff_code <= 0 or ioff_code >= 127:
        raise BenchError(f"ioff ended at a rail (code {ioff_code})")
    offsets, response = pulse_response(header, netlist, workdir, units, ioff_code)
    instants, scan_delays = sampling_instants(header, netlist, workdir)
    dly_step, dly_mid = monitor_delay_terms(scan_delays)
    hp = injection_response(header, netlist, workdir, units, ioff_code, "hp", instants)
    lp = injection_response(header, netlist, workdir, units, ioff_code, "lp", instants)
    step, gain = h1_step(header, netlist, workdir, units)
    count = PULSE_CURSORS
    q_hp = cursors_at(hp["offsets"], hp["response"], 0.0, count)
    q_lp = cursors_at(lp["offsets"], lp["response"], 0.0, count)

    def responses_for(pulse, precursor):
        return model.Responses(pulse=pulse, hp=q_hp, lp=q_lp, h1_step=step, precursor=precursor)

    eye, tau, responses, codes = best_phase(offsets, response, responses_for)
    codes["ioff"] = ioff_code
    figures = {
        "h1_code": codes["h1"],
        "hp_code": codes["hp"],
        "lp_code": codes["lp"],
        "ioff_code": ioff_code,
        "h0_mv": 1e3 * responses.pulse[0],
        "precursor_mv": 1e3 * responses.precursor,
        "h1_step_mv": 1e3 * step,
        "summer_gain": gain,
        "z_dc_kohm": 1e-3 * z_dc,
        "ioff_lsb_ua": 1e6 * lsb,
        "sampling_phase_ps": 1e12 * tau,
        "model_eye_least_squares_mv": 1e3 * eye,
        "mux_skew_ps": abs(1e12 * hp["skew"]),
        "decision_to_mux_ps": 1e12 * hp["mux_delay"],
        "mon_dly_step_ps": 1e12 * dly_step,
        "mon_dly_mid": dly_mid,
    }
    return {"codes": codes, "responses": responses, "tau": tau, "figures": figures, "dc": (codes_dc, dc, current),
            "scan": {"step": dly_step, "mid": dly_mid, "delays": scan_delays},
            "pulse": (offsets, response), "hp": hp, "lp": lp, "units": units}
