# ----------------------------------------------------------------------------
# column_load.py: COL's capacitance by part, from the extraction
# ----------------------------------------------------------------------------
import argparse
import math
import re
import resource
import sys
from pathlib import Path

from . import ngspice
from .merge_parallel import MergeError, _number
from .model import ModelError, blocks_deck
from .ngspice import SimulationError

PROBE_HZ = 1e6
PROBE_ROW = 1

# ---- parts of the core on COL ---------------------------------------------------
# wiring by the net at its far end, devices by kind
WIRE_GROUPS = [
    ("wiring to VSS", r"VSS"),
    ("wiring to VDD", r"VDD"),
    ("wiring to x", r"x\d+"),
    ("wiring to SEL", r"SEL\d+"),
    ("wiring to gates", r"gate\d+"),
    ("wiring to ON", r"ON\d+"),
    ("wiring to VBN and HOLD", r"VBN|HOLD"),
]
DEVICE_GROUPS = [
    ("cascode drains", r"sky130_fd_pr__pfet_"),
    ("legs", r"sky130_fd_pr__nfet_"),
]
OTHER_WIRE = "wiring to other nets"
OTHER_DEVICE = "other devices"
REST = "R_col and the rest of the core"
BLOCKS = [("trim DAC", "vmdac"), ("servo", "vmservo"), ("follower", "vmbuf")]


class LoadError(ValueError):
    pass


def core_body(text):
    """(start, end) line indexes of column_core's subcircuit body."""
    lines = text.splitlines()
    start = next((n for n, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+column_core\b", line)), None)
    if start is None:
        raise LoadError("the netlist holds no column_core")
    end = next((n for n in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[n])), None)
    if end is None:
        raise LoadError("column_core has no .ends")
    if any(line.startswith("+") for line in lines[start + 1:end]):
        raise LoadError("column_core has continuation lines, which this reader does not join")
    return start, end


def capacitor(line):
    """(a, b, farads) of a C line."""
    words = line.split()
    if len(words) < 4:
        raise LoadError(f"capacitor without two nets and a value: {line}")
    try:
        value = _number(words[3])
    except MergeError as error:
        raise LoadError(f"capacitor with a garbled value: {line}") from error
    return words[1], words[2], value


def device_nets(line):
    """(nets, model) of an X line."""
    words = line.split()
    split = next((n for n, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise LoadError(f"instance without nets or model: {line}")
    return words[1:split - 1], words[split - 1]


def part_of(line):
    """The part that a COL element of the core belongs to, or None if it is not on COL.
    R_col stays on COL itself, so that the model's deck still finds it."""
    kind = line[:1].upper()
    if kind == "C":
        a, b, _ = capacitor(line)
        if "COL" not in (a, b) or a == b:
            return None
        other = b if a == "COL" else a
        return next((name for name, pattern in WIRE_GROUPS if re.fullmatch(pattern, other)), OTHER_WIRE)
    if kind == "X":
        nets, model = device_nets(line)
        if "COL" not in nets or model.startswith("sky130_fd_pr__res_high_po"):
            return None
        return next((name for name, pattern in DEVICE_GROUPS if re.match(pattern, model)), OTHER_DEVICE)
    return None


def node(part):
    return "COL_" + re.sub(r"\W+", "_", part)


def split_core(text):
    """The netlist with each part of the core's COL on its own node behind a 0 V ammeter.
    Returns (text, {part: ammeter name})."""
    start, end = core_body(text)
    lines = text.splitlines()
    ammeters = {}
    body = []
    for line in lines[start + 1:end]:
        part = part_of(line)
        if part is None:
            body.append(line)
            continue
        ammeters.setdefault(part, f"vpart{len(ammeters)}")
        words = line.split()
        count = 3 if line[:1].upper() == "C" else len(device_nets(line)[0]) + 1
        words[1:count] = [node(part) if word == "COL" else word for word in words[1:count]]
        body.append(" ".join(words))
    if not ammeters:
        raise LoadError("column_core has nothing on COL but R_col")
    body += [f"{name} COL {node(part)} 0" for part, name in ammeters.items()]
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n", ammeters


def gate_coupling(text, row):
    """{other gate: farads} of the wiring between one row's gate and the other rows' gates."""
    start, end = core_body(text)
    gate = f"gate{row}"
    found = {}
    for line in text.splitlines()[start + 1:end]:
        if line[:1].upper() != "C":
            continue
        a, b, value = capacitor(line)
        if gate not in (a, b) or a == b:
            continue
        other = b if a == gate else a
        if re.fullmatch(r"gate\d+", other):
            found[other] = found.get(other, 0.0) + value
    return found


# ---- simulation -------------------------------------------------------------------
def control(ammeters, row):
    """The locked servo, then stop, then 1 A into COL and into one gate at PROBE_HZ."""
    omega = f"{2 * math.pi * PROBE_HZ:.9g}"
    parts = "".join(f"let c_{name} = imag(i(v.xcore.{name}) / v(COL)) / {omega}\n"
                    f'echo "c_{name} = $&c_{name}"\n' for name in ammeters.values())
    sum_parts = " + ".join(f"i(v.xcore.{name})" for name in ammeters.values())
    blocks = "".join(f"let c_{meter} = imag(i({meter}) / v(COL)) / {omega}\n"
                     f'echo "c_{meter} = $&c_{meter}"\n' for _, meter in BLOCKS)
    return f"""igate 0 xcore.gate{row} dc 0 ac 0
* The probed row's input is held at AC ground, so that its gate reads Cin whole and not Cin
* in series with the electrode; its DC level is 0 V either way.
vshort IN{row} 0 0

.control
set num_threads=1

* ---- servo locked, then stopped with HOLD kept --------------------------------------
op
set hold_lock = "$&v(HOLD)"
alter vwin dc = 0
alter vhold dc = $hold_lock
alter rhold = 1m
op

* ---- current into COL --------------------------------------------------------------
alter @iinj[acmag] = 1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
{parts}let c_rest = imag((i(vmcore) - ({sum_parts})) / v(COL)) / {omega}
echo "c_rest = $&c_rest"
{blocks}alter @iinj[acmag] = 0

* ---- current into the probed gate ------------------------------------------------------
alter @igate[acmag] = 1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let c_gate = imag(1 / v(xcore.gate{row})) / {omega}
echo "c_gate = $&c_gate"
echo "load_done = 1"
.endc
"""


def conditions(header):
    """(vdd, temp) from a signoff header's .param vdd and .temp lines."""
    text = Path(header).read_text()
    vdd = re.search(r"(?im)^\.param\s+vdd\s*=\s*([\d.eE+-]+)", text)
    temp = re.search(r"(?im)^\.temp\s+([\d.eE+-]+)", text)
    if not vdd or not temp:
        raise LoadError(f"{header} gives no .param vdd or no .temp")
    return float(vdd[1]), float(temp[1])


def measure(header, netlist, folder):
    """[(part, farads)] of COL's load, and (row coupling {gate: F}, gate total F)."""
    text = Path(netlist).read_text()
    split, ammeters = split_core(text)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    split_path = folder / "cells_split.spice"
    split_path.write_text(split)
    vdd, temp = conditions(header)
    log = ngspice.run(blocks_deck(Path(header).resolve(), split_path.resolve(), vdd, temp,
                                  control(ammeters, PROBE_ROW)),
                      folder, "column_load")
    values = ngspice.figures(log)
    ngspice.require(values, "load_done")
    names = [f"c_{name}" for name in ammeters.values()] + ["c_rest"] + [f"c_{meter}" for _, meter in BLOCKS]
    found = ngspice.require(values, *names, "c_gate")
    labels = list(ammeters) + [REST] + [label for label, _ in BLOCKS]
    return list(zip(labels, found[:-1])), (gate_coupling(text, PROBE_ROW), found[-1])


def table(parts):
    """Printed rows of the breakdown, largest first, and the total."""
    total = sum(value for _, value in parts)
    if total <= 0:
        raise LoadError("COL's capacitance sums to zero or less")
    rows = [f"{name:<32} {value * 1e15:8.2f} fF {100 * value / total:5.1f} %"
            for name, value in sorted(parts, key=lambda item: -item[1])]
    return rows + [f"{'C_col':<32} {total * 1e15:8.2f} fF"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.column_load")
    ngspice.add_run_arguments(parser, "build/column_load")
    args = ngspice.parse_run_arguments(parser, argv)
    try:
        parts, (coupling, gate_total) = measure(args.header, args.netlist, args.folder)
        rows = table(parts)
    except (LoadError, ModelError, SimulationError, OSError) as error:
        print(f"column_load failed: {error}", file=sys.stderr)
        return 1
    print(f"-- COL's capacitance by part at {PROBE_HZ / 1e6:g} MHz, stop mode on row 8")
    print("\n".join(rows))
    print(f"c_col_ff = {sum(value for _, value in parts) * 1e15:.2f}")
    print(f"-- row {PROBE_ROW}'s gate: wiring to the other gates against its whole capacitance")
    for other, value in sorted(coupling.items(), key=lambda item: -item[1]):
        print(f"{other:<8} {value * 1e15:8.3f} fF")
    print(f"gate_total_pf = {gate_total * 1e12:.4f}")
    print(f"gate_coupling_pct = {100 * sum(coupling.values()) / gate_total:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
