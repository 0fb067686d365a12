import numpy as np
import pytest

from kisqua import monitor
from kisqua.monitor import Reading, compare, figures, quadrature_deg, read_log
from kisqua.waves import WaveError

PERIOD = 1 / 6e9
STEP = 2e-12
EDGE = 20e-12


def square(time, delay):
    """A 0 to 1.2 V clock with 20 ps linear edges, rising at delay."""
    phase = np.mod(time - delay, PERIOD) / PERIOD
    rise = EDGE / PERIOD
    level = np.where(phase < rise, phase / rise, np.where(phase < 0.5, 1.0,
                     np.where(phase < 0.5 + rise, 1 - (phase - 0.5) / rise, 0.0)))
    return 1.2 * level


def phases(errors, stop=200e-9):
    """Four phases whose quadrature error is errors[k] degrees from k x stop / len(errors) on."""
    time = np.arange(0, stop, STEP)
    lag = np.zeros_like(time)
    for number, error in enumerate(errors):
        lag[time >= number * stop / len(errors)] = (90 + error) / 360 * PERIOD
    return {
        "time": time,
        "v(i_p)": square(time, 0),
        "v(i_n)": square(time, PERIOD / 2),
        "v(q_p)": square(time, lag),
        "v(q_n)": square(time, lag + PERIOD / 2),
    }


def write_record(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def log_text(readings, requested=None):
    lines = ["Circuit: monitor bench", f"readings_requested = {len(readings) if requested is None else requested}"]
    for end, degrees_x8 in readings:
        lines.append(f"logic_reading t_ns={end} trim=20 degrees_x8={degrees_x8} reading_low=10 "
                     f"reading_high=40 centre_x4=0 cycles=41")
    return "\n".join(lines) + "\n"


def test_quadrature_known_skew():
    waves = phases([3.0, -5.0])
    assert quadrature_deg(waves, 10e-9, 90e-9) == pytest.approx(3.0, abs=0.02)
    assert quadrature_deg(waves, 110e-9, 190e-9) == pytest.approx(-5.0, abs=0.02)


def test_figures_against_the_phases():
    waves = phases([3.0, -5.0])
    readings = [Reading(end_ns=95, cycles=20, trim=20, degrees=3.0), Reading(end_ns=195, cycles=20, trim=44, degrees=-4.5)]
    result = figures(readings, waves)
    assert result["measured_1_deg"] == pytest.approx(3.0, abs=0.02)
    assert result["measured_2_deg"] == pytest.approx(-5.0, abs=0.02)
    assert result["error_deg"] == pytest.approx(0.5, abs=0.02)
    assert result["sign_errors"] == 0


def test_a_reading_twice_too_large_is_an_error_of_the_offset():
    error, wrong = compare([Reading(100, 41, 20, 6.0)], [3.0])
    assert error == pytest.approx(3.0)
    assert wrong == 0


def test_a_reading_of_the_wrong_sign_is_counted():
    error, wrong = compare([Reading(100, 41, 20, -3.0), Reading(300, 41, 44, 5.0)], [3.0, 5.2])
    assert wrong == 1
    assert error == pytest.approx(6.0)


def test_the_worst_error_in_either_order():
    first = [Reading(100, 41, 20, 3.5), Reading(300, 41, 44, -5.2)]
    assert compare(first, [3.0, -5.0])[0] == pytest.approx(0.5)
    assert compare(list(reversed(first)), [-5.0, 3.0])[0] == pytest.approx(0.5)


def test_a_small_offset_is_not_judged_for_its_sign():
    assert compare([Reading(100, 41, 32, -0.2)], [0.5])[1] == 0


def test_readings_and_measurements_must_pair():
    with pytest.raises(WaveError):
        compare([Reading(100, 41, 20, 3.0)], [3.0, 1.0])
    with pytest.raises(WaveError):
        compare([], [])


def test_log_reading(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text([(170, 24), (340, -40)]))
    readings = read_log(path)
    assert [reading.degrees for reading in readings] == [3.0, -5.0]
    assert [reading.end_ns for reading in readings] == [170, 340]


@pytest.mark.parametrize("text", [
    log_text([(170, 24)], requested=2),
    log_text([(170, 24)]).replace("readings_requested = 1\n", ""),
    log_text([(170, 24)]).replace("degrees_x8=24", "degrees_x8=2x4"),
    log_text([(170, 24)]).replace(" cycles=41", ""),
])
def test_log_that_cannot_be_read_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(WaveError):
        read_log(tmp_path / "run.log")


def test_main_end_to_end(tmp_path, capsys):
    write_record(tmp_path / "monitor.txt", phases([3.0, -5.0]))
    (tmp_path / "run.log").write_text(log_text([(95, 24), (195, -40)]).replace("cycles=41", "cycles=20"))
    assert monitor.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "error_deg = " in out and "sign_errors = 0" in out


def test_main_fails_without_the_record(tmp_path):
    (tmp_path / "run.log").write_text(log_text([(95, 24)]))
    assert monitor.main([str(tmp_path)]) == 1


def test_main_fails_on_a_window_without_phases(tmp_path):
    write_record(tmp_path / "monitor.txt", phases([3.0], stop=50e-9))
    (tmp_path / "run.log").write_text(log_text([(195, 24)]))
    assert monitor.main([str(tmp_path)]) == 1
