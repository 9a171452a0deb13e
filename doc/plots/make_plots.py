# ----------------------------------------------------------------------------
# make_plots.py: datasheet plots from a signoff run's waveforms
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent.parent / "build/signoff/column/spec"


def response():
    table = np.loadtxt(RUN / "lowcorner/tt/lowcorner_ac.txt")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(table[:, 0], table[:, 1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain IN8 to OUT (dB)")
    axis.set_title("Stop-mode response, row 8, tt (extracted core)")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "response_tt.png")


def scan():
    # every slot's read 340 ns after its select, from the scan bench's run with the even rows stepped
    table = np.loadtxt(RUN / "scan/tt/even/slot_reads.txt")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for slot, label in ((0, "calibration row"), (1, "row 1 (no step)"), (2, "row 2 (+1 mV)"),
                        (16, "row 16 (-1 mV)")):
        chosen = table[:, 1] == slot
        axis.plot(table[chosen, 0] * 1e6, table[chosen, 2], marker=".", markersize=3, linewidth=0.6,
                  label=label)
    axis.axvline(125, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT at the read (V)")
    axis.set_title("Scan, even rows stepped at 125 us, tt (extracted core)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "scan_tt.png")


if __name__ == "__main__":
    response()
    scan()
