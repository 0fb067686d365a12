import re

import numpy as np
import pytest

from kisqua import loop_bench, loop_cycles, loop_fit, ngspice
from kisqua.lock import Lock
from kisqua.waves import WaveError

LOOP_LOG = """Circuit: Kisqua closed loop on transistors, started near lock
kvco_sign = -1.000000e+00
vtune_lock_v = 5.610000e-01
prerun_vtune_drift_mv = 1.000000e-02
lock_voltage_outside_mv = 0.000000e+00
lock_voltage_runs = 2.000000e+00
first_fb_ns = 3.760000e+01
"""


def test_deck_figures_in_order():
    names = [name for name, _ in loop_bench.deck_figures(LOOP_LOG)]
    assert names == ["kvco_sign", "vtune_lock_v", "prerun_vtune_drift_mv", "lock_voltage_outside_mv",
                     "lock_voltage_runs", "first_fb_ns"]
    assert dict(loop_bench.deck_figures(LOOP_LOG))["vtune_lock_v"] == pytest.approx(0.561)


@pytest.mark.parametrize("log", [LOOP_LOG.replace("first_fb_ns = 3.760000e+01\n", ""),
                                 LOOP_LOG.replace("5.610000e-01", "0.56x")])
def test_deck_figures_missing_or_garbled_fail(log):
    with pytest.raises(WaveError):
        loop_bench.deck_figures(log)


def test_log_errors():
    text = ("OSDI(debug) n.xdut.xr1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
            "Error: no such vector vco\n"
            "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
    assert len(loop_bench.log_errors(text)) == 2
    assert loop_bench.log_errors("unrecognized parameter (fb_edge) - ignored\n")
    assert loop_bench.log_errors("Note: Simulation executed from .control section\n") == []


def fit(vco_lag=20e-12, fb_rise=132e-12):
    return loop_fit.Fit(early=loop_fit.Reading(0.54, 6.0042e9), late=loop_fit.Reading(0.58, 5.9966e9),
                        first_fb=26.7e-9, ref_delay=50e-12, chain_delay=944e-12, vco_lag=vco_lag,
                        fb_rise=fb_rise, vdd=1.14)


def test_model_card_holds_the_line():
    line = loop_fit.Line(loop_fit.Reading(0.563, 6.0003e9), -215e6)
    card = loop_bench.model_card(line, fit(), band=7)
    values = dict(re.findall(r"(\w+)=([-\d.e+]+)", card))
    assert float(values["f_low7"]) == pytest.approx(line.frequency(0.3))
    assert float(values["f_high7"]) == pytest.approx(line.frequency(0.9))
    assert (float(values["f_high7"]) - float(values["f_low7"])) / 0.6 == pytest.approx(-215e6, rel=1e-6)
    # the tanh edge's 20 to 80 % time is 0.2206 fb_edge reference periods
    assert float(values["fb_edge"]) * 0.2206 / loop_fit.F_REF == pytest.approx(132e-12, rel=1e-4)
    assert "f_low6" not in values and "f_low8" not in values


def test_model_card_edge_follows_the_rise():
    line = loop_fit.Line(loop_fit.Reading(0.563, 6.0003e9), -215e6)
    slow = dict(re.findall(r"(\w+)=([-\d.e+]+)", loop_bench.model_card(line, fit(fb_rise=132e-12), band=7)))
    fast = dict(re.findall(r"(\w+)=([-\d.e+]+)", loop_bench.model_card(line, fit(fb_rise=66e-12), band=7)))
    assert float(slow["fb_edge"]) == pytest.approx(2 * float(fast["fb_edge"]), rel=1e-4)


# LOCKED ONLY WHEN BOTH RUNS PASS

def settled(locked):
    return Lock(locked=locked, initial_direction_ok=True, counts_min=24, counts_max=24,
                phase_errors_ps=np.full(20, 2.0), vtune_samples=np.full(20, 0.56), power_mw=0.9,
                ref_cycles=110, paired=True)


def cycles(passed):
    move = -7.0 if passed else 0.0
    return loop_cycles.Cycles(counts=np.full(10, 24), errors_ps=np.linspace(29.0, 0.0, 10), paired=True,
                              start_vtune_mv=0.1, vtune_move_mv=move, charge_fc=7 * move,
                              kvco_sign=-1, power_mw=28.0)


@pytest.mark.parametrize("settle_ok, cycles_ok", [(True, True), (True, False), (False, True), (False, False)])
def test_locked_needs_both_runs(monkeypatch, settle_ok, cycles_ok):
    line = loop_fit.Line(loop_fit.Reading(0.563, 6.0003e9), -215e6)
    monkeypatch.setattr(loop_bench, "fit_run", lambda runner, band, guess: (fit(), []))
    monkeypatch.setattr(loop_bench, "cycles_run",
                        lambda runner, band, fitted, holds: (cycles(cycles_ok), line, line.anchor))
    monkeypatch.setattr(loop_bench, "settle_run", lambda runner, band, fitted, fitted_line: (settled(settle_ok), 0.57))
    figures = dict(loop_bench.substitute(runner=None, vdd=1.14))
    assert figures["locked"] == int(settle_ok and cycles_ok)
    assert figures["settle_locked"] == int(settle_ok)
    assert figures["cycles_ok"] == int(cycles_ok)
    assert figures["static_phase_error_ps"] == pytest.approx(2.0)
    assert figures["power_mw"] == pytest.approx(28.0)
    assert "settle_power_mw" not in figures


# FAILURES

def test_main_without_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop_bench.main() == 2
    assert capsys.readouterr().out == ""


def test_main_prints_nothing_when_a_record_is_missing(monkeypatch, tmp_path, capsys):
    # ngspice "runs" and writes nothing, so the fit record cannot be read
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_CORNER", "slow_1p14V_125C"),
                        ("SIGNOFF_VDD", "1.14")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(loop_bench.Runner, "run", lambda self, tag, text: "")
    assert loop_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "loop:" in captured.err


def test_failed_simulation_raises(monkeypatch, tmp_path):
    class Done:
        returncode = 1

    monkeypatch.setattr(ngspice.subprocess, "run", lambda *args, **kwargs: Done())
    runner = loop_bench.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(loop_bench.BenchError):
        runner.run("loop_fit", "title\n.end\n")


def test_error_in_log_raises(monkeypatch, tmp_path):
    class Done:
        returncode = 0

    def fake(command, cwd, stdout, **kwargs):
        stdout.write("Error: no such vector fb\n")
        return Done()

    monkeypatch.setattr(ngspice.subprocess, "run", fake)
    runner = loop_bench.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(loop_bench.BenchError):
        runner.run("loop_cycles", "title\n.end\n")


# WHOLE LOOP AT TYPICAL

def environment(monkeypatch, folder, corner):
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", folder / "header.spice"),
                        ("SIGNOFF_NETLIST", folder / "cells.spice"), ("SIGNOFF_CORNER", corner),
                        ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))


def test_typical_runs_the_whole_loop(monkeypatch, tmp_path, capsys):
    from test_loop import write_run
    from test_lock import record

    decks = []

    def fake_run(self, tag, text):
        decks.append((tag, text))
        write_run(self.folder, record(), log=LOOP_LOG)
        return LOOP_LOG

    environment(monkeypatch, tmp_path, "typ_1p20V_27C")
    monkeypatch.setattr(loop_bench.Runner, "run", fake_run)
    assert loop_bench.main() == 0
    rows = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert [tag for tag, _ in decks] == ["run"]
    title, includes = decks[0][1].split("\n")[:2]
    assert title == loop_bench.LOOP_BENCH.read_text().split("\n")[0]
    assert includes == f'.include "{tmp_path / "header.spice"}"'
    assert decks[0][1].endswith(loop_bench.LOOP_BENCH.read_text().split("\n", 1)[1])
    assert float(rows["locked"]) == 1
    assert float(rows["vtune_lock_v"]) == pytest.approx(0.561)
    for name in ("static_phase_error_ps", "phase_error_span_ps", "vtune_span_mv", "counts_min", "counts_max",
                 "initial_direction_ok", "power_mw", "ref_cycles", "first_fb_ns", "cpu_total_s"):
        assert name in rows


def test_a_figure_that_is_not_finite_prints_nothing(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, "slow_1p14V_125C")
    monkeypatch.setattr(loop_bench, "substitute", lambda runner, vdd: [("locked", 1), ("power_mw", float("nan"))])
    assert loop_bench.main() == 1
    assert capsys.readouterr().out == ""
