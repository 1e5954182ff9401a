"""The eye scan of the RTL on the corner's model, and the coarse margin map on the transistor lane.

python3 -m madir.bist [CORNER]    outside CI: block runs, training, the model's map and a few lane
                                  runs at single monitor codes, into build/bist/CORNER and doc/
"""

import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np

from madir import lane, lanerun, measure, model, spice, training
from madir.training import LaneHarness, TrainingError

ROOT = training.ROOT
# 256 counted words a point: the monitor bit walks one place of the 127-bit PRBS7 period a word,
# so every pattern is counted twice.
POINTS_LOG2 = 8
NOISY_SEEDS = (1, 2, 3, 4, 5)
QUIET_SEED = 1
# Words after the codes are loaded, so the model's IIR history has filled before the first point.
LOAD_WORDS = 16
CODE_TOP = 63


class BistError(RuntimeError):
    pass


def quiet(params):
    """The model under the transistor lane's conditions: no noise, no sampling jitter."""
    return replace(params, noise_sigma=0.0, jitter_sigma=0.0)


# READING A COLUMN

def column_errors(points):
    """Errors and samples of one mon_dly column by mon_off code, each split by d[n-1].

    Every point needs samples after a 0 and after a 1; a code met twice must read the same.
    """
    if not points:
        raise BistError("the column holds no point")
    delays = {point["mon_dly"] for point in points}
    if len(delays) != 1:
        raise BistError(f"the column spans mon_dly codes {sorted(delays)}")
    found = {}
    for point in points:
        errors, samples = list(point["errors"]), list(point["samples"])
        if len(errors) != 2 or len(samples) != 2:
            raise BistError(f"mon_off {point['mon_off']}: errors and samples need a count after 0 and after 1")
        if min(samples) <= 0 or any(e < 0 or e > s for e, s in zip(errors, samples)):
            raise BistError(f"mon_off {point['mon_off']}: counts {errors} of {samples}")
        code = int(point["mon_off"])
        if code in found and found[code] != (errors, samples):
            raise BistError(f"mon_off {code} read twice with different counts")
        found[code] = (errors, samples)
    return found


def open_span(points, step):
    """Eye height of one column: the run of mon_off codes with no disagreement after a 0 or a 1,
    as a count of codes, times the offset DAC's step.

    Codes between two open codes that the scan skipped are taken as open, since a noiseless eye
    is one interval in threshold. The run must be bounded by a closed code on both sides, each
    next to an open one, so that the height is known to within one step.
    """
    if not step or not np.isfinite(step):
        raise BistError(f"offset DAC step {step!r}")
    found = column_errors(points)
    codes = sorted(found)
    open_codes = [code for code in codes if sum(found[code][0]) == 0]
    if not open_codes:
        return {"height": 0.0, "low": None, "high": None, "codes": 0}
    low, high = open_codes[0], open_codes[-1]
    closed_inside = [code for code in codes if low < code < high and sum(found[code][0]) > 0]
    if closed_inside:
        raise BistError(f"closed codes {closed_inside} inside the open run {low} to {high}")
    if low - 1 not in found or high + 1 not in found:
        raise BistError(f"the open run {low} to {high} has no closed neighbour scanned on both sides")
    count = high - low + 1
    return {"height": count * abs(step), "low": low, "high": high, "codes": count}


# SCAN IN THE SIMULATOR

async def load_codes(harness, codes):
    """The trained codes into CODES and MONITOR, as the register block held them after READY."""
    await harness.write("codes", codes["h1"] | codes["hp"] << 8 | codes["lp"] << 16 | codes["ioff"] << 24)
    zero = int(round(4 * codes.get("mon_zero", codes["mon_off"])))
    await harness.write("monitor", zero | codes.get("dlev", 16) << 8 | codes["mon_dly"] << 16)


async def scan_pair(harness, low, high, delay):
    """One point at each of two mon_off codes in a single scan, or one point when they are equal."""
    step = high - low
    return await harness.eye_scan((low, high, step if step else 1), (delay, delay, 1), POINTS_LOG2)


def is_open(point):
    return sum(point["errors"]) == 0


async def column(harness, delay, centre):
    """A column at one mon_dly, each edge of the open run found to one code by bisection.

    The search starts from the centre code and both ends of the offset DAC, and takes one point
    on each side a scan. A closed centre has no run to search from, so every code is scanned.
    """
    points = await scan_pair(harness, centre, centre, delay)
    if not is_open(points[0]):
        return await harness.eye_scan((0, CODE_TOP, 1), (delay, delay, 1), POINTS_LOG2)
    ends = await scan_pair(harness, 0, CODE_TOP, delay)
    points += ends
    # each side as (open code, closed code)
    sides = [[centre, 0], [centre, CODE_TOP]]
    for side, end in zip(sides, ends):
        if is_open(end):
            side[1] = side[0]
    while True:
        middles = [(inner + outer) // 2 if abs(outer - inner) > 1 else None for inner, outer in sides]
        if middles == [None, None]:
            return points
        low = middles[0] if middles[0] is not None else middles[1]
        high = middles[1] if middles[1] is not None else middles[0]
        found = await scan_pair(harness, low, high, delay)
        points += found
        by_code = {point["mon_off"]: point for point in found}
        for side, middle in zip(sides, middles):
            if middle is not None:
                side[0 if is_open(by_code[middle]) else 1] = middle


@cocotb.test()
async def bist_maps(dut):
    setup = json.loads(Path(os.environ["MADIR_BIST"]).read_text())
    params = model.Parameters.load(setup["parameters"])
    codes = setup["codes"]
    maps = []
    for entry in setup["maps"]:
        variant = params if entry["noise"] else quiet(params)
        harness = LaneHarness(dut, model.LaneModel(variant, entry["seed"]))
        await harness.reset()
        await load_codes(harness, codes)
        await harness.wait_words(LOAD_WORDS)
        started = harness.words
        columns = {}
        for delay in entry["delays"]:
            if entry.get("every_code"):
                columns[str(delay)] = await harness.eye_scan((0, CODE_TOP, 1), (delay, delay, 1), POINTS_LOG2)
            else:
                columns[str(delay)] = await column(harness, delay, codes["mon_off"])
        maps.append({"name": entry["name"], "noise": entry["noise"], "seed": entry["seed"],
                     "columns": columns, "word_clocks": harness.words - started})
        harness.stop()
    usage = resource.getrusage(resource.RUSAGE_SELF)
    Path(setup["result"]).write_text(json.dumps({"maps": maps, "cpu_s": usage.ru_utime + usage.ru_stime}))


def scan_model(params, codes, workdir, maps, runner=None):
    """Run the RTL's eye scan against the model for each map entry; the maps as the scan read
    them, and the simulator's own CPU seconds.

    Each entry: name, noise (True for the model's stated noise and jitter), seed, delays (mon_dly
    codes) and every_code (scan each mon_off code, rather than search the edges from the trained
    mon_off).
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    parameters = workdir / "parameters.json"
    result = workdir / "bist.json"
    setup = workdir / "bist_setup.json"
    training.save_parameters(params, parameters)
    result.unlink(missing_ok=True)
    setup.write_text(json.dumps({"parameters": str(parameters), "codes": codes, "maps": maps,
                                 "result": str(result)}))
    runner = runner or training.build(workdir)
    passed = training.simulate(runner, workdir, "madir.bist", testcase="bist_maps",
                               extra_env={"MADIR_BIST": str(setup)})
    if not passed.get("bist_maps") or not result.is_file():
        raise BistError(f"the eye scan did not finish, see {workdir / 'sim.log'}")
    found = json.loads(result.read_text())
    if [entry["name"] for entry in found["maps"]] != [entry["name"] for entry in maps]:
        raise BistError("the eye scan returned other maps than were asked for")
    return found["maps"], found["cpu_s"]


# TRANSISTOR MONITOR
# The monitor's master latch holds as the scan clock rises, and its slave shows that decision
# until the clock falls. Its decisions are read at the slave, one for every other bit, rather than
# at the mon pin, which keeps one in sixteen: a 254-bit lane run then counts every PRBS7 pattern once.
MONITOR_OUTPUT = ("xlane.mq_p", "xlane.mq_n")
SCAN_CLOCK = ("xlane.cks_p", "xlane.cks_n")
READ_BEFORE = 2e-12


def monitor_counts(t, output, clock, decided, start, tau, aperture=lane.APERTURE):
    """Monitor decisions against the decided data, split by d[n-1]: errors and samples after a 0
    and after a 1. decided holds the data decision of each sent bit, -1 where there is none."""
    t = np.asarray(t, dtype=float)
    output, clock = np.asarray(output, dtype=float), np.asarray(clock, dtype=float)
    decided = np.asarray(decided)
    if t.ndim != 1 or t.size < 2 or output.shape != t.shape or clock.shape != t.shape:
        raise BistError("monitor counts: the waves and the time differ in shape")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(clock))):
        raise BistError("monitor counts: the waves are not finite")
    holds = measure.crossings(t, clock, direction=1)
    releases = measure.crossings(t, clock, direction=-1)
    errors, samples = [0, 0], [0, 0]
    for hold in holds:
        later = releases[releases > hold]
        if not later.size or later[0] - READ_BEFORE > t[-1]:
            continue
        index = int(np.rint((hold + aperture - tau - start) / lane.UI))
        if index < 1 or index >= decided.size or decided[index] < 0 or decided[index - 1] < 0:
            continue
        monitor = measure.sample(t, output, [later[0] - READ_BEFORE])[0] > 0
        after = int(decided[index - 1])
        samples[after] += 1
        errors[after] += int(monitor != bool(decided[index]))
    if sum(samples) == 0:
        raise BistError("monitor counts: no monitor decision inside the compared window")
    return {"errors": errors, "samples": samples}


class MonitorObserver:
    """The lane run's hook: the monitor's counts at the run's mon_off and mon_dly."""

    saves = [f"v({node})" for node in MONITOR_OUTPUT + SCAN_CLOCK]

    def __call__(self, t, waves, decided, start, tau):
        found = monitor_counts(t, lane.differential(waves, MONITOR_OUTPUT), lane.differential(waves, SCAN_CLOCK),
                               decided, start, tau)
        return {"monitor_errors_after_0": found["errors"][0], "monitor_errors_after_1": found["errors"][1],
                "monitor_samples_after_0": found["samples"][0], "monitor_samples_after_1": found["samples"][1]}


# LANE BENCH

def lane_maps(codes):
    delay = [codes["mon_dly"]]
    maps = [{"name": "quiet", "noise": False, "seed": QUIET_SEED, "delays": delay}]
    maps += [{"name": f"noisy_{seed}", "noise": True, "seed": seed, "delays": delay} for seed in NOISY_SEEDS]
    return maps


def figures(found, codes, step, eye_height):
    """The lane bench's BIST figures from the maps at the data phase column, heights in mV."""
    if not eye_height > 0:
        raise BistError(f"transistor eye height {eye_height!r}")
    key = str(codes["mon_dly"])
    heights = {}
    for entry in found:
        if key not in entry["columns"]:
            raise BistError(f"map {entry['name']} has no column at mon_dly {key}")
        heights[entry["name"]] = open_span(entry["columns"][key], step)
    noisy = [heights[name]["height"] for name in heights if name.startswith("noisy_")]
    if "quiet" not in heights or len(noisy) != len(NOISY_SEEDS):
        raise BistError("the quiet map or a noisy seed is missing")
    quiet_height = heights["quiet"]["height"]
    return {
        "bist_eye_height_mv": 1e3 * quiet_height,
        "bist_eye_error_pct": 100 * abs(quiet_height - eye_height) / eye_height,
        "bist_eye_noisy_min_mv": 1e3 * min(noisy),
        "bist_eye_noisy_max_mv": 1e3 * max(noisy),
        "bist_open_codes": heights["quiet"]["codes"],
    }, heights


# MARGIN MAP ON TRANSISTORS
# Three mon_dly columns, the trained one and 8 codes either side (about 10 ps at typical). In each,
# the trained zero and the model's outermost open code on either side, where the model says the
# eye is open by the least.
DELAY_SPREAD = 8
SIDE_BY_SIDE = 3
BIST_DIR = ROOT / "build" / "bist"
DOC = ROOT / "doc" / "bist.rst"
PLOT_DIR = ROOT / "doc" / "plots"


def grid(codes, model_columns):
    """(mon_dly, mon_off) of each lane run, column by column."""
    points = []
    for delay in sorted(model_columns, key=int):
        span = open_span(model_columns[delay], 1.0)
        offsets = {codes["mon_off"]} | ({span["low"], span["high"]} if span["codes"] else set())
        points += [(int(delay), offset) for offset in sorted(offsets)]
    return points


def lane_point(header, netlist, workdir, found, codes, params, delay, offset):
    """One lane run at a grid point. A run that stops on the lane's 50 GHz guard runs again on the
    block runs' 100 GHz pair, as make phase does, and its figures name the guard."""
    point_codes = {**codes, "mon_off": offset, "mon_dly": delay}
    started = time.time()
    folder = workdir / f"dly{delay}_off{offset}"
    guard = lane.LANE_GUARD_FREQUENCY
    try:
        figures = lanerun.run(header, netlist, folder, found, point_codes, params, with_tree=False,
                              observer=MonitorObserver())
    except spice.SimulationError as error:
        if not any(text in str(error) for text in ("Timestep too small", "singular matrix")):
            raise
        lane.log(f"bist: the lane run at mon_dly {delay}, mon_off {offset} stopped on the 50 GHz guard "
                 f"({error}); again on 100 GHz")
        guard = lane.GUARD_FREQUENCY
        figures = lanerun.run(header, netlist, folder.with_name(folder.name + "_100ghz"), found, point_codes,
                              params, with_tree=False, fine_frequency=guard, observer=MonitorObserver())
    figures["guard_ghz"] = guard / 1e9
    figures["minutes"] = (time.time() - started) / 60
    return figures


def source_state():
    """The commit and whether the circuits, benches, scripts or RTL differ from it."""
    import subprocess

    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--short", "circuits", "benches", "madir", "rtl"], cwd=ROOT,
                             capture_output=True, text=True)
    if head.returncode != 0:
        return "a tree outside git"
    files = [line[3:] for line in changed.stdout.splitlines()]
    return f"{head.stdout.strip()}" + (f" with {', '.join(files)} changed" if files else "")


def model_rate(points, offset):
    for point in points:
        if point["mon_off"] == offset:
            return point["errors"], point["samples"]
    return None


def margin_plot(model_columns, results, zero, step, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=110)
    colours = ["tab:blue", "tab:green", "tab:red"]
    for colour, delay in zip(colours, sorted(model_columns, key=int)):
        points = sorted(model_columns[delay], key=lambda p: p["mon_off"])
        threshold = [1e3 * (p["mon_off"] - zero) * step for p in points]
        rate = [sum(p["errors"]) / sum(p["samples"]) for p in points]
        axis.plot(threshold, rate, color=colour, linewidth=1.0, label=f"model, mon_dly {delay}")
        measured = [(offset, figures) for (d, offset), figures in results.items()
                    if d == int(delay) and figures is not None]
        for offset, figures in measured:
            errors = figures["monitor_errors_after_0"] + figures["monitor_errors_after_1"]
            samples = figures["monitor_samples_after_0"] + figures["monitor_samples_after_1"]
            x = 1e3 * (offset - zero) * step
            axis.plot(x, errors / samples, "o", color=colour, markersize=5, markerfacecolor="none")
            axis.annotate(f"{errors}/{samples}", (x, errors / samples), textcoords="offset points",
                          xytext=(0, 6 + 9 * colours.index(colour)), ha="center", fontsize=6, color=colour)
    axis.plot([], [], "o", color="black", markerfacecolor="none", label="schematic lane")
    axis.set_xlabel("monitor threshold from the trained zero (mV)")
    axis.set_ylabel("disagreements per monitor bit")
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def write_note(corner, state, trained, figures_at, model_columns, results, step, minutes, cpu):
    codes = trained["codes"]
    zero = trained["mon_zero"]
    rows = []
    for (delay, offset), figures in results.items():
        model_counts = model_rate(model_columns[str(delay)], offset)
        model_text = f"{sum(model_counts[0])} in {sum(model_counts[1])}" if model_counts else "not scanned"
        threshold = f"{1e3 * (offset - zero) * step:+.1f}"
        if figures is None:
            rows.append((str(delay), str(offset), threshold, "", "did not run", "", "", model_text))
            continue
        rows.append((str(delay), str(offset), threshold, f"{figures.get('guard_ghz', 50):.0f}",
                     f"{figures['bit_errors']} in {figures['bits_compared']}",
                     f"{figures['monitor_samples_after_0']}, {figures['monitor_samples_after_1']}",
                     f"{figures['monitor_errors_after_0']}, {figures['monitor_errors_after_1']}",
                     model_text))
    header = ("mon_dly", "mon_off", "threshold (mV)", "guard (GHz)", "PRBS7 at the demux", "monitor bits after 0, 1",
              "disagreements after 0, 1", "model map")
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    table = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    table += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    table.append(rule)

    centre = figures_at.get((codes["mon_dly"], codes["mon_off"]))
    eye = f"{centre['eye_height_mv']:.1f} mV" if centre else "not measured"
    code_text = ", ".join(f"{name} {codes[name]}" for name in ("h1", "hp", "lp", "ioff"))
    text = f"""BIST margin map on the transistor lane
======================================

The lane's eye scan steps the monitor's threshold (mon_off) and phase (mon_dly) and counts where
the monitor's decision differs from the data sampler's, split by the previous bit d[n-1]. The
monitor's h1 tap stays on as the logic runs it, so both halves of the map see the eye with the h1
term removed, as the lane bench's transistor eye does.

In CI the lane bench runs the RTL's eye-scan engine (Icarus under cocotb) against the corner's
model with the trained codes, beside the transistor lane. At the trained mon_dly it searches each
edge of the open run by bisection from the trained mon_off, 256 counted word clocks a point, so
every PRBS7 pattern is counted twice. The map's eye height is the number of mon_off codes in the
unbroken run around the trained zero where the monitor disagreed with the data neither after a 0
nor after a 1, times the offset DAC's step from the monitor's block run of the same bench. It lies
within one step of the true opening. ``bist_eye_error_pct`` compares the map drawn with the
model's noise and jitter off with ``eye_height_mv`` of the same lane run, and
``bist_eye_noisy_min_mv`` and ``bist_eye_noisy_max_mv`` give the map with the model's stated noise
and jitter over seeds 1 to 5.

A map on the transistor lane itself costs about a CPU second a bit, so ``make bist``
(``madir/bist.py``) draws a coarse one at one corner outside CI.

It makes the corner's block runs, trains the logic on the corner's model, and scans every mon_off
code of three mon_dly columns on the model without noise and jitter, as the transistor lane runs:
the trained column and {DELAY_SPREAD} codes either side. It then runs the transistor lane once for
each point of a small grid, with the trained codes and that point's mon_off and mon_dly held
static: in each column the trained zero and the model's outermost open code on either side, where
the model's eye is open by the least. Three lane runs go side by side, one ngspice thread each.

Each lane run compares 254 PRBS7 bits at the demux lines after a 32-bit preamble. The monitor's
decisions are read at its slave latch, one for every other bit, because the mon pin keeps only
one in sixteen; the 127 odd bits of the window hold every PRBS7 pattern once. Each is compared with
the decided bit at the demux lines, and counted after a 0 or a 1. The model map counts every
pattern twice a point (256 word clocks), and its column gives disagreements in samples.

Run
---

``make bist CORNER={corner}`` on {state}, schematic lane and RTL on the model, {minutes:.0f} minutes
wall and {cpu / 60:.0f} CPU minutes in ngspice. Trained codes {code_text}, mon_off {codes['mon_off']}
(zero {zero:.2f}), mon_dly {codes['mon_dly']}; offset DAC step {1e3 * step:.2f} mV from the monitor's block run.
The transistor eye at the trained codes, with the h1 term removed, is {eye}.

""" + "\n".join(table) + f"""

The threshold column is (mon_off - zero) times the step. The figure below draws the model's map
(lines) and the lane runs (circles) against the threshold.

.. image:: plots/bist_{corner}.png

"""
    DOC.write_text(text)


def main(argv):
    corner = argv[0] if argv else "typical"
    if len(argv) > 1 or corner not in spice.CORNERS:
        print(__doc__)
        return 2
    from madir import bench

    os.nice(spice.BACKGROUND_NICENESS)
    started = time.time()
    cpu_before = spice.children_cpu()
    workdir = BIST_DIR / corner
    header = spice.corner_header(corner)
    netlist = spice.cell_netlist(lane.CELLS)
    state = source_state()
    try:
        found, terms, front = bench.block_runs(header, netlist, workdir / "blocks", SIDE_BY_SIDE)
        params = model.from_characterisation(found, front["sigma"], bench.JITTER_SIGMA,
                                             bench.monitor_model(terms, found["scan"]), corner=corner)
        trained = training.train(params, seed=bench.TRAINING_SEED, workdir=workdir / "training",
                                 require_ready=False)
        if not trained["ready"]:
            raise lane.BenchError(f"the logic did not reach READY on the model ({trained['state']})")
        codes = trained["codes"]
        delays = [codes["mon_dly"] + shift for shift in (-DELAY_SPREAD, 0, DELAY_SPREAD)
                  if 0 <= codes["mon_dly"] + shift <= CODE_TOP]
        scan_codes = {**codes, "mon_zero": trained["mon_zero"], "dlev": trained["dlev"]}
        maps, _ = scan_model(params, scan_codes, workdir / "model",
                             [{"name": "quiet", "noise": False, "seed": QUIET_SEED, "delays": delays,
                               "every_code": True}])
        model_columns = maps[0]["columns"]
        points = grid(codes, model_columns)
        lane.log(f"bist: lane runs at (mon_dly, mon_off) {points}")
        results = {}
        with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
            futures = {point: pool.submit(lane_point, header, netlist, workdir, found, codes, params, *point)
                       for point in points}
            for point, future in futures.items():
                try:
                    results[point] = future.result()
                except (spice.SimulationError, measure.MeasurementError, lane.BenchError, BistError) as error:
                    lane.log(f"bist: lane run at {point} failed: {error}")
                    results[point] = None
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, lane.BenchError,
            TrainingError, BistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    minutes = (time.time() - started) / 60
    cpu = spice.children_cpu() - cpu_before
    step = params.mon_off_step
    PLOT_DIR.mkdir(parents=True, exist_ok=True)
    margin_plot(model_columns, results, trained["mon_zero"], step, PLOT_DIR / f"bist_{corner}.png",
                f"make bist at {corner}: RTL eye scan on the model (lines), schematic lane (circles)")
    write_note(corner, state, trained, results, model_columns, results, step, minutes, cpu)
    for point, figures in results.items():
        if figures is None:
            print(f"mon_dly {point[0]}, mon_off {point[1]}: did not run")
            continue
        print(f"mon_dly {point[0]}, mon_off {point[1]}: PRBS7 {figures['bit_errors']} in {figures['bits_compared']}, "
              f"monitor {figures['monitor_errors_after_0']} in {figures['monitor_samples_after_0']} after 0, "
              f"{figures['monitor_errors_after_1']} in {figures['monitor_samples_after_1']} after 1, "
              f"eye {figures['eye_height_mv']:.1f} mV, {figures['minutes']:.1f} min")
    print(f"{minutes:.1f} minutes wall, {cpu:.0f} CPU s in children")
    return 1 if any(figures is None for figures in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
