# ----------------------------------------------------------------------------
# logic_bench.py: cocotb bench of the sequencer around the column model
# ----------------------------------------------------------------------------
import json
import os
import random
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from column import ColumnModel
from reference import (ADDR_LENGTH, CALIBRATE, COARSE, CONTINUOUS, FINE, OUTPUTS, STOP, UNLOCKED, Inputs,
                       SequencerReference)

HALF_PS     = 48_828             # 10.24 MHz
SETTLE_PS   = 1_000              # outputs read and inputs driven 1 ns after an edge
SEED        = 1730
SHORT_PASS  = 1                  # calibration pass of 256 clk
REPORTED    = 20                 # mismatches printed in the log
INPUT_PORTS = ("rst_n", "cal", "stop", "stop_row", "cfg_we", "cfg_addr", "cfg_data", "range_hi", "range_lo")


class Diverged(Exception):
    """The sequencer left its reference, so the column model no longer follows the script."""


def read(handle):
    """A port's value, or None while any bit is x or z."""
    text = str(handle.value).lower()
    if not text or any(bit not in "01" for bit in text):
        return None
    return int(text, 2)


def record(name, figures):
    path = Path(os.environ["LOGIC_FIGURES"])
    table = json.loads(path.read_text()) if path.exists() else {}
    table[name] = figures
    path.write_text(json.dumps(table, indent=1))


class Harness:
    """Clocks the sequencer, the reference and the column model together."""

    def __init__(self, dut):
        self.dut         = dut
        self.reference   = SequencerReference()
        self.column      = ColumnModel()
        self.inputs      = Inputs(rst_n=1)
        self.applied     = Inputs(rst_n=1)
        self.compare     = False
        self.track_reset = False
        self.watching    = False
        self.unknown     = set()
        self.failures    = 0
        self.cycles      = 0
        self.wrong       = 0
        self.last_win    = 0
        self.last_pr     = 1
        self.automatic   = 0
        self.relocks     = 0
        self.last_valid  = 0
        self.last_pass   = 1
        self.quiet       = 0
        self.row_changes = 0
        self.drive()
        dut.clk.value = 0

    # ---- ports --------------------------------------------------------------
    def drive(self):
        self.inputs.range_hi = self.column.range_hi
        self.inputs.range_lo = self.column.range_lo
        self.applied = replace(self.inputs)
        for name in INPUT_PORTS:
            getattr(self.dut, name).value = getattr(self.applied, name)

    def observed(self):
        return {name: read(getattr(self.dut, name)) for name in OUTPUTS}

    def fail(self, what):
        self.failures += 1
        if self.failures <= REPORTED:
            self.dut._log.error("MISMATCH at %.3f ns: %s", cocotb.utils.get_sim_time("ns"), what)

    def check(self, edge):
        seen = self.observed()
        if self.watching:
            for name, value in seen.items():
                if value is None and name not in self.unknown:
                    self.unknown.add(name)
                    self.dut._log.error("unknown output after reset at %.3f ns: %s = %s",
                                        cocotb.utils.get_sim_time("ns"), name, getattr(self.dut, name).value)
        if not self.compare:
            return
        expected = self.reference.outputs()
        wrong = [name for name in OUTPUTS if seen[name] != expected[name]]
        if wrong:
            self.wrong += 1
            details = ", ".join(f"{name} {seen[name]} not {expected[name]}" for name in wrong)
            self.fail(f"{edge} edge, {self.reference.position.mode} slot {self.reference.position.slot} "
                      f"phase {self.reference.position.phase}: {details}")

    def expect(self, ok, what):
        if not ok:
            self.fail(what)

    # ---- one clk period -----------------------------------------------------------
    # The inputs change 1 ns after the falling edge, so an asserted reset is
    # checked 1 ns after that, in the low half of the clk period.
    async def cycle(self):
        self.reference.rising_edge(self.applied)
        self.dut.clk.value = 1
        await Timer(SETTLE_PS, "ps")
        self.check("rising")
        self.column_step()
        await Timer(HALF_PS - SETTLE_PS, "ps")

        self.reference.falling_edge(self.applied)
        self.dut.clk.value = 0
        await Timer(SETTLE_PS, "ps")
        self.check("falling")
        self.column_step()
        self.watch_passes()
        if self.compare:
            self.cycles += 1

        self.drive()
        if self.applied.rst_n:
            await Timer(HALF_PS - SETTLE_PS, "ps")
            return
        self.reference.assert_reset()
        self.watching = self.watching or self.track_reset
        await Timer(SETTLE_PS, "ps")
        self.check("reset")
        await Timer(HALF_PS - 2 * SETTLE_PS, "ps")

    def column_step(self):
        # The column follows the sequencer's own outputs. Its comparators are
        # strobed by the window's falling edge and hold until the next one.
        win = read(self.dut.win) or 0
        pr_cal = read(self.dut.pr_cal) or 0
        self.column.half_period(self.last_win, self.last_pr)
        if self.last_win and not win:
            self.column.strobe()
        self.last_win, self.last_pr = win, pr_cal

    def watch_passes(self):
        # Seen at the ports: a pass (pr_cal rises) or a relock (valid falls with
        # pr_cal low) more than four clk after the last cal, stop or reset, which
        # the synchronisers would still be passing on.
        requested = self.applied.cal or self.applied.stop or not self.applied.rst_n
        self.quiet = 0 if requested else self.quiet + 1
        valid, pr_cal = read(self.dut.valid), read(self.dut.pr_cal)
        calibrating = read(self.dut.win) == 1 and pr_cal == 1
        if self.quiet > 4 and calibrating and not self.last_pass:
            self.automatic += 1
        if self.quiet > 4 and self.last_valid and valid == 0 and pr_cal == 0:
            self.relocks += 1
        self.last_valid = valid or 0
        self.last_pass = int(calibrating)

    async def cycles_of(self, count):
        for _ in range(count):
            await self.cycle()

    async def until(self, condition, limit, what):
        for _ in range(limit):
            if condition():
                return
            await self.cycle()
        # Once the sequencer has left the reference, the column that it drives
        # can stall the script: that run ends early, with its mismatches counted.
        if self.failures:
            raise Diverged(f"the reference never reached {what} within {limit} clk after a mismatch")
        raise RuntimeError(f"the reference never reached {what} within {limit} clk")

    # ---- stimulus -------------------------------------------------------------------
    async def reset(self, cycles=5):
        self.inputs.rst_n = 0
        await self.cycles_of(cycles)
        self.inputs.rst_n = 1

    async def write(self, address, data):
        self.inputs.cfg_we, self.inputs.cfg_addr, self.inputs.cfg_data = 1, address, data
        await self.cycle()
        self.inputs.cfg_we = 0

    def mode(self):
        return self.reference.position.mode

    async def until_mode(self, mode, limit=4000):
        await self.until(lambda: self.mode() == mode, limit, mode)

    async def until_slot(self, slot, phase=0, limit=200):
        await self.until(lambda: self.reference.position.slot == slot and self.reference.position.phase == phase,
                         limit, f"slot {slot} phase {phase}")

    async def frames(self, count):
        await self.cycles_of(count * 17 * 4)

    async def stop_on(self, row, frames, resumed_frames):
        self.inputs.stop_row = row
        self.inputs.stop = 1
        await self.until_mode(STOP)
        await self.wander_stop_row(frames)
        self.inputs.stop = 0
        await self.until_mode(CONTINUOUS)
        await self.frames(resumed_frames)

    async def wander_stop_row(self, frames, stopped=True):
        """stop_row changed on the last drive before each slot edge, and back after it."""
        held = self.inputs.stop_row
        for _ in range(frames * 17):
            await self.until_slot(self.reference.position.slot, phase=2)
            self.inputs.stop_row = (held + 7) % 32
            await self.cycle()
            self.row_changes += 1
            self.inputs.stop_row = held
            await self.cycle()
        if stopped:
            self.expect(read(self.dut.slot) == min(held, 16), "the stopped row followed a later stop_row")


# ---- reset test -------------------------------------------------------------------
@cocotb.test()
async def reset_outputs(dut):
    """Every output known from the reset edge on, through a pass and a scan."""
    harness = Harness(dut)
    harness.track_reset = True
    await harness.cycles_of(2)
    await harness.reset(cycles=6)
    await harness.cycles_of(4)
    await harness.write(ADDR_LENGTH, SHORT_PASS)
    await harness.cycles_of(2200)

    harness.expect(read(dut.valid) == 1, "reset test: the scan never became valid after a short pass")
    record("reset_outputs", {"x_outputs": len(harness.unknown), "unknown": sorted(harness.unknown),
                             "failures": harness.failures, "complete": True})
    assert not harness.unknown, f"unknown outputs after reset: {sorted(harness.unknown)}"
    assert harness.failures == 0


# ---- sequencer against its reference, around the column model ------------------------
@cocotb.test()
async def sequencer_against_reference(dut):
    """Every output, every clk edge, through all modes, relocks and automatic passes."""
    harness = Harness(dut)
    try:
        await scenario(harness)
        ended = ""
    except Diverged as error:
        ended = str(error)
        dut._log.error("run ended early: %s", ended)
    dut._log.info("compared %d cycles, %d edges with a mismatch, %d automatic passes and %d relocks seen, "
                  "stop_row changed %d times near a slot edge",
                  harness.cycles, harness.wrong, harness.automatic, harness.relocks, harness.row_changes)
    record("sequencer_against_reference", {"failures": harness.failures, "cycles": harness.cycles,
                                           "ended_early": ended, "complete": True})
    assert harness.failures == 0, f"{harness.failures} mismatches"


async def frames_until_valid(harness, limit_frames):
    """Frames from now until valid is high again."""
    for clocks in range(limit_frames * 68):
        if read(harness.dut.valid) == 1:
            return clocks / 68
        await harness.cycle()
    harness.fail(f"valid not back within {limit_frames} frames")
    return float(limit_frames)


async def fault_until_alarm(harness, fault_mv):
    passes = harness.automatic
    harness.column.fault_mv = fault_mv
    await harness.until(lambda: harness.reference.alarm, 8 * 3000, "alarm")
    harness.expect(harness.automatic == passes + 3, "alarm not raised after exactly three automatic passes")


async def scenario(harness):
    dut = harness.dut
    column = harness.column
    rng = random.Random(SEED)

    # reset, a short pass written during the first one
    await harness.reset()
    harness.compare = True
    await harness.cycles_of(4)
    await harness.write(ADDR_LENGTH, SHORT_PASS)
    await harness.until_mode(CONTINUOUS)
    await harness.frames(3)

    # every code, then writes at random points of the scan
    for row in range(17):
        await harness.write(row, (row * 11 + 5) % 32)
    await harness.frames(2)
    for _ in range(60):
        await harness.cycles_of(rng.randrange(1, 40))
        await harness.write(rng.randrange(0, 32), rng.randrange(0, 256) if rng.random() < 0.1 else rng.randrange(0, 32))
    await harness.write(ADDR_LENGTH, SHORT_PASS)
    await harness.frames(2)

    # cal requests, short and held
    for held in (1, 2, 9):
        await harness.cycles_of(rng.randrange(1, 68))
        harness.inputs.cal = 1
        await harness.cycles_of(held)
        harness.inputs.cal = 0
        await harness.until_mode(CONTINUOUS)
        await harness.frames(1)

    # stops on several rows, one row out of range, stop_row moving near slot edges
    for row in (9, 0, 16, 25):
        await harness.cycles_of(rng.randrange(1, 68))
        await harness.stop_on(row, 2, 1)

    # a stop requested in the coarse part takes effect after the fine part
    harness.inputs.stop_row = 4
    harness.inputs.cal = 1
    await harness.cycles_of(3)
    harness.inputs.cal = 0
    await harness.until_mode(COARSE)
    await harness.frames(3)
    harness.inputs.stop = 1
    await harness.cycles_of(4)
    await harness.wander_stop_row(1, stopped=False)
    harness.expect(harness.mode() == COARSE, "a stop cut the coarse part short")
    await harness.until_mode(STOP, limit=2000)
    harness.expect(read(dut.slot) == 4 and read(dut.valid) == 1, "stop after the relock not on row 4")
    await harness.frames(1)
    harness.inputs.stop = 0
    await harness.until_mode(CONTINUOUS)

    # stop held through reset release
    harness.inputs.stop_row = 12
    harness.inputs.stop = 1
    await harness.reset()
    await harness.cycles_of(6)
    await harness.write(ADDR_LENGTH, SHORT_PASS)
    await harness.until_mode(STOP)
    await harness.frames(2)
    harness.inputs.stop = 0
    await harness.until_mode(CONTINUOUS)
    await harness.frames(4)

    # a supply dip shorter than a frame: one close out of range, no relock
    passes, relocks = harness.automatic, harness.relocks
    await harness.until_slot(8)
    column.supply_mv += 5.0
    await harness.frames(1)
    column.supply_mv -= 5.0
    await harness.frames(6)
    harness.expect(harness.relocks == relocks and harness.mode() == CONTINUOUS,
                   "one close out of range started a relock")

    # a 5 mV step: two closes out of range start a coarse relock, with no pass
    await harness.until_slot(8)
    column.supply_mv += 5.0
    await harness.until_mode(COARSE, limit=4 * 68)
    harness.expect(read(dut.valid) == 0 and harness.relocks == relocks + 1, "valid held through a relock")
    await harness.until_mode(FINE, limit=24 * 68)
    back = await frames_until_valid(harness, 40)
    dut._log.info("5 mV step: valid back %.1f frames after the fine part began", back)
    harness.expect(harness.automatic == passes, "a 5 mV supply step started a pass")
    await harness.frames(8)

    # a 10 mV step: COL comes into range after the frame limit, so the coarse
    # part runs past sixteen closes and still ends with no pass
    await harness.until_slot(8)
    column.supply_mv += 10.0
    await harness.until_mode(COARSE, limit=4 * 68)
    start = harness.cycles
    await harness.until_mode(FINE, limit=30 * 68)
    coarse_frames = (harness.cycles - start) / 68
    dut._log.info("10 mV step: coarse part of %.1f frames", coarse_frames)
    harness.expect(coarse_frames > 17 and harness.automatic == passes,
                   "a relock in range at its limit started a pass, or ended within its limit")
    await harness.until_mode(CONTINUOUS)
    await harness.frames(8)

    # 30 mV up and down: the coarse relock gives up at its limit, the pass
    # removes the step, and the relock after it clears the count
    for step in (30.0, -30.0):
        column.supply_mv += step
        await harness.until_mode(CALIBRATE, limit=30 * 68)
        harness.expect(harness.automatic == passes + 1 and harness.reference.auto_passes == 1,
                       f"a {step:+.0f} mV step did not start one automatic pass")
        await harness.until_mode(CONTINUOUS)
        harness.expect(harness.reference.auto_passes == 0 and read(dut.alarm) == 0,
                       "the relock after the pass did not clear its count")
        await harness.frames(6)
        passes = harness.automatic

    # a fault beyond the servo's reach: two passes whose relocks fail, then the
    # fault goes during the third pass and its relock clears the count
    column.fault_mv = 400.0
    await harness.until(lambda: harness.reference.auto_passes == 2 and harness.mode() == CALIBRATE,
                        8 * 3000, "a second automatic pass")
    column.fault_mv = 0.0
    await harness.until_mode(CONTINUOUS)
    harness.expect(harness.reference.auto_passes == 0 and harness.automatic == passes + 2,
                   "a relock after two passes did not clear their count")
    await harness.frames(6)

    # the fault stays: three automatic passes, then alarm and an unlocked scan
    await fault_until_alarm(harness, 400.0)
    passes = harness.automatic
    await harness.frames(24)
    harness.expect(harness.automatic == passes and harness.mode() == UNLOCKED,
                   "a pass after alarm, or the scan stopped")
    harness.expect(read(dut.alarm) == 1 and read(dut.valid) == 0, "alarm with valid low and the scan going on")

    # alarm through a stop and its pass, then cleared by cal
    harness.inputs.stop_row = 3
    harness.inputs.stop = 1
    await harness.until_mode(STOP)
    harness.expect(read(dut.valid) == 0, "valid high in a stop entered unlocked")
    await harness.frames(1)
    harness.inputs.stop = 0
    await harness.until_mode(UNLOCKED, limit=8000)
    harness.expect(read(dut.alarm) == 1 and harness.automatic == passes, "alarm cleared, or a pass, after a stop")
    column.fault_mv = 0.0
    harness.inputs.cal = 1
    await harness.cycles_of(4)
    harness.inputs.cal = 0
    harness.expect(read(dut.alarm) == 0, "alarm not cleared by cal")
    await harness.until_mode(CONTINUOUS)
    await harness.frames(6)

    # cal and reset in the middle of an automatic pass, and reset clears alarm
    column.supply_mv += 30.0
    await harness.until_mode(CALIBRATE, limit=30 * 68)
    await harness.cycles_of(100)
    harness.inputs.cal = 1
    await harness.cycles_of(2)
    harness.inputs.cal = 0
    await harness.until_mode(CONTINUOUS)
    await harness.frames(6)
    await fault_until_alarm(harness, -400.0)
    await harness.frames(2)
    column.fault_mv = 0.0
    await harness.reset()
    harness.expect(read(dut.alarm) == 0, "alarm not cleared by reset")
    await harness.cycles_of(5)
    await harness.write(ADDR_LENGTH, SHORT_PASS)
    await harness.until_mode(CONTINUOUS)
    await harness.frames(4)
