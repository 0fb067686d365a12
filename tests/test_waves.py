import numpy as np
import pytest

from kisqua import waves


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "a.txt", " time v(a) i(v1)\n 0 1 2\n 1e-9 3 4\n")
    data = waves.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "i(v1)"]
    assert data["v(a)"][1] == 3.0


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 1e-9 1\n 0 1\n",
    " time v(a)\n 0 nan\n",
])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(write(tmp_path / "bad.txt", text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "none.txt")


def test_column_missing():
    with pytest.raises(waves.WaveError):
        waves.column({"time": np.zeros(2)}, "v(x)")


def test_crossings_edges():
    time = np.linspace(0, 3e-9, 3001)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = waves.crossings(time, value, 0.0, "rise")
    falling = waves.crossings(time, value, 0.0, "fall")
    assert rising == pytest.approx([1e-9, 2e-9], abs=1e-13)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-13)
    assert waves.crossings(time, value, 0.0, "both").size == 5


def test_crossings_level():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert waves.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_unknown_edge():
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency():
    time = np.linspace(0, 20e-9, 20001)
    value = np.sin(2 * np.pi * 6e8 * time)
    assert waves.frequency(time, value, 0.0) == pytest.approx(6e8, rel=1e-4)
    with pytest.raises(waves.WaveError):
        waves.frequency(time, value, 2.0)


def test_print_figure(capsys):
    waves.print_figure("fmin_ghz", 5.8123456)
    assert capsys.readouterr().out == "fmin_ghz = 5.81235\n"
    with pytest.raises(waves.WaveError):
        waves.print_figure("x", float("nan"))
