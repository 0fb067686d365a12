"""Common-mode oscillation figures of the QVCO from the three runs of the cm bench."""

import os
import sys

import numpy as np

from kisqua.waves import WaveError, column, crossings, print_figure, read_wrdata

RUNS = ("kick_both", "kick_one", "ramp")
WINDINGS = (("p1i", "n1i"), ("p1q", "n1q"), ("p2i", "n2i"), ("p2q", "n2q"))
ANALYSIS_S = 12e-9       # the last part of each run, split in two halves
SAMPLE_S = 1e-12
PAD = 8                  # zero padding of each half before the transform
LOBE_BINS = 2.5          # half width of a Hann main lobe, in bins of one half
MIN_DIFF_V = 0.05        # differential peak below which the ring has not started


def _uniform(time, value, start, stop):
    grid = np.arange(start, stop, SAMPLE_S)
    return grid, np.interp(grid, time, value)


def _spectrum(signal):
    """Amplitude spectrum of one detrended, Hann-windowed half, zero padded."""
    index = np.arange(signal.size)
    slope, offset = np.polyfit(index, signal, 1)
    window = np.hanning(signal.size)
    padded = np.zeros(signal.size * PAD)
    padded[:signal.size] = (signal - slope * index - offset) * window
    return 2 * np.abs(np.fft.rfft(padded)) / window.sum()


def tone_ratio(time, positive, negative):
    """Largest sustained common-mode tone over the differential amplitude of one winding.

    DC and the even harmonics of the differential oscillation are left out. A tone counts
    with the smaller of its amplitudes in the two halves of the window, so a dying kick does
    not count. Returns (ratio, tone frequency in Hz, differential amplitude, oscillation Hz).
    """
    time = np.asarray(time, dtype=float)
    stop = time[-1]
    start = stop - ANALYSIS_S
    if time[0] > start:
        raise WaveError(f"the run is shorter than the {ANALYSIS_S * 1e9:.0f} ns analysis window")
    grid, p = _uniform(time, positive, start, stop)
    _, n = _uniform(time, negative, start, stop)
    diff = p - n
    common = (p + n) / 2

    edges = crossings(grid, diff, 0.0, "rise")
    if edges.size < 3 or np.ptp(diff) / 2 < MIN_DIFF_V:
        raise WaveError("no differential oscillation in the analysis window")
    f_osc = (edges.size - 1) / (edges[-1] - edges[0])

    half = grid.size // 2
    bin_hz = 1 / (half * SAMPLE_S * PAD)
    lobe_hz = LOBE_BINS / (half * SAMPLE_S)
    halves_cm = [_spectrum(common[:half]), _spectrum(common[half:2 * half])]
    halves_diff = [_spectrum(diff[:half]), _spectrum(diff[half:2 * half])]
    frequency = np.arange(halves_cm[0].size) * bin_hz

    sustained = np.minimum(*halves_cm)
    keep = frequency > lobe_hz
    harmonic = np.arange(2, int(frequency[-1] / f_osc) + 2, 2) * f_osc
    for line in harmonic:
        keep &= np.abs(frequency - line) > lobe_hz
    near_osc = np.abs(frequency - f_osc) <= lobe_hz
    diff_amp = min(spectrum[near_osc].max() for spectrum in halves_diff)
    if not keep.any():
        raise WaveError("no frequency left to search")
    worst = np.argmax(np.where(keep, sustained, -1.0))
    return sustained[worst] / diff_amp, frequency[worst], diff_amp, f_osc


def run_figures(waves):
    """Worst ratio over the four windings, end amplitude and tap difference of one run."""
    time = column(waves, "time")
    ratios = []
    for positive, negative in WINDINGS:
        ratio, tone_hz, _, _ = tone_ratio(time, column(waves, positive), column(waves, negative))
        ratios.append((ratio, tone_hz))
    ratio, tone_hz = max(ratios)
    last = time >= time[-1] - 1e-9
    diff = column(waves, "p1i")[last] - column(waves, "n1i")[last]
    tap = abs(np.mean(column(waves, "ct1i")[last]) - np.mean(column(waves, "ct1q")[last]))
    return {"ratio": ratio, "tone_ghz": tone_hz / 1e9, "amp_v": np.ptp(diff) / 2, "tap_mv": 1e3 * tap}


def figures(runs):
    """Figures of all runs; runs maps a run name to its read waves."""
    result = {}
    worst = None
    for name in RUNS:
        if name not in runs:
            raise WaveError(f"run {name} is missing")
        run = run_figures(runs[name])
        result[f"cm_ratio_{name}"] = run["ratio"]
        result[f"cm_tone_{name}_ghz"] = run["tone_ghz"]
        result[f"diff_amp_{name}_v"] = run["amp_v"]
        result[f"tap_delta_{name}_mv"] = run["tap_mv"]
        if worst is None or run["ratio"] > worst:
            worst = run["ratio"]
    result["cm_ratio"] = worst
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("kisqua.cm: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        runs = {name: read_wrdata(os.path.join(directory, f"cm_{name}.txt")) for name in RUNS}
        for name, value in figures(runs).items():
            print_figure(name, value)
    except WaveError as error:
        print(f"kisqua.cm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
