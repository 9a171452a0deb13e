# ----------------------------------------------------------------------------
# scanwave.py: control waveforms of the column and runs built on them
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from . import ngspice, seqpower
from .ngspice import ROOT, SimulationError
from .sta import ReportError

CLOCK_NS = 1e3 / 10.24
SLOT_NS = 4 * CLOCK_NS
FRAME_NS = 17 * SLOT_NS
SLOTS = 17
BITS = 5
EDGE_NS = 0.5
RELEASE_NS = 100.0
READ_NS = 340.0
RELEASE_FRAMES = 5
WINDOW_OPEN_NS = 2.5 * CLOCK_NS      # the sequencer's continuous window, from the falling edge in phase 2
WINDOW_CLOSE_NS = 3.5 * CLOCK_NS
QUICK_SETTLE_NS = 15000.0
QUICK_RAMP_NS = 5000.0
QUICK_LOCK_NS = 4000.0


class Schedule:
    """Levels of the column's control inputs over time, written out as PWL sources with EDGE_NS edges.

    The start is the reset state: calibration row selected, window open, pseudo-resistors low, so the
    operating point is the locked servo with every gate at V1."""

    def __init__(self, vdd, cal_code=16):
        self.vdd = vdd
        self.steps = {name: [] for name in self.names()}
        self.start = {f"seln{slot}": vdd for slot in range(1, SLOTS)} | {"seln0": 0, "win": vdd, "cal": vdd}
        self.start |= self._code(cal_code)

    @staticmethod
    def names():
        return [f"seln{slot}" for slot in range(SLOTS)] + [f"b{bit}" for bit in range(BITS)] + ["win", "cal"]

    def _code(self, code):
        if not 0 <= code < 2 ** BITS:
            raise ValueError(f"code {code} out of range")
        return {f"b{bit}": self.vdd if code >> bit & 1 else 0 for bit in range(BITS)}

    def set(self, time_ns, **levels):
        for name, level in levels.items():
            self.steps[name].append((time_ns, level))

    def select(self, time_ns, slot, code):
        """Deselect every row but one, and load its code, at one edge."""
        self.set(time_ns, **{f"seln{other}": self.vdd for other in range(SLOTS) if other != slot})
        self.set(time_ns, **{f"seln{slot}": 0}, **self._code(code))

    def release(self, time_ns=RELEASE_NS, settle_ns=(RELEASE_FRAMES - 1) * FRAME_NS, ramp_ns=FRAME_NS):
        """Every row deselected with the window shut, then the pseudo-resistors ramped off. Returns the
        end of the release. The default is the sequencer's five frames."""
        self.set(time_ns, win=0, **{f"seln{slot}": self.vdd for slot in range(SLOTS)})
        self.set(time_ns + settle_ns, cal=0)
        return time_ns + settle_ns + ramp_ns

    def lock(self, time_ns, code, lock_ns):
        """The calibration row selected with the window open, as in a calibration pass. Returns the end."""
        self.select(time_ns, 0, code)
        self.set(time_ns, win=self.vdd)
        self.set(time_ns + lock_ns, win=0)
        return time_ns + lock_ns

    def sources(self):
        lines = []
        for name in self.names():
            points, level = [(0.0, self.start[name])], self.start[name]
            for time, new in sorted(self.steps[name]):
                if new != level:
                    points += [(time, level), (time + EDGE_NS, new)]
                    level = new
            text = " ".join(f"{time:.4f}n {value:g}" for time, value in points)
            lines.append(f"v{name} {name.upper()} 0 pwl({text})")
        return lines


def scan(codes, vdd, frames):
    """A quick start, then continuous frames. Returns (schedule, first continuous frame start).

    codes holds the 17 slot codes, slot 0 first. The gates settle for QUICK_SETTLE_NS with every row
    deselected and the servo locks with the window held open, which reaches the relocked state in fewer
    simulated frames than the sequencer's release and relock. Continuous frames open the window as the
    sequencer does, from phase 2 of slot 0 to the falling clk edge at 342 ns."""
    schedule = Schedule(vdd, codes[0])
    first = schedule.lock(schedule.release(settle_ns=QUICK_SETTLE_NS, ramp_ns=QUICK_RAMP_NS), codes[0],
                          QUICK_LOCK_NS)
    for frame in range(frames):
        begin = first + frame * FRAME_NS
        for slot in range(SLOTS):
            schedule.select(begin + slot * SLOT_NS, slot, codes[slot])
        schedule.set(begin + WINDOW_OPEN_NS, win=vdd)
        schedule.set(begin + WINDOW_CLOSE_NS, win=0)
    return schedule, first


def deck(header, netlist, schedule, vdd, temp, title, analysis):
    """A whole deck around column_analog at one supply and temperature."""
    return "\n".join([f"* {title}", f".include {header}", f".temp {temp}", f".param vdd={vdd}",
                      f".include {netlist}", f".include {ROOT}/spice/column_analog.spice",
                      f".include {ROOT}/benches/common/static_rows.spice", ".option klu", *schedule.sources(),
                      *[f"vs{row} S{row} 0 0" for row in range(1, SLOTS)], *analysis, ".end", ""])


def check_levels(header, netlist, folder, codes, vdd, temp, frames=2):
    """Largest |COL - 0.9 V| in mV over the sixteen rows in the last continuous frame."""
    schedule, begin = scan(codes, vdd, frames)
    last = begin + (frames - 1) * FRAME_NS
    reads = {row: last + row * SLOT_NS + READ_NS for row in range(1, SLOTS)}
    analysis = [f".tran 1n {last + FRAME_NS:.1f}n 0 20n",
                *[f".meas tran col_{row} find v(xdut.col) at={time:.3f}n" for row, time in reads.items()]]
    text = deck(header, netlist, schedule, vdd, temp, f"trimmed levels at {vdd} V {temp} C", analysis)
    log = ngspice.run(text, Path(folder), "trim_check")
    levels = ngspice.require(ngspice.figures(log), *[f"col_{row}" for row in reads])
    return max(abs(level - 0.9) for level in levels) * 1e3


def analog_power(header, netlist, folder, codes, vdd, temp, frames):
    """Mean supply power in uW over continuous frames, IREF counted at VDD, OUT into 2 pF."""
    schedule, begin = scan(codes, vdd, frames)
    stop = begin + frames * FRAME_NS
    analysis = [f".tran 1n {stop:.1f}n 0 5n", f".meas tran supply_a avg i(vdd) from={begin:.1f}n to={stop:.1f}n"]
    log = ngspice.run(deck(header, netlist, schedule, vdd, temp, "analog power while scanning", analysis),
                      Path(folder), "power")
    (supply,) = ngspice.require(ngspice.figures(log), "supply_a")
    return -supply * vdd * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.scanwave")
    parser.add_argument("what", choices=["power"])
    parser.add_argument("--frames", type=int, default=10)
    ngspice.add_run_arguments(parser, "build/power")
    args = ngspice.parse_run_arguments(parser, argv)
    vdd, temp = ngspice.conditions()
    try:
        power = analog_power(args.header, args.netlist, args.folder, [16] * SLOTS, vdd, temp, args.frames)
    except SimulationError as error:
        print(f"power run failed: {error}", file=sys.stderr)
        return 1
    print(f"analog_uw = {power:.2f}")

    # the sequencer's Liberty view is at tt, 1.8 V and 25 C only
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    if (process, vdd, temp) != ("tt", 1.8, 25):
        print(f"sequencer power: no Liberty view at {process}, {vdd} V, {temp} C, so p_uw is not computed",
              file=sys.stderr)
        return 1
    try:
        rows, tied = seqpower.scan_power(Path(args.folder) / "sequencer")
    except ReportError as error:
        print(f"sequencer power: {error}", file=sys.stderr)
        return 1
    seqpower.print_power(rows, tied)
    print(f"p_uw = {power + rows['Total'][3] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
