# ----------------------------------------------------------------------------
# cputime.py: ngspice CPU time of a sign-off run, by bench
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TOTAL = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)


class CpuTimeError(RuntimeError):
    pass


def log_seconds(text):
    """CPU seconds of one ngspice log: its last total, which rusage and the exit both print cumulatively."""
    found = [float(value) for value in TOTAL.findall(text)]
    return max(found) if found else None


def bench_seconds(folder):
    """{group: CPU seconds} of every ngspice log under a sign-off output folder.

    A group is "spec/BENCH" for the rows' runs and the first two levels below the folder otherwise
    (a fault's reruns, the cells' checks)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CpuTimeError(f"no sign-off output at {folder}")
    totals = defaultdict(float)
    for path in sorted(folder.rglob("*.log")):
        seconds = log_seconds(path.read_text(errors="replace"))
        if seconds is None:
            continue
        parts = path.relative_to(folder).parts
        totals["/".join(parts[:2]) if len(parts) > 2 else parts[0]] += seconds
    if not totals:
        raise CpuTimeError(f"no ngspice log with a total under {folder}")
    return dict(totals)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.cputime")
    parser.add_argument("folders", nargs="+", help="sign-off output folders (build/signoff/NAME)")
    args = parser.parse_args(argv)
    whole = 0.0
    try:
        for folder in args.folders:
            totals = bench_seconds(folder)
            print(f"ngspice CPU time under {folder} (minutes):")
            for group, seconds in sorted(totals.items(), key=lambda item: -item[1]):
                print(f"  {group:40s} {seconds / 60:8.2f}")
            whole += sum(totals.values())
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"spice_cpu_min = {whole / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
