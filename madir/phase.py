"""The sampling phase held: the lane at one end of temperature and supply, run with the light-to-clock
phase and the codes that its blocks and logic found at the other end.

python3 -m madir.phase [CASE ...]    outside CI, four cases side by side, into build/phase/

The light's start and the pin clock's delay come from the data clock instants and the front end's
delay measured at the end where the codes were found, so the light keeps its place against the pin
clock while the clock path and the front end drift with temperature and supply, as they would in
a module whose phase was set once.
"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from madir import bench, lane, lanerun, measure, model, spice, training

PROCESSES = {
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss"),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff"),
}
ENDS = {
    "cold_high": dict(temp=0, vdd=1.26, vcc=2.625),
    "hot_low": dict(temp=85, vdd=1.14, vcc=2.375),
}
# Each case: process, the end where the phase and codes are found, the end where the lane runs.
CASES = {
    f"{process}_{found}_to_{run}": (process, found, run)
    for process in PROCESSES
    for found, run in (("cold_high", "hot_low"), ("hot_low", "cold_high"))
}
# Two block runs at a time in each of the four cases keeps eight ngspice runs on eight cores.
SIDE_BY_SIDE = 2


def corner(process, end):
    return dict(PROCESSES[process], **ENDS[end], name=f"{process}_{end}")


def run_case(name, netlist):
    process, found_end, run_end = CASES[name]
    workdir = spice.ROOT / "build" / "phase" / name
    started = time.time()
    found_header = spice.corner_header(corner(process, found_end))
    found, terms, front = bench.block_runs(found_header, netlist, workdir / "found", SIDE_BY_SIDE)
    params = model.from_characterisation(found, front["sigma"], bench.JITTER_SIGMA,
                                         bench.monitor_model(terms, found["scan"]), corner=f"{process}_{found_end}")
    trained = training.train(params, seed=bench.TRAINING_SEED, workdir=workdir / "training", require_ready=False)
    if not trained["ready"]:
        raise lane.BenchError(f"{name}: the logic did not reach READY on the model ({trained['state']})")
    run_header = spice.corner_header(corner(process, run_end))
    try:
        figures = lanerun.run(run_header, netlist, workdir / "lane", found, trained["codes"], params,
                              with_tree=False)
        figures["guard_ghz"] = lane.LANE_GUARD_FREQUENCY / 1e9
    except spice.SimulationError as error:
        # The lane's 50 GHz pair is the least that carries the lane at the locked corners; where it
        # does not, the case runs again on the block runs' 100 GHz pair, and its line says so.
        if not any(text in str(error) for text in ("Timestep too small", "singular matrix")):
            raise
        lane.log(f"{name}: the lane transient stopped on the 50 GHz guard ({error}); again on 100 GHz")
        figures = lanerun.run(run_header, netlist, workdir / "lane_100ghz", found, trained["codes"], params,
                              with_tree=False, fine_frequency=lane.GUARD_FREQUENCY)
        figures["guard_ghz"] = lane.GUARD_FREQUENCY / 1e9
    figures["minutes"] = (time.time() - started) / 60
    return trained["codes"], figures


def line(name, codes, figures):
    code_text = ", ".join(f"{key} {codes[key]}" for key in lanerun.CODE_ORDER)
    return (f"{name}: {figures['bit_errors']} errors in {figures['bits_compared']} bits, eye "
            f"{figures['eye_height_mv']:.1f} mV and {figures['eye_width_ui']:.3f} UI within half a UI of "
            f"the sampling instant, residual ISI {figures['residual_isi_pct']:.1f} %; codes {code_text}; "
            f"{figures['guard_ghz']:.0f} GHz guard, {figures['minutes']:.1f} minutes")


def main(argv):
    names = argv or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(__doc__)
        print("cases: " + ", ".join(CASES))
        return 2
    netlist = spice.cell_netlist(lane.CELLS)
    failures = 0
    with ThreadPoolExecutor(len(names)) as pool:
        futures = {name: pool.submit(run_case, name, netlist) for name in names}
        for name, future in futures.items():
            try:
                codes, figures = future.result()
            except (spice.SimulationError, measure.MeasurementError, model.ModelError, lane.BenchError,
                    training.TrainingError) as error:
                failures += 1
                print(f"{name}: FAILED TO RUN: {error}", flush=True)
                continue
            if figures["bit_errors"] != 0:
                failures += 1
            print(line(name, codes, figures), flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
