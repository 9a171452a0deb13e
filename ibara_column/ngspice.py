# ----------------------------------------------------------------------------
# ngspice.py: batch ngspice runs and their printed figures
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|with)=.*)?\s*$")
FAILED = re.compile(r"(?i)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
ERROR = re.compile(r"(?i)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|undefined parameter|too (few|many) parameters")


class SimulationError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line of a log, by lower-case name; the last one wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def check(text):
    """Raise on an ngspice error or a failed measure anywhere in a log."""
    for line in text.splitlines():
        if FAILED.match(line):
            raise SimulationError(f"measure failed: {line.strip()}")
        if ERROR.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n"


def run(deck, folder, name):
    """Run one deck in batch mode and return its log. Any error raises SimulationError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # outside signoff the kit's start-up settings come from a local .spiceinit
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                              env=environment)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    check(log)
    return log


def add_run_arguments(parser, folder):
    """The header, netlist and run folder of a command bench, from signoff's environment by default."""
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, seed and options")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the leaf cells")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", folder), help="run folder")


def parse_run_arguments(parser, argv):
    """Parse, and refuse a run with no header or netlist."""
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist, or run under signoff")
    return args


def conditions():
    """Supply and temperature of the run: signoff's point, or 1.8 V and 25 C."""
    return float(os.environ.get("SIGNOFF_VDD", 1.8)), float(os.environ.get("SIGNOFF_TEMP", 25))


def require(values, *names):
    """The named figures, each a finite number, or SimulationError."""
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return [values[name] for name in names]
