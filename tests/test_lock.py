import numpy as np
import pytest

from kisqua import lock
from kisqua.waves import WaveError

PERIOD = 4e-9
STEP = 10e-12
RISE = 40e-12
VDD = 1.2
VCLK = 0.95
FIRST_EDGE = 9e-9


def settling_error(time):
    return 2.0 + 98.0 * np.exp(-time / 50e-9)


def pumped(time):
    """The live pump's correcting move of vtune, from the first ref edge on."""
    since = np.clip(time - FIRST_EDGE, 0.0, None)
    return (0.07 * (1 - np.exp(-since / 12e-9)) * np.exp(-since / 50e-9)
            + 0.01 * (1 - np.exp(-since / 60e-9)))


def settling_vtune(time):
    return 0.61 - pumped(time)


def starting_ring(time):
    return 1 - 0.9 * np.exp(-time / 1.5e-9)


def clock(time, edges, high):
    corners = []
    for edge in edges:
        corners += [(edge - RISE / 2, 0.0), (edge + RISE / 2, high),
                    (edge + PERIOD / 4 - RISE / 2, high), (edge + PERIOD / 4 + RISE / 2, 0.0)]
    at, level = np.array(corners).T
    return np.interp(time, at, level, left=0.0, right=0.0)


def record(error_ps=settling_error, vtune=settling_vtune, stop=500e-9, counts=None,
           ivdd=lambda time: np.full_like(time, 25e-3), skip_fb=(), extra_fb=(),
           ring=lambda time: np.ones_like(time)):
    """A loop record as read_wrdata returns it.

    error_ps, vtune and ring (the VCO's amplitude over its final one) are functions of time;
    counts maps a reference cycle index to its VCO count.
    """
    time = np.arange(0.0, stop, STEP)
    ref_edges = FIRST_EDGE + PERIOD * np.arange(int((stop - FIRST_EDGE) / PERIOD) + 1)
    ref_edges = ref_edges[ref_edges + PERIOD / 2 + RISE < stop]
    fb_edges = ref_edges + 1e-12 * error_ps(ref_edges)
    fb_edges = np.sort(np.concatenate((np.delete(fb_edges, list(skip_fb)), extra_fb)))

    per_cycle = np.full(ref_edges.size, lock.DIVIDE)
    for index, count in (counts or {}).items():
        per_cycle[index] = count
    phase = 0.37 + np.concatenate(([0.0], np.cumsum(per_cycle[:-1])))
    slope = lock.DIVIDE / PERIOD
    vco_phase = np.interp(time, ref_edges, phase)
    vco_phase += np.where(time < ref_edges[0], (time - ref_edges[0]) * slope, 0.0)
    vco_phase += np.where(time > ref_edges[-1], (time - ref_edges[-1]) * slope, 0.0)

    return {
        "ref_edges": ref_edges,
        "time": time,
        "ref": clock(time, ref_edges, VDD),
        "fb": clock(time, fb_edges, VCLK),
        "vco": 0.4 * ring(time) * np.sin(2 * np.pi * vco_phase),
        "phase": vco_phase / lock.DIVIDE + lock.FB_PHASE,
        "vtune": vtune(time),
        "vclk": np.full_like(time, VCLK),
        "ivdd": ivdd(time),
        "vdd": np.full_like(time, VDD),
    }


# SETTLED LOOP

def test_settled_loop_passes():
    result = lock.judge(record(), kvco_sign=-1)
    assert result.locked
    assert result.initial_direction_ok
    assert result.static_phase_error_ps == pytest.approx(2.0, abs=0.05)
    assert result.phase_error_span_ps < 0.1
    assert result.counts_min == result.counts_max == 24
    assert result.vtune_span_mv < 0.1
    assert result.ref_cycles == 122


def test_figures_names_and_order():
    names = [name for name, _ in lock.judge(record(), kvco_sign=-1).figures()]
    assert names == ["locked", "static_phase_error_ps", "phase_error_span_ps", "vtune_span_mv",
                     "counts_min", "counts_max", "initial_direction_ok", "power_mw", "ref_cycles"]


# FAILING LOOPS

def test_drift_fails():
    result = lock.judge(record(error_ps=lambda time: 100.0 * time / 500e-9), kvco_sign=-1)
    assert not result.locked
    assert result.phase_error_span_ps == pytest.approx(100.0 * 19 * PERIOD / 500e-9, abs=0.1)


def dead_vtune(time):
    """Preset 10 mV on the slow side, the rectification as the ring starts and a 0.5 uA leak,
    both in the correcting direction."""
    return 0.61 - 2e-3 * starting_ring(time) ** 2 - 1e4 * time


@pytest.mark.parametrize("start_ps", [100.0, 30.0])
def test_dead_pump_fails(start_ps):
    # The 30 ps start keeps the mean inside the limit, so only the start direction can catch it
    waves = record(error_ps=lambda time: start_ps + 10.0 * time / 400e-9, vtune=dead_vtune,
                   ring=starting_ring)
    result = lock.judge(waves, kvco_sign=-1)
    assert not result.locked
    assert not result.initial_direction_ok
    assert result.counts_min == result.counts_max == 24
    assert result.vtune_span_mv == pytest.approx(0.76, abs=0.01)


def test_live_pump_passes_while_the_ring_starts():
    waves = record(vtune=lambda time: settling_vtune(time) - 2e-3 * starting_ring(time) ** 2,
                   ring=starting_ring)
    result = lock.judge(waves, kvco_sign=-1)
    assert result.initial_direction_ok
    assert result.locked


def test_unsettled_start_fails():
    # vtune still recovers from the ring's start, in the correcting direction, at the first ref edge
    waves = record(error_ps=lambda time: np.full_like(time, 30.0),
                   vtune=lambda time: 0.61 + 0.04 * np.exp(-time / 8e-9))
    assert not lock.judge(waves, kvco_sign=-1).initial_direction_ok


@pytest.mark.parametrize("step_mv, passes", [(0.5, True), (2.0, False), (-2.0, False)])
def test_settled_start_limit(step_mv, passes):
    # A step between the earlier sample (3.83 to 4.0 ns) and the first one (7.83 to 8.0 ns)
    waves = record(vtune=lambda time: settling_vtune(time) + 1e-3 * step_mv * (time > 6e-9))
    assert lock.judge(waves, kvco_sign=-1).initial_direction_ok is passes


def test_pump_pulse_before_the_first_edge_fails():
    waves = record(vtune=lambda time: settling_vtune(time) - 0.3 * (time > FIRST_EDGE - 4e-9))
    assert not lock.judge(waves, kvco_sign=-1).initial_direction_ok


@pytest.mark.parametrize("cut, passes", [(2e-9, True), (3.9e-9, False)])
def test_start_needs_a_settled_period_in_the_record(cut, passes):
    # The earliest sample spans 3.83 to 4.0 ns
    waves = record()
    late = waves["time"] >= cut
    waves = {name: values[late] if values.size == late.size else values for name, values in waves.items()}
    assert lock.judge(waves, kvco_sign=-1).initial_direction_ok is passes


def reversed_vtune(time):
    return 0.61 + pumped(time)


def test_reversed_pump_fails():
    result = lock.judge(record(vtune=reversed_vtune), kvco_sign=-1)
    assert not result.initial_direction_ok
    assert not result.locked


@pytest.mark.parametrize("move_mv, passes", [(6.0, False), (14.0, True), (-14.0, False)])
def test_start_move_floor(move_mv, passes):
    # The first sample falls 1 ns before the first ref edge, the last ten cycles later
    first = FIRST_EDGE - lock.SAMPLE_LEAD * PERIOD
    share = np.clip((time_grid() - first) / (lock.START * PERIOD), 0.0, 1.0)
    waves = record(vtune=lambda time: 0.61 - 1e-3 * move_mv * np.interp(time, time_grid(), share))
    assert lock.judge(waves, kvco_sign=-1).initial_direction_ok is passes


def time_grid():
    return np.arange(0.0, 500e-9, STEP)


def test_direction_follows_kvco_sign():
    assert not lock.judge(record(), kvco_sign=1).initial_direction_ok
    assert lock.judge(record(vtune=reversed_vtune), kvco_sign=1).initial_direction_ok


def test_direction_follows_error_sign():
    early = record(error_ps=lambda time: -settling_error(time))
    assert not lock.judge(early, kvco_sign=-1).initial_direction_ok
    assert lock.judge(early, kvco_sign=1).initial_direction_ok


@pytest.mark.parametrize("count, low, high", [(25, 24, 25), (23, 23, 24)])
def test_wrong_vco_count_fails(count, low, high):
    result = lock.judge(record(counts={110: count}), kvco_sign=-1)
    assert (result.counts_min, result.counts_max) == (low, high)
    assert not result.locked


def test_count_outside_window_is_ignored():
    result = lock.judge(record(counts={50: 25}), kvco_sign=-1)
    assert result.locked


# COUNTS AT A VCO EDGE

def drifting_edges(ref_edges, lead_ps, drift_ps, slip_at=None, slip=0):
    """VCO edges 24 to a reference cycle, the first lead_ps ahead of each ref edge, moving
    drift_ps later each cycle; slip adds or takes away whole VCO cycles from cycle slip_at on."""
    period = np.median(np.diff(ref_edges))
    vco_period = period / lock.DIVIDE
    edges = []
    for index in range(-1, ref_edges.size + 1):    # a cycle beyond each end of the window
        start = ref_edges[0] + period * index
        offset = 1e-12 * (drift_ps * index - lead_ps)
        if slip_at is not None and index >= slip_at:
            offset -= slip * vco_period
        edges.extend(start + offset + vco_period * np.arange(lock.DIVIDE))
    return np.sort(np.array(edges))


def test_edge_drifting_across_a_ref_edge_counts_24():
    ref_edges = 1e-9 + 4e-9 * np.arange(21)
    edges = drifting_edges(ref_edges, lead_ps=0.2, drift_ps=0.02)
    assert not np.all(np.diff(np.searchsorted(edges, ref_edges)) == 24)  # counted at the ref edges
    counts = lock.count_cycles(edges, ref_edges)
    assert counts.tolist() == [24] * 20


@pytest.mark.parametrize("slip, wrong", [(1, 25), (-1, 23)])
def test_slip_of_a_vco_cycle_shows_in_both_directions(slip, wrong):
    ref_edges = 1e-9 + 4e-9 * np.arange(21)
    edges = drifting_edges(ref_edges, lead_ps=40.0, drift_ps=0.0, slip_at=12, slip=slip)
    counts = lock.count_cycles(edges, ref_edges)
    assert sorted(set(counts.tolist())) == sorted({24, wrong})
    assert np.count_nonzero(counts == wrong) == 1


def test_slip_while_an_edge_sits_at_the_ref_edge_shows():
    ref_edges = 1e-9 + 4e-9 * np.arange(21)
    edges = drifting_edges(ref_edges, lead_ps=0.1, drift_ps=0.02, slip_at=5, slip=1)
    assert 25 in lock.count_cycles(edges, ref_edges)


def test_no_vco_edges_count_zero():
    ref_edges = 1e-9 + 4e-9 * np.arange(21)
    assert lock.count_cycles(np.array([]), ref_edges).tolist() == [0] * 20


def test_phase_record_with_an_edge_at_the_ref_edge_passes():
    waves = record()
    per_ps = 1e-12 * lock.DIVIDE / PERIOD           # VCO cycles in a picosecond
    at_ref = np.interp(waves["time"], waves["ref_edges"], np.arange(waves["ref_edges"].size))
    first = waves["ref_edges"].size - 21            # the window's first ref edge
    # an edge 0.2 ps ahead of that ref edge, moving 0.02 ps later each reference cycle
    cycles = lock.DIVIDE * at_ref + 0.2 * per_ps - 0.02 * per_ps * (at_ref - first)
    waves["phase"] = cycles / lock.DIVIDE + lock.FB_PHASE
    result = lock.judge_phase(waves, kvco_sign=-1)
    assert result.counts_min == result.counts_max == 24
    assert result.locked


# RING START

def test_ring_start_time():
    waves = record(ring=starting_ring)
    edges = lock.crossings(waves["time"], waves["vco"], 0.0, "rise")
    started = lock.ring_start(waves["time"], waves["vco"], edges, (400e-9, 480e-9))
    reached = 1.5e-9 * np.log(9.0)
    assert reached <= started <= reached + 1.5 * PERIOD / lock.DIVIDE + STEP


def test_ring_that_starts_late_fails_the_start():
    waves = record(ring=lambda time: np.where(time < FIRST_EDGE - 2e-9, 0.5, 1.0))
    result = lock.judge(waves, kvco_sign=-1)
    assert not result.initial_direction_ok
    assert not result.locked


# VTUNE SAMPLING

def rippled(offset):
    """A 2.5 mV, 1 ns bump in every other reference cycle, centred offset after a ref edge."""
    def vtune(time):
        cycle = np.floor((time - FIRST_EDGE - offset) / PERIOD + 0.5)
        centre = FIRST_EDGE + offset + cycle * PERIOD
        bump = (np.abs(time - centre) < 0.5e-9) & (cycle % 2 == 0)
        return settling_vtune(time) + 2.5e-3 * bump
    return vtune


def test_ripple_at_sampling_phase_fails():
    offset = -lock.SAMPLE_LEAD * PERIOD - PERIOD / lock.DIVIDE / 2
    result = lock.judge(record(vtune=rippled(offset)), kvco_sign=-1)
    assert result.vtune_span_mv == pytest.approx(2.5, abs=0.05)
    assert not result.locked


def test_ripple_between_samples_passes():
    result = lock.judge(record(vtune=rippled(1e-9)), kvco_sign=-1)
    assert result.vtune_span_mv < 0.1
    assert result.locked


# PAIRING

def test_pairing_keeps_sign():
    errors, taken = lock.pair_edges([0.0, 4e-9, 8e-9, 12e-9], [0.1e-9, 3.95e-9, 10.1e-9, 10.5e-9, 13.4e-9],
                                    PERIOD)
    assert errors[:2] * 1e12 == pytest.approx([100.0, -50.0])
    assert np.isnan(errors[2])
    assert errors[3] * 1e12 == pytest.approx(1400.0)
    assert list(taken) == [0, 1, -1, 4]


@pytest.mark.parametrize("sign", [1, -1])
def test_static_error_sign(sign):
    result = lock.judge(record(error_ps=lambda time: np.full_like(time, 20.0 * sign),
                               vtune=lambda time: 0.6 + 0.01 * sign * (time < 5e-9)),
                        kvco_sign=-1)
    assert np.mean(result.phase_errors_ps) == pytest.approx(20.0 * sign, abs=0.05)
    assert result.static_phase_error_ps == pytest.approx(20.0, abs=0.05)


def test_missing_fb_edge_fails():
    result = lock.judge(record(skip_fb=[115]), kvco_sign=-1)
    assert not result.paired
    assert not result.locked


def test_extra_fb_edge_fails():
    result = lock.judge(record(extra_fb=[FIRST_EDGE + 115.5 * PERIOD]), kvco_sign=-1)
    assert not result.paired
    assert not result.locked


# POWER

def test_power_over_window():
    waves = record()
    start = waves["ref_edges"][-lock.WINDOW - 1]
    waves["ivdd"] = np.where(waves["time"] >= start, 25e-3, 50e-3)
    assert lock.judge(waves, kvco_sign=-1).power_mw == pytest.approx(1.2 * 25.0, rel=2e-3)


# BAD RECORDS

def test_missing_column_raises():
    waves = record()
    del waves["vtune"]
    with pytest.raises(WaveError):
        lock.judge(waves, kvco_sign=-1)


def test_short_run_raises():
    with pytest.raises(lock.LockError):
        lock.judge(record(stop=100e-9), kvco_sign=-1)


def test_bad_sign_raises():
    with pytest.raises(lock.LockError):
        lock.judge(record(), kvco_sign=0)


# PHASE-DOMAIN OSCILLATOR

def test_phase_edges_known_times():
    time = np.arange(0.0, 20e-9, 7e-12)
    edges = lock.phase_edges(time, 250e6 * time)
    # the phase starts at 0, six VCO cycles ahead of fb's rising phase
    wanted = (lock.FB_PHASE + np.arange(-5, 120) / lock.DIVIDE) / 250e6
    wanted = wanted[wanted < time[-1]]
    assert edges == pytest.approx(wanted, abs=1e-15)


def test_phase_edges_with_several_crossings_a_step():
    time = np.arange(0.0, 20e-9, 0.5e-9)
    edges = lock.phase_edges(time, 250e6 * time)
    assert edges.size == np.floor(lock.DIVIDE * (250e6 * time[-1] - lock.FB_PHASE)) + 6
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 4e-9 / lock.DIVIDE), rel=1e-9)


def test_phase_edges_skip_a_falling_phase():
    # three fb cycles, pulled back to zero over 1 ns, then one more cycle
    time = np.array([0.0, 12e-9, 13e-9, 17e-9])
    edges = lock.phase_edges(time, np.array([0.0, 3.0, 0.0, 1.0]))
    assert edges.size == 3 * lock.DIVIDE + lock.DIVIDE
    assert not np.any((edges > 12e-9) & (edges < 13e-9))


def test_phase_record_passes():
    result = lock.judge_phase(record(), kvco_sign=-1)
    assert result.locked
    assert result.initial_direction_ok
    assert result.counts_min == result.counts_max == 24
    assert result.static_phase_error_ps == pytest.approx(2.0, abs=0.05)


def test_phase_record_dead_pump_fails():
    waves = record(error_ps=lambda time: 100.0 + 10.0 * time / 400e-9, vtune=lambda time: np.full_like(time, 0.61))
    result = lock.judge_phase(waves, kvco_sign=-1)
    assert not result.initial_direction_ok
    assert not result.locked


def test_phase_record_reversed_pump_fails():
    result = lock.judge_phase(record(vtune=reversed_vtune), kvco_sign=-1)
    assert not result.initial_direction_ok
    assert not result.locked


@pytest.mark.parametrize("count", [23, 25])
def test_phase_record_wrong_count_fails(count):
    result = lock.judge_phase(record(counts={110: count}), kvco_sign=-1)
    assert count in (result.counts_min, result.counts_max)
    assert not result.locked


def test_phase_record_without_phase_raises():
    waves = record()
    del waves["phase"]
    with pytest.raises(WaveError):
        lock.judge_phase(waves, kvco_sign=-1)
