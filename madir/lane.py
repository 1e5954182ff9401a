"""Constants and deck pieces shared by the block runs and the lane run."""

import sys
from pathlib import Path

import numpy as np

from madir import spice

CELLS = ["input_esd", "summing_node", "postamp", "iir_dfe", "sampler", "mux21", "idac6", "bias",
         "clock_rx", "delay_stage", "phase_mixer", "data_delay", "divider", "retimer", "demux12", "cml2cmos",
         "tree", "tree_clock", "monitor_slicer", "offset_dac", "scan_delay", "mon_capture"]
LEVELS = ["demux", "lane"]

BIT_RATE = 16e9
UI = 1 / BIT_RATE
PERIOD = 2 * UI

# PHOTODIODE AND BENCH SOURCES
# 50 uApp OMA at 10.77 dB extinction; 0.87 A/W is folded into the currents.
I_ONE = 54.6e-6
I_ZERO = 4.6e-6
I_MEAN = (I_ONE + I_ZERO) / 2
EDGE_20_80 = 18e-12
RAMP = EDGE_20_80 / 0.6
PHOTODIODE_CAP = "204f"
CLOCK_SWING = 0.3
CLOCK_EDGE = 20e-12
BANDGAP = 1.2
R_EXT = "w=1u l=78u"

# POWER-UP
# Every run starts from zero with the supplies ramped, so no deck asks Newton for the DC solution.
# The bias settles 13.7, 20.3 and 10.5 ns after the supply ramp at typical, slow and fast, vgn and
# vcas ahead of vbn, each within about 1 % of the current it sets (benches/bias_powerup.sp). The
# HBTs' own heating settles more slowly, with a time constant near 6 ns: with the clock started at
# 30 ns the scan delay's readings still drifted by up to 0.6 ps over the first 10 ns of the clock,
# and the steps of 0.1 to 4 ps that its rows judge moved with them. Every clocked run starts its
# clock from this one time, and the wait before it costs only 50 ps steps.
SUPPLY_RAMP = 5e-9
CLOCK_START = 45e-9
# The data clock's phase still moves by about 25 ps over the first 2.5 ns after its start at slow.
CLOCK_SETTLED = 3.5e-9
# The step guard covers the supply ramp, while the devices turn on, with a 5 GHz pair that holds the
# step near 28 ps. A run with a clock path keeps it until the bias has settled: vbn is held low until
# vgn is up and then rises over 2 to 8 ns, turning every tail on, and at 50 ps steps a clocked lane
# run stopped there at typical ("Timestep too small" in the bias block's vcas diode at 13.5 ns), and
# at fast a 50 ps step met NaN in the HBT self-heating limiter of a demux tail at 8.2 ns. The pair
# took the place of a 100 GHz pair to 6 or 8 ns and a 10 GHz one from there to BIAS_SETTLED. On
# copies of the lane deck's power-up to the clock start at the three corners it cut the steps from
# 3059 to 1344 and the CPU from about 267 to 115 s, and left vbn at the clock start within 2 uV and
# every bias settling time within 0.2 ns. On a copy of the typical decision run it cut the CPU from
# 185 to 141 s with every data and scan clock crossing within 0.07 ps; on the fast HP and DC runs,
# which have no clock path, the CPU fell by a third to a half with their outputs within 1 uV.
RAMP_GUARD = 6e-9
RAMP_GUARD_FREQUENCY = 5e9
BIAS_SETTLED = 26e-9
# Every run takes this step from the ramp guard's end to fine_from. The clock receiver's idle
# offset holds the clock path and the dividers static before the clock starts (circuits/clock_rx.sp).
HELD_STEP = "50p"
GUARD_FREQUENCY = 100e9
# The lane transient takes a 50 GHz pair once the clock runs. On a copy of the fast lane deck it
# cut the steps from 13804 to 11612 and the CPU by 7.5 %, with the sampler input at the sampling
# instants within 0.58 mV, the data clock within 1.05 ps and every demux bit the same. The block
# runs keep 100 GHz, because their figures are the model's terms: on the decision run a 50 GHz pair
# moved the data and scan clock crossings by up to 0.79 ps.
LANE_GUARD_FREQUENCY = 50e9

# CODES
CODE_BITS = {"h1": 6, "hp": 6, "lp": 6, "ioff": 7}
MONITOR_BITS = {"mon_off": 6, "mon_dly": 6}
LANE_CODES = {**CODE_BITS, **MONITOR_BITS}
CHARACTERISE_CODE = 32

# PROBES
SAMPLER_INPUT = ("xlane.sin_p", "xlane.sin_n")
DATA_CLOCK = ("xlane.ckd_p", "xlane.ckd_n")
MUX_CLOCK = ("xmux.ckl_p", "xmux.ckl_n")
LATCH_CLOCK = ("xse.ckl_p", "xse.ckl_n")
# The summer's input path is slower than its clock path, so the effective sampling instant,
# referred to the sampler pins, lies about 7 ps ahead of the ckd crossing (benches/sampler.sp). The
# monitor's load on the odd master latch later moved the bench's window centre by 1 to 3 ps.
APERTURE = -7e-12

# LANE RUN
# The light starts on a settled data clock, so the preamble only fills the IIR loop's history. The
# demux lines trail the light by about 27 bits at slow, well inside the tail.
PREAMBLE_BITS = 32
COMPARED_BITS = 2 * 127
TAIL_BITS = 56
LINE_ORDER = list(range(16))


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# DECK PIECES

def ramped(level):
    """A source value that rises from zero with the supplies."""
    return f"pwl(0 0 {SUPPLY_RAMP:.3e} {level})"


def bit_sources(name, code, width):
    lines = []
    for bit in range(width):
        level = ramped("{vdd}") if (code >> bit) & 1 else "0"
        lines.append(f"v{name}_{bit} {name}_{bit} 0 {level}")
    return "\n".join(lines)


def code_pins(name, width=6):
    """idac6 code pins; a 6-bit code ties b6 low."""
    pins = [f"{name}_{bit}" for bit in range(width)]
    return " ".join(pins + ["0"] * (7 - width))


def supplies():
    return "\n".join([
        f"vvcc vcc 0 {ramped('{vcc}')}",
        f"vvdd vdd 0 {ramped('{vdd}')}",
        f"vbg bg 0 {ramped(BANDGAP)}",
        f"xrext bg iref 0 rppd {R_EXT}",
    ])


def clock_source(delay, start=CLOCK_START):
    """8 GHz clock through 50 ohm: common mode ramped with vcc, balanced until start.

    The first rising edge of ck8_p - ck8_n, a half step, falls at start + delay. Until then the
    pins rest at zero differential, so every CML pair of the clock path powers up balanced, as in
    the clock bench's operating point.
    """
    half = PERIOD / 2 - CLOCK_EDGE
    first = start + delay
    swing = CLOCK_SWING
    lines = [f"vckcm ckcm 0 {ramped('{vcc-0.3}')}"]
    for side, sign in (("p", 1), ("n", -1)):
        low, high = -sign * swing, sign * swing
        lines += [
            f"vck{side} ck{side}_pulse ckcm pulse({low} {high} {first:.4e} {CLOCK_EDGE:.3e} "
            f"{CLOCK_EDGE:.3e} {half:.4e} {PERIOD:.4e})",
            f"vck{side}_hold ck{side}_src ck{side}_pulse pwl(0 {-low} {first:.4e} {-low} "
            f"{first + CLOCK_EDGE:.4e} 0)",
            f"rck{side} ck{side}_src ck8_{side} 50",
        ]
    return "\n".join(lines)


def light_pwl(bits, start, zero=I_ZERO, one=I_ONE, steady=I_MEAN):
    """Photocurrent PWL: the mean level from the power-up, then bit k from start + k UI, 18 ps 20-80 %."""
    first = one if bits[0] else zero
    points = [(0.0, 0.0), (SUPPLY_RAMP, steady), (start - RAMP / 2, steady), (start + RAMP / 2, first)]
    level = first
    for k, bit in enumerate(bits):
        target = one if bit else zero
        if target != level:
            edge = start + k * UI
            points.append((edge - RAMP / 2, level))
            points.append((edge + RAMP / 2, target))
            level = target
    text = " ".join(f"{t:.5e} {v:.4e}" for t, v in points)
    return f"ipd 0 pd pwl({text})\ncpd pd 0 {{c_pd}}"


def deck(title, header, netlist, body, levels=()):
    includes = "".join(f".include {spice.ROOT / 'circuits' / (name + '.sp')}\n" for name in levels)
    return f"* {title}\n{header}\n{netlist}\n.param c_pd={PHOTODIODE_CAP}\n{includes}\n{body}\n.end\n"


# RAW FILES

def step_guard(start, ramp_end=BIAS_SETTLED, fine_frequency=GUARD_FREQUENCY):
    """A sine pair in quadrature on its own RC node at RAMP_GUARD_FREQUENCY before ramp_end, and
    one at fine_frequency from start on.

    Their truncation error holds the step near 28 and 2.5 ps (at 100 GHz) without breakpoints,
    which would cost about five steps each. Every window edge falls on a whole period of its pair,
    where both sines are zero, so no source jumps.
    """
    ramp = np.ceil(ramp_end * RAMP_GUARD_FREQUENCY - 1e-6) / RAMP_GUARD_FREQUENCY
    fine = np.ceil(start * fine_frequency - 1e-6) / fine_frequency
    pairs = [("ramp_guard", f"(time < {ramp:.6e})", RAMP_GUARD_FREQUENCY),
             ("guard", f"(time > {fine:.6e})", fine_frequency)]
    lines = []
    for name, window, frequency in pairs:
        phase = f"2*pi*{frequency:.4e}*time"
        lines += [
            f"b{name}_s {name}_s 0 v = {window} ? sin({phase}) : 0",
            f"b{name}_c {name}_c 0 v = {window} ? cos({phase}) - 1 : 0",
            f"r{name}_s {name}_s {name}_s_rc 1k",
            f"r{name}_c {name}_c {name}_c_rc 1k",
            f"c{name}_s {name}_s_rc 0 10f",
            f"c{name}_c {name}_c_rc 0 10f",
        ]
    return "\n".join(lines)


def run_transient(name, text, workdir, saves, stop, fine_from=None, clocked=True, save_from=None,
                  fine_frequency=GUARD_FREQUENCY):
    """A power-up transient from zero (uic), saving the named vectors from save_from (or fine_from) on.

    The guard holds the step near 28 ps over the supply ramp, in a clocked run until the bias has
    settled, near 2.5 ps from fine_from on, and at most HELD_STEP between.
    """
    if clocked and fine_from is None:
        raise ValueError("run_transient: a clocked run needs fine_from")
    save_from = fine_from if save_from is None else save_from
    fine = stop + 1e-9 if fine_from is None else fine_from
    guard = step_guard(fine, BIAS_SETTLED if clocked else RAMP_GUARD, fine_frequency=fine_frequency)
    control = "\n".join([
        guard,
        f".tran 1p {stop:.5e} {save_from:.5e} {HELD_STEP} uic",
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        "run",
        f"write {name}.raw",
        ".endc",
    ])
    spice.run(text.replace("\n.end\n", "\n" + control + "\n.end\n"), workdir, name=name,
              solver="klu")
    return spice.read_raw(Path(workdir) / f"{name}.raw")


def differential(waves, pair):
    p, n = (f"v({node})" for node in pair)
    if p not in waves or n not in waves:
        raise BenchError(f"probe {pair} was not saved")
    return waves[p] - waves[n]
