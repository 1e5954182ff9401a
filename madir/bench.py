"""Model and lane benches: characterise the blocks at the corner, solve the codes, run the lane.

python3 -m madir.bench model   block runs, codes and model figures
python3 -m madir.bench lane    the same, then the transistor lane with PRBS7 and the comparison
"""

import os
import sys
import time
from pathlib import Path

from madir import characterise, lane, lanerun, measure, model, spice


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "lane"):
        print(__doc__)
        return 2
    started = time.process_time()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "bench" / f"{argv[0]}.{corner}")
    header = spice.header_from_env()
    netlist = spice.netlist_from_env(lane.CELLS)
    try:
        before = spice.children_cpu()
        found = characterise.run_all(header, netlist, workdir)
        lane.log(f"block runs: {spice.children_cpu() - before:.0f} CPU s")
        for key, value in found["figures"].items():
            print(f"{key} = {value:.6g}")
        if argv[0] == "lane":
            figures = lanerun.run(header, netlist, workdir, found)
            for key, value in figures.items():
                print(f"{key} = {value:.6g}")
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, lane.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lane.log(f"codes {found['codes']}; CPU {time.process_time() - started:.1f} s in Python, "
             f"{spice.children_cpu():.0f} s in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
