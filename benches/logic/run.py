#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py: the logic bench, cocotb on Icarus, and its figures
# ----------------------------------------------------------------------------
import argparse
import json
import os
import resource
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CLOCK_GATE = ROOT / "rtl" / "clock_gate.sv"
TESTS = ("reset_outputs", "sequencer_against_reference")


def run_bench(rtl, build):
    """Build the sequencer, run both cocotb tests, and return their figures."""
    # Under pytest, cocotb's runner ends the process on a failed test before
    # the figures are read, so the bench hides that it runs there.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    from cocotb_tools.runner import get_runner

    for source in (rtl, CLOCK_GATE):
        if not source.is_file():
            raise RuntimeError(f"no RTL at {source}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")

    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    figures = build / "figures.json"

    runner = get_runner("icarus")
    runner.build(sources=[rtl, CLOCK_GATE], hdl_toplevel="sequencer", build_dir=build,
                 timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
    python_path = os.pathsep.join(filter(None, [str(HERE), os.environ.get("PYTHONPATH")]))
    try:
        runner.test(test_module="logic_bench", hdl_toplevel="sequencer", build_dir=build,
                    test_dir=build, log_file=build / "test.log", seed=1730,
                    extra_env={"LOGIC_FIGURES": str(figures), "PYTHONPATH": python_path})
    except SystemExit as stop:
        raise RuntimeError(f"the simulation ended with exit {stop.code} (log in {build / 'test.log'})")

    if not figures.is_file():
        raise RuntimeError(f"the cocotb tests wrote no figures (log in {build / 'test.log'})")
    table = json.loads(figures.read_text())
    for test in TESTS:
        if not table.get(test, {}).get("complete"):
            raise RuntimeError(f"the cocotb test {test} did not finish (log in {build / 'test.log'})")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb bench and reset test of the sequencer")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sequencer.sv")
    parser.add_argument("--build", type=Path,
                        default=Path(os.environ["SIGNOFF_DIR"]) / "logic" if "SIGNOFF_DIR" in os.environ
                        else ROOT / "build" / "logic")
    args = parser.parse_args(argv)

    try:
        table = run_bench(args.rtl.resolve(), args.build.resolve())
    except Exception as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    bench = table["sequencer_against_reference"]
    reset = table["reset_outputs"]
    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"cycles = {bench['cycles']}")
    print(f"x_outputs = {reset['x_outputs']}")
    if reset["unknown"]:
        print("unknown after reset: " + " ".join(reset["unknown"]))
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"-- CPU time of the bench, cocotb and Icarus (s)\ncpu_s = {sum(u.ru_utime + u.ru_stime for u in used):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
