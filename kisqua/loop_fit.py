"""Oscillator frequency against vtune near lock, the divider chain's delay and the first fb edge,
read from the loop substitute's runs with vtune held."""

from dataclasses import dataclass

import numpy as np

from kisqua.lock import DIVIDE, LockError
from kisqua.waves import column, crossings

COLUMNS = ("time", "vco", "tap", "d3", "d15", "fb", "rst", "ref", "vtune", "vclk", "ivdd", "vdd")

F_REF = 250e6
F_LOCK = DIVIDE * F_REF
LEAST_CYCLES = 12
LEAST_SPAN = 0.01               # V between two readings that give a gain
KVCO_RANGE = (10e6, 2e9)        # Hz/V, either sign
OUTSIDE_MAX = 0.02              # V, largest distance of lock beyond the two held levels
WINDOW_EDGE = 0.3               # V, lock must lie this far inside the supply
START_ERROR_MIN = 25e-12        # s, least start error of the ten-cycle run


@dataclass
class Reading:
    vtune: float                # mean over the counted cycles, V
    frequency: float            # Hz


@dataclass
class Line:
    """Frequency against vtune: a straight line through an anchor reading with slope kvco."""

    anchor: Reading
    kvco: float

    @classmethod
    def through(cls, first, second):
        span = second.vtune - first.vtune
        if abs(span) < LEAST_SPAN:
            raise LockError(f"two readings {1e3 * abs(span):.2f} mV apart, at least {1e3 * LEAST_SPAN:.0f} mV "
                            "needed for a gain")
        line = cls(second, (second.frequency - first.frequency) / span)
        if not KVCO_RANGE[0] <= abs(line.kvco) <= KVCO_RANGE[1]:
            raise LockError(f"{line.kvco / 1e6:.1f} MHz/V is not an oscillator's gain near lock")
        return line

    @property
    def kvco_sign(self):
        return 1 if self.kvco > 0 else -1

    @property
    def v_lock(self):
        return self.anchor.vtune + (F_LOCK - self.anchor.frequency) / self.kvco

    def frequency(self, vtune):
        return self.anchor.frequency + self.kvco * (vtune - self.anchor.vtune)


@dataclass
class Fit:
    early: Reading              # first held level, read before the step
    late: Reading               # second held level, read after the step
    first_fb: float             # first fb edge after the release, s
    ref_delay: float            # reference source's pulse start to ref at vdd/2
    chain_delay: float          # rising tank crossing to fb through each stage's latest rising edge
    vco_lag: float              # fb edge after the latest rising tank crossing, modulo the VCO period
    fb_rise: float              # 20 to 80 % of vclk on the first fb edge
    vdd: float

    @property
    def line(self):
        """The two levels' line. Their readings are some ns apart while the ring's start still moves
        the frequency, so its gain serves to place the ten-cycle run, not the model."""
        return Line.through(self.early, self.late)


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise LockError(f"fewer than three samples between {start:.4g} and {stop:.4g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def reading(time, vco, vtune, window):
    """Frequency over the whole VCO cycles inside a window, and vtune's mean over the same cycles."""
    start, stop = window
    edges = crossings(time, vco, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < LEAST_CYCLES + 1:
        raise LockError(f"{max(edges.size - 1, 0)} VCO cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                        f"{LEAST_CYCLES} needed for a frequency")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    if not 1e9 < frequency < 20e9:
        raise LockError(f"{frequency:.4g} Hz is not a running oscillator")
    return Reading(window_mean(time, vtune, edges[0], edges[-1]), frequency)


def latest_before(edges, moment, name):
    earlier = edges[edges < moment]
    if earlier.size == 0:
        raise LockError(f"no {name} edge before {moment * 1e9:.3f} ns")
    return earlier[-1]


def rise_time(time, value, high, edge):
    """20 to 80 % time of the rising edge that crosses half of high at edge."""
    lows = crossings(time, value, 0.2 * high, "rise")
    highs = crossings(time, value, 0.8 * high, "rise")
    lows = lows[lows <= edge]
    highs = highs[highs >= edge]
    if lows.size == 0 or highs.size == 0:
        raise LockError("the first fb edge has no 20 % or 80 % crossing")
    return highs[0] - lows[-1]


def measure(waves, early, late, release_after, probe_edge):
    """Read the fit run's record.

    early and late are the (start, stop) times of the readings at the first and the second held
    level. The divider is released after release_after, and the reference source's single pulse
    starts at probe_edge.
    """
    time, vco, tap, d3, d15, fb, rst, ref, vtune, vclk, ivdd, vdd = (column(waves, name) for name in COLUMNS)
    supply = float(np.median(vdd))
    first = reading(time, vco, vtune, early)
    second = reading(time, vco, vtune, late)

    # FIRST FB EDGE
    released = crossings(time, rst, supply / 2, "rise")
    released = released[released >= release_after]
    if released.size == 0:
        raise LockError("the divider's reset is never released")
    rail = window_mean(time, vclk, released[0], time[-1])
    fb_edges = crossings(time, fb, rail / 2, "rise")
    fb_edges = fb_edges[fb_edges > released[0]]
    if fb_edges.size == 0:
        raise LockError("no fb edge after the divider's release")
    first_fb = fb_edges[0]

    # DIVIDER CHAIN
    tank = crossings(time, vco, 0.0, "rise")
    d15_edge = latest_before(crossings(time, d15, 0.0, "rise"), first_fb, "second divider")
    d3_edge = latest_before(crossings(time, d3, 0.0, "rise"), d15_edge, "first divider")
    tap_edge = latest_before(crossings(time, tap, 0.0, "rise"), d3_edge, "divider tap")
    tank_edge = latest_before(tank, tap_edge, "tank")
    lag = (first_fb - latest_before(tank, first_fb, "tank")) % (1 / second.frequency)

    # REFERENCE DRIVER
    refs = crossings(time, ref, supply / 2, "rise")
    if refs.size != 1:
        raise LockError(f"the fit record holds {refs.size} reference edges, not one")
    if refs[0] < first_fb:
        raise LockError("the reference edge comes before the first fb edge")

    return Fit(early=first, late=second, first_fb=first_fb, ref_delay=refs[0] - probe_edge,
               chain_delay=first_fb - tank_edge, vco_lag=lag,
               fb_rise=rise_time(time, fb, rail, first_fb), vdd=supply)


def check(fit):
    """Refuse a fit that cannot place the loop near lock."""
    line = fit.line
    low, high = sorted((fit.early.vtune, fit.late.vtune))
    outside = max(low - line.v_lock, line.v_lock - high, 0.0)
    if outside > OUTSIDE_MAX:
        raise LockError(f"lock at {line.v_lock:.4f} V lies {1e3 * outside:.1f} mV outside the held levels, "
                        f"more than {1e3 * OUTSIDE_MAX:.0f} mV: move the corner's preset")
    if not WINDOW_EDGE < line.v_lock < fit.vdd - WINDOW_EDGE:
        raise LockError(f"lock at {line.v_lock:.4f} V lies outside the tuning window")
    if not 0 < fit.chain_delay < 2e-9:
        raise LockError(f"a divider chain delay of {fit.chain_delay * 1e12:.0f} ps is not a delay")
    return fit


def held_line(fit, early, late):
    """The line for the model, from a run held at one level from time zero and read in the fit
    run's two windows.

    Its gain comes from two readings of one window, so the frequency's drift after the ring's start
    drops out. The early pair is taken, since neither of its runs has stepped; the late pair stands
    in where the held level lies within LEAST_SPAN of the fit's first level. The line passes through
    the held run's late reading, the nearest to the closed loop in time.
    """
    if abs(early.vtune - fit.early.vtune) >= LEAST_SPAN:
        slope = Line.through(fit.early, early).kvco
    else:
        slope = Line.through(fit.late, late).kvco
    return Line(late, slope)


def phase_advance(kvco, v_lock, holds, until):
    """VCO cycles that a run held at v_lock gains over the fit run by time until.

    holds lists the fit run's hold as (time, volts) corners, joined by straight lines.
    """
    at, level = np.array(holds, dtype=float).T
    grid = np.linspace(0.0, until, 4001)
    return kvco * np.trapezoid(v_lock - np.interp(grid, at, level), grid)


def start_error(vco_lag):
    """Phase error (fb less ref) at which the ten-cycle run's first reference edge is placed.

    It is the smallest error of at least START_ERROR_MIN that keeps the reference edge a quarter
    of a VCO period or more from every rising tank crossing, so the small phase moves of the run
    cannot carry a VCO edge across a reference edge and split a count. fb follows the latest tank
    crossing by vco_lag.
    """
    period = 1 / F_LOCK
    errors = np.linspace(-period / 2, period / 2, 2001)
    distance = (vco_lag - errors) % period
    allowed = (np.abs(errors) >= START_ERROR_MIN) & (distance >= period / 4) & (distance <= 3 * period / 4)
    candidates = errors[allowed]
    return float(candidates[np.lexsort((-candidates, np.abs(candidates)))[0]])
