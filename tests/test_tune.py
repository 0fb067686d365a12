import random

import pytest

from kisqua import tune
from kisqua.waves import WaveError

HEADER = " ".join(tune.COLUMNS)
STEPS = (0.3, 0.45, 0.6, 0.75, 0.9)


def frequency(band, vtune, kvco=-0.15, step=0.03, top=6.5):
    """Linear synthetic oscillator: band up and vtune up both lower the frequency (GHz)."""
    return top - step * band + kvco * (vtune - 0.3)


def table(model=frequency, bands=range(tune.BANDS)):
    rows = []
    for band in bands:
        voltages = STEPS if band == tune.MIDDLE_BAND else (STEPS[0], STEPS[-1])
        for vtune in voltages:
            rows.append([band, vtune, model(band, vtune), 0.9, 8.75, 1.2])
    return rows


def write(path, rows, header=HEADER):
    lines = [header] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(tmp_path, rows):
    return tune.figures(tune.read_points(write(tmp_path / tune.POINTS_FILE, rows)))


def test_linear_table_known_figures(tmp_path):
    result = figures_of(tmp_path, table())
    assert result["fmax_ghz"] == pytest.approx(6.5)
    assert result["fmin_ghz"] == pytest.approx(6.5 - 0.03 * 31 - 0.15 * 0.6)
    # each band spans 90 MHz and the next starts 30 MHz lower
    assert result["overlap_mhz"] == pytest.approx(60.0)
    assert result["step_max_mhz"] == pytest.approx(30.0)
    assert result["fine_to_step"] == pytest.approx(3.0)
    for number in range(1, 5):
        assert result[f"kvco_seg{number}_mhz_per_v"] == pytest.approx(-150.0)
    assert result["kvco_avg_mhz_per_v"] == pytest.approx(-150.0)
    assert result["kvco_mid_mhz_per_v"] == pytest.approx(-150.0)
    assert result["kvco_min_ratio"] == pytest.approx(1.0)


def test_gap_gives_negative_overlap(tmp_path):
    # fine range 30 MHz against a 50 MHz step leaves 20 MHz gaps
    rows = table(lambda band, vtune: frequency(band, vtune, kvco=-0.05, step=0.05))
    assert figures_of(tmp_path, rows)["overlap_mhz"] == pytest.approx(-20.0)


@pytest.mark.parametrize("worst", [3, 27])
def test_smallest_overlap_is_picked_wherever_it_is(tmp_path, worst):
    def model(band, vtune):
        # band `worst` sits 40 MHz high, so it overlaps its lower neighbour by only 20 MHz
        return frequency(band, vtune) + (0.04 if band == worst else 0.0)

    rows = table(model)
    random.Random(worst).shuffle(rows)
    result = figures_of(tmp_path, rows)
    assert result["overlap_mhz"] == pytest.approx(20.0)
    assert result["step_max_mhz"] == pytest.approx(70.0)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(tmp_path, order):
    rows = table()[::order]
    result = figures_of(tmp_path, rows)
    assert result["fmin_ghz"] < result["fmax_ghz"]
    assert result["fmax_ghz"] == pytest.approx(6.5)


def test_kvco_sign_and_segments_kept(tmp_path):
    curve = {0.3: 0.0, 0.45: 0.015, 0.6: 0.045, 0.75: 0.075, 0.9: 0.09}

    def rising(band, vtune):
        return 6.0 - 0.03 * band + curve[vtune] if band == tune.MIDDLE_BAND else frequency(band, vtune)

    result = figures_of(tmp_path, table(rising))
    assert result["kvco_seg1_mhz_per_v"] == pytest.approx(100.0)
    assert result["kvco_seg2_mhz_per_v"] == pytest.approx(200.0)
    assert result["kvco_seg3_mhz_per_v"] == pytest.approx(200.0)
    assert result["kvco_seg4_mhz_per_v"] == pytest.approx(100.0)
    assert result["kvco_avg_mhz_per_v"] == pytest.approx(150.0)
    assert result["kvco_mid_mhz_per_v"] == pytest.approx(200.0)
    assert result["kvco_min_ratio"] == pytest.approx(2 / 3)


def test_power_from_middle_point(tmp_path):
    points = tune.read_points(write(tmp_path / tune.POINTS_FILE, table()))
    assert tune.power_mw(points) == pytest.approx(10.5)


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / tune.POINTS_FILE, table())
    assert tune.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "overlap_mhz = 60" in lines
    assert any(line.startswith("kvco_seg4_mhz_per_v = -150") for line in lines)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveError):
        tune.read_points(tmp_path / "absent.txt")
    assert tune.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["tune_points_garbled.txt", "tune_points_short_row.txt"])
def test_garbled_case_files_raise(case, request):
    path = request.path.parent / "cases" / case
    with pytest.raises(WaveError):
        tune.figures(tune.read_points(path))


def test_missing_band_raises(tmp_path):
    rows = [row for row in table() if row[0] != 7]
    with pytest.raises(WaveError, match="7"):
        figures_of(tmp_path, rows)


def test_dead_point_raises(tmp_path):
    rows = table()
    rows[10][3] = 0.001
    with pytest.raises(WaveError, match="did not run"):
        figures_of(tmp_path, rows)


def test_failed_measure_raises(tmp_path):
    rows = table()
    rows[4][2] = 1.1e-8  # what a measure left at its -1 s default gives
    with pytest.raises(WaveError):
        figures_of(tmp_path, rows)


def test_wrong_header_raises(tmp_path):
    with pytest.raises(WaveError):
        tune.read_points(write(tmp_path / "t.txt", table(), header="band vtune freq"))


def test_typical_run_case(request):
    """A table written by the tune bench at the typical corner (schematic)."""
    path = request.path.parent / "cases" / "tune_points_typical.txt"
    result = tune.figures(tune.read_points(path))
    assert 5.45 < result["fmin_ghz"] < 5.6
    assert 6.4 < result["fmax_ghz"] < 6.55
    assert result["overlap_mhz"] > 0
    assert result["kvco_avg_mhz_per_v"] < 0
