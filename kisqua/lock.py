from dataclasses import dataclass

import numpy as np

from kisqua.waves import WaveError, column, crossings

COLUMNS = ("time", "ref", "fb", "vco", "vtune", "vclk", "ivdd", "vdd")
PHASE_COLUMNS = ("time", "ref", "fb", "phase", "vtune", "vclk", "ivdd", "vdd")

# RULE
DIVIDE = 24                # VCO cycles in one reference cycle
WINDOW = 20                # reference cycles judged at the end of the run
START = 10                 # reference cycles that must move vtune the right way
MIN_CYCLES = 30
SPAN_MAX_PS = 10.0
MEAN_MAX_PS = 50.0
VTUNE_SPAN_MAX_MV = 2.0
START_MOVE_MV = 10.0       # least correcting move of vtune over the first cycles
SAMPLE_LEAD = 0.25         # vtune sample, in reference periods ahead of each ref rising edge
START_SETTLED_MV = 1.0     # largest vtune move over the reference period before the first sample
RING_STARTED = 0.9         # share of the final VCO amplitude at which the ring counts as started
FB_PHASE = 0.25            # phase of its cycle at which the phase-domain oscillator's fb rises


class LockError(WaveError):
    """A loop record that cannot be judged."""


@dataclass
class Lock:
    locked: bool
    initial_direction_ok: bool
    counts_min: int
    counts_max: int
    phase_errors_ps: np.ndarray    # window only, NaN where a ref edge has no fb partner
    vtune_samples: np.ndarray      # window only, volts
    power_mw: float
    ref_cycles: int
    paired: bool

    @property
    def static_phase_error_ps(self):
        errors = self.phase_errors_ps[np.isfinite(self.phase_errors_ps)]
        return abs(errors.mean()) if errors.size else None

    @property
    def phase_error_span_ps(self):
        errors = self.phase_errors_ps[np.isfinite(self.phase_errors_ps)]
        return np.ptp(errors) if errors.size else None

    @property
    def vtune_span_mv(self):
        return 1e3 * np.ptp(self.vtune_samples)

    def figures(self):
        """Figures in print order; one that cannot be computed is left out."""
        rows = [
            ("locked", int(self.locked)),
            ("static_phase_error_ps", self.static_phase_error_ps),
            ("phase_error_span_ps", self.phase_error_span_ps),
            ("vtune_span_mv", self.vtune_span_mv),
            ("counts_min", self.counts_min),
            ("counts_max", self.counts_max),
            ("initial_direction_ok", int(self.initial_direction_ok)),
            ("power_mw", self.power_mw),
            ("ref_cycles", self.ref_cycles),
        ]
        return [(name, value) for name, value in rows if value is not None]


def pair_edges(ref_edges, fb_edges, period):
    """Phase error of each ref edge against its nearest fb edge, in seconds (positive when fb is late).

    A ref edge with no fb edge within half a period gets NaN. Also returns the index of the fb edge
    taken by each ref edge (-1 where none).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    errors = np.full(ref_edges.size, np.nan)
    taken = np.full(ref_edges.size, -1)
    if fb_edges.size == 0:
        return errors, taken

    index = np.searchsorted(fb_edges, ref_edges)
    before = np.clip(index - 1, 0, fb_edges.size - 1)
    after = np.clip(index, 0, fb_edges.size - 1)
    nearest = np.where(np.abs(fb_edges[before] - ref_edges) <= np.abs(fb_edges[after] - ref_edges),
                       before, after)
    delta = fb_edges[nearest] - ref_edges
    close = np.abs(delta) < period / 2
    errors[close] = delta[close]
    taken[close] = nearest[close]
    return errors, taken


def sample_vtune(time, vtune, edges, period):
    """vtune once a reference cycle, ahead of each given ref edge.

    Each sample is the mean over one VCO period, so the varactors' feedthrough at the oscillator
    frequency does not move it.
    """
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (vtune[1:] + vtune[:-1]) / 2)))
    stop = np.asarray(edges) - SAMPLE_LEAD * period
    start = stop - period / DIVIDE
    if np.any(start < time[0]):
        raise LockError("a vtune sample falls before the start of the record")
    return (np.interp(stop, time, integral) - np.interp(start, time, integral)) / (stop - start)


def ring_start(time, vco, vco_edges, window):
    """End of the first VCO cycle whose amplitude reaches RING_STARTED of the median amplitude
    over the window (a pair of times). None when no cycle does.
    """
    if vco_edges.size < 2:
        return None
    bounds = np.searchsorted(time, vco_edges)
    amplitude = (np.maximum.reduceat(vco, bounds) - np.minimum.reduceat(vco, bounds))[:-1] / 2
    late = (vco_edges[:-1] >= window[0]) & (vco_edges[1:] <= window[1])
    if not late.any():
        return None
    started = np.flatnonzero(amplitude >= RING_STARTED * np.median(amplitude[late]))
    return vco_edges[started[0] + 1]


def phase_edges(time, phase):
    """Rising VCO crossings of a phase-domain oscillator, from its fb phase in cycles.

    The VCO crosses once a DIVIDE-th of an fb cycle, and one crossing coincides with each rising
    fb edge. Where the phase falls (the divider in reset) no crossing is counted.
    """
    time = np.asarray(time, dtype=float)
    count = DIVIDE * (np.asarray(phase, dtype=float) - FB_PHASE)
    if time.shape != count.shape or time.size < 2:
        raise LockError("time and phase must be equal arrays of two samples or more")
    whole = np.floor(count)
    edges = []
    for index in np.flatnonzero(np.diff(whole) > 0):
        for target in np.arange(whole[index] + 1, whole[index + 1] + 1):
            share = (target - count[index]) / (count[index + 1] - count[index])
            edges.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(edges)


def count_cycles(vco_edges, window):
    """VCO edges in each reference cycle of the window (its ref edges, in order).

    In lock a VCO edge can sit within a fraction of a picosecond of every ref edge, and a drift of
    0.02 ps a cycle then carries it across one of them: counted at the ref edges, that cycle holds
    25 edges with no 23 after it, though the VCO has not gained a cycle. So the cycles are counted
    between points a fixed time ahead of each ref edge, less than a VCO period, placed in the
    middle of the widest gap that the VCO edges leave over one VCO period. A slip of a whole VCO
    cycle still leaves one cycle of 23 or 25, since the counts add up to the VCO cycles between the
    first and last point.
    """
    vco_edges = np.asarray(vco_edges, dtype=float)
    window = np.asarray(window, dtype=float)
    inside = vco_edges[(vco_edges >= window[0]) & (vco_edges < window[-1])]
    shift = 0.0
    if inside.size >= 2:
        vco_period = np.median(np.diff(inside))
        before = window[np.searchsorted(window, inside, side="right") - 1]
        offsets = np.sort(np.mod(inside - before, vco_period))
        gaps = np.diff(np.concatenate((offsets, [offsets[0] + vco_period])))
        widest = np.argmax(gaps)
        # within the VCO period before each ref edge, so the record need not run past the last
        shift = np.mod(offsets[widest] + gaps[widest] / 2, vco_period) - vco_period
    return np.diff(np.searchsorted(vco_edges, window + shift))


def judge(waves, kvco_sign):
    """Apply the lock rule to a transistor loop record (a dict of columns as read by read_wrdata)."""
    time, ref, fb, vco, vtune, vclk, ivdd, vdd = (column(waves, name) for name in COLUMNS)
    vco_edges = crossings(time, vco, 0.0, "rise")
    return assess(time, ref, fb, vtune, vclk, ivdd, vdd, vco_edges,
                  lambda window: ring_start(time, vco, vco_edges, window), kvco_sign)


def judge_phase(waves, kvco_sign):
    """Apply the lock rule to a record of the loop around the phase-domain oscillator.

    The VCO edges come from its phase, and its ring runs at full swing from time zero.
    """
    time, ref, fb, phase, vtune, vclk, ivdd, vdd = (column(waves, name) for name in PHASE_COLUMNS)
    return assess(time, ref, fb, vtune, vclk, ivdd, vdd, phase_edges(time, phase),
                  lambda window: time[0], kvco_sign)


def assess(time, ref, fb, vtune, vclk, ivdd, vdd, vco_edges, ring_started, kvco_sign):
    """The lock rule on the record's signals, its VCO edges, and ring_started, which gives the time
    at which the ring counts as started from the judged window (a pair of times), or None."""
    if kvco_sign not in (-1, 1):
        raise LockError(f"kvco_sign must be -1 or +1, not {kvco_sign}")

    # REFERENCE CYCLES
    ref_edges = crossings(time, ref, np.median(vdd) / 2, "rise")
    cycles = ref_edges.size - 1
    if cycles < MIN_CYCLES:
        raise LockError(f"only {max(cycles, 0)} reference cycles, {MIN_CYCLES} needed to judge lock")
    period = np.median(np.diff(ref_edges))
    window = ref_edges[-WINDOW - 1:]
    inside = (time >= window[0]) & (time <= window[-1])

    # VCO COUNTS
    counts = count_cycles(vco_edges, window)

    # PHASE ERROR
    fb_edges = crossings(time, fb, np.median(vclk[inside]) / 2, "rise")
    errors, taken = pair_edges(window[:-1], fb_edges, period)
    nearby = (fb_edges >= window[0] - period / 2) & (fb_edges < window[-2] + period / 2)
    used = taken[taken >= 0]
    paired = (used.size == WINDOW and np.unique(used).size == WINDOW
              and np.count_nonzero(nearby) == WINDOW)

    # VTUNE
    samples = sample_vtune(time, vtune, window[1:], period)

    # START DIRECTION
    # The first sample counts only if the ring was running and vtune had settled a reference period
    # earlier, because the varactors pull vtune's mean down by tens of mV as the ring starts and
    # it takes about 25 ns to recover, far more than a dead pump moves.
    direction_ok = False
    started = ring_started((window[0], window[-1]))
    ahead = np.array([ref_edges[0] - period, ref_edges[0], ref_edges[START]])
    earliest = ahead[0] - SAMPLE_LEAD * period - period / DIVIDE
    if started is not None and earliest >= max(started, time[0]):
        before, first, last = sample_vtune(time, vtune, ahead, period)
        start_errors, _ = pair_edges(ref_edges[:START], fb_edges, period)
        start_errors = start_errors[np.isfinite(start_errors) & (start_errors != 0)]
        if start_errors.size and abs(first - before) <= START_SETTLED_MV * 1e-3:
            wanted = np.sign(start_errors[0]) * kvco_sign
            direction_ok = bool(wanted * (last - first) >= START_MOVE_MV * 1e-3)

    # POWER
    product = vdd * ivdd
    window_time = time[inside]
    power = np.trapezoid(product[inside], window_time) / (window_time[-1] - window_time[0])

    result = Lock(
        locked=False,
        initial_direction_ok=direction_ok,
        counts_min=int(counts.min()),
        counts_max=int(counts.max()),
        phase_errors_ps=errors * 1e12,
        vtune_samples=samples,
        power_mw=1e3 * power,
        ref_cycles=cycles,
        paired=bool(paired),
    )
    result.locked = bool(
        direction_ok
        and paired
        and result.counts_min == DIVIDE and result.counts_max == DIVIDE
        and result.phase_error_span_ps <= SPAN_MAX_PS
        and result.static_phase_error_ps <= MEAN_MAX_PS
        and result.vtune_span_mv < VTUNE_SPAN_MAX_MV
    )
    return result
