"""Model and lane benches: characterise the blocks at the corner, train the logic on the model, run the lane.

python3 -m madir.bench model                 block runs, model figures and training
python3 -m madir.bench model --case PATH     the same, and the corner's parameter set written to PATH
python3 -m madir.bench lane                  block runs and training, then the transistor lane with the trained codes
                                             and beside it the RTL's eye scan on the model (madir.bist)
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from madir import bist, characterise, lane, lanerun, measure, model, monitor_runs, noise, spice, training

# Sampling jitter is not simulated. Every model figure states this assumed rms value.
JITTER_SIGMA = 1e-12
TRAINING_SEED = 1
# signoff counts one core a bench and starts as many benches as there are cores, and with more
# ngspice runs than cores each run's own CPU time grew up to three times on the shared caches. Two
# block runs at a time put the decision run, the longest, beside all the others. Both benches run
# niced. The model bench takes one block run at a time: a niced run waits longer for a core slot
# but holds it as long as any other, and the model bench's runs, two at each corner, had kept the
# delay bench's segments waiting past half that bench's limit.
SIDE_BY_SIDE = {"lane": 2, "model": 1}
# The energy row stands at typical alone, and the tree's power run is needed for nothing else.
ENERGY_CORNER = "typical"


def monitor_model(terms, scan):
    """The model's monitor terms from the monitor's block run and the clock run's scan delays."""
    return {
        "offset": terms["offset_mid"],
        "gain": 1.0,  # every term is referred to the monitor's input
        "h1_step": terms["h1_step"],
        "off_step": terms["threshold_step"],
        "off_mid": monitor_runs.MID_CODE,
        "dly_step": scan["step"],
        "dly_mid": scan["mid"],
    }


def model_figures(params, codes, front):
    eye = model.statistical_eye(params, codes)
    low = model.ber_30uapp(params)
    lane.log(f"model: {low['assumption']}")
    return {
        "noise_sigma_mv": 1e3 * front["sigma"],
        "input_noise_na": 1e9 * front["input_current"],
        "jitter_sigma_ps": 1e12 * JITTER_SIGMA,
        "model_eye_height_mv": 1e3 * model.model_eye(params, codes),
        "stat_eye_height_mv": 1e3 * eye.eye_height,
        "stat_eye_width_ui": eye.eye_width / params.ui,
        "ber_estimate": eye.ber_estimate,
        "ber_30uapp": low["ber"],
        "eye_30uapp_mv": 1e3 * low["eye_height"],
    }


def block_runs(header, netlist, workdir, side_by_side):
    units = characterise.dac_units()
    with ThreadPoolExecutor(side_by_side) as pool:
        monitor_run = pool.submit(monitor_runs.monitor_terms, header, netlist, workdir, units)
        found = characterise.run_all(header, netlist, workdir, units, pool)
        front = noise.run(header, netlist, workdir / "noise", units, found["codes"])
        terms = monitor_run.result()
    return found, terms, front


def lane_with_bist(header, netlist, workdir, found, trained, params, corner):
    """The transistor lane, and beside it the RTL's eye scan on the corner's model with the same codes."""
    codes = trained["codes"]
    scan_codes = {**codes, "mon_zero": trained["mon_zero"], "dlev": trained["dlev"]}
    before = spice.children_cpu()
    runner = training.build(workdir / "bist")
    build_cpu = spice.children_cpu() - before
    started = time.time()
    with ThreadPoolExecutor(1) as pool:
        scan = pool.submit(bist.scan_model, params, scan_codes, workdir / "bist", bist.lane_maps(codes),
                           runner)
        figures = lanerun.run(header, netlist, workdir, found, codes, params, with_tree=corner == ENERGY_CORNER,
                              observer=bist.MonitorObserver())
        maps, scan_cpu = scan.result()
    # The transistor monitor at the trained codes goes to the log: make bist maps it at other codes.
    monitor = {key: figures.pop(key) for key in list(figures) if key.startswith("monitor_")}
    lane.log("bist: transistor monitor at the trained codes, errors after 0 and 1: "
             f"{monitor['monitor_errors_after_0']} of {monitor['monitor_samples_after_0']}, "
             f"{monitor['monitor_errors_after_1']} of {monitor['monitor_samples_after_1']}")
    found_figures, heights = bist.figures(maps, codes, params.mon_off_step, 1e-3 * figures["eye_height_mv"])
    words = sum(entry["word_clocks"] for entry in maps)
    lane.log(f"bist: {len(maps)} maps, {words} word clocks, {scan_cpu:.0f} CPU s in the simulator and "
             f"{build_cpu:.0f} s to build, beside the lane ({(time.time() - started) / 60:.1f} min)")
    for name, height in heights.items():
        lane.log(f"bist: {name} open from mon_off {height['low']} to {height['high']}, "
                 f"{1e3 * height['height']:.1f} mV")
    return {**figures, **found_figures, "bist_cpu_s": scan_cpu + build_cpu}


def main(argv):
    case = None
    if len(argv) == 3 and argv[0] == "model" and argv[1] == "--case":
        case = Path(argv[2])
    elif len(argv) != 1 or argv[0] not in ("model", "lane"):
        print(__doc__)
        return 2
    mode = argv[0]
    os.nice(spice.BACKGROUND_NICENESS)
    started = time.process_time()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "bench" / f"{mode}.{corner}")
    header = spice.header_from_env()
    netlist = spice.netlist_from_env(lane.CELLS)
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        before = spice.children_cpu()
        found, terms, front = block_runs(header, netlist, workdir, SIDE_BY_SIDE[mode])
        lane.log(f"block runs: {spice.children_cpu() - before:.0f} CPU s")
        np.savez(workdir / "pulse.npz", offsets=found["pulse"][0], response=found["pulse"][1], tau=found["tau"],
                 cursors=found["responses"].pulse, precursor=found["responses"].precursor)
        params = model.from_characterisation(found, front["sigma"], JITTER_SIGMA,
                                             monitor_model(terms, found["scan"]), corner=corner)
        if case is not None:
            model.write_case(params, case)
        for key, value in found["figures"].items():
            print(f"{key} = {value:.6g}")
        for key, value in {"monitor_gain": terms["gain"], "monitor_step_mv": 1e3 * terms["threshold_step"],
                           "monitor_h1_step_mv": 1e3 * terms["h1_step"],
                           "monitor_offset_mv": 1e3 * terms["offset_mid"],
                           "monitor_h1_mismatch_pct": 100 * abs(terms["h1_step"] / found["responses"].h1_step - 1),
                           }.items():
            print(f"{key} = {value:.6g}")

        # TRAINING
        before = spice.children_cpu() + time.process_time()
        trained = training.train(params, seed=TRAINING_SEED, workdir=workdir / "training", require_ready=False)
        lane.log(f"training: {trained['state']} after {trained['word_clocks']} word clocks, "
                 f"{spice.children_cpu() + time.process_time() - before:.0f} CPU s")
        if not trained["ready"]:
            lane.log(f"training: not settled; settle_word_clocks is the run's bound, "
                     f"{trained['settle_word_clocks']} word clocks")
        print(f"settle_word_clocks = {trained['settle_word_clocks']}")
        codes = trained["codes"]
        for key, value in codes.items():
            print(f"trained_{key} = {value}")
        if mode == "model":
            for key, value in model_figures(params, codes, front).items():
                print(f"{key} = {value:.6g}")

        if mode == "lane":
            if not trained["ready"]:
                raise lane.BenchError(f"the logic did not reach READY on the model ({trained['state']}), "
                                      f"so the lane has no codes")
            figures = lane_with_bist(header, netlist, workdir, found, trained, params, corner)
            for key, value in figures.items():
                print(f"{key} = {value:.6g}")
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, lane.BenchError,
            training.TrainingError, bist.BistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lane.log(f"CPU {time.process_time() - started:.1f} s in Python, {spice.children_cpu():.0f} s in children")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
