"""Ten reference cycles of the transistor loop started in lock: VCO counts and the sign of the correction."""

from dataclasses import dataclass

import numpy as np

from kisqua.lock import DIVIDE, LockError, count_cycles, pair_edges, sample_vtune
from kisqua.waves import column, crossings

COLUMNS = ("time", "ref", "fb", "vco", "vtune", "ic1", "ic2", "vclk", "ivdd", "vdd")

CYCLES = 10
START_ERROR_MAX_PS = 100.0     # larger than this is not a start in lock
START_VTUNE_MAX_MV = 1.0       # first sample's distance from the lock voltage
MOVE_MIN_MV = 2.0              # least correcting move of vtune over the ten cycles
CHARGE_MIN_FC = 10.0           # least correcting charge into the filter over the ten cycles


@dataclass
class Cycles:
    counts: np.ndarray           # VCO cycles in each reference cycle
    errors_ps: np.ndarray        # phase error (fb less ref) at each reference edge that opens a cycle
    paired: bool
    start_vtune_mv: float        # first vtune sample less the lock voltage
    vtune_move_mv: float         # last sample less first
    charge_fc: float             # net charge into the filter's two capacitors between the samples
    kvco_sign: int
    power_mw: float

    @property
    def start_error_ps(self):
        return float(self.errors_ps[0])

    @property
    def wanted(self):
        """+1 when the error calls for vtune to rise, -1 when to fall."""
        return int(np.sign(self.start_error_ps)) * self.kvco_sign

    @property
    def counts_ok(self):
        return bool(self.paired and np.all(self.counts == DIVIDE))

    @property
    def started_in_lock(self):
        return bool(self.paired and 0 < abs(self.start_error_ps) <= START_ERROR_MAX_PS
                    and abs(self.start_vtune_mv) <= START_VTUNE_MAX_MV)

    @property
    def correction_ok(self):
        return bool(self.started_in_lock
                    and self.wanted * self.vtune_move_mv >= MOVE_MIN_MV
                    and self.wanted * self.charge_fc >= CHARGE_MIN_FC)

    @property
    def passed(self):
        return self.counts_ok and self.correction_ok

    def figures(self):
        """Figures in print order; a phase error that did not pair is left out."""
        rows = [
            ("cycles_ok", int(self.passed)),
            ("cycles_counts_ok", int(self.counts_ok)),
            ("cycles_counts_min", int(self.counts.min())),
            ("cycles_counts_max", int(self.counts.max())),
            ("cycles_correction_ok", int(self.correction_ok)),
            ("cycles_start_error_ps", self.start_error_ps),
            ("cycles_end_error_ps", float(self.errors_ps[-1])),
            ("cycles_start_vtune_mv", self.start_vtune_mv),
            ("cycles_vtune_move_mv", self.vtune_move_mv),
            ("cycles_charge_fc", self.charge_fc),
            ("cycles_kvco_sign", self.kvco_sign),
        ]
        return [(name, value) for name, value in rows if np.isfinite(value)]


def judge(waves, kvco_sign, v_lock):
    """Counts and correction over the first ten reference cycles of a ten-cycle record."""
    if kvco_sign not in (-1, 1):
        raise LockError(f"kvco_sign must be -1 or +1, not {kvco_sign}")
    time, ref, fb, vco, vtune, ic1, ic2, vclk, ivdd, vdd = (column(waves, name) for name in COLUMNS)

    # REFERENCE CYCLES
    ref_edges = crossings(time, ref, np.median(vdd) / 2, "rise")
    if ref_edges.size < CYCLES + 1:
        raise LockError(f"only {max(ref_edges.size - 1, 0)} reference cycles, {CYCLES} needed")
    edges = ref_edges[:CYCLES + 1]
    period = np.median(np.diff(edges))
    inside = (time >= edges[0]) & (time <= edges[-1])
    if np.count_nonzero(inside) < 3:
        raise LockError("the record holds too few samples over the ten cycles")

    # COUNTS AND PHASE ERROR
    vco_edges = crossings(time, vco, 0.0, "rise")
    if vco_edges.size == 0 or vco_edges[-1] < edges[-1]:
        raise LockError("the VCO record ends before the tenth cycle")
    counts = count_cycles(vco_edges, edges)
    fb_edges = crossings(time, fb, np.median(vclk[inside]) / 2, "rise")
    errors, taken = pair_edges(edges[:-1], fb_edges, period)
    used = taken[taken >= 0]
    nearby = (fb_edges >= edges[0] - period / 2) & (fb_edges < edges[-2] + period / 2)
    paired = used.size == CYCLES and np.unique(used).size == CYCLES and np.count_nonzero(nearby) == CYCLES
    if not np.isfinite(errors[0]):
        raise LockError("the first reference edge has no fb edge within half a period")

    # CORRECTION
    # vtune is sampled as the lock rule samples it, ahead of the first and of the eleventh ref edge,
    # and the filter's charge is taken between the ends of those two samples.
    first, last = sample_vtune(time, vtune, edges[[0, -1]], period)
    stops = edges[[0, -1]] - 0.25 * period
    current = ic1 + ic2
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    charge = np.interp(stops[1], time, integral) - np.interp(stops[0], time, integral)

    # POWER
    product = vdd * ivdd
    power = np.trapezoid(product[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    return Cycles(
        counts=counts,
        errors_ps=errors * 1e12,
        paired=bool(paired),
        start_vtune_mv=1e3 * (first - v_lock),
        vtune_move_mv=1e3 * (last - first),
        charge_fc=1e15 * charge,
        kvco_sign=kvco_sign,
        power_mw=1e3 * power,
    )
