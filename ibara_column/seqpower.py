# ----------------------------------------------------------------------------
# seqpower.py: sequencer power while scanning, from the routed netlist
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import sta
from .sta import CELL_VERILOG, FLOW_DIR, RESULTS, ReportError

BENCH = FLOW_DIR / "scan_activity_tb.sv"
SCOPE = "scan_activity_tb/dut"
SLOTS = 17
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# ports that the bench drives or reads; any other input is tied low, any other output left open
DRIVEN = {"clk", "rst_n", "cal", "stop", "stop_row", "cfg_we", "cfg_addr", "cfg_data"}
READ = {"slot", "code", "valid"}

SUMMARY = re.compile(r"^scan_activity_tb: (\d+) frames dumped from (\S+) ns, (\d+) unknown or invalid samples, "
                     r"(\d+) of (\d+) codes wrong\s*$", re.MULTILINE)
ANNOTATED = re.compile(r"^vcd\s+(\d+)\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)\s*$", re.MULTILINE)


def port_connections(ports):
    """The bench's named connections for the netlist's ports, and the inputs it ties low."""
    lines, tied = [], []
    for direction, name, width in ports:
        if name in DRIVEN or name in READ:
            if (name in DRIVEN) != (direction == "input"):
                raise ReportError(f"port {name} is an {direction}, which the bench does not expect")
            lines.append(f".{name}({name})")
        elif direction == "input":
            lines.append(f".{name}({width}'d0)")
            tied.append(name)
        else:
            lines.append(f".{name}()")
    missing = (DRIVEN | READ) - {name for _, name, _ in ports}
    if missing:
        raise ReportError(f"the netlist has no port {', '.join(sorted(missing))}")
    return "        " + ",\n        ".join(lines) + "\n", tied


def scan_summary(text, frames):
    """The bench's summary, which must show the frames asked for, all known and with every code right."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ReportError("no summary line from the scan activity bench")
    dumped, _, unknown, wrong, checked = found[0]
    if int(dumped) != frames or int(checked) != frames * SLOTS:
        raise ReportError(f"the bench dumped {dumped} frames and checked {checked} codes, "
                          f"{frames} and {frames * SLOTS} expected")
    if int(unknown) or int(wrong):
        raise ReportError(f"the routed netlist scanned wrongly: {unknown} unknown samples, {wrong} wrong codes")


def activity(text):
    """Pins annotated from the VCD; every pin must be."""
    block = sta.section(text, "activity")
    annotated, unannotated = ANNOTATED.findall(block), UNANNOTATED.findall(block)
    if len(annotated) != 1 or len(unannotated) != 1:
        raise ReportError("no activity annotation counts in the power report")
    if int(annotated[0]) == 0 or int(unannotated[0]) != 0:
        raise ReportError(f"{annotated[0]} pins annotated from the VCD and {unannotated[0]} not")
    return int(annotated[0])


def simulate(folder, netlist, frames):
    """Icarus run of the routed netlist on the kit's cell models, with unit delays, into folder/scan.vcd."""
    ports = sta.ports(netlist.read_text(), "sequencer")
    text, tied = port_connections(ports)
    (folder / "scan_activity_ports.svh").write_text(text)
    models = [CELL_VERILOG / "primitives.v", CELL_VERILOG / "sky130_fd_sc_hd.v"]
    sta.require(*models, BENCH)
    image, vcd = folder / "scan_activity.vvp", folder / "scan.vcd"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", str(folder),
                       "-s", "scan_activity_tb", "-o", str(image), *map(str, models), str(netlist), str(BENCH)]
    try:
        built = subprocess.run(compile_command, capture_output=True, text=True, timeout=600)
        if built.returncode != 0:
            raise ReportError(f"iverilog failed: {(built.stdout + built.stderr)[-1500:]}")
        done = subprocess.run(["vvp", "-n", str(image), f"+vcd={vcd}", f"+frames={frames}"], cwd=folder,
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise ReportError("Icarus Verilog (iverilog, vvp) is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ReportError("the scan activity run did not finish within 600 s") from error
    (folder / "scan_activity.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ReportError(f"vvp exited with {done.returncode}")
    scan_summary(done.stdout, frames)
    sta.require(vcd)
    return vcd, tied


def typical_liberty():
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / TYPICAL_LIBERTY
    sta.require(path)
    return path


def scan_power(folder, frames=8):
    """Sequencer power in W by group while scanning, at tt, 1.8 V and 25 C: report_power's rows."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = RESULTS / "6_final.v"
    sta.require(netlist)
    spef = sta.extract(folder, "nom")
    vcd, tied = simulate(folder, netlist, frames)
    log = sta.run("sta", FLOW_DIR / "power.tcl", folder, "power",
                  {"FLOW_LIBERTY": str(typical_liberty()), "FLOW_NETLIST": str(netlist), "FLOW_SPEF": str(spef),
                   "FLOW_SDC": str(FLOW_DIR / "constraint.sdc"), "FLOW_VCD": str(vcd), "FLOW_SCOPE": SCOPE})
    activity(log)
    return sta.power_groups(log), tied


def print_power(rows, tied):
    if tied:
        print(f"note: inputs held low while scanning: {', '.join(tied)}", file=sys.stderr)
    for group in ("Sequential", "Combinational", "Clock"):
        print(f"seq_{group.lower()}_uw = {rows[group][3] * 1e6:.3f}")
    print(f"seq_leakage_uw = {rows['Total'][2] * 1e6:.4f}")
    print(f"seq_uw = {rows['Total'][3] * 1e6:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.seqpower")
    parser.add_argument("--frames", type=int, default=8)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/seqpower"))
    args = parser.parse_args(argv)
    try:
        rows, tied = scan_power(Path(args.folder) / "sequencer", args.frames)
    except ReportError as error:
        print(f"sequencer power: {error}", file=sys.stderr)
        return 1
    print_power(rows, tied)
    return 0


if __name__ == "__main__":
    sys.exit(main())
