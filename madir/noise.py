"""Noise at the data sampler input: .noise of the front end at its operating point, photocurrent as input.

python3 -m madir.noise CORNER IOFF HP LP    prints the integrated noise at that corner and those codes
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from madir import characterise, lane, spice
from madir.lane import BenchError

START = 1e6
STOP = 100e9
POINTS_PER_DECADE = 20
# The figure is integrated to 32 GHz, the noise bandwidth of a quarter-UI sampling aperture. The
# post-amplifier's output noise still falls slowly there, so the whole band is printed beside it.
SAMPLER_BAND = 32e9
DATA_BAND = 100e6
# The holding slave latches and the bias start-up defeat a plain operating point (gmin and source
# stepping both fail), so every node is first set from the end of a power-up transient.
SETTLE = lane.CLOCK_START
OPERATING_CHECKS = ("sin_p", "sin_n", "vbn", "vgn", "vcas", "pd", "tia_out", "rep_out")
# Self-heating still drifts at the end of the power-up (a few mV per ns at slow), so the operating
# point may lie some tens of millivolts from it and still be the same solution.
OPERATING_BAND = 0.05


def dc_sources(body):
    """The front end's ramped sources turned into DC sources at their final levels.

    Every source of the block runs rises with the supplies as pwl(0 0 ramp level); an operating
    point reads the pwl at time zero, so each one is rewritten to its level.
    """
    text, count = re.subn(r"pwl\(0 0 \S+ ([^\s()]+)\)", r"dc \1", body)
    if count == 0 or "pwl(" in text:
        raise BenchError("front-end body: ramped sources not found where expected")
    return text


def settled_state(header, netlist, workdir, units, codes):
    """Node voltages at the end of a power-up transient of the front end, at the mean light."""
    body = characterise.front_end(units, codes["ioff"], codes["hp"], codes["lp"])
    body += f"\nipd 0 pd {lane.ramped(f'{lane.I_MEAN:.4e}')}\ncpd pd 0 {{c_pd}}"
    text = lane.deck("front-end power-up", header, netlist, body)
    waves = lane.run_transient("settle", text, workdir, ["all"], SETTLE, save_from=SETTLE - 1e-9,
                               clocked=False)
    return {name[2:-1]: float(wave[-1]) for name, wave in waves.items()
            if name.startswith("v(") and "#" not in name}


def deck(header, netlist, units, codes, state):
    body = characterise.front_end(units, codes["ioff"], codes["hp"], codes["lp"])
    body = dc_sources(body)
    body += f"\nipd 0 pd dc {lane.I_MEAN:.4e} ac 1\ncpd pd 0 {{c_pd}}"
    nodeset = ".nodeset\n" + "\n".join(f"+ v({node})={value:.6g}" for node, value in sorted(state.items()))
    # From the nodeset a plain Newton solve fails and dynamic gmin stepping meets NaN in the HBT
    # temperature limiter; true gmin stepping then converges. Going to gmin stepping at once gives
    # the same operating point and noise at the three corners and cuts the CPU of the operating
    # point, which the noise analysis computes again, from 34 to 20 s at slow.
    control = "\n".join([
        nodeset,
        ".options noopiter",
        ".control",
        "set num_threads=1",
        "op",
        *[f"echo \"op_{node} = $&v({node})\"" for node in OPERATING_CHECKS],
        f"noise v(sin_p,sin_n) ipd dec {POINTS_PER_DECADE} {START:.3e} {STOP:.3e}",
        "setplot noise1",
        "write noise.raw onoise_spectrum inoise_spectrum",
        "setplot noise2",
        "echo \"onoise_total = $&onoise_total\"",
        "echo \"inoise_total = $&inoise_total\"",
        ".endc",
    ])
    return lane.deck("front-end noise", header, netlist, body + "\n" + control)


def integrate(frequency, density, stop):
    """rms over the band from the first frequency to stop, of a density in units per root hertz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise BenchError("noise: spectrum and frequencies differ in shape or are empty")
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError("noise: density not finite and positive, or frequencies not rising")
    if not frequency[0] < stop <= frequency[-1] * (1 + 1e-9):
        raise BenchError(f"noise: band edge {stop:.3g} Hz outside the computed band")
    stop = min(stop, frequency[-1])
    below = frequency < stop
    edge = np.exp(np.interp(np.log(stop), np.log(frequency), np.log(density ** 2)))
    f = np.append(frequency[below], stop)
    psd = np.append(density[below] ** 2, edge)
    return float(np.sqrt(np.trapezoid(psd, f)))


def run(header, netlist, workdir, units, codes):
    """Front-end noise at the sampler input at the corner of header, DACs at codes (ioff, hp, lp)."""
    workdir = Path(workdir)
    state = settled_state(header, netlist, workdir, units, codes)
    log = spice.run(deck(header, netlist, units, codes, state), workdir, name="noise")
    found = spice.measures(log)
    names = [f"op_{node}" for node in OPERATING_CHECKS] + ["onoise_total"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"noise run printed no {', '.join(missing)}")
    unsettled = [node for node in OPERATING_CHECKS if node not in state]
    if unsettled:
        raise BenchError(f"power-up run saved no {', '.join(unsettled)}")
    for node in OPERATING_CHECKS:
        if abs(found[f"op_{node}"] - state[node]) > OPERATING_BAND:
            raise BenchError(f"the operating point left the power-up's: {node} at {found[f'op_{node}']:.4f} V "
                             f"against {state[node]:.4f} V")

    spectrum = spice.read_raw(workdir / "noise.raw")
    frequency = np.real(spectrum["frequency"])
    output = np.abs(spectrum["onoise_spectrum"])
    referred = np.abs(spectrum["inoise_spectrum"])
    gain = output / referred
    whole = integrate(frequency, output, STOP)
    if abs(whole - found["onoise_total"]) > 0.05 * whole:
        raise BenchError(f"noise: integrated {whole:.4g} V against ngspice's {found['onoise_total']:.4g} V")
    sigma = integrate(frequency, output, SAMPLER_BAND)
    transimpedance = float(np.interp(np.log(DATA_BAND), np.log(frequency), gain))
    return {
        "sigma": sigma,
        "sigma_whole_band": whole,
        "transimpedance": transimpedance,
        "input_current": sigma / transimpedance,
        "input_density": float(np.interp(np.log(DATA_BAND), np.log(frequency), referred)),
        "offset": found["op_sin_p"] - found["op_sin_n"],
        "frequency": frequency,
        "output_spectrum": output,
        "input_spectrum": referred,
    }


def main(argv):
    if len(argv) != 4 or argv[0] not in spice.CORNERS:
        print(__doc__)
        return 2
    corner = argv[0]
    codes = dict(zip(("ioff", "hp", "lp"), (int(value) for value in argv[1:])))
    header = spice.corner_header(corner)
    netlist = spice.cell_netlist(lane.CELLS)
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "bench" / f"noise.{corner}")
    try:
        found = run(header, netlist, workdir, characterise.dac_units(), codes)
    except (spice.SimulationError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"noise_sigma_mv = {1e3 * found['sigma']:.4g}")
    print(f"noise_sigma_whole_band_mv = {1e3 * found['sigma_whole_band']:.4g}")
    print(f"input_noise_na = {1e9 * found['input_current']:.4g}")
    print(f"input_density_pa_rthz = {1e12 * found['input_density']:.4g}")
    print(f"transimpedance_kohm = {1e-3 * found['transimpedance']:.4g}")
    print(f"dc_offset_mv = {1e3 * found['offset']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
