"""Logic bench: the RTL's cocotb tests in Icarus, closed around the model's typical parameter set.

python3 -m madir.logic_bench    prints failures, dark_timeout_flag, reset_unknown_outputs, settle_word_clocks
"""

import ast
import json
import os
import resource
import sys
import time
from pathlib import Path

from madir import model, spice, training

ROOT = training.ROOT
CASE = ROOT / "tests" / "cases" / "model_typical.json"
TESTS = ROOT / "tests" / "logic" / "test_logic.py"
REQUIRED = ("dark_timeout_flag", "reset_unknown_outputs")


class BenchError(RuntimeError):
    pass


def test_names(path=TESTS):
    """Names of the cocotb tests in a module, in file order."""
    try:
        tree = ast.parse(Path(path).read_text())
    except (OSError, SyntaxError) as error:
        raise BenchError(f"{path}: {error}") from error
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"{path} holds no cocotb test")
    return names


def run(workdir, case=CASE):
    """Run every logic test once; the figures and the names of the tests that failed."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        model.Parameters.load(case)
    except model.ModelError as error:
        raise BenchError(f"parameter set: {error}") from error
    figures_path = workdir / "figures.json"
    figures_path.unlink(missing_ok=True)

    expected = test_names()
    runner = training.build(workdir)
    results = training.simulate(runner, workdir, "test_logic",
                                extra_env={"MADIR_PARAMETERS": str(case), "MADIR_FIGURES": str(figures_path)})
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"tests that did not run: {', '.join(missing)}")

    figures = json.loads(figures_path.read_text()) if figures_path.is_file() else {}
    absent = [name for name in REQUIRED if name not in figures]
    if absent:
        raise BenchError(f"no figure for {', '.join(absent)}: its test did not get that far")
    failed = [name for name in expected if not results[name]]
    return figures, failed


def main(argv):
    if argv:
        print(__doc__)
        return 2
    os.nice(spice.BACKGROUND_NICENESS)
    started = time.process_time()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic-work")
    try:
        figures, failed = run(workdir)
    except (BenchError, training.TrainingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {len(failed)}")
    print(f"dark_timeout_flag = {int(figures['dark_timeout_flag'])}")
    print(f"reset_unknown_outputs = {int(figures['reset_unknown_outputs'])}")
    if "settle_word_clocks" in figures:
        print(f"settle_word_clocks = {int(figures['settle_word_clocks'])}")
    else:
        print("typical training did not reach READY, so settle_word_clocks is not printed", file=sys.stderr)
    for name in failed:
        print(f"failed: {name}", file=sys.stderr)
    print(f"CPU {time.process_time() - started + children.ru_utime + children.ru_stime:.0f} s "
          f"with the simulator", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
