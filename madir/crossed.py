"""Crossed corners: each block's shortest bench once where the specification's ranges cross.

python3 -m madir.crossed [--bench NAME,...] [CORNER ...]    outside CI, one ngspice at a time, into build/crossed/
"""

import re
import sys

from madir import lane, spice, tree_bench

# CORNERS
# Slow and cold, fast and hot at low supply, and the passives against the transistors.
CROSSED = {
    "slow_cold": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.14, vcc=2.375, temp=0),
    "fast_hot_low": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.14, vcc=2.375, temp=85),
    "slow_bcs_passives": dict(mos="ss", res="bcs", cap="bcs", hbt="wcs", dio="ss", vdd=1.14, vcc=2.375, temp=85),
    "fast_wcs_passives": dict(mos="ff", res="wcs", cap="wcs", hbt="bcs", dio="ff", vdd=1.26, vcc=2.625, temp=0),
}

# Block benches in benches/, each with the figures that show the block working.
DECKS = {
    "bias": ("iref_ua", "vpin", "tail_ua", "vgn_v", "vbn_v", "swing_error_pct"),
    "idac": ("unit1_dnl_max_lsb", "unit1_steps_min_lsb", "h11_dnl_max_lsb", "off1_dnl_max_lsb"),
    "frontend": ("bandwidth_ghz", "z_tia_kohm", "h0_mv"),
    "sampler": ("qerr", "muxerr", "phases_passing", "window_ps", "sensitivity_mv", "tail_min_v", "lat_vppd"),
    "sampler_h1": ("summer_gain", "c_h1_mv_per_ua", "h1_settle_rise_ps", "h1_settle_fall_ps",
                   "h1_hold_ratio_rise", "h1_hold_ratio_fall"),
    "clock": (),
    "divider": ("resume_ok", "phase_spread_ps"),
    "demux": ("bit_errors", "bits_compared", "level_lines_mvppd", "setup_cmos_ps", "hold_cmos_ps",
              "demux_vcc_mw", "lv_vmax_v"),
    "dac": ("step_max_mv", "range_min_mv"),
    "trim": ("offset_abs_mv",),
    "delay": ("step_max_ps", "step_min_ps", "range_ps", "reversals", "swing_min_mv"),
    "capture": ("mid_code_skew_ps", "setup_code0_first_ps", "hold_code0_first_ps", "setup_code63_first_ps",
                "hold_code63_first_ps"),
}


# The delay deck is a clocked power-up from zero, which KLU factors fastest, as in the delay bench.
SOLVERS = {"delay": "klu"}


def run_deck(name, header, netlist, workdir):
    title, body = (spice.ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    log = spice.run(title + "\n" + header + netlist + body, workdir, name=name,
                    solver=SOLVERS.get(name, "sparse"))
    found = dict(re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M))
    return {key: float(value) for key, value in found.items()}


def main(argv):
    benches = list(DECKS) + ["tree"]
    if argv[:1] == ["--bench"] and len(argv) > 1:
        benches, argv = argv[1].split(","), argv[2:]
    corners = argv or list(CROSSED)
    unknown = [name for name in corners if name not in CROSSED] + [name for name in benches
                                                                  if name not in DECKS and name != "tree"]
    if unknown:
        print(__doc__)
        return 2
    # The demux bench instantiates the demux level, which no leaf list carries.
    netlist = spice.cell_netlist(lane.CELLS + ["demux"])
    failures = 0
    for corner in corners:
        header = spice.corner_header(dict(CROSSED[corner], name=corner))
        for name, keys in list(DECKS.items()) + [("tree", ("bit_errors", "bits_compared"))]:
            if name not in benches:
                continue
            workdir = spice.ROOT / "build" / "crossed" / corner / name
            started = spice.children_cpu()
            try:
                if name == "tree":
                    found = tree_bench.run(header, spice.cell_netlist(["tree", "tree_clock"]), workdir)
                else:
                    found = run_deck(name, header, netlist, workdir)
            except spice.SimulationError as error:
                failures += 1
                print(f"{corner} {name}: FAILED TO RUN: {error}", flush=True)
                continue
            shown = keys or tuple(found)
            text = ", ".join(f"{key} {found[key]:.4g}" if key in found else f"{key} missing" for key in shown)
            print(f"{corner} {name} ({spice.children_cpu() - started:.0f} CPU s): {text}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
