# ----------------------------------------------------------------------------
# trim.py: production trim of the sixteen row codes
# ----------------------------------------------------------------------------
import argparse
import fcntl
import hashlib
import json
import re
import shutil
import statistics
import sys
from pathlib import Path

from . import ngspice, scanwave
from .ngspice import SimulationError

ROWS = 16
BITS = 5
MID_CODE = 16
TRIM_TEMP = 25
TRIM_VDD = 1.8


class TrimError(RuntimeError):
    pass


# ---- decisions ---------------------------------------------------------------

def sar_step(code, bit, column, target):
    """Keep a trial bit while the column still sits above the target: more code sinks more current."""
    trial = code | (1 << bit)
    return trial if column > target else code


def centre_code(offsets, lsb, mid=MID_CODE):
    """Calibration-slot code that puts the median row code at mid. Offsets and lsb in volts, lsb > 0."""
    if lsb <= 0:
        raise TrimError(f"the DAC step must lower the column; measured {lsb * 1e3:.2f} mV")
    shift = round(statistics.median(offsets) / lsb)
    return min(max(mid - shift, 0), 2 ** BITS - 1)


def nearer(code, column, column_next, target):
    """Of code and code + 1, the one whose column lies nearer the target."""
    return code + 1 if abs(column_next - target) < abs(column - target) else code


# ---- trim table ----------------------------------------------------------------

def write_table(path, cal_code, codes, before, after):
    """Write the table whole or not at all."""
    if len(codes) != ROWS or not all(0 <= code < 2 ** BITS for code in [cal_code, *codes]):
        raise TrimError("refusing to write a table with a missing or out-of-range code")
    lines = ["# ibara-column trim table: slot, code, column offset before and after trim (mV)",
             f"0 {cal_code} 0.0 0.0"]
    lines += [f"{row} {code} {low * 1e3:.2f} {high * 1e3:.2f}" for row, (code, low, high) in
              enumerate(zip(codes, before, after), start=1)]
    path = Path(path)
    partial = path.with_suffix(path.suffix + ".part")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def read_table(path):
    """Codes of slots 0 to 16 from a trim table. Any unreadable line raises TrimError."""
    codes = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"cannot read the trim table {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            slot, code = int(words[0]), int(words[1])
            [float(word) for word in words[2:4]]
        except (ValueError, IndexError) as error:
            raise TrimError(f"{path}:{number}: unreadable line {line!r}") from error
        if len(words) != 4 or not 0 <= slot <= ROWS or not 0 <= code < 2 ** BITS or slot in codes:
            raise TrimError(f"{path}:{number}: bad entry {line!r}")
        codes[slot] = code
    if sorted(codes) != list(range(ROWS + 1)):
        raise TrimError(f"{path}: the table lacks slots {sorted(set(range(ROWS + 1)) - set(codes))}")
    return [codes[slot] for slot in range(ROWS + 1)]


# ---- simulation ----------------------------------------------------------------

SETTLE_NS = 8000.0
RAMP_NS = 5000.0
LOCK_NS = 4000.0
ROW_NS = 500.0
ROW_READ_NS = 450.0
LEAD_US = 1000.0
GUARD_US = 50.0
PERIOD_US = 1000.0


class Column:
    """Runs of the column at one temperature and supply, each from the reset state.

    Every run releases the gates with all rows deselected, relocks the servo on the calibration row with
    the window open, then shuts the window and selects rows in turn as in stop mode. The calibration
    row therefore carries the same select step as every data row."""

    def __init__(self, header, netlist, folder, temp, vdd):
        for path in (header, netlist):
            if not Path(path).is_file():
                raise TrimError(f"missing file {path}")
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.temp, self.vdd, self.runs = temp, vdd, 0

    def _locked(self, cal_code):
        """Released and relocked with the window open. Returns (schedule, time the window shuts)."""
        schedule = scanwave.Schedule(self.vdd, cal_code)
        relock = schedule.release(settle_ns=SETTLE_NS, ramp_ns=RAMP_NS)
        return schedule, schedule.lock(relock, cal_code, LOCK_NS)

    def _run(self, title, schedule, analysis, inputs="0", extra=()):
        self.runs += 1
        text = scanwave.deck(self.header, self.netlist, schedule, self.vdd, self.temp, title, [*extra, *analysis])
        if inputs != "0":
            text = re.sub(r"(?m)^(vs\d+ S\d+ 0) 0$", rf"\1 {inputs}", text)
        log = ngspice.run(text, self.folder, f"run{self.runs:02d}")
        return ngspice.figures(log)

    def levels(self, cal_code, probes):
        """Target (the calibration row's locked level) and the column level of each (row, code) probe."""
        schedule, locked = self._locked(cal_code)
        reads = []
        for index, (row, code) in enumerate(probes):
            begin = locked + 100.0 + index * ROW_NS
            schedule.select(begin, row, code)
            reads.append(begin + ROW_READ_NS)
        analysis = [f".tran 1n {reads[-1] + 10:.1f}n 0 50n",
                    f".meas tran target find v(xdut.col) at={locked - 50:.1f}n",
                    *[f".meas tran col_{index} find v(xdut.col) at={time:.1f}n" for index, time in enumerate(reads)]]
        values = self._run("stop-mode rows after relock", schedule, analysis)
        target, *levels = ngspice.require(values, "target", *[f"col_{index}" for index in range(len(probes))])
        return target, levels

    def gains(self, code=MID_CODE):
        """Stop-mode gain in dB of every row at 1 kHz, 1 mV at its electrode, in one run.

        Every electrode carries the sine from the start, so a row's gate is in its steady state when the
        row is selected, and the column settles within a microsecond. Each row is read over one whole
        period from GUARD_US after its select."""
        schedule, _ = self._locked(code)
        starts = [LEAD_US + index * (GUARD_US + PERIOD_US) for index in range(ROWS)]
        for row, start in zip(range(1, ROWS + 1), starts):
            schedule.select(start * 1e3, row, code)
        products = ["bsin qs 0 v = v(OUT) * sin(2 * pi * 1k * time)", "bcos qc 0 v = v(OUT) * cos(2 * pi * 1k * time)",
                    "rqs qs 0 1meg", "rqc qc 0 1meg"]
        analysis = [f".tran 1u {starts[-1] + GUARD_US + PERIOD_US + 1:.1f}u 0 5u"]
        for row, start in zip(range(1, ROWS + 1), starts):
            begin, end = start + GUARD_US, start + GUARD_US + PERIOD_US
            analysis += [f".meas tran qsin_{row} integ v(qs) from={begin:.1f}u to={end:.1f}u",
                         f".meas tran qcos_{row} integ v(qc) from={begin:.1f}u to={end:.1f}u",
                         f".meas tran gain_db_{row} param='20 * log10(2e3 * sqrt(qsin_{row} * qsin_{row} "
                         f"+ qcos_{row} * qcos_{row}) / 1e-3)'"]
        values = self._run("stop-mode gain of every row in turn", schedule, analysis, "sin(0 1m 1k)", products)
        return ngspice.require(values, *[f"gain_db_{row}" for row in range(1, ROWS + 1)])


def trim(column):
    """Centre the calibration code, then search each row's code. Returns (cal_code, codes, before, after)."""
    rows = range(1, ROWS + 1)

    # offsets at mid code, and one DAC step on row 1
    target, levels = column.levels(MID_CODE, [*[(row, MID_CODE) for row in rows], (1, MID_CODE + 1)])
    lsb = levels[0] - levels[-1]
    before = [level - target for level in levels[:ROWS]]
    cal_code = centre_code(before, lsb)

    # successive approximation
    codes = [0] * ROWS
    for bit in reversed(range(BITS)):
        trial = [code | 1 << bit for code in codes]
        target, levels = column.levels(cal_code, list(zip(rows, trial)))
        codes = [sar_step(code, bit, level, target) for code, level in zip(codes, levels)]

    # nearer of the last two
    top = 2 ** BITS - 1
    probes = [*zip(rows, codes), *zip(rows, [min(code + 1, top) for code in codes])]
    target, levels = column.levels(cal_code, probes)
    chosen, after = [], []
    for code, level, level_next in zip(codes, levels[:ROWS], levels[ROWS:]):
        pick = nearer(code, level, level_next, target) if code < top else code
        chosen.append(pick)
        after.append((level_next if pick != code else level) - target)
    return cal_code, chosen, before, after


def spread(values):
    return statistics.pstdev(values) * 1e3, max(map(abs, values)) * 1e3


def trim_figures(cal_code, codes, before, after):
    sigma_before, worst_before = spread(before)
    sigma_after, worst_after = spread(after)
    return {"cal_code": cal_code, "spread_before_mv": sigma_before, "worst_before_mv": worst_before,
            "spread_after_mv": sigma_after, "worst_after_mv": worst_after,
            "codes_at_rail": sum(code in (0, 2 ** BITS - 1) for code in codes)}


# ---- one trim for each sample ------------------------------------------------------
# The trim is made at TRIM_TEMP and TRIM_VDD whatever the point of the check, so the runs of one
# mismatch sample at several supplies and temperatures share one trim, as a part trimmed once on
# the tester is then used at every condition. Each trim deck sets its own temperature and supply
# after the header, so the key leaves the header's own lines for them out.

def trim_key(header, netlist):
    """Digest of what a trim depends on: the header without its comments, .temp and vdd lines, and the cells."""
    try:
        lines = [line for line in Path(header).read_text().splitlines()
                 if not re.match(r"\s*(\*|\.temp\b|\.param\s+vdd\s*=)", line, re.IGNORECASE)]
        cells = Path(netlist).read_text()
    except OSError as error:
        raise TrimError(f"cannot read the trim's inputs: {error}") from error
    digest = hashlib.sha256("\n".join(lines).encode())
    digest.update(b"\0" + cells.encode())
    return digest.hexdigest()[:20]


def shared_trim(header, netlist, folder, table, store):
    """Trim once for each key in store, under a lock, and copy the table to table.

    Returns (figures, folder whose runs made the trim)."""
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    key = trim_key(header, netlist)
    kept, record = store / f"{key}.txt", store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (kept.is_file() and record.is_file()):
            column = Column(header, netlist, folder, TRIM_TEMP, TRIM_VDD)
            cal_code, codes, before, after = trim(column)
            write_table(kept, cal_code, codes, before, after)
            record.write_text(json.dumps({"figures": trim_figures(cal_code, codes, before, after),
                                          "made_in": str(Path(folder).resolve())}))
        try:
            found = json.loads(record.read_text())
            figures, made_in = found["figures"], found["made_in"]
        except (OSError, ValueError, KeyError) as error:
            raise TrimError(f"unreadable trim record {record}: {error}") from error
        read_table(kept)
        shutil.copyfile(kept, table)
    return figures, made_in


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.trim", description="Production trim of the column.")
    ngspice.add_run_arguments(parser, "build/trim")
    parser.add_argument("--table", default=None, help="trim table to write (default: FOLDER/trim_table.txt)")
    parser.add_argument("--check", action="store_true", help="then scan at SIGNOFF_VDD and SIGNOFF_TEMP and print dev_mv")
    parser.add_argument("--frames", type=int, default=2, help="continuous frames of the check scan")
    parser.add_argument("--store", default=None,
                        help="trims shared by the runs of one sample (default: trim_tables beside FOLDER)")
    args = ngspice.parse_run_arguments(parser, argv)
    folder = Path(args.folder)
    table = Path(args.table) if args.table else folder / "trim_table.txt"
    store = Path(args.store) if args.store else folder.resolve().parent / "trim_tables"

    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures, made_in = shared_trim(args.header, args.netlist, folder, table, store)
        for name, value in figures.items():
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
        print(f"trim made by the runs in {made_in}")
        if args.check:
            vdd, temp = ngspice.conditions()
            deviation = scanwave.check_levels(args.header, args.netlist, folder, read_table(table), vdd, temp,
                                              args.frames)
            print(f"dev_mv = {deviation:.3f}")
    except (TrimError, SimulationError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
