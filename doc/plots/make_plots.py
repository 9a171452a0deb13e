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
    table = np.loadtxt(RUN / "scan/tt/scan_waves.txt")
    time, out = table[:, 0] * 1e6, table[:, 1]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time, out, linewidth=0.6)
    axis.axvline(125, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(298, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_title("Scan with 1 mV steps, even rows at 125 us, odd at 298 us, tt")
    figure.tight_layout()
    figure.savefig(HERE / "scan_tt.png")


if __name__ == "__main__":
    response()
    scan()
