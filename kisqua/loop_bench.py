"""The loop bench: the whole transistor loop at typical, the specification's two-run substitute elsewhere."""

import math
import os
import re
import shutil
import sys
from pathlib import Path

from kisqua import loop, loop_cycles, loop_fit
from kisqua.lock import LockError, judge_phase
from kisqua.model import corner_preset, read_presets
from kisqua.ngspice import run_deck
from kisqua.waves import WaveError, column, print_figure, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LOOP_BENCH = BENCHES / "loop.sp"
WHOLE_LOOP_CORNER = "typ_1p20V_27C"

# FIT RUN
# The ring's start moves the frequency by some MHz over its first 30 ns, alike at every vtune, so
# readings are compared only within one window. After the step the frequency settles with about
# 3 ns, so the late window starts 4 ns after it.
HOLD_SPAN = 0.02               # V either side of the corner's preset
EARLY_WINDOW = (10e-9, 13e-9)
T_SECOND = 13e-9
LATE_WINDOW = (17e-9, 20e-9)
T_RELEASE = 20e-9
PROBE_AFTER = 3e-9             # reference edge after the release, for the driver's delay
FIT_TAIL = 0.4e-9

# TEN-CYCLE RUN
OPEN_AHEAD = 1.5e-9            # the hold lets go this long before the first reference edge
CYCLES_TAIL = 0.3e-9

# SETTLING RUN
SETTLE_STOP = 350e-9
START_SLOW = 0.01              # V on the slow side of lock
WINDOW = (0.3, 0.9)            # table ends of the phase-domain model


class BenchError(WaveError):
    """A deck that failed to run."""


class Runner:
    """Runs decks in the run folder with the corner's header and cells, keeping each run's CPU."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.cpu = {}
        # signoff points ngspice at its own start-up file; a run by hand takes the kit's
        if "SPICE_USERINIT_DIR" not in os.environ:
            kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
            try:
                shutil.copyfile(kit, self.folder / ".spiceinit")
            except OSError as error:
                raise BenchError(f"cannot copy the kit's .spiceinit: {error}") from error

    def includes(self):
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'

    def run(self, tag, text):
        """Write text as tag.sp, run it and return the log's text."""
        (self.folder / f"{tag}.sp").write_text(text.replace("$ROOT", str(ROOT)))
        status, text, self.cpu[tag] = run_deck(self.folder, tag, BenchError)
        bad = log_errors(text)
        if status != 0 or bad:
            raise BenchError(f"{tag}: ngspice exit {status}" + (f", {bad[0]}" if bad else ""))
        return text

    def deck(self, tag, deck, include, params, csparams, extra=()):
        """Run a deck of benches/ that includes the named file, written here with params."""
        lines = [self.includes().rstrip("\n"), *extra]
        lines.append(".param " + " ".join(f"{name}={value:.12g}" for name, value in params.items()))
        lines.append(".csparam " + " ".join(f"{name}={value:.12g}" for name, value in csparams.items()))
        (self.folder / include).write_text("\n".join(lines) + "\n")
        try:
            text = (BENCHES / deck).read_text()
        except OSError as error:
            raise BenchError(f"cannot read the deck {deck}: {error}") from error
        return self.run(tag, text)


def log_errors(text):
    """Lines of an ngspice log that void its run. The kit's OSDI resistors warn at every start, and
    ngspice only warns of a model parameter that it does not know, which would leave the fitted
    card's value out."""
    return [line.strip() for line in text.splitlines()
            if re.search(r"\berror\b|timestep too small|simulation interrupted|singular matrix|"
                         r"no such vector|cannot open|unknown parameter|unrecognized parameter", line, re.IGNORECASE)
            and "OSDI" not in line]


# WHOLE LOOP

def whole_loop(runner):
    """benches/loop.sp as it stands, with the corner's header and cells after its title."""
    try:
        title, body = LOOP_BENCH.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {LOOP_BENCH}: {error}") from error
    text = runner.run("run", f"{title}\n{runner.includes()}{body}")
    figures = deck_figures(text)
    sign = loop.read_kvco_sign(runner.folder / "run.log")
    result = loop.judge(read_wrdata(runner.folder / loop.RECORD), sign)
    return figures + result.figures()


DECK_FIGURE = re.compile(r"^(kvco_sign|vtune_lock_v|prerun_vtune_drift_mv|lock_voltage_outside_mv|"
                         r"lock_voltage_runs|first_fb_ns)\s*=\s*(\S+)\s*$")


def deck_figures(text):
    """The figures that benches/loop.sp echoes, in its order."""
    found = []
    for line in text.splitlines():
        match = DECK_FIGURE.match(line.strip())
        if match:
            try:
                found.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise BenchError(f"unreadable line in the loop deck's log: {line.strip()}") from None
    names = [name for name, _ in found]
    for name in ("kvco_sign", "vtune_lock_v", "first_fb_ns"):
        if name not in names:
            raise BenchError(f"the loop deck printed no {name}")
    return found


# SUBSTITUTE

def fit_run(runner, band, v_guess):
    v_first, v_second = v_guess - HOLD_SPAN, v_guess + HOLD_SPAN
    probe = T_RELEASE + PROBE_AFTER
    params = {"band": band, "v_first": v_first, "v_second": v_second, "t_second": T_SECOND,
              "t_release": T_RELEASE, "t_ref": probe, "t_open": 1.0}
    runner.deck("loop_fit", "loop_cycles.sp", "cycles.inc", params, {"stage": 0, "t_stop": probe + FIT_TAIL})
    fit = loop_fit.measure(read_wrdata(runner.folder / "loop_fit.txt"), EARLY_WINDOW, LATE_WINDOW,
                           T_RELEASE - 1e-9, probe)
    holds = [(0.0, v_first), (T_SECOND, v_first), (T_SECOND + 0.2e-9, v_second), (probe, v_second)]
    return loop_fit.check(fit), holds


def cycles_run(runner, band, fit, holds):
    """Ten reference cycles from lock, held at the fit's lock voltage until just before the first
    reference edge. The first fb edge comes where the fit run had it, less the phase that the
    oscillator gains at the lock voltage over the fit run's two levels."""
    rough = fit.line
    v_held = rough.v_lock
    advance = loop_fit.phase_advance(rough.kvco, v_held, holds, fit.first_fb)
    error = loop_fit.start_error(fit.vco_lag)
    first_ref = fit.first_fb - advance / loop_fit.F_LOCK - error
    params = {"band": band, "v_first": v_held, "v_second": v_held, "t_second": 1.0,
              "t_release": T_RELEASE, "t_ref": first_ref - fit.ref_delay, "t_open": first_ref - OPEN_AHEAD}
    stop = first_ref + loop_cycles.CYCLES / loop_fit.F_REF + CYCLES_TAIL
    runner.deck("loop_cycles", "loop_cycles.sp", "cycles.inc", params, {"stage": 1, "t_stop": stop})
    waves = read_wrdata(runner.folder / "loop_cycles.txt")
    time, vco, vtune = (column(waves, name) for name in ("time", "vco", "vtune"))
    early = loop_fit.reading(time, vco, vtune, EARLY_WINDOW)
    late = loop_fit.reading(time, vco, vtune, LATE_WINDOW)
    line = loop_fit.held_line(fit, early, late)
    if line.kvco_sign != rough.kvco_sign:
        raise LockError("the oscillator's gain changes sign between the fit and the ten-cycle run")
    result = loop_cycles.judge(waves, line.kvco_sign, v_held)
    return result, line, late


def model_card(line, fit, band):
    """The phase-domain oscillator on the fitted line in the preset band, with fb's edge."""
    # fb = vclk (1 - tanh(cos(2 pi phase) / fb_edge)) / 2 rises from 20 to 80 % in 0.2206 fb_edge
    # reference periods
    edge = fit.fb_rise * loop_fit.F_REF / 0.2206
    return ("* Written by kisqua.loop_bench from the fit and ten-cycle runs in this folder (transistors)\n"
            f".model qvco_fit qvco_phase v_low={WINDOW[0]} v_high={WINDOW[1]}\n"
            f"+ f_low{band}={line.frequency(WINDOW[0]):.10g} f_high{band}={line.frequency(WINDOW[1]):.10g}"
            f" fb_edge={edge:.6g}\n")


def settle_run(runner, band, fit, line):
    (runner.folder / "qvco_fit.spice").write_text(model_card(line, fit, band))
    v_start = line.v_lock - START_SLOW * line.kvco_sign
    params = {"band": band, "v_start": v_start, "t_chain": fit.chain_delay}
    runner.deck("loop_settle", "loop_settle.sp", "settle.inc", params, {"t_stop": SETTLE_STOP},
                extra=['.include "qvco_fit.spice"'])
    return judge_phase(read_wrdata(runner.folder / "loop_settle.txt"), line.kvco_sign), v_start


def substitute(runner, vdd):
    band, v_guess = corner_preset(read_presets(LOOP_BENCH), vdd)
    fit, holds = fit_run(runner, band, v_guess)
    cycles, line, held = cycles_run(runner, band, fit, holds)
    settle, v_start = settle_run(runner, band, fit, line)

    settled = dict(settle.figures())
    settled.pop("power_mw")
    figures = [
        ("locked", int(settle.locked and cycles.passed)),
        ("static_phase_error_ps", settled.get("static_phase_error_ps")),
        ("power_mw", cycles.power_mw),
        ("fit_band", band),
        ("fit_vtune_first_v", fit.early.vtune),
        ("fit_f_first_ghz", fit.early.frequency / 1e9),
        ("fit_vtune_second_v", fit.late.vtune),
        ("fit_f_second_ghz", fit.late.frequency / 1e9),
        ("fit_first_fb_ns", fit.first_fb * 1e9),
        ("fit_chain_delay_ps", fit.chain_delay * 1e12),
        ("fit_fb_rise_ps", fit.fb_rise * 1e12),
        ("cycles_vtune_held_v", held.vtune),
        ("cycles_f_held_ghz", held.frequency / 1e9),
        ("fit_kvco_mhz_per_v", line.kvco / 1e6),
    ]
    figures += cycles.figures()
    figures += [("cycles_power_mw", cycles.power_mw)]
    figures += [("settle_vtune_lock_v", line.v_lock), ("settle_vtune_start_v", v_start)]
    figures += [(f"settle_{name}", value) for name, value in settled.items()]
    return [(name, value) for name, value in figures if value is not None]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"loop: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD must be set ({error})",
              file=sys.stderr)
        return 2
    try:
        runner = Runner(folder, header, netlist)
        figures = whole_loop(runner) if corner == WHOLE_LOOP_CORNER else substitute(runner, vdd)
        figures += [(f"cpu_{tag}_s", seconds) for tag, seconds in runner.cpu.items()]
        figures.append(("cpu_total_s", sum(runner.cpu.values())))
        # every figure is checked before the first is printed, so a failed run prints none
        unfit = [name for name, value in figures if not math.isfinite(float(value))]
        if unfit:
            raise BenchError(f"{unfit[0]} is not a finite number")
        for name, value in figures:
            print_figure(name, value)
    except WaveError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
