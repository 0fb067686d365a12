"""Plots of loop runs for the datasheet."""

import sys
from pathlib import Path

import numpy as np

from kisqua.lock import pair_edges, sample_vtune
from kisqua.waves import WaveError, column, crossings, read_wrdata


def lock_transient(record, image, title):
    """Phase error and vtune, once a reference cycle, from a loop record."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = read_wrdata(record)
    time, ref, fb, vtune, vclk, vdd = (column(waves, name)
                                       for name in ("time", "ref", "fb", "vtune", "vclk", "vdd"))
    ref_edges = crossings(time, ref, np.median(vdd) / 2, "rise")
    if ref_edges.size < 3:
        raise WaveError(f"{record}: too few reference edges to plot")
    period = np.median(np.diff(ref_edges))
    fb_edges = crossings(time, fb, np.median(vclk) / 2, "rise")
    errors, _ = pair_edges(ref_edges, fb_edges, period)
    samples = sample_vtune(time, vtune, ref_edges[1:], period)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(ref_edges * 1e9, errors * 1e12, ".-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(title, fontsize=9)
    lower.plot(ref_edges[1:] * 1e9, samples * 1e3, ".-", markersize=3)
    lower.set_ylabel("vtune (mV)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(image)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m kisqua.plot RECORD IMAGE TITLE", file=sys.stderr)
        return 2
    try:
        lock_transient(Path(argv[0]), Path(argv[1]), argv[2])
    except WaveError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
