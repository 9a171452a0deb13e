# ----------------------------------------------------------------------------
# recording.py: a synthetic recording scanned through the column model
# ----------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import model
from .model import ModelError, Parameters
from .scanwave import SLOT_NS, SLOTS

ROWS = SLOTS - 1
PLOT_STEP = 6


def read_case(path):
    """The case's duration, spike width, noise seed and per-row LFP and spikes. Anything missing raises."""
    try:
        case = json.loads(Path(path).read_text())
        duration, width, seed = float(case["duration_s"]), float(case["spike_width_s"]), int(case["noise_seed"])
        rows = {int(row): ([tuple(map(float, item)) for item in entry["lfp"]],
                           [tuple(map(float, item)) for item in entry["spikes"]])
                for row, entry in case["rows"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"cannot read the recording case {path}: {error}") from error
    if sorted(rows) != list(range(1, ROWS + 1)) or not 0 < width < duration:
        raise ModelError(f"{path}: the case needs rows 1 to {ROWS} and a spike shorter than the record")
    if any(len(item) != 3 for lfp, _ in rows.values() for item in lfp) or \
            any(len(item) != 2 for _, spikes in rows.values() for item in spikes):
        raise ModelError(f"{path}: an LFP entry is (Hz, uV, rad) and a spike (s, uV)")
    return duration, width, seed, rows


def spike(t, width):
    """A biphasic spike of unit peak: a negative lobe then a smaller positive one, over width."""
    x = t / width
    shape = -np.sin(np.pi * x / 0.4) * ((x >= 0) & (x < 0.4)) + 0.4 * np.sin(np.pi * (x - 0.4) / 0.6) * \
        ((x >= 0.4) & (x < 1.0))
    return shape


def source(time, lfp, spikes, width):
    """The electrode's source voltage of one row, in V."""
    wave = np.zeros_like(time)
    for frequency, amplitude_uv, phase in lfp:
        wave += amplitude_uv * 1e-6 * np.sin(2 * np.pi * frequency * time + phase)
    for start, amplitude_uv in spikes:
        wave += amplitude_uv * 1e-6 * spike(time - start, width)
    return wave


def shaped_noise(draw, count, rate, density):
    """Gaussian noise of the given one-sided density (a function of frequency, V/rtHz)."""
    spectrum = np.fft.rfft(draw.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    return np.fft.irfft(spectrum * density(frequency) * math.sqrt(rate / 2), count)


def electrode_density(frequency, temp_c):
    """4kT times the electrode's real part."""
    frequency = np.maximum(frequency, 1e-3)
    real = np.array([model.electrode_impedance(f).real for f in frequency])
    return np.sqrt(4 * model.BOLTZMANN * (temp_c + 273.15) * real)


def scan(p, case, residual_share=None):
    """Every row's reads, input-referred (V), and their time axes: the electrode with its noise, the
    model's response, the column's continuous-mode noise, and the previous slot's residual."""
    duration, width, seed, rows = case
    rate = model.ROW_RATE_HZ
    count = int(duration * rate)
    draw = np.random.default_rng(seed)
    gain = abs(model.response(model.SIGNAL_HZ, p))
    share = model.residual(model.READ_S, model.tau_column(p), p.buffer_tau_s) if residual_share is None \
        else residual_share

    # the column's own noise, white over a row's band, less the electrode's share of the stop figure
    frequency = np.linspace(*model.BAND_HZ, 2000)
    electrode_band = math.sqrt(np.trapezoid(electrode_density(frequency, p.temp_c) ** 2, frequency))
    column_band = math.sqrt(max(model.continuous_noise(p)["total"] ** 2 - electrode_band ** 2, 0.0))
    column_density = column_band / math.sqrt(model.BAND_HZ[1] - model.BAND_HZ[0])

    reads, times = {}, {}
    previous = np.zeros(count)
    for row in range(1, ROWS + 1):
        time = np.arange(count) / rate + row * SLOT_NS * 1e-9
        lfp, spikes = rows[row]
        wave = source(time, lfp, spikes, width)
        wave = wave + shaped_noise(draw, count, rate, lambda f: electrode_density(f, p.temp_c))
        spectrum = np.fft.rfft(wave)
        response = np.array([model.response(f, p) if f > 0 else 0.0 for f in np.fft.rfftfreq(count, 1 / rate)])
        out = np.fft.irfft(spectrum * response, count)
        out = out + shaped_noise(draw, count, rate, lambda f: np.full_like(f, column_density)) * gain
        read = out + share * (previous - out)
        previous = out
        reads[row], times[row] = -read / gain, time
    return reads, times


def figures(reads, case):
    """Quiet rows' noise and the worst neighbour's copy of an LFP row, from the reads."""
    _, _, _, rows = case
    quiet = [row for row in reads if not rows[row][0] and not rows[row][1]]
    quiet_uv = max(float(np.std(reads[row])) for row in quiet) * 1e6 if quiet else math.nan
    return {"quiet_rows": len(quiet), "quiet_noise_uvrms": quiet_uv}


def plot(reads, times, case, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    _, _, _, rows = case
    figure, axis = plt.subplots(figsize=(6.4, 6.0), dpi=64)
    spacing = 600.0
    for row, read in reads.items():
        lfp, spikes = rows[row]
        colour = "tab:red" if spikes else "tab:blue" if lfp else "0.45"
        axis.plot(times[row][::PLOT_STEP] * 1e3, read[::PLOT_STEP] * 1e6 - row * spacing, lw=0.5, color=colour)
    axis.set_yticks([-row * spacing for row in reads], [str(row) for row in reads])
    axis.set_xlabel("time (ms)")
    axis.set_ylabel(f"row (input-referred, {spacing:.0f} uV a row)")
    axis.set_xlim(0, max(t[-1] for t in times.values()) * 1e3)
    axis.set_title("Model scan: LFP (blue), spikes (red), electrode and column noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.recording")
    parser.add_argument("--parameters", required=True, help="model_parameters.json of a model run")
    parser.add_argument("--case", required=True, help="recording case (tests/cases/recording.json)")
    parser.add_argument("--plot", help="PNG to draw")
    args = parser.parse_args(argv)
    try:
        p = Parameters.load(args.parameters)
        case = read_case(args.case)
        reads, times = scan(p, case)
    except ModelError as error:
        print(f"recording failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures(reads, case).items():
        print(f"{name} = {value:.4g}")
    if args.plot:
        plot(reads, times, case, args.plot)
        print(f"drew {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
