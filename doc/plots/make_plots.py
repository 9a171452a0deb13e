# ----------------------------------------------------------------------------
# make_plots.py: datasheet plots from a signoff run's waveforms
# ----------------------------------------------------------------------------
# python3 doc/plots/make_plots.py [--spec DIR] [PLOT ...]
# DIR is a sign-off run's spec folder (build/signoff/column/spec by default, or the
# spec folder of a "signoff sim --out" run); PLOT is response, noise or scan (all by default).
# A missing waveform file stops the script with an error.
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ibara_column.scanrun import schedule  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
SPEC = HERE.parent.parent / "build/signoff/column/spec"


def response(run):
    table = np.loadtxt(run / "lowcorner/tt/lowcorner_ac.txt")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(table[:, 0], table[:, 1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain IN8 to OUT (dB)")
    axis.set_title("Stop-mode response, row 8, tt (extracted core)")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "response_tt.png")


def noise(run):
    # input-referred spectral density of the noise bench, electrode source included
    table = np.loadtxt(run / "noise/tt/noise_spectrum.txt")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.loglog(table[:, 0], table[:, 1] * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.set_title("Input noise, row 8, stop mode, tt (extracted core)")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "noise_tt.png")


def scan(run):
    # every slot's read 340 ns after its select, from the scan bench's one run
    even, odd, _, _ = schedule()
    table = np.loadtxt(run / "scan/tt/scan/slot_reads.txt")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for slot, label in ((0, "calibration row"), (1, "row 1 (+1 mV, odd)"), (2, "row 2 (+1 mV, even)"),
                        (16, "row 16 (-1 mV, even)")):
        chosen = table[:, 1] == slot
        axis.plot(table[chosen, 0] * 1e6, table[chosen, 2], marker=".", markersize=3, linewidth=0.6,
                  label=label)
    for moment in (even, odd):
        axis.axvline(moment * 1e6, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT at the read (V)")
    axis.set_title("Scan, even and then odd rows stepped, tt (extracted core)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "scan_tt.png")


PLOTS = {"response": response, "noise": noise, "scan": scan}

if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="make_plots.py")
    parser.add_argument("--spec", type=Path, default=SPEC, help="a sign-off run's spec folder")
    parser.add_argument("plots", nargs="*", choices=sorted(PLOTS), help="plots to draw (all by default)")
    args = parser.parse_args()
    for name in args.plots or PLOTS:
        PLOTS[name](args.spec)
