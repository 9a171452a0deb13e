# ----------------------------------------------------------------------------
# sta.py: OpenSTA runs and the reports of the sequencer's flow
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

from .ngspice import ROOT

FLOW_DIR = ROOT / "flow"
FLOW_BUILD = ROOT / "build" / "flow"
RESULTS = FLOW_BUILD / "results" / "sky130hd" / "sequencer" / "base"
LOGS = FLOW_BUILD / "logs" / "sky130hd" / "sequencer" / "base"
REPORTS = FLOW_BUILD / "reports" / "sky130hd" / "sequencer" / "base"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
CELL_VERILOG = KIT / "libs.ref/sky130_fd_sc_hd/verilog"
RC_RULES = KIT / "libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
POWER_ROW = re.compile(rf"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+"
                       rf"({NUMBER})\s+{NUMBER}%\s*$", re.MULTILINE)
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.MULTILINE)
ROUTE_MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)
PORT = re.compile(r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?([A-Za-z_]\w*)\s*;", re.MULTILINE)
ERROR = re.compile(r"^(Error|\[ERROR)", re.MULTILINE)


class ReportError(RuntimeError):
    pass


def section(text, name):
    """The lines between 'NAME begin' and 'NAME end', which must both be there once."""
    match = re.findall(rf"^{name} begin\n(.*?)^{name} end$", text, re.MULTILINE | re.DOTALL)
    if len(match) != 1:
        raise ReportError(f"no complete '{name}' section in the report")
    return match[0]


def worst_slacks(text):
    """(setup, hold) worst slack in ns from report_worst_slack -max and -min."""
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise ReportError(f"two worst {side} slacks in one report")
        try:
            found[side] = float(value)
        except ValueError as error:
            raise ReportError(f"worst {side} slack '{value}' is not a number") from error
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"no worst {side} slack in the report")
        if not math.isfinite(found[side]):
            raise ReportError(f"worst {side} slack is {found[side]}: no path was timed")
    return found["max"], found["min"]


def power_groups(text):
    """report_power's table as {group: (internal, switching, leakage, total)} in W, Total included.
    The groups must add up to the total, so a cut or garbled table fails."""
    rows = {}
    for name, *values in POWER_ROW.findall(text):
        if name in rows:
            raise ReportError(f"two '{name}' rows in the power report")
        rows[name] = tuple(float(value) for value in values)
    missing = [name for name in (*POWER_GROUPS, "Total") if name not in rows]
    if missing:
        raise ReportError(f"no {', '.join(missing)} row in the power report")
    for column, label in enumerate(("internal", "switching", "leakage", "total")):
        parts = sum(rows[name][column] for name in POWER_GROUPS)
        if not math.isclose(parts, rows["Total"][column], rel_tol=1e-3, abs_tol=1e-12):
            raise ReportError(f"the groups' {label} power {parts:g} W does not add up to {rows['Total'][column]:g} W")
    for name, values in rows.items():
        if not math.isclose(sum(values[:3]), values[3], rel_tol=1e-3, abs_tol=1e-12):
            raise ReportError(f"the '{name}' row does not add up")
    return rows


def route_violations(log, report):
    """Violations left by the detailed router: its last count, which must match the markers in its report."""
    if not ROUTE_DONE.search(log):
        raise ReportError("the detailed router did not complete")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ReportError("no violation count in the detailed router's log")
    count = int(counts[-1])
    markers = len(ROUTE_MARKER.findall(report))
    if markers != count:
        raise ReportError(f"the router's log gives {count} violations and its report {markers}")
    return count


def antenna_violations(text):
    """Nets that check_antennas finds in violation; exactly one count."""
    counts = ANTENNA.findall(text)
    if len(counts) != 1:
        raise ReportError(f"{len(counts)} antenna counts in the report, one expected")
    return int(counts[0])


def ports(netlist, module):
    """[(direction, name, width)] of one module of a Verilog netlist."""
    match = re.search(rf"^module\s+{re.escape(module)}\s*\((.*?)^endmodule", netlist, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError(f"no module {module} in the netlist")
    found = [(direction, name, abs(int(high)) - abs(int(low)) + 1 if high else 1)
             for direction, high, low, name in PORT.findall(match[1])]
    if not found:
        raise ReportError(f"module {module} has no ports")
    return found


def run(tool, script, folder, name, environment=None):
    """Run an OpenSTA or OpenROAD Tcl script in batch and return its log; an error or a non-zero exit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = {"sta": ["sta", "-no_init", "-no_splash", "-exit"],
               "openroad": ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit"]}[tool]
    try:
        done = subprocess.run([*command, str(script)], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, **(environment or {})), timeout=600)
    except FileNotFoundError as error:
        raise ReportError(f"{tool} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ReportError(f"{tool} did not finish {name} within 600 s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ReportError(f"{tool} exited with {done.returncode}; see {folder / (name + '.log')}")
    error = ERROR.search(log)
    if error:
        raise ReportError(f"{tool}: {log[error.start():].splitlines()[0]}")
    return log


def extract(folder, corner):
    """SPEF of the routed database with the kit's min, nom or max RC rules, written into folder."""
    rules = Path(str(RC_RULES).format(corner))
    odb = RESULTS / "6_final.odb"
    require(rules, odb)
    spef = Path(folder).resolve() / f"rc_{corner}.spef"
    run("openroad", FLOW_DIR / "extract.tcl", folder, f"extract_{corner}",
        {"FLOW_ODB": str(odb), "FLOW_RC_RULES": str(rules), "FLOW_SPEF": str(spef)})
    require(spef)
    return spef


def require(*paths):
    """Every path exists and is not empty, or ReportError naming the first that isn't."""
    for path in paths:
        if not Path(path).is_file() or Path(path).stat().st_size == 0:
            raise ReportError(f"missing or empty: {path}; run 'make flow' first")
