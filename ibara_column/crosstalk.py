# ----------------------------------------------------------------------------
# crosstalk.py: adjacent-row isolation from a settling run
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import model, ngspice
from .model import ModelError
from .ngspice import ROOT, SimulationError
from .scanrun import corner_deck

DECK = ROOT / "benches" / "settle.sp"


def residual_share(values):
    """Share of the previous row's level left in a read: the part of the settling error that changes
    sign with the step, over the step. A kick common to every select is no crosstalk."""
    step, part = ngspice.require(values, "step_mv", "step_part_mv")
    if step < 50:
        raise ModelError(f"the settling run's step is {step:.1f} mV, too small to read a residual")
    return part / step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.crosstalk")
    ngspice.add_run_arguments(parser, "build/crosstalk")
    args = ngspice.parse_run_arguments(parser, argv)
    vdd, temp = ngspice.conditions()
    try:
        for path in (args.header, args.netlist):
            if not Path(path).is_file():
                raise ModelError(f"missing file {path}")
        log = ngspice.run(corner_deck(DECK, args.header, args.netlist, vdd, temp), Path(args.folder), "settle")
        values = ngspice.figures(log)
        share = residual_share(values)
        isolation = model.isolation_db(share)
    except (ModelError, SimulationError) as error:
        print(f"crosstalk failed: {error}", file=sys.stderr)
        return 1
    for name in ("step_mv", "e_row4_mv", "e_row3_mv", "common_mv", "step_part_mv"):
        print(f"{name} = {values[name]:.4f}")
    print(f"residual_pct = {100 * share:.4f}")
    print(f"isolation_db = {isolation:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
