import numpy as np
import pytest

from kisqua import cm
from kisqua.waves import WaveError

F_OSC = 6.0e9
STEP = 3.3e-12
LENGTH = 60e-9
KICK = 3e-9


def waves(cm_tone=None, harmonic=0.0, diff=0.6, tap_offset=0.0, kick=0.0, extra=None):
    """Four windings with a differential 6 GHz oscillation and chosen common-mode content.

    cm_tone is (amplitude, Hz) of a sustained common-mode tone; harmonic is the amplitude
    of a 2f common-mode ripple; kick is a common-mode ringing at 9 GHz that dies in 1 ns;
    extra is a function of time added to the common mode of every winding.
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
        if extra is not None:
            common = common + extra(time)
        differential = diff * np.sin(2 * np.pi * F_OSC * time + phase)
        result[p] = common + differential / 2
        result[n] = common - differential / 2
    result["ct1i"] = np.full_like(time, 0.49)
    result["ct1q"] = np.full_like(time, 0.49 + tap_offset)
    return result


# KNOWN TONES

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


@pytest.mark.parametrize("frequency", [0.15e9, 0.3e9, 1.1e9])
def test_low_frequency_tone_reads_its_ratio(frequency):
    ratio, tone_hz, _, _ = cm.tone_ratio(*_winding(waves(cm_tone=(0.1, frequency))))
    assert ratio == pytest.approx(0.1 / 0.6, rel=0.03)
    assert tone_hz == pytest.approx(frequency, rel=0.03)


@pytest.mark.parametrize("offset", [-0.2e9, 0.15e9])
def test_tone_just_off_the_second_harmonic_counts(offset):
    data = waves(cm_tone=(0.1, 2 * F_OSC + offset), harmonic=0.15)
    ratio, tone_hz, _, _ = cm.tone_ratio(*_winding(data))
    assert ratio == pytest.approx(0.1 / 0.6, rel=0.03)
    assert tone_hz == pytest.approx(2 * F_OSC + offset, abs=10e6)


def test_clean_oscillation_reads_near_zero():
    ratio, _, _, _ = cm.tone_ratio(*_winding(waves()))
    assert ratio < 1e-3


def test_even_harmonics_are_excluded():
    fourth = lambda time: 0.1 * np.cos(2 * np.pi * 4 * F_OSC * time)
    ratio, _, _, _ = cm.tone_ratio(*_winding(waves(harmonic=0.15, extra=fourth)))
    assert ratio < 0.01


# SLOW COMMON MODE

def test_sustained_bias_ringing_reads_its_ratio():
    ringing = lambda time: 0.06 * np.sin(2 * np.pi * 40e6 * time)
    ratio, tone_hz, _, _ = cm.tone_ratio(*_winding(waves(extra=ringing)))
    assert ratio == pytest.approx(0.1, rel=0.03)
    assert tone_hz == 0.0


def test_drift_reads_half_its_change_over_the_window():
    drift = lambda time: 2e6 * time
    ratio, tone_hz, _, _ = cm.tone_ratio(*_winding(waves(harmonic=0.15, extra=drift)))
    assert ratio == pytest.approx(2e6 * cm.WINDOW_S / 2 / 0.6, rel=0.03)
    assert tone_hz == 0.0


# DYING RESPONSES

def test_dying_kick_does_not_count():
    ratio, _, _, _ = cm.tone_ratio(*_winding(waves(kick=0.3)))
    assert ratio < 1e-3


def bias_ringing(decay):
    def common(time):
        since = np.clip(time - KICK, 0.0, None)
        return 0.2 * np.exp(-since / decay) * np.sin(2 * np.pi * 40e6 * since)
    return common


def test_dying_bias_ringing_does_not_count():
    ratio, _, _, _ = cm.tone_ratio(*_winding(waves(extra=bias_ringing(3e-9))))
    assert ratio < 1e-3


def test_slowly_dying_bias_ringing_counts():
    ratio, tone_hz, _, _ = cm.tone_ratio(*_winding(waves(extra=bias_ringing(10e-9))))
    start = LENGTH - cm.WINDOW_S - KICK
    assert 0.2 * np.exp(-(start + 12.5e-9) / 10e-9) / 0.6 < ratio < 0.2 * np.exp(-start / 10e-9) / 0.6
    assert tone_hz == 0.0


def test_growing_tone_reads_its_late_amplitude():
    amplitude = lambda time: 1e-4 * np.exp(time / 10e-9)
    growing = lambda time: amplitude(time) * np.sin(2 * np.pi * 3e9 * time)
    ratio, _, _, _ = cm.tone_ratio(*_winding(waves(extra=growing)))
    assert amplitude(LENGTH - cm.WINDOW_S / 2) < 0.6 * ratio < amplitude(LENGTH)


# WORST OF SEVERAL

@pytest.mark.parametrize("slow_mv, tone_mv", [(60.0, 30.0), (30.0, 60.0)])
def test_worst_of_slow_and_spectral(slow_mv, tone_mv):
    ringing = lambda time: 1e-3 * slow_mv * np.sin(2 * np.pi * 40e6 * time)
    data = waves(cm_tone=(1e-3 * tone_mv, 4.5e9), extra=ringing)
    ratio, tone_hz, _, _ = cm.tone_ratio(*_winding(data))
    assert ratio == pytest.approx(1e-3 * max(slow_mv, tone_mv) / 0.6, rel=0.03)
    assert tone_hz == (0.0 if slow_mv > tone_mv else pytest.approx(4.5e9, rel=0.01))


@pytest.mark.parametrize("worse", [cm.WINDINGS[0], cm.WINDINGS[3]])
def test_worst_winding_picked(worse):
    data = waves(cm_tone=(0.03, 9e9))
    positive, negative = worse
    tone = 0.06 * np.sin(2 * np.pi * 3e9 * data["time"])
    data[positive] = data[positive] + tone
    data[negative] = data[negative] + tone
    assert cm.run_figures(data)["ratio"] == pytest.approx(0.1, rel=0.03)
    assert cm.run_figures(data)["tone_ghz"] == pytest.approx(3.0, rel=0.01)


# BAD RECORDS

def test_dead_ring_raises():
    with pytest.raises(WaveError):
        cm.tone_ratio(*_winding(waves(diff=0.0)))


def test_coarse_record_raises():
    data = waves()
    coarse = {name: values[::4] for name, values in data.items()}
    with pytest.raises(WaveError, match="step"):
        cm.tone_ratio(*_winding(coarse))


# FIGURES OF A BENCH RUN

@pytest.mark.parametrize("order", [("kick_both", "ramp"), ("ramp", "kick_both")])
def test_worst_run_picked_in_both_orders(order):
    bad, good = order
    runs = {name: waves() for name in cm.RUNS}
    runs[bad] = waves(cm_tone=(0.12, 9.5e9))
    runs[good] = waves(cm_tone=(0.03, 0.2e9))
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
    keep = short["time"] < cm.WINDOW_S
    short = {name: values[keep] for name, values in short.items()}
    with pytest.raises(WaveError, match="shorter"):
        cm.tone_ratio(*_winding(short))


def write_runs(folder, special=None, cut_s=None):
    names = ["time"] + [net for pair in cm.WINDINGS for net in pair] + ["ct1i", "ct1q"]
    for name in cm.RUNS:
        data = waves(cm_tone=(0.2, 9e9)) if name == special else waves()
        rows = np.column_stack([data[net] for net in names])
        if name == special and cut_s is not None:
            rows = rows[rows[:, 0] < cut_s]
        np.savetxt(folder / f"cm_{name}.txt", rows, header=" ".join(names), comments="")


def test_main_reads_written_runs(tmp_path, capsys):
    write_runs(tmp_path, special="kick_one")
    assert cm.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    ratio = float(next(line for line in out.splitlines() if line.startswith("cm_ratio =")).split("=")[1])
    assert ratio == pytest.approx(1 / 3, rel=0.02)


def test_main_refuses_a_run_that_stopped_early(tmp_path, capsys):
    write_runs(tmp_path, special="ramp", cut_s=20e-9)
    assert cm.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def _winding(data):
    return data["time"], data["p1i"], data["n1i"]
