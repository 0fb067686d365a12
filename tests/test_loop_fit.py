import numpy as np
import pytest

from kisqua import loop_fit
from kisqua.lock import LockError
from kisqua.waves import WaveError, crossings

STEP = 2e-12
VDD = 1.14
VCLK = 1.0
F_CENTRE = 6.0e9
V_CENTRE = 0.56
KVCO = -200e6
V_FIRST, V_SECOND = 0.54, 0.58
T_SECOND = 13e-9
T_RELEASE = 20e-9
PROBE = 23e-9
EARLY = (10e-9, 13e-9)
LATE = (17e-9, 20e-9)
TAP, D3, D15, FB = 64e-12, 50e-12, 200e-12, 300e-12   # each stage's lag behind its input's rising edge
FB_RAMP = 150e-12              # linear 0 to vclk, so 90 ps from 20 to 80 %
REF_DELAY = 50e-12


def hold(time):
    return np.interp(time, [0, T_SECOND, T_SECOND + 0.2e-9, 1], [V_FIRST, V_FIRST, V_SECOND, V_SECOND])


def record(kvco=KVCO, centre=V_CENTRE, drift=lambda time: np.zeros_like(time), level=hold,
           release=T_RELEASE, refs=(PROBE + REF_DELAY,), stop=PROBE + 0.4e-9):
    """A fit record: the tank at F_CENTRE + kvco (vtune - centre) + drift, and the divider chain
    with the stage lags above, released at release."""
    time = np.arange(0.0, stop, STEP)
    vtune = level(time)
    frequency = F_CENTRE + kvco * (vtune - centre) + drift(time)
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)))

    def phase(lag):
        return np.interp(time - lag, time, cycles)

    d15 = np.sin(np.pi / 2 * phase(TAP + D3 + D15))
    d15_edges = crossings(time, d15, 0.0, "rise")
    after = d15_edges[d15_edges > release + 0.2e-9]
    fb_edge = after[2] + FB if after.size > 2 else stop + 1
    fb = VCLK * np.clip((time - fb_edge) / FB_RAMP + 0.5, 0, 1)
    ref = np.zeros_like(time)
    for edge in refs:
        ref += VDD * np.clip(np.minimum(time - edge, edge + 100e-12 - time) / 30e-12 + 0.5, 0, 1)
    return {
        "time": time,
        "vco": 0.4 * np.sin(2 * np.pi * cycles),
        "tap": 0.3 * np.sin(2 * np.pi * phase(TAP)),
        "d3": 0.3 * np.sin(np.pi * phase(TAP + D3)),
        "d15": 0.3 * d15,
        "fb": fb,
        "rst": VDD * np.clip((time - release) / 30e-12, 0, 1),
        "ref": ref,
        "vtune": vtune,
        "vclk": np.full_like(time, VCLK),
        "ivdd": np.full_like(time, 20e-3),
        "vdd": np.full_like(time, VDD),
    }, fb_edge


def measure(waves):
    return loop_fit.measure(waves, EARLY, LATE, T_RELEASE - 1e-9, PROBE)


def frequency(vtune, kvco=KVCO, centre=V_CENTRE):
    return F_CENTRE + kvco * (vtune - centre)


# KNOWN ANSWERS

def test_readings_gain_and_lock_voltage():
    fit = measure(record()[0])
    assert fit.early.vtune == pytest.approx(V_FIRST, abs=1e-6)
    assert fit.late.vtune == pytest.approx(V_SECOND, abs=1e-6)
    assert fit.early.frequency == pytest.approx(frequency(V_FIRST), rel=1e-6)
    assert fit.late.frequency == pytest.approx(frequency(V_SECOND), rel=1e-6)
    assert fit.line.kvco == pytest.approx(KVCO, rel=1e-3)
    assert fit.line.kvco_sign == -1
    assert fit.line.v_lock == pytest.approx(V_CENTRE, abs=1e-5)


def test_divider_chain_and_first_edge():
    waves, fb_edge = record()
    fit = measure(waves)
    period = 1 / frequency(V_SECOND)
    assert fit.first_fb == pytest.approx(fb_edge, abs=0.5e-12)
    assert fit.chain_delay == pytest.approx(TAP + D3 + D15 + FB, abs=1e-12)
    assert fit.vco_lag == pytest.approx((TAP + D3 + D15 + FB) % period, abs=1e-12)
    assert fit.fb_rise == pytest.approx(0.6 * FB_RAMP, abs=1e-12)
    assert fit.ref_delay == pytest.approx(REF_DELAY, abs=0.5e-12)


def test_double_gain_halves_the_distance_to_lock():
    centre = 0.575
    single = measure(record(centre=centre)[0]).line
    double = measure(record(kvco=2 * KVCO, centre=centre)[0]).line
    assert double.kvco == pytest.approx(2 * single.kvco, rel=1e-3)
    assert single.v_lock == pytest.approx(centre, abs=1e-5)
    assert double.v_lock == pytest.approx(centre, abs=1e-5)
    assert double.frequency(V_FIRST) - F_CENTRE == pytest.approx(2 * (single.frequency(V_FIRST) - F_CENTRE), rel=1e-3)


def test_positive_gain_keeps_its_sign():
    fit = measure(record(kvco=-KVCO)[0])
    assert fit.line.kvco_sign == 1
    assert fit.line.kvco == pytest.approx(-KVCO, rel=1e-3)


# THE MODEL'S LINE

def drifting(time):
    return 2e6 * (1 - np.exp(-time / 10e-9))


def held(time):
    return np.full_like(time, 0.562)


def test_held_line_drops_the_drift():
    fit = measure(record(drift=drifting)[0])
    assert abs(fit.line.kvco - KVCO) > 0.03 * abs(KVCO)
    other = record(drift=drifting, level=held, release=1, refs=())[0]
    early = loop_fit.reading(other["time"], other["vco"], other["vtune"], EARLY)
    late = loop_fit.reading(other["time"], other["vco"], other["vtune"], LATE)
    line = loop_fit.held_line(fit, early, late)
    assert line.kvco == pytest.approx(KVCO, rel=2e-3)
    assert line.anchor == late


@pytest.mark.parametrize("held, wanted", [(0.562, "early"), (0.552, "early"), (0.545, "late")])
def test_held_line_takes_the_early_pair_when_it_can(held, wanted):
    # the pair that must not be used carries a 1 MHz error
    fit = loop_fit.Fit(early=loop_fit.Reading(0.54, frequency(0.54)), late=loop_fit.Reading(0.58, frequency(0.58)),
                       first_fb=0, ref_delay=0, chain_delay=0, vco_lag=0, fb_rise=0, vdd=VDD)
    error = {"early": 1e6, "late": 1e6}
    error[wanted] = 0.0
    early = loop_fit.Reading(held, frequency(held) + error["early"])
    late = loop_fit.Reading(held, frequency(held) + error["late"])
    line = loop_fit.held_line(fit, early, late)
    assert line.kvco == pytest.approx(KVCO, rel=1e-9)
    assert line.anchor == late


# PLACING THE TEN-CYCLE RUN

@pytest.mark.parametrize("share, error_ps", [(0.1, -25.0), (0.3, -25.0), (0.5, 25.0), (0.7, 25.0),
                                             (0.95, 33.33), (0.02, -38.33)])
def test_start_error(share, error_ps):
    # fb follows the latest tank crossing by share periods, and the reference edge must keep a
    # quarter period from every tank crossing
    period = 1 / loop_fit.F_LOCK
    error = loop_fit.start_error(share * period)
    assert error * 1e12 == pytest.approx(error_ps, abs=0.1)
    distance = (share * period - error) % period
    assert period / 4 - 1e-15 <= distance <= 3 * period / 4 + 1e-15


def test_phase_advance():
    holds = [(0.0, 0.54), (10e-9, 0.54), (10e-9, 0.58), (20e-9, 0.58)]
    # 10 ns 20 mV below and 10 ns 20 mV above 0.56 V cancel; 20 mV below for 10 ns gains K 0.2 ns
    assert loop_fit.phase_advance(KVCO, 0.56, holds, 20e-9) == pytest.approx(0.0, abs=1e-4)
    assert loop_fit.phase_advance(KVCO, 0.56, holds, 10e-9) == pytest.approx(KVCO * 0.02 * 10e-9, rel=1e-3)


# REFUSED FITS

def test_lock_far_outside_the_levels_fails():
    fit = measure(record(centre=0.62)[0])
    with pytest.raises(LockError):
        loop_fit.check(fit)
    assert loop_fit.check(measure(record(centre=0.59)[0]))


def test_flat_oscillator_fails():
    with pytest.raises(LockError):
        measure(record(kvco=-1e6)[0]).line


def test_levels_too_close_fail():
    with pytest.raises(LockError):
        loop_fit.Line.through(loop_fit.Reading(0.56, 6.0e9), loop_fit.Reading(0.565, 5.999e9))


def test_no_release_fails():
    with pytest.raises(LockError):
        measure(record(release=1)[0])


def test_two_reference_edges_fail():
    with pytest.raises(LockError):
        measure(record(refs=(PROBE + REF_DELAY, PROBE + 0.2e-9))[0])


def test_short_window_fails():
    with pytest.raises(LockError):
        loop_fit.measure(record()[0], (12e-9, 13e-9), LATE, T_RELEASE - 1e-9, PROBE)


def test_missing_column_fails():
    waves = record()[0]
    del waves["d15"]
    with pytest.raises(WaveError):
        measure(waves)
