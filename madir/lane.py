"""Constants and deck pieces shared by the block runs and the lane run."""

import sys
from pathlib import Path

import numpy as np

from madir import spice

CELLS = ["input_esd", "summing_node", "postamp", "iir_dfe", "sampler", "mux21", "idac6", "bias",
         "clock_rx", "data_delay", "divider", "retimer", "demux12", "cml2cmos", "tree", "tree_clock",
         "monitor_slicer", "offset_dac", "scan_delay", "mon_capture"]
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
# The bias settles within about 40 ns of the ramp at every corner; the clock starts after it.
SUPPLY_RAMP = 5e-9
CLOCK_START = 45e-9
# The data clock's phase still moves by about 25 ps over the first 2.5 ns after its start at slow.
CLOCK_SETTLED = 3.5e-9
# At 10 ps the HBT self-heating limiter met NaN in the DAC cascodes and mon_capture's output latch.
POWERUP_STEP = "5p"
POWERUP_STEP_MONITOR = POWERUP_STEP
GRID_STEP = 2e-12
GUARD_FREQUENCY = 100e9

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
PREAMBLE_BITS = 64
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

def time_grid(start, stop):
    """A source whose PWL corners set a breakpoint every GRID_STEP from start to stop.

    The power-up runs at POWERUP_STEP; from start on, the corners hold the step near GRID_STEP,
    as a small maximum step over the whole run would, at a fraction of the cost.
    """
    count = int((stop - start) / GRID_STEP) + 1
    corners = " ".join(f"{start + k * GRID_STEP:.5e} {k % 2}" for k in range(count))
    return f"vgrid grid 0 pwl(0 0 {corners})\nrgrid grid 0 1k"


def step_guard(start, ramp_end=0.0):
    """A 100 GHz sine pair in quadrature on its own RC node, before ramp_end and from start on.

    Its truncation error holds the step near 2.5 ps without breakpoints, which cost the grid
    about five steps each. Both window edges fall on whole guard periods, where both sines are
    zero, so no source jumps.
    """
    edges = [np.ceil(edge * GUARD_FREQUENCY - 1e-6) / GUARD_FREQUENCY for edge in (start, ramp_end)]
    window = f"(time < {edges[1]:.6e} || time > {edges[0]:.6e})"
    phase = f"2*pi*{GUARD_FREQUENCY:.4e}*time"
    return "\n".join([
        f"bguard_s guard_s 0 v = {window} ? sin({phase}) : 0",
        f"bguard_c guard_c 0 v = {window} ? cos({phase}) - 1 : 0",
        "rguard_s guard_s guard_s_rc 1k",
        "rguard_c guard_c guard_c_rc 1k",
        "cguard_s guard_s_rc 0 10f",
        "cguard_c guard_c_rc 0 10f",
    ])


def run_transient(name, text, workdir, saves, stop, fine_from, fine="grid", save_from=None,
                  powerup_step=POWERUP_STEP):
    """A power-up transient from zero (uic), saving the named vectors from fine_from on.

    From fine_from the step is held near 2 ps by the grid, or near 2.5 ps by the guard, or left
    to the power-up limit when fine is None (levels held for nanoseconds). save_from moves the
    start of the saved record.
    """
    save_from = fine_from if save_from is None else save_from
    if fine == "grid":
        step_source = time_grid(fine_from, stop)
    elif fine == "guard":
        step_source = step_guard(fine_from)
    elif fine is None:
        step_source = ""
    else:
        raise ValueError(f"run_transient: unknown fine step {fine!r}")
    control = "\n".join([
        step_source,
        f".tran 1p {stop:.5e} {save_from:.5e} {powerup_step} uic",
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        "run",
        f"write {name}.raw",
        ".endc",
    ])
    spice.run(text.replace("\n.end\n", "\n" + control + "\n.end\n"), workdir, name=name)
    return spice.read_raw(Path(workdir) / f"{name}.raw")


def differential(waves, pair):
    p, n = (f"v({node})" for node in pair)
    if p not in waves or n not in waves:
        raise BenchError(f"probe {pair} was not saved")
    return waves[p] - waves[n]
