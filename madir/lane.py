"""Model and lane benches: characterise the blocks at the corner, solve the codes, run the lane.

python3 -m madir.lane model   block runs, codes and model figures
python3 -m madir.lane lane    the same, then the transistor lane with PRBS7 and the comparison
"""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from madir import measure, model, spice
from madir.prbs import prbs7

CELLS = ["input_esd", "summing_node", "postamp", "iir_dfe", "sampler", "mux21", "idac6", "bias",
         "clock_rx", "data_delay", "divider", "retimer", "demux12", "cml2cmos", "tree", "tree_clock"]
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
CLOCK_HIGH = "{vcc}"
CLOCK_LOW = "{vcc-0.6}"
CLOCK_EDGE = 20e-12
BANDGAP = 1.2
R_EXT = "w=1u l=78u"

# CODES
CODE_BITS = {"h1": 6, "hp": 6, "lp": 6, "ioff": 7}
CHARACTERISE_CODE = 32

# PROBES
SAMPLER_INPUT = ("xlane.sin_p", "xlane.sin_n")
DATA_CLOCK = ("xlane.ckd_p", "xlane.ckd_n")
SUMMER_OUTPUT = ("sum_p", "sum_n")
MUX_CLOCK = ("xmux.ckl_p", "xmux.ckl_n")
LATCH_CLOCK = ("xse.ckl_p", "xse.ckl_n")
# The summer's input path is about 20 ps slower than its clock path, so the effective sampling
# instant, referred to the sampler pins, lies ahead of the ckd crossing.
APERTURE = -21e-12

# LANE RUN
PREAMBLE_BITS = 96
COMPARED_BITS = 2 * 127
TAIL_BITS = 96
LINE_ORDER = list(range(16))


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# DECK PIECES

def bit_sources(name, code, width):
    lines = []
    for bit in range(width):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"v{name}_{bit} {name}_{bit} 0 {level}")
    return "\n".join(lines)


def code_pins(name, width=6):
    """idac6 code pins; a 6-bit code ties b6 low."""
    pins = [f"{name}_{bit}" for bit in range(width)]
    return " ".join(pins + ["0"] * (7 - width))


def supplies():
    return "\n".join([
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        f"vbg bg 0 {BANDGAP}",
        f"xrext bg iref 0 rppd {R_EXT}",
    ])


def clock_source(delay):
    high, low = CLOCK_HIGH, CLOCK_LOW
    width = PERIOD / 2 - CLOCK_EDGE
    return "\n".join([
        f"vckp ckp_src 0 pulse({low} {high} {delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.4e} {PERIOD:.4e})",
        f"vckn ckn_src 0 pulse({high} {low} {delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.4e} {PERIOD:.4e})",
        "rckp ckp_src ck8_p 50",
        "rckn ckn_src ck8_n 50",
    ])


def light_pwl(bits, start, zero=I_ZERO, one=I_ONE):
    """Photocurrent PWL: bit k spans start + k UI, linear edges of 18 ps 20-80 %."""
    points = [(0.0, one if bits[0] else zero)]
    level = points[0][1]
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
    return f"* {title}\n{header}\n{netlist}\n{includes}\n{body}\n.end\n"


# RAW FILES

def run_transient(name, text, workdir, saves, stop, step="0.5p", max_step="2p"):
    control = "\n".join([
        f".tran {step} {stop:.5e} 0 {max_step}",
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


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "lane"):
        print(__doc__)
        return 2
    from madir import characterise, lanerun
    started = time.process_time()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "bench" / f"{argv[0]}.{corner}")
    header = spice.header_from_env()
    netlist = spice.netlist_from_env(CELLS)
    try:
        found = characterise.run_all(header, netlist, workdir)
        codes = found["codes"]
        for key, value in found["figures"].items():
            print(f"{key} = {value:.6g}")
        if argv[0] == "lane":
            figures = lanerun.run(header, netlist, workdir, found)
            for key, value in figures.items():
                print(f"{key} = {value:.6g}")
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    log(f"codes {codes}; CPU {time.process_time() - started:.1f} s in Python")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
