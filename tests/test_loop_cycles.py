import numpy as np
import pytest

from kisqua import loop_cycles
from kisqua.lock import DIVIDE, LockError
from kisqua.waves import WaveError, read_wrdata

PERIOD = 4e-9
STEP = 5e-12
RISE = 30e-12
VDD = 1.14
VCLK = 1.0
FIRST_EDGE = 6e-9
V_LOCK = 0.56
ICP = 200e-6


def clock(time, edges, high):
    corners = []
    for edge in edges:
        corners += [(edge - RISE / 2, 0.0), (edge + RISE / 2, high),
                    (edge + PERIOD / 2 - RISE / 2, high), (edge + PERIOD / 2 + RISE / 2, 0.0)]
    at, level = np.array(corners).T
    return np.interp(time, at, level, left=0.0, right=0.0)


def record(start_ps=40.0, pump=1.0, kvco_sign=-1, counts=None, skip_fb=(), stop=None, leak=0.0):
    """A ten-cycle record started in lock, fb start_ps late.

    pump scales the pump's current (0 dead, -1 reversed). Each ref edge opens a pulse of ICP for as
    long as the phase error lasts, in the direction that corrects it, and the phase error shrinks
    by a tenth a cycle while the pump works. vtune follows C1 (50 pF) and shows each pulse's charge
    on 1 pF, decaying with 10 ns. counts maps a cycle index to its VCO count.
    """
    stop = stop or FIRST_EDGE + 10 * PERIOD + 0.3e-9
    time = np.arange(0.0, stop, STEP)
    ref_edges = FIRST_EDGE + PERIOD * np.arange(12)
    ref_edges = ref_edges[ref_edges + RISE < stop]
    errors = start_ps * 1e-12 * (1 - 0.1 * abs(pump)) ** np.arange(ref_edges.size)
    fb_edges = np.delete(ref_edges + errors, list(skip_fb))

    wanted = np.sign(start_ps) * kvco_sign
    current = np.zeros_like(time)
    for edge, error in zip(ref_edges, errors):
        current[(time >= edge) & (time < edge + abs(error))] = pump * wanted * ICP
    current += leak
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    vtune = np.full_like(time, V_LOCK) + charge / 50e-12
    for edge, error in zip(ref_edges, errors):
        after = time >= edge
        vtune[after] += pump * wanted * ICP * abs(error) / 1e-12 * np.exp(-(time[after] - edge) / 10e-9)

    # VCO edges sit half a VCO period from the ref edges
    per_cycle = np.full(ref_edges.size, DIVIDE)
    for index, count in (counts or {}).items():
        per_cycle[index] = count
    phase = 0.5 + np.concatenate(([0.0], np.cumsum(per_cycle[:-1])))
    vco_phase = np.interp(time, ref_edges, phase, left=np.nan)
    before = time < ref_edges[0]
    vco_phase[before] = phase[0] + (time[before] - ref_edges[0]) * DIVIDE / PERIOD
    after = time > ref_edges[-1]
    vco_phase[after] = phase[-1] + (time[after] - ref_edges[-1]) * DIVIDE / PERIOD

    return {
        "time": time,
        "ref": clock(time, ref_edges, VDD),
        "fb": clock(time, fb_edges, VCLK),
        "vco": 0.4 * np.sin(2 * np.pi * vco_phase),
        "vtune": vtune,
        "ic1": 0.98 * current,
        "ic2": 0.02 * current,
        "vclk": np.full_like(time, VCLK),
        "ivdd": np.full_like(time, 25e-3),
        "vdd": np.full_like(time, VDD),
    }


def expected_charge_fc(start_ps, pump=1.0):
    errors = start_ps * (1 - 0.1 * abs(pump)) ** np.arange(10)
    return abs(pump) * ICP * 1e-12 * np.sum(np.abs(errors)) * 1e15


# CORRECTING LOOP

def test_correcting_pump_passes():
    result = loop_cycles.judge(record(), kvco_sign=-1, v_lock=V_LOCK)
    assert result.passed
    assert result.counts_ok and result.correction_ok and result.started_in_lock
    assert list(result.counts) == [24] * 10
    assert result.start_error_ps == pytest.approx(40.0, abs=0.05)
    assert result.start_vtune_mv == pytest.approx(0.0, abs=0.01)
    assert result.power_mw == pytest.approx(VDD * 25.0, rel=1e-6)


def test_charge_is_the_pulses_charge():
    # fb late with a negative gain wants vtune down; a factor of 2 on the pump moves the figure by 2
    result = loop_cycles.judge(record(), kvco_sign=-1, v_lock=V_LOCK)
    assert result.charge_fc == pytest.approx(-expected_charge_fc(40.0), rel=0.03)
    assert result.wanted == -1
    double = loop_cycles.judge(record(pump=2.0), kvco_sign=-1, v_lock=V_LOCK)
    assert double.charge_fc == pytest.approx(-expected_charge_fc(40.0, 2.0), rel=0.03)


def test_early_fb_wants_vtune_up():
    result = loop_cycles.judge(record(start_ps=-40.0), kvco_sign=-1, v_lock=V_LOCK)
    assert result.wanted == 1
    assert result.charge_fc > 0 and result.vtune_move_mv > 0
    assert result.passed


def test_positive_gain_turns_the_direction():
    result = loop_cycles.judge(record(kvco_sign=1), kvco_sign=1, v_lock=V_LOCK)
    assert result.wanted == 1
    assert result.passed


def test_figures_name_the_run():
    names = [name for name, _ in loop_cycles.judge(record(), kvco_sign=-1, v_lock=V_LOCK).figures()]
    assert names[0] == "cycles_ok"
    assert all(name.startswith("cycles_") for name in names)


# FAILING PUMPS

def test_dead_pump_fails():
    result = loop_cycles.judge(record(pump=0.0, leak=-15e-9), kvco_sign=-1, v_lock=V_LOCK)
    assert result.counts_ok
    assert not result.correction_ok
    assert not result.passed
    assert abs(result.charge_fc) < 1.0


def test_reversed_pump_fails():
    result = loop_cycles.judge(record(pump=-1.0), kvco_sign=-1, v_lock=V_LOCK)
    assert result.charge_fc > 0 and result.vtune_move_mv > 0
    assert not result.correction_ok
    assert not result.passed


def test_wrong_gain_sign_fails():
    result = loop_cycles.judge(record(), kvco_sign=1, v_lock=V_LOCK)
    assert not result.correction_ok


def test_weak_move_fails_in_both_orders():
    # a fifth of the least charge in the right direction, and the full pump against it
    weak = loop_cycles.judge(record(pump=0.02), kvco_sign=-1, v_lock=V_LOCK)
    assert abs(weak.charge_fc) < loop_cycles.CHARGE_MIN_FC
    assert not weak.correction_ok
    against = loop_cycles.judge(record(pump=-1.0), kvco_sign=-1, v_lock=V_LOCK)
    assert not against.correction_ok


# START AND COUNTS

def test_start_far_from_lock_fails():
    assert not loop_cycles.judge(record(start_ps=150.0), kvco_sign=-1, v_lock=V_LOCK).correction_ok
    assert not loop_cycles.judge(record(), kvco_sign=-1, v_lock=V_LOCK + 0.002).correction_ok


@pytest.mark.parametrize("count", [23, 25])
def test_a_wrong_count_fails(count):
    result = loop_cycles.judge(record(counts={4: count}), kvco_sign=-1, v_lock=V_LOCK)
    assert not result.counts_ok
    assert not result.passed
    assert count in (result.counts.min(), result.counts.max())


def test_missing_fb_edge_fails():
    result = loop_cycles.judge(record(skip_fb=(5,)), kvco_sign=-1, v_lock=V_LOCK)
    assert not result.paired
    assert not result.passed
    assert all(np.isfinite(value) for _, value in result.figures())


# UNREADABLE RECORDS

def test_too_few_cycles_fails():
    with pytest.raises(LockError):
        loop_cycles.judge(record(stop=FIRST_EDGE + 6 * PERIOD), kvco_sign=-1, v_lock=V_LOCK)


def test_missing_column_fails():
    waves = record()
    del waves["ic2"]
    with pytest.raises(WaveError):
        loop_cycles.judge(waves, kvco_sign=-1, v_lock=V_LOCK)


def test_bad_sign_fails():
    with pytest.raises(LockError):
        loop_cycles.judge(record(), kvco_sign=0, v_lock=V_LOCK)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "loop_cycles.txt"
    path.write_text(" time ref fb\n0 0 0\n1e-12 x 0\n")
    with pytest.raises(WaveError):
        read_wrdata(path)
