"""Tuning figures of the QVCO from the per-point table that the tune bench writes."""

import math
import os
import sys

from kisqua.waves import WaveError, print_figure

POINTS_FILE = "tune_points.txt"
COLUMNS = ("band", "vtune_v", "freq_ghz", "amp_v", "idd_ma", "vdd_v")
BANDS = 32
MIDDLE_BAND = 16
MIDDLE_STEPS = 5
MIN_AMPLITUDE_V = 0.05  # differential peak; below this the point did not oscillate
FREQUENCY_RANGE_GHZ = (1.0, 20.0)


def read_points(path):
    """Rows of the table as dicts; raises WaveError for a missing or garbled file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0]) != COLUMNS:
        raise WaveError(f"{path}: the first line must name the columns {' '.join(COLUMNS)}")
    points = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(COLUMNS):
            raise WaveError(f"{path}:{number}: {len(row)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(item) for item in row]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: a value is not finite")
        point = dict(zip(COLUMNS, values))
        if point["band"] != int(point["band"]):
            raise WaveError(f"{path}:{number}: band {point['band']} is not an integer")
        point["band"] = int(point["band"])
        points.append(point)
    return points


def _check(point):
    low, high = FREQUENCY_RANGE_GHZ
    where = f"band {point['band']} at {point['vtune_v']:.3f} V"
    if point["amp_v"] < MIN_AMPLITUDE_V:
        raise WaveError(f"{where}: amplitude {point['amp_v']:.3g} V, the oscillator did not run")
    if not low < point["freq_ghz"] < high:
        raise WaveError(f"{where}: frequency {point['freq_ghz']:.4g} GHz is not a measured one")


def band_table(points):
    """Per band, the (vtune, GHz) pairs sorted by vtune; checks that every point ran."""
    table = {}
    for point in points:
        _check(point)
        table.setdefault(point["band"], []).append((point["vtune_v"], point["freq_ghz"]))
    missing = [band for band in range(BANDS) if band not in table]
    if missing:
        raise WaveError(f"bands {missing} have no points")
    extra = sorted(set(table) - set(range(BANDS)))
    if extra:
        raise WaveError(f"bands {extra} are outside 0 to {BANDS - 1}")
    for band, pairs in table.items():
        pairs.sort()
        voltages = [vtune for vtune, _ in pairs]
        if len(set(voltages)) != len(voltages) or len(voltages) < 2:
            raise WaveError(f"band {band} needs two or more distinct tuning voltages")
    steps = len(table[MIDDLE_BAND])
    if steps != MIDDLE_STEPS:
        raise WaveError(f"the middle band has {steps} tuning voltages, expected {MIDDLE_STEPS}")
    return table


def figures(points):
    """The tuning figures as a dict of name to value."""
    table = band_table(points)
    low_v = min(pairs[0][0] for pairs in table.values())
    high_v = max(pairs[-1][0] for pairs in table.values())
    spans = {}
    for band, pairs in table.items():
        if pairs[0][0] != low_v or pairs[-1][0] != high_v:
            raise WaveError(f"band {band} does not reach both ends of the window")
        frequencies = [freq for _, freq in pairs]
        spans[band] = (min(frequencies), max(frequencies))

    # coverage and overlap of neighbouring codes, a gap counting negative
    result = {
        "fmin_ghz": min(low for low, _ in spans.values()),
        "fmax_ghz": max(high for _, high in spans.values()),
    }
    overlaps = []
    steps = []
    for band in range(BANDS - 1):
        low_a, high_a = spans[band]
        low_b, high_b = spans[band + 1]
        overlaps.append(min(high_a, high_b) - max(low_a, low_b))
        steps.append(max(abs(low_b - low_a), abs(high_b - high_a)))
    result["overlap_mhz"] = 1e3 * min(overlaps)
    result["step_max_mhz"] = 1e3 * max(steps)
    result["fine_min_mhz"] = 1e3 * min(high - low for low, high in spans.values())
    result["fine_to_step"] = result["fine_min_mhz"] / result["step_max_mhz"]

    # gain of the middle band, signed
    pairs = table[MIDDLE_BAND]
    segments = []
    for (v_a, f_a), (v_b, f_b) in zip(pairs, pairs[1:]):
        segments.append(1e3 * (f_b - f_a) / (v_b - v_a))
    for number, segment in enumerate(segments, start=1):
        result[f"kvco_seg{number}_mhz_per_v"] = segment
    (v_first, f_first), (v_last, f_last) = pairs[0], pairs[-1]
    average = 1e3 * (f_last - f_first) / (v_last - v_first)
    (v_below, f_below), (v_above, f_above) = pairs[1], pairs[-2]
    result["kvco_mid_mhz_per_v"] = 1e3 * (f_above - f_below) / (v_above - v_below)
    result["kvco_avg_mhz_per_v"] = average
    if average == 0:
        raise WaveError("the middle band does not tune")
    result["kvco_min_ratio"] = min(segment / average for segment in segments)
    return result


def power_mw(points):
    """Supply power of the QVCO at the middle of the middle band."""
    middle = [point for point in points if point["band"] == MIDDLE_BAND]
    middle.sort(key=lambda point: point["vtune_v"])
    point = middle[len(middle) // 2]
    return point["vdd_v"] * point["idd_ma"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("kisqua.tune: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        points = read_points(os.path.join(directory, POINTS_FILE))
        values = figures(points)
        values["qvco_power_mw"] = power_mw(points)
        for name, value in values.items():
            print_figure(name, value)
    except WaveError as error:
        print(f"kisqua.tune: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
