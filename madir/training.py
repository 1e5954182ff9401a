"""Training of the lane logic on the model: the RTL in Icarus under cocotb, its loops closed by madir.model.

train() is what the lane bench calls at each corner. LaneHarness is shared with the logic testbench.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from madir import model
from madir.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
TOP = "madir_logic"
WORD_BITS = 128
BEAT_BITS = 64

# The demux phase after the divider's reset shifts the bit stream against the word by ROTATION
# bits, and the monitor decision is captured at word bit MON_BIT. With these two the monitor's
# sample reaches the logic one word clock after its mon_off, the reset value of mon_delay.
ROTATION = 37
MON_BIT = 64
DIVIDER_PAUSE_WORDS = 3
CODE_NAMES = ("h1", "hp", "lp", "ioff", "mon_off", "mon_dly")
OUTPUTS = CODE_NAMES + ("rst_div", "word", "ready", "fail", "prdata", "pready", "pslverr")

REGISTERS = {
    "control": 0x00, "status": 0x04, "codes": 0x08, "monitor": 0x0C, "sample": 0x10, "step": 0x14,
    "settle": 0x18, "signal_offset": 0x1C, "cal_settle": 0x20, "edge": 0x24, "timeout0": 0x28,
    "timeout1": 0x2C, "scan_offset": 0x30, "scan_delay": 0x34, "scan_point": 0x38,
    "scan_errors": 0x3C, "scan_samples": 0x40, "prbs_errors": 0x44, "settle_count": 0x48,
    "edges": 0x4C, "adapt_offset": 0x50, "regressor": 0x54,
}
STATES = ("RESET", "DIVIDER", "SIGNAL", "OFFSET", "TRIM", "ADAPT", "LOCK", "READY", "FAIL")
TIMEOUT_UNIT = 128          # word clocks per time-out count

ENABLE = 1 << 0
SCAN_START = 1 << 1
SCAN_ACK = 1 << 2
ERROR_CLEAR = 1 << 3
PRBS_LOOPBACK = 1 << 4


class TrainingError(RuntimeError):
    pass


# LINE ORDER

def lines_from_bits(bits):
    """d250 for 64 bits in time order: tree i holds line i, so bit 16j+i goes to d250[4i+j]."""
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.shape != (BEAT_BITS,) or np.any(bits > 1):
        raise TrainingError("a beat is 64 bits of 0 and 1")
    value = 0
    for i in range(16):
        for j in range(4):
            if bits[16 * j + i]:
                value |= 1 << (4 * i + j)
    return value


def bits_from_lines(value):
    """64 bits in time order from a d250 value."""
    return np.array([(value >> (4 * (t % 16) + t // 16)) & 1 for t in range(BEAT_BITS)], dtype=np.uint8)


class Stream:
    """PRBS7 bits by index from the start of the run."""

    def __init__(self):
        self.period = np.array(prbs7(127), dtype=np.uint8)

    def bits(self, start, count):
        return self.period[np.arange(start, start + count) % self.period.size]


# STATUS FIELDS

def status_fields(value):
    return {
        "state": STATES[value & 0xF] if (value & 0xF) < len(STATES) else f"code {value & 0xF}",
        "fail_cause": STATES[(value >> 4) & 0xF] if (value >> 9) & 1 else "",
        "ready": (value >> 8) & 1, "fail": (value >> 9) & 1, "aligned": (value >> 10) & 1,
        "prbs_locked": (value >> 11) & 1, "trimmed": (value >> 12) & 1,
        "scan_busy": (value >> 13) & 1, "scan_valid": (value >> 14) & 1,
        "scan_finished": (value >> 15) & 1,
    }


def unknown_bits(handle):
    """Count of X and Z bits on a signal."""
    return sum(1 for bit in str(handle.value) if bit not in "01")


# HARNESS

class LaneHarness:
    """The lane around the RTL: tree beats and the monitor from the model, codes back to it.

    Each word clock the codes on the RTL's outputs are read and the model runs the next 128 bits with
    them. While the divider's self-timed reset runs after a request on rst_div, both clocks stop for
    DIVIDER_PAUSE_WORDS word periods and the light keeps coming, so those bits are lost.
    """

    def __init__(self, dut, lane_model=None, rotation=ROTATION, mon_bit=MON_BIT,
                 pause_words=DIVIDER_PAUSE_WORDS, trace_every=32):
        self.dut = dut
        self.model = lane_model
        self.rotation = rotation
        self.mon_bit = mon_bit
        self.pause_words = pause_words
        self.trace_every = trace_every
        self.stream = Stream()
        self.data = {}
        self.monitor = {}
        self.cycle = 0          # word periods since the start, pauses included
        self.words = 0          # word clocks the RTL has seen
        self.pauses = 0
        self.codes = None
        self.last_rst_div = 0
        self.pause_pending = False
        self.control = 0
        self.trace = {"word": [], "state": [], "mon_zero": []} | {name: [] for name in CODE_NAMES}
        self.transitions = []   # (word clock, state entered)
        self.running = False

    # MODEL
    def _run_chunk(self, index, codes):
        if index in self.data:
            return
        sent = self.stream.bits(index * WORD_BITS, WORD_BITS)
        if self.model is None:
            data, monitor = sent, np.zeros(WORD_BITS, dtype=np.uint8)
        else:
            data, monitor = split_result(self.model.run(sent, dict(codes)))
        self.data[index] = data
        self.monitor[index] = monitor
        for old in [k for k in self.data if k < index - 4]:
            del self.data[old]
            del self.monitor[old]

    def _stream_bits(self, start, count):
        first, last = start // WORD_BITS, (start + count - 1) // WORD_BITS
        joined = np.concatenate([self.data[k] for k in range(first, last + 1)])
        offset = start - first * WORD_BITS
        return joined[offset:offset + count]

    def _beat(self, falling):
        return lines_from_bits(self._stream_bits(BEAT_BITS * falling + self.rotation, BEAT_BITS))

    def _mon(self, cycle):
        # The word captured at the next ck125 edge starts at beat 2 cycle - 1.
        position = WORD_BITS * (cycle - 1) + BEAT_BITS + self.rotation + self.mon_bit
        if position < 0:
            return 0
        chunk, offset = divmod(position, WORD_BITS)
        return int(self.monitor[chunk][offset])

    def read_codes(self):
        codes = {}
        for name in CODE_NAMES:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise TrainingError(f"{name} is unknown ({value}) at word clock {self.words}")
            codes[name] = value.to_unsigned()
        return codes

    # CLOCKS AND DATA
    def start(self):
        if self.running:
            raise TrainingError("the harness is already running")
        self.running = True
        self.task = cocotb.start_soon(self._drive())

    def stop(self):
        """Stop the clocks, so another harness can drive the same RTL."""
        if self.running:
            self.task.cancel()
            self.running = False

    async def _drive(self):
        dut = self.dut
        dut.ck250.value = 0
        dut.ck125.value = 0
        dut.d250.value = 0
        dut.mon.value = 0
        await Timer(1, "ns")
        self.codes = self.read_codes()
        self._run_chunk(0, self.codes)
        while True:
            if self.pause_pending:
                self.pause_pending = False
                self.pauses += 1
                for _ in range(self.pause_words):
                    self.cycle += 1
                    self._run_chunk(self.cycle + 1, self.codes)
                    await Timer(8, "ns")
            cycle = self.cycle

            dut.ck250.value = 1
            dut.ck125.value = 1
            await Timer(2, "ns")

            dut.ck250.value = 0
            self.codes = self.read_codes()
            rst_div = int(dut.rst_div.value)
            if rst_div and not self.last_rst_div:
                self.pause_pending = True
            self.last_rst_div = rst_div
            self._run_chunk(cycle + 1, self.codes)
            dut.d250.value = self._beat(2 * cycle)
            self._follow_state()
            if self.words % self.trace_every == 0:
                self._record()
            await Timer(2, "ns")

            dut.ck250.value = 1
            dut.ck125.value = 0
            dut.mon.value = self._mon(cycle)
            await Timer(2, "ns")

            dut.ck250.value = 0
            dut.d250.value = self._beat(2 * cycle + 1)
            await Timer(2, "ns")
            self.cycle += 1
            self.words += 1

    def _follow_state(self):
        state = STATES[min(self.dut.sequencer.state.value.to_unsigned(), len(STATES) - 1)]
        if not self.transitions or self.transitions[-1][1] != state:
            self.transitions.append((self.words, state))

    def _record(self):
        self.trace["word"].append(self.words)
        self.trace["state"].append(self.transitions[-1][1])
        for name in CODE_NAMES:
            self.trace[name].append(self.codes[name])
        self.trace["mon_zero"].append(self.dut.registers.mon_zero.value.to_unsigned() / 4)

    async def wait_words(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ck125)

    # RESET
    async def reset(self, words=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.d250.value = 0
        dut.mon.value = 0
        await Timer(1, "ns")
        if not self.running:
            self.start()
        await self.wait_words(words)
        dut.rst_n.value = 1
        await self.wait_words(4)
        self.control = 0

    # APB
    async def write(self, name, value):
        dut = self.dut
        await RisingEdge(dut.ck125)
        dut.paddr.value = REGISTERS[name]
        dut.pwdata.value = value
        dut.pwrite.value = 1
        dut.psel.value = 1
        dut.penable.value = 0
        await RisingEdge(dut.ck125)
        dut.penable.value = 1
        await FallingEdge(dut.ck125)
        if int(dut.pslverr.value):
            raise TrainingError(f"register {name} refused a write")
        await RisingEdge(dut.ck125)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, name):
        return await self.read_address(REGISTERS[name], name)

    async def read_address(self, address, name=None):
        dut = self.dut
        await RisingEdge(dut.ck125)
        dut.paddr.value = address
        dut.pwrite.value = 0
        dut.psel.value = 1
        dut.penable.value = 0
        await RisingEdge(dut.ck125)
        dut.penable.value = 1
        await FallingEdge(dut.ck125)
        value = dut.prdata.value
        if not value.is_resolvable or int(dut.pslverr.value):
            raise TrainingError(f"register {name or hex(address)} read {value}")
        await RisingEdge(dut.ck125)
        dut.psel.value = 0
        dut.penable.value = 0
        return value.to_unsigned()

    async def set_field(self, name, shift, width, value):
        current = await self.read(name)
        mask = ((1 << width) - 1) << shift
        await self.write(name, (current & ~mask) | ((value << shift) & mask))

    async def set_control(self, bits):
        self.control = bits
        await self.write("control", bits)

    async def status(self):
        return status_fields(await self.read("status"))

    async def trained_codes(self):
        codes = await self.read("codes")
        monitor = await self.read("monitor")
        return {
            "h1": codes & 0x3F, "hp": (codes >> 8) & 0x3F, "lp": (codes >> 16) & 0x3F,
            "ioff": (codes >> 24) & 0x7F, "mon_zero": (monitor & 0xFF) / 4, "dlev": (monitor >> 8) & 0x3F,
            "mon_dly": (monitor >> 16) & 0x3F,
        }

    # TRAINING
    async def time_out_words(self):
        first = await self.read("timeout0")
        second = await self.read("timeout1")
        counts = [(first >> shift) & 0xFF for shift in (0, 8, 16, 24, 16)]
        counts += [second & 0xFF, (second >> 8) & 0xFF]
        return TIMEOUT_UNIT * sum(counts)

    async def train(self, max_word_clocks=20000):
        """Start training and wait for READY or FAIL; the sequencer's own time-outs bound the run."""
        adapt = min(255, math.ceil(max_word_clocks / TIMEOUT_UNIT))
        await self.set_field("timeout1", 0, 8, adapt)
        bound = await self.time_out_words() + 1024
        started = self.words
        await self.set_control(ENABLE)
        while not (int(self.dut.ready.value) or int(self.dut.fail.value)):
            if self.words - started > bound:
                raise TrainingError(f"neither READY nor FAIL after {self.words - started} word clocks")
            await RisingEdge(self.dut.ck125)
        status = await self.status()
        settle = await self.read("settle_count")
        edges = await self.read("edges")
        return {
            "ready": bool(status["ready"]),
            "state": status["state"],
            "fail_cause": status["fail_cause"],
            "trimmed": bool(status["trimmed"]),
            "codes": await self.trained_codes(),
            "settle_word_clocks": settle if status["ready"] else None,
            "word_clocks": self.words - started,
            "bound": bound,
            "edges": [edges & 0xFF, (edges >> 8) & 0xFF],
            "divider_pauses": self.pauses,
        }

    async def prbs_errors(self, words):
        """PRBS checker count over a number of word clocks."""
        await self.set_control(self.control | ERROR_CLEAR)
        self.control &= ~ERROR_CLEAR
        await self.wait_words(words)
        return await self.read("prbs_errors")

    # EYE SCAN
    async def eye_scan(self, offsets, delays, points_log2=7):
        """Monitor against data disagreements at each (mon_off, mon_dly); offsets and delays as (start, stop, step)."""
        await self.write("scan_offset", offsets[0] | offsets[1] << 8 | offsets[2] << 16 | points_log2 << 24)
        await self.write("scan_delay", delays[0] | delays[1] << 8 | delays[2] << 16)
        await self.write("control", self.control | SCAN_START)
        expected = len(range(offsets[0], offsets[1] + 1, offsets[2])) * len(range(delays[0], delays[1] + 1, delays[2]))
        bound = expected * ((1 << points_log2) + 512) + 1024
        started = self.words
        points = []
        while True:
            status = await self.status()
            if status["scan_valid"]:
                point = await self.read("scan_point")
                errors = await self.read("scan_errors")
                samples = await self.read("scan_samples")
                points.append({
                    "mon_off": point & 0x3F, "mon_dly": (point >> 8) & 0x3F,
                    "errors": [errors & 0xFFFF, errors >> 16], "samples": [samples & 0xFFFF, samples >> 16],
                })
                await self.write("control", self.control | SCAN_ACK)
            elif status["scan_finished"] and not status["scan_busy"]:
                break
            elif not status["scan_busy"]:
                raise TrainingError("the eye scan stopped before it finished")
            if self.words - started > bound:
                raise TrainingError(f"the eye scan ran past {bound} word clocks")
            await self.wait_words(8)
        if len(points) != expected:
            raise TrainingError(f"the eye scan gave {len(points)} points, not {expected}")
        return points


def split_result(result):
    """Decided data and monitor bits from a LaneModel run, as two arrays of 0 and 1."""
    data = np.asarray(result.data).astype(np.uint8)
    monitor = np.asarray(result.monitor).astype(np.uint8)
    if data.shape != (WORD_BITS,) or monitor.shape != (WORD_BITS,):
        raise TrainingError("the model returned a chunk of the wrong length")
    return data, monitor


# TRAINING RUN IN THE SIMULATOR

@cocotb.test()
async def training_run(dut):
    setup = json.loads(Path(os.environ["MADIR_TRAINING"]).read_text())
    params = model.Parameters.load(setup["parameters"])
    lane = LaneHarness(dut, model.LaneModel(params, setup["seed"]))
    await lane.reset()
    found = await lane.train(setup["max_word_clocks"])
    found["trace"] = lane.trace
    Path(setup["result"]).write_text(json.dumps(found))
    assert found["ready"], f"training ended in {found['state']} ({found['fail_cause']})"


# SIMULATION

def simulator_check():
    """Icarus 12 or later on PATH, as cocotb finds it."""
    path = shutil.which("iverilog")
    if path is None:
        raise TrainingError("iverilog is not on PATH")
    text = subprocess.run([path, "-V"], capture_output=True, text=True).stdout
    found = re.search(r"Icarus Verilog version (\d+)", text)
    if not found or int(found.group(1)) < 12:
        raise TrainingError(f"{path} is not Icarus 12 or later")
    return path


def build(workdir):
    """Compile rtl/ for Icarus into workdir/sim_build."""
    from cocotb_tools.runner import get_runner

    simulator_check()
    workdir = Path(workdir).resolve()
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise TrainingError("rtl/ holds no SystemVerilog")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=Path(workdir) / "sim_build",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                     log_file=Path(workdir) / "build.log")
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise TrainingError(f"the RTL did not compile, see {Path(workdir) / 'build.log'}") from error
    return runner


def simulate(runner, workdir, test_module, testcase=None, extra_env=None, seed=1):
    """Run cocotb tests in Icarus; the results as {test: passed}. Raises if the simulator fails."""
    workdir = Path(workdir).resolve()
    for path in (str(ROOT), str(ROOT / "tests" / "logic")):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = workdir / "results.xml"
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, testcase=testcase, seed=seed,
                    build_dir=workdir / "sim_build", test_dir=workdir, results_xml=str(results),
                    extra_env=extra_env or {}, timescale=("1ns", "1ps"), log_file=workdir / "sim.log")
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise TrainingError(f"the simulation did not run, see {workdir / 'sim.log'}") from error
    return read_results(results)


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"no results from the simulation ({path})")
    results = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        results[case.get("name")] = not failed and case.find("skipped") is None
    if not results:
        raise TrainingError(f"{path} lists no test")
    return results


def save_parameters(params, path):
    if hasattr(params, "save"):
        params.save(path)
    else:
        Path(path).write_text(json.dumps(params.to_dict() if hasattr(params, "to_dict") else vars(params)))


def train(params, seed=1, max_word_clocks=20000, workdir=None, require_ready=True):
    """Train the RTL on the model until READY, in one simulation; codes as the register block holds them.

    Raises TrainingError when the simulation does not run, or when the logic never reaches READY
    and require_ready is set. Without it, a run that ends in FAIL returns ready False, and its
    settle_word_clocks is the run's bound: the adaptation did not settle within that many word clocks.
    """
    workdir = Path(workdir or ROOT / "build" / "logic-work" / "training").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    parameters = workdir / "parameters.json"
    result = workdir / "training.json"
    setup = workdir / "training_setup.json"
    save_parameters(params, parameters)
    result.unlink(missing_ok=True)
    setup.write_text(json.dumps({"parameters": str(parameters), "seed": int(seed),
                                 "max_word_clocks": int(max_word_clocks), "result": str(result)}))
    runner = build(workdir)
    simulate(runner, workdir, "madir.training", testcase="training_run",
             extra_env={"MADIR_TRAINING": str(setup)}, seed=seed)
    if not result.is_file():
        raise TrainingError(f"the training run wrote no result, see {workdir / 'sim.log'}")
    found = json.loads(result.read_text())
    codes = found["codes"]
    if not found["ready"] and not require_ready:
        return {
            "codes": {"h1": codes["h1"], "hp": codes["hp"], "lp": codes["lp"], "ioff": codes["ioff"],
                      "mon_off": int(round(codes["mon_zero"])), "mon_dly": codes["mon_dly"]},
            "settle_word_clocks": found["bound"],
            "word_clocks": found["word_clocks"],
            "ready": False,
            "state": f"{found['state']} ({found['fail_cause']})",
            "trace": found["trace"],
            "dlev": codes["dlev"],
            "mon_zero": codes["mon_zero"],
        }
    if not found["ready"]:
        raise TrainingError(f"training ended in {found['state']} ({found['fail_cause']}) "
                            f"after {found['word_clocks']} word clocks")
    if found["settle_word_clocks"] > max_word_clocks:
        raise TrainingError(f"READY after {found['settle_word_clocks']} word clocks, "
                            f"more than {max_word_clocks}")
    return {
        "codes": {"h1": codes["h1"], "hp": codes["hp"], "lp": codes["lp"], "ioff": codes["ioff"],
                  "mon_off": int(round(codes["mon_zero"])), "mon_dly": codes["mon_dly"]},
        "settle_word_clocks": found["settle_word_clocks"],
        "word_clocks": found["word_clocks"],
        "ready": True,
        "state": found["state"],
        "trace": found["trace"],
        "dlev": codes["dlev"],
        "mon_zero": codes["mon_zero"],
    }
