# ----------------------------------------------------------------------------
# modesrun.py: the modes bench on the merged cells
# ----------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

from . import measure, ngspice, scanrun
from .merge_parallel import MergeError, merge_cells
from .ngspice import ROOT, SimulationError

DECK = ROOT / "benches" / "modes.sp"
STOP_AT_S = 185e-6
STOP_END_S = 192e-6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.modesrun")
    ngspice.add_run_arguments(parser, "build/modes")
    args = ngspice.parse_run_arguments(parser, argv)
    vdd, temp = ngspice.conditions()
    folder = Path(args.folder).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        merged = folder / "cells_merged.spice"
        merged.write_text(merge_cells(Path(args.netlist).read_text(), scanrun.CELLS))
        text = scanrun.corner_deck(DECK, Path(args.header).resolve(), merged, vdd, temp)
        place = scanrun.run_side_by_side({"modes": text}, folder)["modes"]
    except (SimulationError, MergeError, OSError) as error:
        print(f"modes run failed: {error}", file=sys.stderr)
        return 1
    code = measure.main([str(part) for part in ("modes", place / "modes_waves.txt", "--vdd", vdd,
                                                "--stop-at", STOP_AT_S, "--stop-end", STOP_END_S)])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return code


if __name__ == "__main__":
    sys.exit(main())
