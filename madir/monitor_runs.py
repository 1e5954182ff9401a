"""Block run of the monitor slicer at the corner: summer gain, mon_off step and h1 step, in volts."""

import math

from madir import characterise, lane, measure, spice
from madir.lane import BenchError

INPUT_STEP = 0.02
MID_CODE = 32
LOW_CODE = 16
HIGH_CODE = 48

# Each hold: differential input, fb as a decided one (+1) or zero (-1), mon_off code.
# The code holds come last, because each HBT's self-heating settles over about 10 ns and would
# carry about 2 % of a code change into the holds after it.
CASES = {
    "in_up": (INPUT_STEP / 2, 1, MID_CODE),
    "in_down": (-INPUT_STEP / 2, 1, MID_CODE),
    "fb_up": (0.0, 1, MID_CODE),
    "fb_down": (0.0, -1, MID_CODE),
    "code_low": (0.0, -1, LOW_CODE),
    "code_high": (0.0, -1, HIGH_CODE),
}


def monitor_fragment(vcc, vdd, units, h1_code=lane.CHARACTERISE_CODE, cases=CASES):
    """Bias, monitor slicer, its offset DAC and its h1 idac6, with the held levels of cases.

    The clock is held with the master latch tracking, so sum_p - sum_n is the summer's DC output.
    The input comes through 300 ohm, the postamp's output resistance.
    """
    values = list(cases.values())
    levels = {
        "din_p": [vcc - 0.5 + delta / 2 for delta, _, _ in values],
        "din_n": [vcc - 0.5 - delta / 2 for delta, _, _ in values],
        "fb_p": [vcc - (0.0 if fb > 0 else 0.2) for _, fb, _ in values],
        "fb_n": [vcc - (0.2 if fb > 0 else 0.0) for _, fb, _ in values],
    }
    for bit in range(6):
        levels[f"mon_off_{bit}"] = [vdd if (code >> bit) & 1 else 0.0 for _, _, code in values]
    lines = [
        "xbias iref vbn vgn vcas vcc vdd 0 bias",
        lane.supplies(),
        "rin_p din_p in_p 300",
        "rin_n din_n in_n 300",
        "xmon in_p in_n ck_p ck_n fb_p fb_n q_p q_n ioffs_p ioffs_n ih1 vbn vcc 0 monitor_slicer",
        "xdac_mon " + " ".join(f"mon_off_{bit}" for bit in range(6)) + " ioffs_n ioffs_p vgn vcas vdd 0 offset_dac",
        f"xdac_h1 {lane.code_pins('h1')} ih1 vgn vcas vdd 0 idac6 unit={units['h1']}",
        lane.bit_sources("h1", h1_code, 6),
        f"vck_p ck_p 0 {lane.ramped('{vcc-0.3}')}",
        f"vck_n ck_n 0 {lane.ramped('{vcc}')}",
        "cq_p q_p 0 20f",
        "cq_n q_n 0 20f",
    ]
    lines += [f"v{pin} {pin} 0 {characterise.stepped(values)}" for pin, values in levels.items()]
    return "\n".join(lines)


def held_levels(header, netlist, workdir, units, name="monitor"):
    """sum_p - sum_n averaged over the read window of each case."""
    corner = spice.corner_values(header)
    body = monitor_fragment(corner["vcc"], corner["vdd"], units)
    stop = lane.CLOCK_START + (len(CASES) - 1) * characterise.HOLD + 1e-12
    text = lane.deck("monitor terms", header, netlist, body)
    waves = lane.run_transient(name, text, workdir / name, ["v(xmon.sum_p)", "v(xmon.sum_n)"], stop,
                               save_from=lane.CLOCK_START - characterise.HOLD_READ - 1e-9, clocked=False)
    t = waves["time"]
    v = lane.differential(waves, ("xmon.sum_p", "xmon.sum_n"))
    windows = characterise.hold_windows(len(CASES))
    return {case: measure.average(t, v, t0, t1) for case, (t0, t1) in zip(CASES, windows)}


def terms(found, h1_code=lane.CHARACTERISE_CODE):
    """Gain, threshold step per mon_off code, h1 step per h1 code and the input-referred offset at
    MID_CODE, from held levels. The threshold is the input at which the monitor turns to one."""
    missing = [case for case in CASES if not isinstance(found.get(case), float) or not math.isfinite(found[case])]
    if missing:
        raise BenchError(f"monitor terms: no finite level for {', '.join(missing)}")
    gain = (found["in_up"] - found["in_down"]) / INPUT_STEP
    if gain <= 0:
        raise BenchError(f"monitor terms: summer gain {gain:.4g} is not positive")
    step = -(found["code_high"] - found["code_low"]) / gain / (HIGH_CODE - LOW_CODE)
    if step <= 0:
        raise BenchError(f"monitor terms: the threshold does not rise with mon_off ({step:.4g} V per code)")
    h1 = -(found["fb_up"] - found["fb_down"]) / 2 / gain / h1_code
    if h1 <= 0:
        raise BenchError(f"monitor terms: h1 step {h1:.4g} V does not subtract the last decision")
    return {
        "gain": gain,
        "threshold_step": step,
        "h1_step": h1,
        "offset_mid": (found["fb_up"] + found["fb_down"]) / 2 / gain,
    }


def monitor_terms(header, netlist, workdir, units):
    """The monitor's summer gain, threshold step (V per mon_off code), h1 step (V per h1 code) and
    the summer's own offset at code 32 (V, input-referred, latch offset not included)."""
    return terms(held_levels(header, netlist, workdir, units))
