import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

from madir import model
from madir.training import OUTPUTS, PRBS_LOOPBACK, LaneHarness, TrainingError, unknown_bits

import cases

MAX_WORD_CLOCKS = 20000
LOCK_WORDS = 1024
SEED = 1


# FIGURES
# Each test records its figure before it asserts, so a miss still prints.

def record(name, value):
    path = Path(os.environ.get("MADIR_FIGURES", "figures.json"))
    found = json.loads(path.read_text()) if path.is_file() else {}
    found[name] = value
    path.write_text(json.dumps(found))


def typical():
    return model.Parameters.load(os.environ["MADIR_PARAMETERS"])


def lane_for(dut, params, **options):
    return LaneHarness(dut, model.LaneModel(params, SEED), **options)


def passed_through(transitions, states):
    """True when the sequencer entered the given states in this order."""
    entered = [state for _, state in transitions]
    position = 0
    for state in entered:
        if position < len(states) and state == states[position]:
            position += 1
    return position == len(states)


async def trained(dut, params, name):
    lane = lane_for(dut, params)
    await lane.reset()
    found = await lane.train(MAX_WORD_CLOCKS)
    dut._log.info("%s: %s after %d word clocks, codes %s, settle %s, edges %s", name, found["state"],
                  found["word_clocks"], found["codes"], found["settle_word_clocks"], found["edges"])
    Path(f"{name.replace(' ', '_')}.trace.json").write_text(
        json.dumps({"transitions": lane.transitions, "trace": lane.trace}))
    return lane, found


def check_ready(found, lane):
    assert found["ready"], f"training ended in {found['state']} ({found['fail_cause']})"
    assert found["settle_word_clocks"] <= MAX_WORD_CLOCKS, f"settled after {found['settle_word_clocks']}"
    assert lane.pauses >= 1, "the divider's reset never stopped the clocks"
    assert passed_through(lane.transitions, ["DIVIDER", "SIGNAL", "OFFSET", "TRIM", "OFFSET", "ADAPT",
                                             "LOCK", "READY"]), f"sequence {lane.transitions}"
    for name in ("h1", "hp", "lp", "dlev"):
        assert 0 < found["codes"][name] < 63, f"{name} ended at a rail ({found['codes'][name]})"


def check_centred(found, params):
    centre = cases.eye_centre_ioff(params)
    ioff = found["codes"]["ioff"]
    assert abs(ioff - centre) <= 1, f"ioff {ioff}, eye centre at {centre:.2f}"
    zero = cases.trimmed_zero(params)
    mon_zero = found["codes"]["mon_zero"]
    assert abs(mon_zero - zero) <= 1, f"monitor zero {mon_zero}, data slicer threshold at {zero:.2f}"


# RESET

@cocotb.test()
async def reset_outputs_known(dut):
    """Every output bit is 0 or 1 in reset and after it, with known inputs."""
    lane = lane_for(dut, typical())
    dut.rst_n.value = 0
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "d250", "mon"):
        getattr(dut, name).value = 0
    await Timer(1, "ns")
    counts = [sum(unknown_bits(getattr(dut, name)) for name in OUTPUTS)]
    lane.start()
    await lane.wait_words(4)
    counts.append(sum(unknown_bits(getattr(dut, name)) for name in OUTPUTS))
    dut.rst_n.value = 1
    for _ in range(16):
        await lane.wait_words(1)
        counts.append(sum(unknown_bits(getattr(dut, name)) for name in OUTPUTS))
    worst = max(counts)
    record("reset_unknown_outputs", worst)
    assert worst == 0, f"{worst} output bits unknown ({counts})"


# REGISTERS

WRITABLE = {
    "codes": 0x7F3F3F3F, "monitor": 0x003F3FFF, "sample": 0x0000377F, "step": 0x0000FFFF,
    "settle": 0x000FFFFF, "signal_offset": 0x00F7FF3F, "cal_settle": 0x00FFFFFF, "edge": 0x0000FF0F,
    "timeout0": 0xFFFFFFFF, "timeout1": 0x0000FFFF, "scan_offset": 0x0F3F3F3F,
    "scan_delay": 0x003F3F3F, "adapt_offset": 0x0000010F,
    "regressor": 0xFFFFFFFF,
}


@cocotb.test()
async def registers_read_back(dut):
    """Every writable field reads back both patterns, and an unmapped address answers an error."""
    lane = lane_for(dut, typical())
    await lane.reset()
    misses = []
    for pattern in (0xA5A5A5A5, 0x5A5A5A5A):
        for name, mask in WRITABLE.items():
            await lane.write(name, pattern & mask)
            found = await lane.read(name)
            if found != pattern & mask:
                misses.append(f"{name}: wrote {pattern & mask:#010x}, read {found:#010x}")
    await lane.write("control", PRBS_LOOPBACK)
    if await lane.read("control") != PRBS_LOOPBACK:
        misses.append("control: the loopback bit did not read back")
    try:
        await lane.read_address(0xFC)
        misses.append("address 0xfc answered without an error")
    except TrainingError:
        pass
    assert not misses, "; ".join(misses)


# PRBS CHECKER

class FlipOneBit:
    """Sent bits as decisions with one bit of every chunk flipped, and no monitor."""

    def run(self, bits, codes):
        data = np.array(bits, dtype=np.uint8)
        data[50] ^= 1
        return model.LaneRun(data, np.zeros_like(data), data.astype(float), np.zeros(data.size))


@cocotb.test()
async def checker_any_alignment(dut):
    """The checker finds no error in clean PRBS7 at any word alignment, and three for each wrong bit."""
    misses = []
    for rotation in (0, 1, 37, 64, 127):
        lane = LaneHarness(dut, None, rotation=rotation)
        await lane.reset()
        await lane.wait_words(16)
        errors = await lane.prbs_errors(256)
        lane.stop()
        if errors:
            misses.append(f"rotation {rotation}: {errors} errors")

    lane = LaneHarness(dut, FlipOneBit())
    await lane.reset()
    await lane.wait_words(16)
    errors = await lane.prbs_errors(256)
    if errors not in range(3 * 254, 3 * 258 + 1):
        misses.append(f"one wrong bit a word: {errors} errors in 256 words")

    await lane.set_control(PRBS_LOOPBACK)
    await lane.wait_words(16)
    errors = await lane.prbs_errors(256)
    if errors:
        misses.append(f"loopback: {errors} errors")
    assert not misses, "; ".join(misses)


# TRAINING

@cocotb.test()
async def training_typical(dut):
    """Training to READY on the typical set, zero PRBS errors, centred eye and a sane eye map."""
    params = typical()
    lane, found = await trained(dut, params, "typical")
    if found["ready"]:
        record("settle_word_clocks", found["settle_word_clocks"])
    check_ready(found, lane)
    check_centred(found, params)

    errors = await lane.prbs_errors(LOCK_WORDS)
    assert errors == 0, f"{errors} PRBS errors in {LOCK_WORDS} word clocks after READY"

    # EYE MAP
    # The data phase column is open around the trimmed zero over at least the data level, and
    # closed at both ends. Columns 24 delay codes either side are no more open than it.
    zero = found["codes"]["mon_zero"]
    phase = found["codes"]["mon_dly"]
    centre = await lane.eye_scan((0, 63, 3), (phase, phase, 1))
    sides = await lane.eye_scan((0, 63, 6), (max(phase - 24, 0), min(phase + 24, 63), 48))
    for point in centre + sides:
        assert min(point["samples"]) > 0, f"no samples after a 0 or a 1 at {point}"
    rate = {p["mon_off"]: sum(p["errors"]) / sum(p["samples"]) for p in centre}
    near = [code for code in rate if abs(code - zero) <= 4]
    assert near and all(rate[code] == 0 for code in near), f"eye not open at mid codes: {rate}"
    assert rate[0] > 0.35 and rate[63] > 0.35, f"eye not closed at the extreme codes: {rate}"
    open_codes = 3 * sum(1 for code in rate if rate[code] == 0)
    assert open_codes >= found["codes"]["dlev"], f"eye open over {open_codes} codes only: {rate}"
    for column in {p["mon_dly"] for p in sides}:
        side = {p["mon_off"]: sum(p["errors"]) / sum(p["samples"]) for p in sides if p["mon_dly"] == column}
        open_side = 6 * sum(1 for code in side if side[code] == 0)
        assert open_side <= open_codes + 6, f"mon_dly {column} is more open than the data phase: {side}"


@cocotb.test()
async def training_frontend_offset(dut):
    """A known front-end offset: ioff still centres the eye on the data slicer within 1 LSB."""
    params = cases.with_frontend_offset(typical(), cases.FRONTEND_OFFSET)
    lane, found = await trained(dut, params, "front-end offset")
    check_ready(found, lane)
    check_centred(found, params)


@cocotb.test()
async def training_monitor_offset(dut):
    """A 25 mV monitor offset: TRIM finds it and OFFSET runs again after it."""
    params = cases.with_monitor_offset(typical(), cases.MONITOR_OFFSET)
    lane, found = await trained(dut, params, "monitor offset")
    check_ready(found, lane)
    assert found["trimmed"], "OFFSET did not run after TRIM"
    check_centred(found, params)


@cocotb.test()
async def too_much_light(dut):
    """More mean photocurrent than ioff can sink: ioff runs to full scale and OFFSET times out."""
    params = cases.with_mean_light(typical(), cases.TOO_MUCH_LIGHT)
    lane, found = await trained(dut, params, "too much light")
    assert found["state"] == "FAIL" and found["fail_cause"] == "OFFSET", f"ended in {found['state']} ({found['fail_cause']})"
    assert found["codes"]["ioff"] == 127, f"ioff ended at {found['codes']['ioff']}"


@cocotb.test()
async def dark_input(dut):
    """No light: the signal proof times out and FAIL holds the SIGNAL cause."""
    params = cases.with_light(typical(), 0.0)
    try:
        lane, found = await trained(dut, params, "dark")
    except TrainingError:
        record("dark_timeout_flag", 0)
        raise
    flagged = found["state"] == "FAIL" and found["fail_cause"] == "SIGNAL"
    record("dark_timeout_flag", int(flagged))
    assert flagged, f"ended in {found['state']} ({found['fail_cause']})"
    status = await lane.status()
    await lane.wait_words(256)
    assert (await lane.status())["fail_cause"] == status["fail_cause"] == "SIGNAL", "the cause did not stick"
