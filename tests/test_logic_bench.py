import numpy as np
import pytest

from kisqua import logic_bench as bench
from kisqua.vcd import Dump, read_vcd
from kisqua.waves import WaveError

CASES = "cases"

SHORT_DUMP = """\
$date December 21, 2026 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! d_lock $end
$var wire 1 " d_fail $end
$var wire 1 # d_b1 $end
$var wire 1 $ d_b0 $end
$enddefinitions $end
$dumpvars
0!
x"
0#
0$
$end
#1000000
0"
1$
#2000000
1!
1#
#5000000
0!
0$
"""

# an unknown value character on the last line
GARBLED_DUMP = """\
$timescale 1 fs $end
$var wire 1 ! d_lock $end
$enddefinitions $end
#1000
1!
#2000
q!
"""


def card(step=30e6, top=6.4e9, span=-100e6, best=None):
    """A linear table: band k runs at top - k x step at the low window end."""
    parameters = {"shape1": 0.25, "shape2": 0.5, "shape3": 0.75, "v_low": 0.3, "v_high": 0.9}
    for band in range(32):
        parameters[f"f_low{band}"] = top - band * step
        parameters[f"f_high{band}"] = top - band * step + span
    if best is not None:
        # every band far off but one, so the nearest is known
        for band in range(32):
            parameters[f"f_low{band}"] = 7e9 if band != best else 6.05e9
            parameters[f"f_high{band}"] = parameters[f"f_low{band}"] + span
    return parameters


def cases_path(request, name):
    return request.path.parent / CASES / name


# MODEL LAW

def test_frequency_at_the_knots_and_beyond():
    parameters = card()
    parameters["shape2"] = 0.6
    assert bench.frequency(parameters, 0, 0.3) == pytest.approx(6.4e9)
    assert bench.frequency(parameters, 0, 0.9) == pytest.approx(6.3e9)
    assert bench.frequency(parameters, 2, 0.6) == pytest.approx(6.34e9 - 60e6)
    # the end segments carry on past the window
    assert bench.frequency(parameters, 0, 0.15) == pytest.approx(6.4e9 + 25e6)
    assert bench.frequency(parameters, 0, 0.3, shift=0.75e9) == pytest.approx(7.15e9)


@pytest.mark.parametrize("best", [5, 27])
def test_nearest_band_wherever_it_is(best):
    assert bench.nearest_band(card(best=best)) == best


def test_nearest_band_of_the_committed_table():
    # band 12 runs at 5.998 GHz at 0.6 V and band 11 at 6.026 GHz (tune, schematic, typical)
    assert bench.nearest_band(bench.read_card()) == 12


def test_vtune_for_inverts_the_law():
    parameters = card()
    voltage = bench.vtune_for(parameters, 10, 6.05e9)
    assert bench.frequency(parameters, 10, voltage) == pytest.approx(6.05e9, abs=1.0)
    with pytest.raises(WaveError):
        bench.vtune_for(parameters, 31, 6.05e9)


def test_quadrature_error_follows_the_trim_law():
    assert bench.quadrature_error(0, raw=0) == pytest.approx(-10.8)
    assert bench.quadrature_error(63, raw=0) == pytest.approx(10.85)
    assert bench.quadrature_error(8, raw=3) == pytest.approx(79.2 + 2.75 + 3 - 90)
    assert bench.quadrature_error(48) > 0 > bench.quadrature_error(8)


@pytest.mark.parametrize("raw, best", [(3.0, 23), (0.0, 31), (-3.0, 40)])
def test_best_trim_of_the_model(raw, best):
    # raw 3: code 22 leaves -0.236 degrees and 23 +0.108; raw 0: 31 leaves -0.14 and 32 +0.16;
    # raw -3: 40 leaves +0.044
    assert bench.best_trim(raw) == best


# MONITOR LAW

def test_trip_code_is_the_floor_on_the_ladder():
    assert bench.trip_code(64, 4, chopped=0, cal=0, error_deg=1.1) == 68
    assert bench.trip_code(64, 4, chopped=1, cal=0, error_deg=1.1) == 59
    assert bench.trip_code(64, 4, chopped=0, cal=1, error_deg=1.1) == 90
    assert bench.trip_code(64, 4, chopped=0, cal=0, error_deg=20) == 127
    assert bench.trip_code(64, 4, chopped=1, cal=0, error_deg=20) == 0


@pytest.mark.parametrize("error, eighths", [(2.0, 16), (-2.0, -16)])
def test_degrees_of_a_known_reading(error, eighths):
    # centre 64.3, gain 4: trip codes 94 and 33 with cal, 72 and 56 without (both signs mirrored),
    # so R = +-16 and Rcal - R = 45, and 5.625 x 16 / 45 = 2.0 degrees
    assert bench.expected_degrees(64.3, 4, error) == eighths


@pytest.mark.parametrize("gain", [2.5, 4.0, 6.0])
def test_degrees_do_not_follow_the_gain(gain):
    assert abs(bench.expected_degrees(64.3, gain, 3.1) / 8 - 3.1) < 0.25


def test_degrees_saturate_and_flag_a_missing_gain():
    assert bench.expected_degrees(64, 6, 12.0) == 127
    assert bench.expected_degrees(64, 6, -12.0) == -127
    assert bench.expected_degrees(64, 0, 2.0) == -128


@pytest.mark.parametrize("reading, error, agrees", [
    (16, 2.0, True), (-16, -2.0, True), (16, 2.5, False), (-16, 2.0, False), (0, 0.1, False), (None, 2.0, False)])
def test_reading_agrees_with_the_model(reading, error, agrees):
    assert bench.reading_agrees(reading, error) == agrees


def test_card_without_every_band_fails(request):
    with pytest.raises(WaveError):
        bench.read_card(cases_path(request, "qvco_card_short.spice"))
    with pytest.raises(WaveError):
        bench.read_card(cases_path(request, "no_such_card.spice"))


# PHASE ERROR

def edges(error_ps, cycles=40):
    ref = 2e-9 + 4e-9 * np.arange(cycles)
    return ref, ref + 1e-12 * np.asarray(error_ps)


def test_settled_loop_has_the_known_error():
    ref, fb = edges(np.full(40, 3.0))
    errors = bench.phase_errors_ps(ref, fb, ref[-1])
    assert errors.size == 20
    assert errors.mean() == pytest.approx(3.0, abs=1e-6)
    assert bench.settled(errors)


def test_early_fb_reads_negative():
    ref, fb = edges(np.full(40, -30.0))
    assert bench.phase_errors_ps(ref, fb, ref[-1]).mean() == pytest.approx(-30.0, abs=1e-6)


@pytest.mark.parametrize("ramp", [np.linspace(0, 30, 40), np.linspace(30, 0, 40)])
def test_moving_error_is_not_settled(ramp):
    ref, fb = edges(ramp)
    assert not bench.settled(bench.phase_errors_ps(ref, fb, ref[-1]))


def test_large_mean_is_not_settled():
    ref, fb = edges(np.full(40, 60.0))
    assert not bench.settled(bench.phase_errors_ps(ref, fb, ref[-1]))


def test_missing_fb_edge_is_not_settled():
    ref, fb = edges(np.zeros(40))
    assert not bench.settled(bench.phase_errors_ps(ref, np.delete(fb, 35), ref[-1]))


def test_too_few_ref_edges_fail():
    ref, fb = edges(np.zeros(10), cycles=10)
    with pytest.raises(WaveError):
        bench.phase_errors_ps(ref, fb, ref[-1])


# DUMPS

def dump_file(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_dump_values_edges_and_buses(tmp_path):
    dump = read_vcd(dump_file(tmp_path, "short.vcd", SHORT_DUMP))
    assert dump.edges("d_lock") == [pytest.approx(2e-9)]
    assert dump.edges("d_lock", rising=False) == [pytest.approx(5e-9)]
    assert dump.value("d_fail", 0.5e-9) is None
    assert dump.value("d_fail", 1e-9) == 0
    assert dump.bus(["d_b1", "d_b0"], 1.5e-9) == 1
    assert dump.bus(["d_b1", "d_b0"], 3e-9) == 3
    assert dump.bus(["d_b1", "d_b0"], 6e-9) == 2
    assert dump.ever("d_lock", 1, 0, 3e-9)
    assert not dump.ever("d_lock", 1, 5.5e-9, 9e-9)


def test_garbled_or_missing_dump_fails(tmp_path):
    with pytest.raises(WaveError):
        read_vcd(dump_file(tmp_path, "garbled.vcd", GARBLED_DUMP))
    with pytest.raises(WaveError):
        read_vcd(tmp_path / "no_such.vcd")
    with pytest.raises(WaveError):
        read_vcd(dump_file(tmp_path, "short.vcd", SHORT_DUMP)).signal("d_hold")


@pytest.mark.parametrize("reading, error, agrees", [
    (10, 2.0, True), (-10, -2.0, True), (10, -2.0, False), (-10, 2.0, False), (0, 2.0, False), (None, 2.0, False)])
def test_reading_sign(reading, error, agrees):
    assert bench.sign_agrees(reading, error) == agrees


def test_signed_reading():
    assert bench.signed_byte(250) == -6
    assert bench.signed_byte(6) == 6
    assert bench.signed_byte(None) is None


# CASE CHECKS

def lock_dump(rises=(), falls=(), fail=()):
    changes = {"d_lock": [(0.0, 0)], "d_fail": [(0.0, 0)]}
    changes["d_lock"] += sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    changes["d_fail"] += [(time, 1) for time in fail]
    return Dump(changes)


def test_locked_needs_lock_high_and_no_failure():
    assert bench.locked_at(lock_dump(rises=[70e-6]), 80e-6)
    assert not bench.locked_at(lock_dump(rises=[70e-6]), 60e-6)
    assert not bench.locked_at(lock_dump(rises=[70e-6], falls=[75e-6]), 80e-6)
    assert not bench.locked_at(lock_dump(rises=[70e-6], fail=[72e-6]), 80e-6)


def test_failed_search_flagged_without_lock():
    checks = bench.Checks()
    case = bench.Case("failed_search", 80e-6)
    assert bench.check_failed_search(lock_dump(fail=[70e-6]), case, checks)
    assert checks.failures == 0


def test_failed_search_with_a_lock_pulse_fails():
    checks = bench.Checks()
    case = bench.Case("failed_search", 80e-6)
    bench.check_failed_search(lock_dump(rises=[60e-6], falls=[61e-6], fail=[70e-6]), case, checks)
    assert checks.failures == 1


def test_failed_search_unflagged_fails():
    checks = bench.Checks()
    assert not bench.check_failed_search(lock_dump(), bench.Case("failed_search", 80e-6), checks)
    assert checks.failures == 1


@pytest.mark.parametrize("delay, failures", [(20e-6, 0), (30e-6, 1), (None, 1)])
def test_lock_loss_within_the_allowed_time(delay, failures):
    checks = bench.Checks()
    case = bench.Case("lock_loss", 120e-6, t_open=80e-6)
    falls = [] if delay is None else [80e-6 + delay]
    bench.check_lock_loss(lock_dump(rises=[70e-6], falls=falls), case, checks)
    assert checks.failures == failures


def test_lock_loss_allowance_is_two_fb_cycles():
    # 2 MHz at 6 GHz is 83.3 kHz at fb, so two cycles take 24 us
    assert bench.clear_time_allowed(2e6) == pytest.approx(24e-6 + bench.HOLD_SETTLE)


@pytest.mark.parametrize("falls, failures", [([], 0), ([95e-6], 1)])
def test_lock_hold_stays_high(falls, failures):
    checks = bench.Checks()
    case = bench.Case("lock_hold", 120e-6, t_open=80e-6)
    bench.check_lock_hold(lock_dump(rises=[70e-6], falls=falls), case, checks)
    assert checks.failures == failures


def bus_dump(changes):
    """Dump of the trim and read-back buses from (time, trim, read byte) entries, lock and fail low."""
    signals = {name: [] for name in bench.TRIM_BITS + bench.READ_BITS + ["d_lock", "d_fail"]}
    signals["d_lock"].append((0.0, 0))
    signals["d_fail"].append((0.0, 0))
    for time, trim, byte in changes:
        for index, name in enumerate(bench.TRIM_BITS):
            signals[name].append((time, (trim >> (5 - index)) & 1))
        for index, name in enumerate(bench.READ_BITS):
            signals[name].append((time, (byte >> (7 - index)) & 1))
    return Dump(signals)


def trim_case_dump(trim, degrees, low=0, high=45):
    start = bench.TIMING.trim_end - 4 * bench.TIMING.register_read
    values = [degrees & 0xFF, low & 0xFF, high & 0xFF]
    changes = [(0.0, 32, 0)]
    for index, value in enumerate(values):
        changes.append((bench.at_cycle(start + index * bench.TIMING.register_read + 1), trim, value))
    return bus_dump(changes)


def test_trim_check_passes_the_best_code_and_its_reading():
    case = bench.Case("cold_start", 1e-4, centre=66.4, gain=2.7)
    error = bench.quadrature_error(23)
    checks = bench.Checks()
    bench.check_trim(trim_case_dump(23, bench.expected_degrees(66.4, 2.7, error)), case, checks)
    assert checks.failures == 0


@pytest.mark.parametrize("trim, degrees", [(25, None), (23, 16), (23, -2)])
def test_trim_check_fails_a_far_code_or_a_wrong_reading(trim, degrees):
    case = bench.Case("cold_start", 1e-4, centre=66.4, gain=2.7)
    if degrees is None:
        degrees = bench.expected_degrees(66.4, 2.7, bench.quadrature_error(trim))
    checks = bench.Checks()
    bench.check_trim(trim_case_dump(trim, degrees), case, checks)
    assert checks.failures == 1


def test_trim_check_fails_without_a_read_back():
    case = bench.Case("cold_start", 1e-4)
    signals = {name: [(0.0, None)] for name in bench.TRIM_BITS + bench.READ_BITS}
    checks = bench.Checks()
    bench.check_trim(Dump(signals), case, checks)
    assert checks.failures == 2


def test_cold_start_reads_the_registers_and_both_forced_codes():
    cold = bench.cases(bench.read_card())[0]
    assert cold.name == "cold_start" and (cold.centre, cold.gain) == (66.4, 2.7)
    forced = [data for _, address, data, write in cold.writes if address == bench.ADDRESS_TRIM_FORCED and write]
    assert forced == list(bench.FORCED_TRIMS)
    reads = [address for _, address, _, write in cold.writes if not write]
    assert reads[:3] == [bench.ADDRESS_DEGREES, bench.ADDRESS_READ_LOW, bench.ADDRESS_READ_HIGH]


def hold_dump(falls):
    changes = [(0.0, 0), (12e-6, 1)] + [(time, level) for fall in falls for time, level in ((fall, 0),)]
    return Dump({"d_hold": changes})


@pytest.mark.parametrize("falls, failures", [([80.1e-6], 0), ([79.0e-6], 1), ([], 1), ([97e-6], 1)])
def test_cal_hold_must_fall_inside_the_detector_window(falls, failures):
    case = bench.Case("cold_start", 1.2e-4, t_open=96e-6, detector_from=79.6e-6)
    checks = bench.Checks()
    bench.check_detector_window(hold_dump(falls), case, checks)
    assert checks.failures == failures


def test_detector_pulses_reach_the_cut():
    case = bench.Case("cold_start", 1.2e-4, t_open=96e-6, detector_from=79.6e-6)
    assert case.detector_pulses() * 4e-9 >= 96e-6 - 79.6e-6
    assert case.detector_pulses() * 4e-9 < 96e-6 - 79.6e-6 + 8e-9
    assert bench.Case("failed_search", 8e-5).detector_pulses() == 0


def test_register_writes_land_on_falling_ref_edges():
    case = bench.Case("cold_start", 1e-6, writes=[(10, 3, 0x38, 1)])
    lines = case.registers().splitlines()
    time, *bits = lines[1].split()
    assert float(time) == pytest.approx(2e-9 + 10.5 * 4e-9)
    assert "".join(bit[0] for bit in bits) == "0011" + "00111000" + "1"


# FAILED RUNS

def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(bench, "OSDI", tmp_path / "qvco.osdi")
    (tmp_path / "qvco.osdi").write_bytes(b"")
    (tmp_path / "rtl").mkdir()
    assert bench.main([str(tmp_path / "rtl")]) == 1


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(bench, "OSDI", tmp_path / "no_such.osdi")
    assert bench.main([str(tmp_path)]) == 1


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    logic = tmp_path / "kisqua_ctrl"
    logic.write_bytes(b"")
    with pytest.raises(WaveError):
        bench.simulate(bench.Case("cold_start", 1e-6), tmp_path / "case", logic)


def test_run_that_stops_early_fails(tmp_path, monkeypatch):
    # a stand-in simulator that writes a log ending before tstop
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'end_time 5e-07'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    logic = tmp_path / "kisqua_ctrl"
    logic.write_bytes(b"")
    with pytest.raises(WaveError):
        bench.simulate(bench.Case("cold_start", 1e-6), tmp_path / "case", logic)
