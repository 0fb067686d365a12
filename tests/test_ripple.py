from pathlib import Path

import numpy as np
import pytest

from kisqua import ripple
from kisqua.waves import WaveError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 6e9
START, STOP = 220e-9, 420e-9
STEP = 1e-12
SUPPLY = 1.14


def edges_with(amplitudes, phases=(0.0, 0.0, 0.0), drift=0.0, offset=3e-12):
    """Rising edges of a 6 GHz clock whose timing moves by sin terms at 10, 20 and 30 MHz (s),
    plus a frequency error drift (s per s)."""
    grid = START + offset + np.arange(int((STOP - START) / PERIOD) - 1) * PERIOD
    moved = grid * (1 + drift)
    for harmonic, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        moved = moved + amplitude * np.sin(2 * np.pi * harmonic * ripple.RIPPLE_HZ * grid + phase)
    return moved


def square(time, rising, period, high=SUPPLY, edge=20e-12):
    """A clock of the given rising edges, high for half a period, with linear edges."""
    value = np.zeros(time.size)
    index = np.searchsorted(rising, time, side="right") - 1
    since = time - rising[np.clip(index, 0, None)]
    since[index < 0] = -1.0
    up = np.clip(since / edge + 0.5, 0, 1)
    down = np.clip((since - period / 2) / edge + 0.5, 0, 1)
    value = np.where(index < 0, 0.0, up - down)
    return high * value


def record(edges, vco_cycles=24):
    time = np.arange(START, STOP, STEP)
    ref_edges = START + 1.1e-9 + np.arange(0, 60) * 4e-9
    ref_edges = ref_edges[ref_edges < STOP]
    return {
        "time": time,
        "v(i_p)": square(time, edges, PERIOD),
        "v(ref)": square(time, ref_edges, 4e-9),
        "v(fb)": np.zeros(time.size),
        "v(xdut.vtune)": 0.56 + 3.8e-3 * np.sin(2 * np.pi * 10e6 * time),
        "v(vdd)": SUPPLY + 0.01 * np.sin(2 * np.pi * 10e6 * time),
    }


def test_sine_of_known_size():
    # 2 ps amplitude at 10 MHz is 4 ps peak-to-peak; a factor of 2 either way would miss
    pp, fundamental, residual = ripple.periodic_fit(edges_with((2e-12, 0, 0)))
    assert pp == pytest.approx(4e-12, rel=0.01)
    assert fundamental == pytest.approx(2e-12, rel=0.01)
    assert residual < 1e-15


def test_frequency_error_and_offset_are_not_jitter():
    pp, _, _ = ripple.periodic_fit(edges_with((1e-12, 0, 0), drift=2e-6, offset=50e-12))
    assert pp == pytest.approx(2e-12, rel=0.01)


def test_harmonics_add_with_their_phases():
    # a 10 MHz sine with its third harmonic in phase flattens the peaks: pp below the sum of amplitudes
    amplitude = 1e-12
    third = amplitude / 3
    pp, _, _ = ripple.periodic_fit(edges_with((amplitude, 0, third)))
    time = np.linspace(0, 1e-7, 20001)
    expected = np.ptp(amplitude * np.sin(2 * np.pi * 1e7 * time) + third * np.sin(2 * np.pi * 3e7 * time))
    assert pp == pytest.approx(expected, rel=0.01)
    assert pp < 2 * (amplitude + third) * 0.95


def test_record_gives_jitter_and_tones():
    result = ripple.figures(record(edges_with((1.5e-12, 0.2e-12, 0))))
    time = np.linspace(0, 1e-7, 20001)
    expected = np.ptp(1.5 * np.sin(2 * np.pi * 1e7 * time) + 0.2 * np.sin(2 * np.pi * 2e7 * time))
    assert result["jitter_pp_ps"] == pytest.approx(expected, rel=0.02)
    assert result["supply_ripple_pp_mv"] == pytest.approx(20.0, rel=0.01)
    assert result["vtune_ripple_amplitude_mv"] == pytest.approx(3.8, rel=0.01)
    assert result["counts_min"] == 24 and result["counts_max"] == 24


def test_unlocked_loop_fails():
    # a clock 1 % fast gains a cycle every four reference cycles
    edges = START + 3e-12 + np.arange(int((STOP - START) / PERIOD * 1.01) - 1) * PERIOD / 1.01
    with pytest.raises(WaveError, match="not locked"):
        ripple.figures(record(edges))


def test_short_record_fails():
    waves = record(edges_with((1e-12, 0, 0)))
    keep = waves["time"] < START + 150e-9
    with pytest.raises(WaveError, match="ripple periods"):
        ripple.figures({name: value[keep] for name, value in waves.items()})


def test_missing_vector_fails():
    waves = record(edges_with((1e-12, 0, 0)))
    del waves["v(i_p)"]
    with pytest.raises(WaveError, match="no vector"):
        ripple.figures(waves)


def test_missing_and_garbled_files_fail(tmp_path):
    assert ripple.main([str(tmp_path)]) == 1
    (tmp_path / ripple.RECORD).write_text((CASES / "ripple_garbled.txt").read_text())
    assert ripple.main([str(tmp_path)]) == 1
