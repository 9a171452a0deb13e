# ----------------------------------------------------------------------------
# longstop.py: a 100 ms stop from a scan-locked column
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

from . import ngspice, scanwave
from .ngspice import SimulationError
from .scanwave import FRAME_NS, SLOTS

STOP_ROW = 8
SCAN_FRAMES = 10
SETTLE_NS = 20e3
SINE_HZ = 1e3
SINE_MV = 1.0


def col_move_mv(start, end):
    """How far COL walked over the stop, in mV."""
    return abs(end - start) * 1e3


def gain_db(outsin, outcos, periods, amplitude_mv=SINE_MV, frequency=SINE_HZ):
    """1 kHz gain from the quadrature integrals of OUT over whole periods."""
    if periods <= 0 or amplitude_mv <= 0:
        raise ValueError("the gain needs whole periods and a nonzero input")
    amplitude = 2 * frequency / periods * math.hypot(outsin, outcos)
    if amplitude <= 0:
        raise ValueError("OUT carries none of the input")
    return 20 * math.log10(amplitude * 1e3 / amplitude_mv)


def analysis(stop_ns, hold_ms, periods):
    """Transient through the scan, the stop and the sine, with the reads that it needs."""
    sine_start = stop_ns * 1e-9 + hold_ms * 1e-3
    window = (sine_start + 1e-3, sine_start + (1 + periods) / SINE_HZ)
    return [
        ".option gmin=1e-15",
        f"bsin qs 0 v = v(OUT) * sin(2 * 3.141592653589793 * {SINE_HZ:g} * (time - {sine_start:.9e}))",
        f"bcos qc 0 v = v(OUT) * cos(2 * 3.141592653589793 * {SINE_HZ:g} * (time - {sine_start:.9e}))",
        "rqs qs 0 1meg",
        "rqc qc 0 1meg",
        f".tran 1n {window[1]:.9e} 0 10u",
        f".meas tran col_start find v(xdut.col) at={stop_ns * 1e-9 + SETTLE_NS * 1e-9:.9e}",
        f".meas tran col_end find v(xdut.col) at={sine_start - 1e-6:.9e}",
        f".meas tran hold_start find v(xdut.hold) at={stop_ns * 1e-9 + SETTLE_NS * 1e-9:.9e}",
        f".meas tran hold_end find v(xdut.hold) at={sine_start - 1e-6:.9e}",
        f".meas tran outsin integ v(qs) from={window[0]:.9e} to={window[1]:.9e}",
        f".meas tran outcos integ v(qc) from={window[0]:.9e} to={window[1]:.9e}",
    ]


def run(header, netlist, folder, vdd, temp, hold_ms, periods=2):
    schedule, begin = scanwave.scan([16] * SLOTS, vdd, SCAN_FRAMES)
    stop_ns = begin + SCAN_FRAMES * FRAME_NS
    schedule.set(stop_ns, win=0)
    schedule.select(stop_ns, STOP_ROW, 16)
    sine_start = stop_ns * 1e-9 + hold_ms * 1e-3
    lines = analysis(stop_ns, hold_ms, periods)
    text = scanwave.deck(header, netlist, schedule, vdd, temp, f"{hold_ms} ms stop on row {STOP_ROW}", lines)
    text = text.replace(f"vs{STOP_ROW} S{STOP_ROW} 0 0",
                        f"vs{STOP_ROW} S{STOP_ROW} 0 sin(0 {SINE_MV * 1e-3:g} {SINE_HZ:g} {sine_start:.9e})")
    log = ngspice.run(text, Path(folder), "long_stop")
    start, end, hold_start, hold_end, outsin, outcos = ngspice.require(
        ngspice.figures(log), "col_start", "col_end", "hold_start", "hold_end", "outsin", "outcos")
    return {
        "col_move_mv": col_move_mv(start, end),
        "hold_move_mv": col_move_mv(hold_start, hold_end),
        "col_start_v": start,
        "gain_db": gain_db(outsin, outcos, periods),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.longstop")
    parser.add_argument("--hold-ms", type=float, default=100.0, help="length of the stop")
    ngspice.add_run_arguments(parser, "build/long_stop")
    args = ngspice.parse_run_arguments(parser, argv)
    vdd, temp = ngspice.conditions()
    try:
        figures = run(args.header, args.netlist, args.folder, vdd, temp, args.hold_ms)
    except (SimulationError, ValueError) as error:
        print(f"long stop failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
