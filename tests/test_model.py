import cmath
import math
import shutil
import subprocess

import numpy as np
import pytest

from kisqua import model
from kisqua.waves import WaveError

PLAN = {"kpd": 200e-6 / (2 * math.pi), "r": 12e3, "c1": 50e-12, "c2": 0.7e-12, "kvco": 150e6}


def plan_loop(frequency, kpd, r, c1, c2, kvco, n=24):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    impedance = 1 / (s * c2 + s * c1 / (1 + s * r * c1))
    open_loop = kpd * impedance * 2 * math.pi * kvco / s / n
    return open_loop / (1 + open_loop), 1 / (1 + open_loop)


def brute_force(frequency, response):
    """Bandwidth and peaking read off a dense sweep without interpolation."""
    gain = 20 * np.log10(np.abs(response))
    peak = np.argmax(gain)
    return frequency[peak + np.flatnonzero(gain[peak:] < -3)[0]], gain[peak]


# CLOSED LOOP

def test_first_order_loop_has_its_corner():
    frequency = np.logspace(4, 9, 501)
    response = 1 / (1 + 1j * frequency / 3e6)
    bandwidth, peaking = model.closed_loop_figures(frequency, response)
    assert bandwidth == pytest.approx(3e6, rel=0.01)
    assert peaking == 0.0


def test_second_order_loop_peaking():
    zeta, natural = 0.3, 2e6
    frequency = np.logspace(4, 9, 501)
    s = 2j * math.pi * frequency
    w = 2 * math.pi * natural
    response = w ** 2 / (s ** 2 + 2 * zeta * w * s + w ** 2)
    bandwidth, peaking = model.closed_loop_figures(frequency, response)
    expected_peak = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))
    expected_bw = natural * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    assert peaking == pytest.approx(expected_peak, abs=0.05)
    assert bandwidth == pytest.approx(expected_bw, rel=0.01)


def test_plan_loop_against_dense_sweep():
    coarse = np.logspace(4, 9, 501)
    dense = np.logspace(5, 8, 300001)
    closed, _ = plan_loop(coarse, **PLAN)
    bandwidth, peaking = model.closed_loop_figures(coarse, closed)
    expected_bw, expected_peak = brute_force(dense, plan_loop(dense, **PLAN)[0])
    assert bandwidth == pytest.approx(expected_bw, rel=0.005)
    assert peaking == pytest.approx(expected_peak, abs=0.02)
    assert 2e6 < bandwidth < 4e6
    doubled, _ = plan_loop(coarse, **dict(PLAN, kvco=2 * PLAN["kvco"]))
    assert model.closed_loop_figures(coarse, doubled)[0] > 1.5 * bandwidth


def test_phase_margin_of_the_plan_loop():
    frequency = np.logspace(4, 9, 501)
    closed, _ = plan_loop(frequency, **PLAN)
    dense_closed, _ = plan_loop(np.logspace(5, 8, 300001), **PLAN)
    open_loop = dense_closed / (1 - dense_closed)
    crossing = np.argmin(np.abs(np.abs(open_loop) - 1))
    expected = 180 + math.degrees(np.angle(open_loop[crossing]))
    assert model.phase_margin(frequency, closed) == pytest.approx(expected, abs=0.2)


def test_reversed_loop_is_refused():
    frequency = np.logspace(4, 9, 501)
    closed, _ = plan_loop(frequency, **dict(PLAN, kpd=-PLAN["kpd"]))
    with pytest.raises(model.ModelError):
        model.phase_margin(frequency, closed)


def test_loop_that_never_falls_is_refused():
    frequency = np.logspace(4, 6, 201)
    with pytest.raises(model.ModelError):
        model.closed_loop_figures(frequency, np.ones(frequency.size))


def test_loop_deck_matches_the_equations(tmp_path):
    (tmp_path / "model.inc").write_text(
        ".param kpd={kpd} r={r} c1={c1} c2={c2} kvco={kvco} n=24\n.csparam n_div=24\n".format(**PLAN))
    shutil.copy(model.BENCHES / "model_loop.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "model_loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    closed = model.read_table(tmp_path / "model_loop_ref.txt", ("frequency", "hre", "him"))
    error = model.read_table(tmp_path / "model_loop_vco.txt", ("frequency", "ere", "eim"))
    expected_closed, expected_error = plan_loop(closed["frequency"], **PLAN)
    assert closed["hre"] + 1j * closed["him"] == pytest.approx(expected_closed, rel=1e-3, abs=1e-6)
    assert error["ere"] + 1j * error["eim"] == pytest.approx(expected_error, rel=1e-3, abs=1e-6)


def test_runner_refuses_a_failed_deck(tmp_path, monkeypatch):
    decks = tmp_path / "benches"
    decks.mkdir()
    (decks / "good.sp").write_text("good\n.include model.inc\nr1 a 0 {r}\ni1 0 a 1m\n.control\nop\n.endc\n.end\n")
    (decks / "bad.sp").write_text("bad\n.include model.inc\nr1 a 0 {missing}\ni1 0 a 1m\n.control\nop\n.endc\n.end\n")
    (decks / "late.sp").write_text("late\n.include model.inc\nr1 a 0 {r}\ni1 0 a 1m\n.control\nop\nlet y = v(b)\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(model, "BENCHES", decks)
    runner = model.Runner(run, tmp_path / "header.spice", tmp_path / "cells.spice")
    runner.run("good", params={"r": 1e3})
    assert runner.cpu["good"] >= 0
    for deck in ("bad", "late"):
        with pytest.raises(model.ModelError):
            runner.run(deck, params={"r": 1e3})


def test_value_at_needs_the_point():
    frequency = np.array([1e6, 1e7, 1e8])
    assert model.value_at(frequency, np.array([1, 2j, 3]), 1e7) == 2j
    with pytest.raises(model.ModelError):
        model.value_at(frequency, np.array([1, 2, 3]), 2e7)


# RIPPLE

PATHS = {"push": 0.0, "out": 0.0, "tap": 0.0, "cml": 0.0, "div6": 0.0, "pump": 0.0, "pfd": 0.0}
W = 2 * math.pi * 10e6


def test_ripple_terms_with_known_phases():
    terms = model.ripple_terms(1.0, 0.25j, -0.1j, dict(PATHS, out=-70e-12, tap=40e-12))
    assert terms["buf"] == pytest.approx(-70e-12)
    assert terms["tap"] == pytest.approx(-0.25j * 40e-12)
    assert model.peak_to_peak_ps(terms["buf"]) == pytest.approx(1.4)
    in_phase = model.ripple_terms(1.0, 1.0, 1.0, dict(PATHS, out=50e-12, pfd=50e-12))
    opposed = model.ripple_terms(1.0, 1.0, 1.0, dict(PATHS, out=50e-12, div6=50e-12))
    quadrature = model.ripple_terms(1.0, 1j, 1.0, dict(PATHS, out=50e-12, pump=50e-12))
    assert model.peak_to_peak_ps(sum(in_phase.values())) == pytest.approx(2.0)
    assert model.peak_to_peak_ps(sum(opposed.values())) == pytest.approx(0.0, abs=1e-9)
    assert model.peak_to_peak_ps(sum(quadrature.values())) == pytest.approx(math.sqrt(2))


def test_pushing_goes_through_the_error_transfer():
    terms = model.ripple_terms(1.09j, 0.3, 1.0, dict(PATHS, push=20e-12))
    assert terms["push"] == pytest.approx(1.09j * 20e-12)


def test_fb_delays_and_injections_pull_opposite_ways():
    for name in ("tap", "cml", "div6"):
        key = "div6_delay" if name == "div6" else name
        assert model.ripple_terms(1.0, 0.3, 1.0, dict(PATHS, **{name: 100e-12}))[key] == pytest.approx(-30e-12)
    assert model.ripple_terms(1.0, 0.3, 1.0, dict(PATHS, pump=100e-12))["pump"] == pytest.approx(30e-12)
    assert model.ripple_terms(1.0, 0.3, 0.1, dict(PATHS, pfd=100e-12))["pfd"] == pytest.approx(3e-12)


def test_tone_of_a_sine_and_a_cosine_with_a_line():
    time = np.linspace(60e-9, 160e-9, 400)
    value = 3 + 2e7 * time + 0.5 * np.sin(W * time) + 0.2 * np.cos(W * time)
    assert model.tone(time, value) == pytest.approx(0.2 - 0.5j, abs=1e-6)
    doubled = model.tone(time, 3 + 1.0 * np.sin(W * time))
    assert abs(doubled) == pytest.approx(2 * abs(model.tone(time, 3 + 0.5 * np.sin(W * time))))
    late = model.tone(time, np.sin(W * (time - 10e-9)))
    assert cmath.phase(late / model.tone(time, np.sin(W * time))) == pytest.approx(-W * 10e-9)


def test_tone_refuses_short_and_garbled_records():
    time = np.linspace(0, 50e-9, 200)
    with pytest.raises(model.ModelError):
        model.tone(time, np.sin(W * time))
    time = np.linspace(0, 100e-9, 200)
    with pytest.raises(model.ModelError):
        model.tone(time, np.sin(W * time)[:-1])
    value = np.sin(W * time)
    value[7] = np.nan
    with pytest.raises(model.ModelError):
        model.tone(time, value)


def test_mean_tone_keeps_the_charge_of_pulses():
    # one 20 ps pulse a reference period whose charge follows the ripple
    time = np.arange(0, 220e-9, 1e-12)
    current = np.zeros_like(time)
    charges = []
    for edge in np.arange(2e-9, 218e-9, 4e-9):
        charge = 1e-15 * (1 + 0.3 * np.sin(W * edge))
        inside = (time >= edge) & (time < edge + 20e-12)
        current[inside] = charge / 20e-12
        charges.append(charge)
    found = model.mean_tone(time, current, 100e-9, 200e-9, 4e-9)
    assert abs(found) == pytest.approx(0.3e-15 / 4e-9, rel=0.01)
    assert cmath.phase(found) == pytest.approx(-math.pi / 2, abs=0.05)
    with pytest.raises(model.ModelError):
        model.mean_tone(time, current, 150e-9, 250e-9, 4e-9)


def test_edge_tone_of_a_modulated_train():
    period = 1 / 6.01e9
    grid = 3e-9 + np.arange(int(130e-9 / period)) * period
    edges = grid + 0.4e-12 * np.sin(W * grid) - 0.1e-12 * np.cos(W * grid)
    found = model.edge_tone(edges, 20e-9, 120e-9)
    assert found == pytest.approx(-0.1e-12 - 0.4e-12j, abs=2e-15)
    later = model.edge_tone(grid + 0.8e-12 * np.sin(W * grid), 20e-9, 120e-9)
    assert abs(later) == pytest.approx(2 * abs(found) * 0.4 / math.hypot(0.4, 0.1), rel=1e-3)


def test_edge_tone_refuses_a_missing_edge_and_a_short_train():
    period = 1 / 6e9
    grid = np.arange(int(130e-9 / period)) * period
    with pytest.raises(model.ModelError):
        model.edge_tone(np.delete(grid, 300), 20e-9, 120e-9)
    with pytest.raises(model.ModelError):
        model.edge_tone(grid[:5], 0, 120e-9)


def logic(time, frequency, shift):
    """A clock from 0 to 1 whose edges are sine arcs a tenth of its period long."""
    return np.clip(0.5 + 1.6 * np.sin(2 * math.pi * frequency * (time - shift)), 0.0, 1.0)


def chain_record(delays, supply_pp=0.02):
    """A clock chain's record: a 6 GHz tank, i_p and the tap, d15 at a quarter and fb at a 24th of its
    rate, each path's delay moving by its entry in delays (s/V) times vdd's ripple."""
    step = 2e-12
    time = np.arange(0, 165e-9, step)
    ripple = 0.5 * supply_pp * np.sin(W * time)
    vdd = 1.2 + ripple

    shifted = {"vco": delays.get("vco", 0.0) * ripple}
    for name, source in (("ip", "vco"), ("tap", "vco"), ("d15", "tap"), ("fb", "d15")):
        shifted[name] = shifted[source] + delays.get(name, 0.0) * ripple
    phase = 2 * math.pi * 6e9 * (time - shifted["vco"])
    data = {"time": time, "supply": vdd, "clk": np.full_like(time, 1.0)}
    data["vco"] = 0.3 * np.sin(phase)
    data["ip"] = 1.2 * logic(time, 6e9, shifted["ip"])
    data["tap"] = 0.3 * np.sin(2 * math.pi * 6e9 * (time - shifted["tap"]))
    data["d15"] = 0.3 * np.sin(2 * math.pi * 1.5e9 * (time - shifted["d15"]))
    data["fb"] = logic(time, 250e6, shifted["fb"])
    return data


def test_chain_tones_give_each_path_per_volt():
    delays = {"vco": 20e-12, "ip": -90e-12, "tap": -60e-12, "d15": 50e-12, "fb": -400e-12}
    tones = model.chain_tones(chain_record(delays), 50e-9, 150e-9)
    assert tones["ripple_pp_v"] == pytest.approx(0.02, rel=1e-3)
    assert tones["push"] == pytest.approx(20e-12, abs=1.5e-12)
    assert tones["out_rise"] == pytest.approx(-90e-12, abs=1.5e-12)
    assert tones["out_fall"] == pytest.approx(-90e-12, abs=1.5e-12)
    assert tones["tap"] == pytest.approx(-60e-12, abs=1.5e-12)
    assert tones["cml"] == pytest.approx(50e-12, abs=1.5e-12)
    assert tones["div6"] == pytest.approx(-400e-12, abs=8e-12)
    assert tones["duty"] == pytest.approx(0.5, abs=0.01)


def test_chain_tones_refuse_a_still_supply_and_a_short_record():
    with pytest.raises(model.ModelError):
        model.chain_tones(chain_record({}, supply_pp=0.0), 50e-9, 150e-9)
    with pytest.raises(model.ModelError):
        model.chain_tones(chain_record({}), 100e-9, 200e-9)


def pump_record(skew, injection, static=0.0):
    """A pump's record at 250 MHz: fb skew behind ref, pulses whose charge carries injection per
    volt of vdd's ripple, and a static current."""
    time = np.arange(0, 145e-9, 2e-12)
    ripple = 0.01 * np.sin(W * time)
    data = {"time": time, "supply": 1.14 + ripple, "rail": np.full_like(time, 1.0)}
    data["ref"] = 1.14 * logic(time, 250e6, 2e-9)
    data["fb"] = logic(time, 250e6, 2e-9 + skew)
    data["iq"] = static + injection * ripple
    return data


def test_pump_tones_both_signs():
    source = model.pump_tones(pump_record(1.2e-12, 10e-6), 1.14, 40e-9, 140e-9, 232e-6)
    sink = model.pump_tones(pump_record(-3e-12, -10e-6, 23.2e-9), 1.14, 40e-9, 140e-9, 232e-6)
    assert source["current"] == pytest.approx(10e-6, rel=0.01)
    assert sink["current"] == pytest.approx(-10e-6, rel=0.01)
    assert source["skew"] == pytest.approx(1.2e-12, abs=0.1e-12)
    assert sink["skew"] == pytest.approx(-3e-12, abs=0.1e-12)
    assert source["static"] == pytest.approx(0.0, abs=1e-15)
    assert sink["static"] == pytest.approx(23.2e-9 / (232e-6 * 250e6), rel=1e-3)


def test_pump_tones_refuse_a_missing_fb():
    data = pump_record(0.0, 10e-6)
    data["fb"] = np.zeros_like(data["time"])
    with pytest.raises(model.ModelError):
        model.pump_tones(data, 1.14, 40e-9, 140e-9, 232e-6)


def swing_record(gain, delay=0.0, swing=3e-12, skew=1.0e-12):
    """A pump's record with fb's phase swinging at 10 MHz and a current into vtune of -gain f_ref
    times the phase error, delay late, as the means over each reference period see it."""
    time = np.arange(0, 145e-9, 2e-12)
    error = skew + swing * np.sin(W * time)
    data = {"time": time, "supply": np.full_like(time, 1.14), "rail": np.full_like(time, 1.0)}
    data["ref"] = 1.14 * logic(time, 250e6, 2e-9)
    data["fb"] = logic(time, 250e6, 2e-9 + error)
    data["iq"] = -gain * 250e6 * (skew + swing * np.sin(W * (time - delay)))
    return data


def test_pump_gain_tone_known_answer_and_phase():
    found = model.pump_gain_tone(swing_record(150e-6), 1.14, 40e-9, 140e-9)
    assert abs(found["gain"]) == pytest.approx(150e-6, rel=0.02)
    assert cmath.phase(found["gain"]) == pytest.approx(0.0, abs=math.radians(2))
    assert abs(found["error"]) == pytest.approx(3e-12, rel=0.02)
    assert found["skew"] == pytest.approx(1.0e-12, abs=0.1e-12)
    doubled = model.pump_gain_tone(swing_record(300e-6), 1.14, 40e-9, 140e-9)
    assert abs(doubled["gain"]) == pytest.approx(2 * abs(found["gain"]), rel=0.01)
    late = model.pump_gain_tone(swing_record(150e-6, delay=5e-9), 1.14, 40e-9, 140e-9)
    assert math.degrees(cmath.phase(late["gain"])) == pytest.approx(-18.0, abs=1.0)
    early = model.pump_gain_tone(swing_record(150e-6, delay=-5e-9), 1.14, 40e-9, 140e-9)
    assert math.degrees(cmath.phase(early["gain"])) == pytest.approx(18.0, abs=1.0)


def test_pump_gain_tone_refuses_a_reversed_pump_and_bad_records():
    with pytest.raises(model.ModelError):
        model.pump_gain_tone(swing_record(-150e-6), 1.14, 40e-9, 140e-9)
    with pytest.raises(model.ModelError):
        model.pump_gain_tone(swing_record(150e-6, swing=0.0), 1.14, 40e-9, 140e-9)
    data = swing_record(150e-6)
    data["fb"] = np.zeros_like(data["time"])
    with pytest.raises(model.ModelError):
        model.pump_gain_tone(data, 1.14, 40e-9, 140e-9)
    with pytest.raises(model.ModelError):
        model.pump_gain_tone(swing_record(150e-6), 1.14, 100e-9, 200e-9)


def test_fb_source_edges_swing_about_the_skew(tmp_path):
    lines = model.fb_source(-41e-12, 3e-12, 140.5e-9)
    assert lines[0].startswith("vfbsrc fbsrc 0 pwl(") and lines[-1] == "+ )"
    points = np.array([[float(value) for value in line[1:].split()] for line in lines[1:-1]])
    rises = points[0::4, 0]
    assert rises.size == 35
    nominal = 2e-9 - 41e-12 + 4e-9 * np.arange(rises.size)
    assert np.max(np.abs(rises - nominal)) == pytest.approx(3e-12, rel=0.01)
    assert model.tone(nominal, rises - nominal) == pytest.approx(-3e-12j, abs=0.1e-12)
    plain = np.array([[float(value) for value in line[1:].split()] for line in model.fb_source(0.0, 0.0, 20e-9)[1:-1]])
    assert np.allclose(plain[:4, 0], [2e-9, 2.03e-9, 4e-9, 4.03e-9])
    assert np.all(np.diff(points[:, 0]) > 0)
    with pytest.raises(model.ModelError):
        model.fb_source(0.0, 0.0, 1e-9)


def test_loop_at_gain_matches_the_loop_with_that_gain():
    frequency = np.logspace(4, 9, 501)
    closed, _ = plan_loop(frequency, **PLAN)
    doubled, doubled_error = plan_loop(frequency, **dict(PLAN, kpd=2 * PLAN["kpd"]))
    found, found_error = model.loop_at_gain(closed, 2.0)
    assert np.allclose(found, doubled) and np.allclose(found_error, doubled_error)
    same, same_error = model.loop_at_gain(closed, 1.0)
    assert np.allclose(same, closed) and np.allclose(same + same_error, 1.0)
    turned = cmath.exp(-0.3j)
    expected, _ = plan_loop(frequency, **dict(PLAN, kpd=PLAN["kpd"] * turned))
    assert np.allclose(model.loop_at_gain(closed, turned)[0], expected)
    assert not np.allclose(model.loop_at_gain(closed, turned.conjugate())[0], expected)


# BLOCK FITS

def test_filter_fit_recovers_the_parts():
    frequency = np.logspace(3, 10, 71)
    admittance = model.filter_admittance(frequency, 11.5e3, 48e-12, 0.36e-12)
    r, c1, c2, misfit = model.fit_filter(frequency, admittance)
    assert r == pytest.approx(11.5e3, rel=1e-3)
    assert c1 == pytest.approx(48e-12, rel=1e-3)
    assert c2 == pytest.approx(0.36e-12, rel=1e-3)
    assert misfit < 1e-4


def test_filter_fit_refuses_a_plain_capacitor():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(model.ModelError):
        model.fit_filter(frequency, 2j * math.pi * frequency * 1e-12)


def test_pump_slope_near_zero():
    errors = np.array([-20e-12, -10e-12, 10e-12, 20e-12]) + 2e-12
    charges = -260e-6 * (errors - 2e-12) * (1 - 1e20 * (errors - 2e-12) ** 2)
    slope, offset = model.pump_slope(errors[::-1], charges[::-1])
    assert slope == pytest.approx(-260e-6 * (1 - 1e20 * 1e-22), rel=1e-6)
    assert offset == pytest.approx(2e-12, abs=1e-15)


def test_lock_point_shift_both_ways():
    def charge(error, moved=0.0):
        x = error - 1e-12 - moved
        return -260e-6 * x * (1 - 1e20 * x ** 2)
    errors = [-20e-12, -10e-12, 10e-12, 20e-12]
    charges = [charge(error) for error in errors]
    later = model.lock_point_shift(errors, charges, 5e-12, charge(5e-12, 3e-12))
    earlier = model.lock_point_shift(errors, charges, -4e-12, charge(-4e-12, -7e-12))
    assert later == pytest.approx(3e-12, abs=1e-15)
    assert earlier == pytest.approx(-7e-12, abs=1e-15)
    with pytest.raises(model.ModelError):
        model.lock_point_shift(errors, charges, 0.0, charge(0.0, 40e-12))


def test_pump_slope_refuses_a_reversed_pump_and_one_side():
    errors = np.array([-20e-12, -10e-12, 10e-12, 20e-12])
    with pytest.raises(model.ModelError):
        model.pump_slope(errors, 200e-6 * errors)
    with pytest.raises(model.ModelError):
        model.pump_slope(errors + 30e-12, -200e-6 * errors)


def test_lag_of_shifted_edges_both_ways():
    spacing = 83.3e-12
    inputs = np.arange(40) * spacing + 1e-9
    assert model.lag(inputs, inputs + 62e-12, spacing) == pytest.approx(62e-12, abs=1e-15)
    assert model.lag(inputs + 62e-12, inputs, spacing) == pytest.approx(spacing - 62e-12, abs=1e-15)
    assert model.lag_change(80e-12, 2e-12, spacing) == pytest.approx(5.3e-12, abs=1e-15)
    assert model.lag_change(2e-12, 80e-12, spacing) == pytest.approx(-5.3e-12, abs=1e-15)


def test_lag_refuses_edges_off_the_grid():
    spacing = 100e-12
    inputs = np.arange(40) * spacing
    with pytest.raises(model.ModelError):
        model.lag(inputs, np.arange(40) * 1.37 * spacing, spacing)


# PARSERS

def test_spice_numbers():
    assert model.spice_number("10f") == pytest.approx(10e-15)
    assert model.spice_number("12k") == pytest.approx(12e3)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    assert model.spice_number("1.5e-12") == pytest.approx(1.5e-12)
    for text in ("", "f10", "10 f", "1e", "ten"):
        with pytest.raises(model.ModelError):
            model.spice_number(text)


def test_presets_of_the_loop_bench():
    presets = model.read_presets(model.LOOP_BENCH)
    assert set(presets) == {"typ", "slow", "fast"}
    assert model.corner_preset(presets, 1.14) == presets["slow"]
    assert model.corner_preset(presets, 1.26) == presets["fast"]
    assert model.corner_preset(presets, 1.20) == presets["typ"]


@pytest.mark.parametrize("text", [
    "title\n.param band_typ=12 band_slow=7\n.param vt_typ=0.629 vt_slow=0.561 vt_fast=0.643\n",
    "title\n.param band_typ=12 band_slow=7 band_fast=x\n.param vt_typ=0.629 vt_slow=0.561 vt_fast=0.643\n",
    "title\n.param band_typ=12.5 band_slow=7 band_fast=18\n.param vt_typ=0.629 vt_slow=0.561 vt_fast=0.643\n",
    "title\n.param band_typ=12 band_slow=7 band_fast=18\n.param vt_typ=6.29 vt_slow=0.561 vt_fast=0.643\n",
])
def test_presets_refuse_garbled(tmp_path, text):
    path = tmp_path / "loop.sp"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_presets(path)


def test_presets_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_presets(tmp_path / "none.sp")


def test_capacitor_line(tmp_path):
    path = tmp_path / "macro.spice"
    path.write_text("* macro\ncw_vtune vtune vss 10f\ncw_fb fb vss 15f\n")
    assert model.read_capacitor(path, "cw_vtune") == pytest.approx(10e-15)
    assert model.read_capacitor(model.MACRO, "cw_vtune") > 0
    for text in ("* none\n", "cw_vtune vtune vss\n", "cw_vtune vtune vss 10f\ncw_vtune vtune vss 5f\n",
                 "cw_vtune vtune vss tenf\n"):
        path.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_capacitor(path, "cw_vtune")
    with pytest.raises(model.ModelError):
        model.read_capacitor(tmp_path / "none.spice", "cw_vtune")


def test_table_needs_its_columns(tmp_path):
    path = tmp_path / "model_lf.txt"
    path.write_text(" frequency yre yim\n 1e3 1e-9 2e-6\n 1e4 3e-8 2e-5\n")
    data = model.read_table(path, ("frequency", "yre", "yim"))
    assert data["yim"][1] == pytest.approx(2e-5)
    with pytest.raises(WaveError):
        model.read_table(path, ("frequency", "hre"))
    path.write_text(" frequency yre yim\n 1e3 1e-9\n")
    with pytest.raises(WaveError):
        model.read_table(path, ("frequency", "yre", "yim"))
    with pytest.raises(WaveError):
        model.read_table(tmp_path / "none.txt", ("frequency",))
