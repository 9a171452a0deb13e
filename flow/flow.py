#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py: stock OpenROAD flow of the sequencer and its sign-off figures
# ----------------------------------------------------------------------------
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ibara_column import sta  # noqa: E402
from ibara_column.sta import FLOW_BUILD, FLOW_DIR, LOGS, REPORTS, RESULTS, ReportError  # noqa: E402

CONFIG = FLOW_DIR / "config.mk"
# each Liberty corner with the kit's RC rules of the same side
CORNERS = {"slow": "max", "fast": "min"}


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    return Path(home)


def config_value(name):
    """A variable of config.mk as make expands it."""
    done = subprocess.run(["make", "-s", "--no-print-directory", "-f", str(CONFIG), "--eval",
                           f"print-value: ; @echo $({name})", "print-value"],
                          capture_output=True, text=True)
    value = done.stdout.strip()
    if done.returncode != 0 or not value:
        raise ReportError(f"config.mk gives no {name}: {done.stderr.strip()}")
    return value


def build(cores):
    """The stock flow from RTL to the routed, filled and extracted database."""
    # every build starts clean, so that no stage is taken from an older RTL
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(FLOW_BUILD / stage, ignore_errors=True)
    FLOW_BUILD.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={FLOW_BUILD}",
               f"NUM_CORES={cores}", "finish"]
    start = time.monotonic()
    with open(FLOW_BUILD / "make.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    print(f"flow: make finish exited with {done.returncode} after {time.monotonic() - start:.0f} s "
          f"(log {FLOW_BUILD / 'make.log'})")
    if done.returncode != 0:
        return done.returncode
    sta.require(RESULTS / "6_final.odb", RESULTS / "6_final.v")
    return 0


def check(folder):
    """Routing violations from the router and an antenna check, and the worst slacks of an OpenSTA run at
    each corner with that corner's Liberty alone and parasitics extracted with its RC rules."""
    folder = Path(folder)
    netlist, odb = RESULTS / "6_final.v", RESULTS / "6_final.odb"
    route_log, route_report = LOGS / "5_2_route.log", REPORTS / "5_route_drc.rpt"
    sta.require(netlist, odb, route_log)
    if not route_report.is_file():
        raise ReportError(f"missing: {route_report}")

    route = sta.route_violations(route_log.read_text(), route_report.read_text())
    antenna_log = sta.run("openroad", FLOW_DIR / "antenna.tcl", folder, "antenna", {"FLOW_ODB": str(odb)})
    antenna = sta.antenna_violations(antenna_log)

    setup, hold = {}, {}
    for corner, rc in CORNERS.items():
        spef = sta.extract(folder, rc)
        liberty = config_value(f"{corner.upper()}_LIB_FILES").split()
        if len(liberty) != 1 or not Path(liberty[0]).is_file():
            raise ReportError(f"{corner} corner: expected one Liberty file, config.mk gives {liberty}")
        log = sta.run("sta", FLOW_DIR / "timing.tcl", folder, f"timing_{corner}",
                      {"FLOW_LIBERTY": liberty[0], "FLOW_NETLIST": str(netlist), "FLOW_SPEF": str(spef),
                       "FLOW_SDC": str(FLOW_DIR / "constraint.sdc")})
        for name in ("check_setup", "pulse_width"):
            if sta.section(log, name).strip():
                raise ReportError(f"{corner} corner: {name} reports problems (see timing_{corner}.log)")
        setup[corner], hold[corner] = sta.worst_slacks(log)
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")

    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {route + antenna}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/flow.py")
    parser.add_argument("what", choices=["build", "check"])
    parser.add_argument("--cores", type=int, default=2, help="OpenROAD threads")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(FLOW_BUILD / "check")))
    args = parser.parse_args(argv)
    try:
        return build(args.cores) if args.what == "build" else check(args.folder)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
