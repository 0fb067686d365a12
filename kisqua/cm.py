"""Common-mode oscillation figures of the QVCO from the three runs of the cm bench."""

import os
import sys

import numpy as np

from kisqua.waves import WaveError, column, crossings, print_figure, read_wrdata

RUNS = ("kick_both", "kick_one", "ramp")
WINDINGS = (("p1i", "n1i"), ("p1q", "n1q"), ("p2i", "n2i"), ("p2q", "n2q"))
WINDOW_S = 32e-9         # analysis window at the end of each run
SAMPLE_S = 1e-12
MAX_STEP_S = 10e-12      # coarsest record step accepted inside the window
PAD = 8                  # least zero padding before the transform
LOBE_BINS = 2.5          # half width of a Hann main lobe, in bins of the unpadded window
SMOOTH_S = 1e-9          # second moving mean of the slow common mode
LEAD_S = 2e-9            # record before the window that the moving means need
MIN_DIFF_V = 0.05        # differential peak below which the ring has not started


def _uniform(time, value, start, stop):
    grid = np.arange(start, stop, SAMPLE_S)
    return grid, np.interp(grid, time, value)


def _padded_length(size):
    return 1 << int(np.ceil(np.log2(size * PAD)))


def _spectrum(signal):
    """Amplitude spectrum of the detrended, Hann-windowed signal, zero padded."""
    index = np.arange(signal.size)
    slope, offset = np.polyfit(index, signal, 1)
    window = np.hanning(signal.size)
    weighted = (signal - slope * index - offset) * window
    return 2 * np.abs(np.fft.rfft(weighted, _padded_length(signal.size))) / window.sum()


def _moving_mean(signal, length):
    """Mean over the last length samples (fractional), from the first full span on."""
    integral = np.concatenate(([0.0], np.cumsum(signal)))
    index = np.arange(int(np.ceil(length)), signal.size + 1)
    return (integral[index] - np.interp(index - length, np.arange(integral.size), integral)) / length


def slow_swing(common, f_osc):
    """Half the peak-to-peak of the common mode, once averaged over an oscillation period and
    then over SMOOTH_S, over the last WINDOW_S of the given samples (on the SAMPLE_S grid).
    """
    slow = _moving_mean(_moving_mean(common, 1 / (f_osc * SAMPLE_S)), SMOOTH_S / SAMPLE_S)
    needed = int(round(WINDOW_S / SAMPLE_S))
    if slow.size < needed:
        raise WaveError("the run is too short for the slow common-mode check")
    return np.ptp(slow[-needed:]) / 2


def tone_ratio(time, positive, negative):
    """Largest sustained common-mode component over the differential amplitude of one winding.

    The spectrum covers the window above its DC lobe, less a lobe at each even harmonic of the
    differential oscillation. Below that, the slow swing stands for the component. Returns
    (ratio, component frequency in Hz with 0 for the slow swing, differential amplitude,
    oscillation Hz).
    """
    time = np.asarray(time, dtype=float)
    stop = time[-1]
    start = stop - WINDOW_S
    if time[0] > start - LEAD_S:
        raise WaveError(f"the run is shorter than the {WINDOW_S * 1e9:.0f} ns analysis window")
    steps = np.diff(time[time >= start - LEAD_S])
    if steps.max() > MAX_STEP_S:
        raise WaveError(f"a record step of {steps.max() * 1e12:.0f} ps in the analysis window")

    # DIFFERENTIAL OSCILLATION
    grid, p_all = _uniform(time, positive, start - LEAD_S, stop)
    _, n_all = _uniform(time, negative, start - LEAD_S, stop)
    inside = grid >= start
    grid, p, n = grid[inside], p_all[inside], n_all[inside]
    diff = p - n
    edges = crossings(grid, diff, 0.0, "rise")
    if edges.size < 3 or np.ptp(diff) / 2 < MIN_DIFF_V:
        raise WaveError("no differential oscillation in the analysis window")
    f_osc = (edges.size - 1) / (edges[-1] - edges[0])

    # SPECTRAL SEARCH
    lobe_hz = LOBE_BINS / (grid.size * SAMPLE_S)
    spectrum_cm = _spectrum((p + n) / 2)
    spectrum_diff = _spectrum(diff)
    frequency = np.fft.rfftfreq(_padded_length(grid.size), SAMPLE_S)
    keep = frequency > lobe_hz
    for line in np.arange(2, int(frequency[-1] / f_osc) + 2, 2) * f_osc:
        keep &= np.abs(frequency - line) > lobe_hz
    diff_amp = spectrum_diff[np.abs(frequency - f_osc) <= lobe_hz].max()
    worst = np.argmax(np.where(keep, spectrum_cm, -1.0))

    # SLOW COMMON MODE
    slow = slow_swing((p_all + n_all) / 2, f_osc)

    if slow > spectrum_cm[worst]:
        return slow / diff_amp, 0.0, diff_amp, f_osc
    return spectrum_cm[worst] / diff_amp, frequency[worst], diff_amp, f_osc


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
