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
        "xesd_rep rep_in vcc 0 input_esd",
        "xsum pd rep_in tia_out rep_out hp_p hp_n lp_p lp_n ilp ioffm vbn vcc 0 summing_node",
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
        f"xdac_lp {lane.code_pins('lp')} ilp vgn vdd 0 idac6_lv unit={units['lp']}",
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
                               save_from=lane.CLOCK_START - HOLD_READ - 1e-9, clocked=False)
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
# The front end's own heating still settles after the light steps from its mean to the zero level,
# so the pulse is the difference of two runs with the same step, one with the one and one without.
# Its time constant, near 5 ns, is fitted from a long step.
PULSE_LEAD_BITS = 24
TAIL_SPAN = 24e-9
TAIL_FROM = 1e-9
TAIL_TAU_RANGE = (0.3e-9, 200e-9)


def pulse_run(header, netlist, workdir, units, ioff_code, bits, name):
    start = lane.CLOCK_START
    body = front_end(units, ioff_code) + "\n" + lane.light_pwl(bits, start)
    stop = start + len(bits) * UI
    text = lane.deck(f"front-end {name}", header, netlist, body)
    waves = lane.run_transient(name, text, workdir / name, ["v(sin_p)", "v(sin_n)"], stop,
                               start - 1e-9, clocked=False)
    return waves["time"], lane.differential(waves, ("sin_p", "sin_n"))


def pulse_response(header, netlist, workdir, units, ioff_code):
    """1 UI light pulse on the zero level: p(t) per unit symbol, t from the bit's leading edge, and
    the baseline's drift over the pulse window in V per UI."""
    zeros = [0] * (PULSE_LEAD_BITS + 1 + PULSE_CURSORS + 12)
    ones = list(zeros)
    ones[PULSE_LEAD_BITS] = 1
    t_one, v_one = pulse_run(header, netlist, workdir, units, ioff_code, ones, "pulse")
    t_zero, v_zero = pulse_run(header, netlist, workdir, units, ioff_code, zeros, "baseline")
    edge = lane.CLOCK_START + PULSE_LEAD_BITS * UI
    offsets = np.arange(0, (PULSE_CURSORS + 10) * UI, 1e-12)
    response = measure.pulse_difference(t_one, v_one, t_zero, v_zero, edge, offsets)
    slope = measure.drift(t_zero, v_zero, edge, edge + offsets[-1])
    return offsets, response, slope * UI


def heating_tail(header, netlist, workdir, units, ioff_code):
    """The sampler input's slow settling after the light steps from its mean to the zero level:
    amplitude 1 ns after the step (V, differential) and time constant (s)."""
    start = lane.CLOCK_START
    body = front_end(units, ioff_code) + "\n" + lane.light_pwl([0], start)
    text = lane.deck("front-end heating tail", header, netlist, body)
    waves = lane.run_transient("tail", text, workdir / "tail", ["v(sin_p)", "v(sin_n)"], start + TAIL_SPAN,
                               save_from=start, clocked=False)
    t = waves["time"]
    v = lane.differential(waves, ("sin_p", "sin_n"))
    _, amplitude, tau = measure.exponential_tail(t, v, start + TAIL_FROM, *TAIL_TAU_RANGE)
    return amplitude, tau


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
        "xdd ckr_p ckr_n ckd_p ckd_n vbn vdd vcc 0 data_delay",
        f"xse {data_p} {data_n} ckd_p ckd_n lato_p lato_n late_p late_n qe_p qe_n ih1e vbn vcc 0 sampler",
        f"xso {data_p} {data_n} ckd_n ckd_p late_p late_n lato_p lato_n qo_p qo_n ih1o vbn vcc 0 sampler",
        "xmux late_p late_n lato_p lato_n ckd_p ckd_n mx_p mx_n vbn vcc 0 mux21",
    ])


def running_clock(instants, before, name):
    """Raise unless the data clock crosses every UI from 3 ns after its start until before."""
    # At slow the data delay's limiting stages take about 2.5 ns from the clock start to follow it.
    early = instants[(instants > lane.CLOCK_START + 3e-9) & (instants < before)]
    periods = np.diff(early)
    if periods.size < 4 or np.any(np.abs(periods - UI) > 5e-12):
        raise BenchError(f"{name}: the data clock is not running at 8 GHz after its start")


# MONITOR PHASE

# The training holds mon_dly at 32, so the model needs the delay there and the step near it. A
# jump across the mixer's segments (63 to 32 to 0) still moved the phase by tens of ps 2 ns later
# at slow, while a step within one segment (32 to 40) settles within 1.5 ns at every corner. Code
# 32 is set from the power-up.
SCAN_CODES = (32, 40)
SCAN_HOLD = 2.5e-9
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


def scan_path(vdd, first_step):
    """Scan delay from clock_rx, the monitor slicer on its clock with its h1 pair on the odd master
    latch, and mon_capture with the word clock static, as the scan clock's loads."""
    return "\n".join([
        "xsd ckr_p ckr_n cks_p cks_n " + " ".join(f"mon_dly_{bit}" for bit in range(6)) + " vbn vdd vcc 0 scan_delay",
        monitor_load("m", "dd_p dd_n", "cks_p cks_n", "lato_p lato_n"),
        "xcap mq_p mq_n cks_p cks_n ck1h_p ck1h_n mc_p mc_n vbn vcc 0 mon_capture",
        f"vck1h_p ck1h_p 0 {lane.ramped('{vcc-0.3}')}",
        f"vck1h_n ck1h_n 0 {lane.ramped('{vcc}')}",
        scan_levels(SCAN_CODES, vdd, first_step),
    ])


# ISOLATED ONES

# Two isolated ones, the second 40.5 UI after the first, so that one of them lies within a quarter
# UI of a sampling instant wherever the clock path puts the instants. The better-centred one is read.
FIRST_ONE = lane.CLOCK_START + INJECTION_LEAD + 0.5e-9
ONE_SPACING = 40.5 * UI
RESPONSE_SPAN = 14 * UI
DATA_EDGE = 16e-12


def data_pwl(ones, level=0.1):
    """Differential bench data, -level but for a 1 UI one from each time in ones."""
    points = [(0.0, -level)]
    for edge in ones:
        for t, value in ((edge, level), (edge + UI, -level)):
            points += [(t - DATA_EDGE / 2, -value), (t + DATA_EDGE / 2, value)]
    pwl_p = " ".join(f"{t:.5e} {v:.3f}" for t, v in points)
    pwl_n = " ".join(f"{t:.5e} {-v:.3f}" for t, v in points)
    return pwl_p, pwl_n


def centred_one(ones, instants):
    """Centre of the one (each 1 UI from its start time in ones) that lies nearest a sampling instant."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or len(ones) == 0:
        raise BenchError("no sampling instant or no one to centre")
    centres = np.asarray(ones, dtype=float) + UI / 2
    misses = [np.min(np.abs(instants - centre)) for centre in centres]
    return float(centres[int(np.argmin(misses))])


# DECISION RUN
# One clocked run holds the clock path, both samplers on bench data with the two isolated ones,
# mux21 into an iir_dfe, and the scan path. It gives the scan delays, the data clock's instants and
# mux21's output around the decided one. The injection runs replay that output into the iir_dfe of a
# front end with no clock path, so their power-up takes the long step of an unclocked run.

# The replay starts this long before the deciding instant, so the front end has settled on
# mux21's ripple before the one arrives.
REPLAY_LEAD = 1e-9
# A replayed waveform keeps every recorded point that a straight line between its neighbours
# would miss by more than this (mux21 swings about 0.2 V a side).
REPLAY_TOLERANCE = 0.5e-3


def polyline(t, v, tolerance):
    """Indices of the points of (t, v) that a piecewise-linear copy within tolerance needs."""
    keep = [0]
    i, last = 0, len(t) - 1

    def fits(j):
        if j <= i + 1:
            return True
        inner = slice(i + 1, j)
        line = v[i] + (v[j] - v[i]) * (t[inner] - t[i]) / (t[j] - t[i])
        return np.max(np.abs(v[inner] - line)) <= tolerance

    while i < last:
        j, stride = i + 1, 1
        while j + stride <= last and fits(j + stride):
            j += stride
            stride *= 2
        while stride > 1:
            stride //= 2
            if j + stride <= last and fits(j + stride):
                j += stride
        keep.append(j)
        i = j
    return np.array(keep)


def iir_load():
    """iir_dfe on mux21's output, its outputs on the capacitance that the summing node gives them."""
    return "\n".join([
        "xiir mx_p mx_n dhp_p dhp_n dlp_p dlp_n dihp vbn vcc 0 iir_dfe",
        "cdhp_p dhp_p 0 3f",
        "cdhp_n dhp_n 0 3f",
        "cdlp_p dlp_p 0 5f",
        "cdlp_n dlp_n 0 5f",
        "rdihp dihp 0 1meg",
    ])


def decision_run(header, netlist, workdir, units):
    """The monitor clock's delay at SCAN_CODES, and the decided one with mux21's output around it.

    The data path's samplers and mux21 and the scan path's monitor slicer and mon_capture load the
    clocks; the monitor's h1 pair hears the odd master latch, as in the lane.
    """
    vdd = spice.corner_values(header)["vdd"]
    first_step = lane.CLOCK_START + INJECTION_LEAD + 1e-9
    ones = (FIRST_ONE, FIRST_ONE + ONE_SPACING)
    pwl_p, pwl_n = data_pwl(ones)
    stop = max(first_step + (len(SCAN_CODES) - 1) * SCAN_HOLD, ones[-1] + 2 * UI + RESPONSE_SPAN) + 1e-12
    body = "\n".join([
        "xbias iref vbn vgn vcas vcc vdd 0 bias",
        lane.supplies(),
        decision_path("dd_p", "dd_n"),
        f"vdp dsrc_p dcm pwl({pwl_p})",
        f"vdn dsrc_n dcm pwl({pwl_n})",
        f"vdcm dcm 0 {lane.ramped('{vcc-0.5}')}",
        "rdp dsrc_p dd_p 300",
        "rdn dsrc_n dd_n 300",
        f"xdac_h1e {lane.code_pins('h1')} ih1e vgn vcas vdd 0 idac6 unit={units['h1']}",
        f"xdac_h1o {lane.code_pins('h1')} ih1o vgn vcas vdd 0 idac6 unit={units['h1']}",
        lane.bit_sources("h1", 0, 6),
        iir_load(),
        scan_path(vdd, first_step),
    ])
    saves = ["v(ckd_p)", "v(ckd_n)", "v(cks_p)", "v(cks_n)", "v(mx_p)", "v(mx_n)",
             "v(xmux.ckl_p)", "v(xmux.ckl_n)", "v(xse.ckl_p)", "v(xse.ckl_n)"]
    text = lane.deck("decisions and scan phase", header, netlist, body)
    waves = lane.run_transient("decision", text, workdir / "decision", saves, stop, lane.CLOCK_START)
    t = waves["time"]
    instants = measure.crossings(t, lane.differential(waves, ("ckd_p", "ckd_n"))) + lane.APERTURE
    running_clock(instants, ones[0], "decision run")
    scan_delays = monitor_phase(waves, first_step)

    # DECIDED ONE
    centre = centred_one(ones, instants)
    rises = measure.crossings(t, lane.differential(waves, ("mx_p", "mx_n")), direction=1)
    rises = rises[(rises > centre) & (rises < centre + 4 * UI)]
    if rises.size != 1:
        raise BenchError(f"decision run: mux21 output rose {rises.size} times after the centred one, expected once")
    deciding = instants[instants < rises[0]][-1]
    if abs(deciding - centre) > UI / 2:
        raise BenchError(f"decision run: the deciding instant lies {1e12 * (deciding - centre):.1f} ps "
                         f"from the one's centre")

    # MUX21 OUTPUT TO REPLAY
    inside = (t >= deciding - REPLAY_LEAD) & (t <= deciding + RESPONSE_SPAN + UI)
    replay = {}
    for side in ("p", "n"):
        tw, vw = t[inside], waves[f"v(mx_{side})"][inside]
        keep = polyline(tw, vw, REPLAY_TOLERANCE)
        replay[side] = (tw[keep], vw[keep])
    skew = measure.skew(measure.crossings(t, lane.differential(waves, ("xse.ckl_p", "xse.ckl_n"))),
                        measure.crossings(t, lane.differential(waves, ("xmux.ckl_p", "xmux.ckl_n"))))
    return {"scan": scan_delays, "deciding": float(deciding), "replay": replay, "skew": skew,
            "clock_instants": instants, "clock_delay": CLOCK_DELAY, "mux_delay": rises[0] - deciding,
            "centring_ps": 1e12 * (deciding - centre)}


def replay_source(side, times, values):
    """mux21's recorded output as a PWL source: its first value from the power-up, its last after."""
    points = [(0.0, 0.0), (lane.SUPPLY_RAMP, values[0])] + list(zip(times, values))
    text = " ".join(f"{a:.6e} {b:.6g}" for a, b in points)
    return f"vmx_{side} mx_{side} 0 pwl({text})"


def injection_response(header, netlist, workdir, units, ioff_code, path, decided):
    """The decided one's mux21 output replayed into iir_dfe; response at the sampler input per code."""
    codes = {"hp": 0, "lp": 0, path: lane.CHARACTERISE_CODE}
    deciding = decided["deciding"]
    sources = "\n".join(replay_source(side, *decided["replay"][side]) for side in ("p", "n"))
    body = "\n".join([
        front_end(units, ioff_code, codes["hp"], codes["lp"], iir_input=sources),
        f"ipd 0 pd {lane.ramped(f'{lane.I_MEAN:.4e}')}",
        "cpd pd 0 {c_pd}",
    ])
    stop = deciding + RESPONSE_SPAN + UI
    text = lane.deck(f"{path} injection", header, netlist, body)
    waves = lane.run_transient(path, text, workdir / path, ["v(sin_p)", "v(sin_n)"], stop,
                               deciding - REPLAY_LEAD, clocked=False)
    t = waves["time"]
    v = lane.differential(waves, ("sin_p", "sin_n"))
    baseline = measure.sample(t, v, [deciding - 0.1e-9])[0]
    offsets = np.arange(0, RESPONSE_SPAN, 1e-12)
    response = -(measure.sample(t, v, deciding + offsets) - baseline) / 2 / lane.CHARACTERISE_CODE
    found = {key: decided[key] for key in ("skew", "clock_instants", "clock_delay", "mux_delay", "centring_ps")}
    return {"offsets": offsets, "response": response, **found}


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
                               save_from=lane.CLOCK_START - HOLD_READ - 1e-9, clocked=False)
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


def run_all(header, netlist, workdir, units, pool):
    """Every block run of the model but the monitor's and the noise; independent runs go to pool side by side."""
    decision = pool.submit(decision_run, header, netlist, workdir, units)
    dc_run = pool.submit(dc_balance, header, netlist, workdir, units)
    h1_run = pool.submit(h1_step, header, netlist, workdir, units)

    codes_dc, dc, current = dc_run.result()
    ioff_code = model.solve_ioff(codes_dc, dc)
    lsb = float((current[-1] - current[0]) / (codes_dc[-1] - codes_dc[0]))
    slope = float((dc[-1] - dc[0]) / (codes_dc[-1] - codes_dc[0]))
    z_dc = abs(slope / lsb) if lsb else float("nan")
    if ioff_code <= 0 or ioff_code >= 127:
        raise BenchError(f"ioff ended at a rail (code {ioff_code})")
    pulse_job = pool.submit(pulse_response, header, netlist, workdir, units, ioff_code)
    tail_job = pool.submit(heating_tail, header, netlist, workdir, units, ioff_code)
    decided = decision.result()
    hp_run = pool.submit(injection_response, header, netlist, workdir, units, ioff_code, "hp", decided)
    lp_run = pool.submit(injection_response, header, netlist, workdir, units, ioff_code, "lp", decided)
    offsets, response, drift = pulse_job.result()
    tail_amplitude, tail_tau = tail_job.result()
    hp, lp = hp_run.result(), lp_run.result()
    scan_delays = decided["scan"]
    dly_step, dly_mid = monitor_delay_terms(scan_delays)
    step, gain = h1_run.result()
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
        "pulse_drift_uv_per_ui": 1e6 * drift,
        "heating_tail_mv": 1e3 * tail_amplitude,
        "heating_tail_ns": 1e9 * tail_tau,
    }
    return {"codes": codes, "responses": responses, "tau": tau, "figures": figures, "dc": (codes_dc, dc, current),
            "scan": {"step": dly_step, "mid": dly_mid, "delays": scan_delays},
            "pulse": (offsets, response), "hp": hp, "lp": lp, "units": units}
