"""Jitter of the lane output for a supply ripple, from the ripple bench's record of the locked loop.

The rising crossings of i_p at half the mean supply give a time interval error against an ideal
6.000 GHz grid. A least-squares fit of a line (the grid's offset and any frequency error) plus a sine
and a cosine at the ripple frequency and its second and third harmonics leaves the periodic part,
whose peak-to-peak is the jitter. The run is noiseless, so the residual is the simulator's own
timing error and not random jitter.
"""

import os
import sys
from pathlib import Path

import numpy as np

from kisqua.lock import DIVIDE, count_cycles
from kisqua.waves import WaveError, column, crossings, print_figure, read_wrdata

RECORD = "ripple.txt"
F_OUT = 6.0e9
RIPPLE_HZ = 10e6
HARMONICS = (1, 2, 3)
MIN_PERIODS = 1.9          # ripple periods the record must hold
GRID_POINTS = 2000         # points of one ripple period at which the fitted part is evaluated


def basis(time, harmonics=HARMONICS, ripple_hz=RIPPLE_HZ):
    """Columns of the fit: a constant, a line, and a cosine and sine at each harmonic."""
    columns = [np.ones_like(time), time - time[0]]
    for harmonic in harmonics:
        angle = 2 * np.pi * harmonic * ripple_hz * time
        columns += [np.cos(angle), np.sin(angle)]
    return np.column_stack(columns)


def interval_error(edges, f_out=F_OUT):
    """Each edge's time less the nearest point of an ideal grid at f_out through the first edge."""
    edges = np.asarray(edges, dtype=float)
    cycles = np.round((edges - edges[0]) * f_out)
    if np.any(np.diff(cycles) != 1):
        raise WaveError("the edges do not come once a cycle of the ideal grid")
    return edges - edges[0] - cycles / f_out


def periodic_fit(edges, f_out=F_OUT, ripple_hz=RIPPLE_HZ):
    """The fitted periodic part of the interval error: peak-to-peak in s, the ripple-frequency
    amplitude in s, and the residual's rms in s."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3 or (edges[-1] - edges[0]) * ripple_hz < MIN_PERIODS:
        raise WaveError(f"the edges span under {MIN_PERIODS} ripple periods")
    error = interval_error(edges, f_out)
    matrix = basis(edges, ripple_hz=ripple_hz)
    weights, *_ = np.linalg.lstsq(matrix, error, rcond=None)
    residual = error - matrix @ weights
    grid = edges[0] + np.arange(GRID_POINTS) / (GRID_POINTS * ripple_hz)
    periodic = basis(grid, ripple_hz=ripple_hz)[:, 2:] @ weights[2:]
    fundamental = np.hypot(weights[2], weights[3])
    return float(np.ptp(periodic)), float(fundamental), float(np.sqrt(np.mean(residual ** 2)))


def tone(time, value, ripple_hz=RIPPLE_HZ):
    """Amplitude of value's component at the ripple frequency, by the same least-squares fit."""
    matrix = basis(np.asarray(time, dtype=float), harmonics=(1,), ripple_hz=ripple_hz)
    weights, *_ = np.linalg.lstsq(matrix, np.asarray(value, dtype=float), rcond=None)
    return float(np.hypot(weights[2], weights[3]))


def figures(waves):
    time = column(waves, "time")
    supply = column(waves, "v(vdd)")
    level = float(np.mean(supply)) / 2
    if (time[-1] - time[0]) * RIPPLE_HZ < MIN_PERIODS:
        raise WaveError(f"the record spans under {MIN_PERIODS} ripple periods")
    edges = crossings(time, column(waves, "v(i_p)"), level, "rise")
    ref_edges = crossings(time, column(waves, "v(ref)"), level, "rise")
    if ref_edges.size < 2 or edges.size < DIVIDE:
        raise WaveError(f"{ref_edges.size} reference and {edges.size} i_p edges in the record")
    counts = count_cycles(edges, ref_edges)
    if counts.min() != DIVIDE or counts.max() != DIVIDE:
        raise WaveError(f"the loop is not locked: {counts.min()} to {counts.max()} i_p cycles in a reference cycle")
    pp, fundamental, residual = periodic_fit(edges)
    return {
        "jitter_pp_ps": pp * 1e12,
        "jitter_10mhz_amplitude_ps": fundamental * 1e12,
        "fit_residual_rms_ps": residual * 1e12,
        "supply_ripple_pp_mv": 2e3 * tone(time, supply),
        "vtune_ripple_amplitude_mv": 1e3 * tone(time, column(waves, "v(xdut.vtune)")),
        "counts_min": int(counts.min()),
        "counts_max": int(counts.max()),
        "edges": edges.size,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name, value in figures(read_wrdata(folder / RECORD)).items():
            print_figure(name, value)
    except WaveError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
