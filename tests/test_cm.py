import numpy as np
import pytest

from kisqua import cm
from kisqua.waves import WaveError

F_OSC = 6.0e9
STEP = 3.3e-12
LENGTH = 20e-9


def waves(cm_tone=None, harmonic=0.0, diff=0.6, tap_offset=0.0, kick=0.0):
    """Four windings with a differential 6 GHz oscillation and chosen common-mode content.

    cm_tone is (amplitude, Hz) of a sustained common-mode tone; harmonic is the amplitude
    of a 2f common-mode ripple; kick is a common-mode ringing at 9 GHz that dies in 1 ns.
    """
    rng = np.random.default_rng(1)
    time = np.cumsum(rng.uniform(0.6, 1.0, int(LENGTH / STEP * 1.3)) * STEP)
    time = np.concatenate(([0.0], time[time < LENGTH]))
    result = {"time": time}
    for number, (p, n) in enumerate(cm.WINDINGS):
        phase = number * np.pi / 2
        common = 0.5 + harmonic * np.cos(2 * np.pi * 2 * F_OSC * time + 2 * phase)
        if cm_tone is not None:
            amplitude, frequency = cm_tone
            common = common + amplitude * np.sin(2 * np.pi * frequency * time + phase)
        common = common + kick * np.exp(-time / 1e-9) * np.sin(2 * np.pi * 9e9 * time)
        differential = diff * np.sin(2 * np.pi * F_OSC * time + phase)
        result[p] = common + differential / 2
        result[n] = common - differential / 2
    result["ct1i"] = np.full_like(time, 0.49)
    result["ct1q"] = np.full_like(time, 0.49 + tap_offset)
    return result


def test_off_frequency_tone_reads_its_ratio():
    ratio, tone_hz, diff_amp, f_osc = cm.tone_ratio(*_winding(waves(cm_tone=(0.2, 9e9))))
    assert ratio == pytest.approx(0.2 / 0.6, rel=0.02)
    assert tone_hz == pytest.approx(9e9, rel=0.01)
    assert diff_amp == pytest.approx(0.6, rel=0.01)
    assert f_osc == pytest.approx(F_OSC, rel=1e-3)


def test_tone_at_the_oscillation_frequency_counts():
    ratio, tone_hz, _, _ = cm.tone_ratio(*_winding(waves(cm_tone=(0.06, F_OSC))))
    assert ratio == pytest.approx(0.1, rel=0.02)
    assert tone_hz == pytest.approx(F_OSC, rel=0.01)


def test_clean_oscillation_reads_near_zero():
    ratio, _, _, _ = cm.tone_ratio(*_winding(waves()))
    assert ratio < 1e-3


def test_even_harmonic_is_excluded():
    ratio, _, _, _ = cm.tone_ratio(*_winding(waves(harmonic=0.15)))
    assert ratio < 0.01


def test_dying_kick_does_not_count():
    ratio, _, _, _ = cm.tone_ratio(*_winding(waves(kick=0.3)))
    assert ratio < 1e-3


def test_dead_ring_raises():
    with pytest.raises(WaveError):
        cm.tone_ratio(*_winding(waves(diff=0.0)))


@pytest.mark.parametrize("order", [("kick_both", "ramp"), ("ramp", "kick_both")])
def test_worst_run_picked_in_both_orders(order):
    bad, good = order
    runs = {name: waves() for name in cm.RUNS}
    runs[bad] = waves(cm_tone=(0.12, 9.5e9))
    runs[good] = waves(cm_tone=(0.03, 3e9))
    result = cm.figures(runs)
    assert result["cm_ratio"] == pytest.approx(0.2, rel=0.03)
    assert result[f"cm_ratio_{bad}"] == pytest.approx(0.2, rel=0.03)
    assert result[f"cm_ratio_{good}"] == pytest.approx(0.05, rel=0.03)


def test_tap_difference_and_end_amplitude():
    runs = {name: waves() for name in cm.RUNS}
    runs["ramp"] = waves(tap_offset=0.012)
    result = cm.figures(runs)
    assert result["tap_delta_ramp_mv"] == pytest.approx(12.0, rel=1e-6)
    assert result["tap_delta_kick_both_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["diff_amp_ramp_v"] == pytest.approx(0.6, rel=0.01)


def test_missing_run_raises():
    runs = {name: waves() for name in cm.RUNS[:2]}
    with pytest.raises(WaveError, match="ramp"):
        cm.figures(runs)


def test_missing_file_fails(tmp_path):
    assert cm.main([str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    for name in cm.RUNS:
        (tmp_path / f"cm_{name}.txt").write_text((
            "time p1i n1i\n0 0.5 0.5\n1e-12 0.5\n"))
    assert cm.main([str(tmp_path)]) == 1


def test_garbled_case_file_raises(request):
    from kisqua.waves import read_wrdata

    with pytest.raises(WaveError):
        read_wrdata(request.path.parent / "cases" / "cm_garbled.txt")


def test_short_run_raises():
    short = waves()
    keep = short["time"] < 8e-9
    short = {name: values[keep] for name, values in short.items()}
    with pytest.raises(WaveError, match="shorter"):
        cm.tone_ratio(*_winding(short))


def test_main_reads_written_runs(tmp_path, capsys):
    for name in cm.RUNS:
        data = waves(cm_tone=(0.2, 9e9)) if name == "kick_one" else waves()
        names = ["time"] + [net for pair in cm.WINDINGS for net in pair] + ["ct1i", "ct1q"]
        rows = np.column_stack([data[net] for net in names])
        np.savetxt(tmp_path / f"cm_{name}.txt", rows, header=" ".join(names), comments="")
    assert cm.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    ratio = float(next(line for line in out.splitlines() if line.startswith("cm_ratio =")).split("=")[1])
    assert ratio == pytest.approx(1 / 3, rel=0.02)


def _winding(data):
    return data["time"], data["p1i"], data["n1i"]
