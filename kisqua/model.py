"""Loop model of Kisqua fitted to transistor decks at one corner: bandwidth, peaking and ripple jitter."""

import cmath
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kisqua import noise
from kisqua.ngspice import run_deck
from kisqua.waves import WaveError, column, crossings, print_figure, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LOOP_BENCH = BENCHES / "loop.sp"
MACRO = ROOT / "spice" / "kisqua.spice"

F_REF = 250e6
N = 24
F_OUT = N * F_REF
ICP = 120e-6
RIPPLE_HZ = 10e6
RIPPLE_PP_V = 0.02
CHAIN_START = 60e-9           # vclk is still settling from the ring's start before this
PUMP_START = 40e-9
FB_SHIFT = 3e-12              # fb's phase swing for the pump's gain at 10 MHz, near the lock point

VCO_WINDOW = (2.5e-9, 5e-9)
CHAIN_WINDOW = (CHAIN_START, CHAIN_START + 1 / RIPPLE_HZ)
PUMP_RIPPLE_WINDOW = (PUMP_START, PUMP_START + 1 / RIPPLE_HZ)
PUMP_TARGETS_PS = (-20.0, -10.0, 10.0, 20.0)
VCLK_STEP_V = 0.015
DIV6_INPUT_PERIOD = 4 / (N * F_REF)  # 1.5 GHz, after both div2_cml
LF_FIT_BAND = (1e3, 100e6)
LF_FIT_LIMIT = 0.02


class ModelError(WaveError):
    """A deck that failed, or a result that cannot be a measurement."""


# NUMBERS AND PARSERS

SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value such as 10f, 12k or 1.5e-12, in base units."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SCALE[suffix.lower()] if suffix else value


def read_presets(path):
    """The loop bench's band codes and lock voltages per corner, from its .param lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", line[6:]):
            values[name] = value
    presets = {}
    for corner in ("typ", "slow", "fast"):
        try:
            band = spice_number(values[f"band_{corner}"])
            vlock = spice_number(values[f"vt_{corner}"])
        except KeyError as missing:
            raise ModelError(f"{path}: no .param {missing.args[0]}") from None
        if band != int(band) or not 0 <= band < 32:
            raise ModelError(f"{path}: band_{corner} = {band} is not a band code")
        if not 0.2 < vlock < 1.1:
            raise ModelError(f"{path}: vt_{corner} = {vlock} V is not a tuning voltage")
        presets[corner] = (int(band), vlock)
    return presets


def corner_preset(presets, vdd):
    """Band and lock voltage for a supply, chosen by vdd as the loop bench chooses."""
    if vdd < 1.17:
        return presets["slow"]
    if vdd > 1.23:
        return presets["fast"]
    return presets["typ"]


def read_capacitor(path, name):
    """The value of one capacitor line (name n1 n2 value) of a SPICE file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} lines for {name}, expected one")
    if len(found[0]) != 4:
        raise ModelError(f"{path}: {name} is not a plain capacitor line")
    return spice_number(found[0][3])


def read_table(path, names):
    """A wrdata file that must hold the named columns."""
    waves = read_wrdata(path)
    return {name: column(waves, name) for name in names}


# WAVEFORM MEASUREMENTS

def window_mean(time, value, start, stop):
    """Time-weighted mean of value between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"fewer than three samples between {start:.4g} and {stop:.4g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def rising_frequency(time, value, start, stop, level=0.0, least=10):
    """Frequency from the first and last rising crossings in the window, and those two times."""
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least:
        raise ModelError(f"{edges.size} rising crossings in the window, at least {least} needed")
    return (edges.size - 1) / (edges[-1] - edges[0]), edges[0], edges[-1]


def lag(input_edges, output_edges, spacing):
    """Mean lag of output edges behind input edges, modulo the input edges' spacing.

    Both sets are reduced to their phase on a grid of the given spacing, so a lag near a whole
    spacing does not split between two values.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.size < 2 or output_edges.size < 1:
        raise ModelError("too few edges for a lag")
    origin = input_edges[0]
    phase_in = np.mean(np.exp(2j * math.pi * (input_edges - origin) / spacing))
    phase_out = np.mean(np.exp(2j * math.pi * (output_edges - origin) / spacing))
    if abs(phase_in) < 0.9 or abs(phase_out) < 0.9:
        raise ModelError("the edges do not sit on one grid, so their lag is not defined")
    turns = (cmath.phase(phase_out) - cmath.phase(phase_in)) / (2 * math.pi)
    return (turns % 1.0) * spacing


def lag_change(low, high, spacing):
    """high - low for two lags modulo spacing, taken as the smaller way round."""
    change = (high - low) % spacing
    return change - spacing if change > spacing / 2 else change


# RIPPLE TONES
# A tone is the complex amplitude X of a record's part Re(X exp(j w t)) at the ripple frequency,
# fitted with a constant and a line over about one ripple period or more.

def tone(time, value, ripple_hz=RIPPLE_HZ):
    """The ripple-frequency tone of samples, fitted with a constant and a line."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 8:
        raise ModelError("a tone needs eight or more samples, one value to each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ModelError("a tone's samples must be finite numbers")
    if (time[-1] - time[0]) * ripple_hz < 0.95:
        raise ModelError("the samples span under one ripple period")
    angle = 2 * math.pi * ripple_hz * time
    matrix = np.column_stack([np.ones_like(time), time - time[0], np.cos(angle), np.sin(angle)])
    weights, *_ = np.linalg.lstsq(matrix, value, rcond=None)
    return complex(weights[2], -weights[3])


def window_means(time, value, start, stop, window):
    """Means of value over consecutive windows from start, as many as fit before stop, and their centres."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    count = int(round((stop - start) / window, 6))
    if count < 8:
        raise ModelError("fewer than eight windows between start and stop")
    bounds = start + window * np.arange(count + 1)
    if time.size < 2 or bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ModelError(f"the record does not cover {start:.4g} to {bounds[-1]:.4g} s")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return np.diff(np.interp(bounds, time, integral)) / window, bounds[:-1] + window / 2


def mean_tone(time, value, start, stop, window, ripple_hz=RIPPLE_HZ):
    """The tone of a record's window means, with the averaging's sinc taken out.

    Means over windows keep every charge of a pulsed current, which samples would miss.
    """
    means, centres = window_means(time, value, start, stop, window)
    x = math.pi * ripple_hz * window
    return tone(centres, means, ripple_hz) / (math.sin(x) / x)


def edge_tone(edges, start, stop, ripple_hz=RIPPLE_HZ):
    """The tone of an edge train's timing against a grid of its own mean period, in seconds."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 8:
        raise ModelError(f"{edges.size} edges between {start:.4g} and {stop:.4g} s, at least 8 needed")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    cycles = np.round((edges - edges[0]) / period)
    if np.any(np.diff(cycles) != 1):
        raise ModelError("the edges do not come once a period")
    return tone(edges, edges - edges[0] - cycles * period, ripple_hz)


# FITS

def filter_admittance(frequency, r, c1, c2):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(frequency, admittance):
    """R, C1 and C2 of the filter from its admittance, and the largest relative misfit."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    keep = (frequency >= LF_FIT_BAND[0]) & (frequency <= LF_FIT_BAND[1])
    if np.count_nonzero(keep) < 10:
        raise ModelError("fewer than ten filter points in the fitted band")
    frequency, admittance = frequency[keep], admittance[keep]
    omega = 2 * math.pi * frequency
    total = admittance.imag[0] / omega[0]
    c2_guess = admittance.imag[-1] / omega[-1]
    if not (total > 0 and admittance.real[-1] > 0 and 0 < c2_guess < total):
        raise ModelError("the filter admittance is not that of R and C1 with C2 across")
    start = np.log([1 / admittance.real[-1], total - c2_guess, c2_guess])

    def misfit(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(misfit, start, x_scale="jac")
    r, c1, c2 = np.exp(result.x)
    worst = float(np.max(np.abs(filter_admittance(frequency, r, c1, c2) - admittance) / np.abs(admittance)))
    return r, c1, c2, worst


def pump_slope(errors, charges):
    """Slope of charge against phase error between the two points nearest zero either side.

    Returns (slope in C/s, phase error at zero charge in s). The points must lie on both sides
    of zero phase error.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    negative = np.flatnonzero(errors < 0)
    positive = np.flatnonzero(errors > 0)
    if negative.size == 0 or positive.size == 0:
        raise ModelError("the pump points do not lie on both sides of zero phase error")
    low, high = negative[-1], positive[0]
    slope = (charges[high] - charges[low]) / (errors[high] - errors[low])
    if slope >= 0:
        raise ModelError("net charge does not fall as the phase error grows, so the pump is reversed")
    offset = errors[low] - charges[low] / slope
    return slope, offset


# LOOP

def closed_loop_figures(frequency, response):
    """-3 dB bandwidth (Hz) and peaking (dB) of a closed loop normalised to 1 at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the loop sweep needs ten or more rising frequencies")
    if abs(response[0] - 1) > 0.02:
        raise ModelError(f"the closed loop is {response[0]:.3g} at {frequency[0]:.3g} Hz, not 1, so it is not a locked loop")
    gain_db = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(gain_db))
    below = np.flatnonzero(gain_db[peak:] < -3.0)
    if below.size == 0:
        raise ModelError("the closed loop does not fall 3 dB within the sweep")
    upper = peak + below[0]
    lower = upper - 1
    share = (-3.0 - gain_db[lower]) / (gain_db[upper] - gain_db[lower])
    log_f = math.log10(frequency[lower]) + share * (math.log10(frequency[upper]) - math.log10(frequency[lower]))
    return 10 ** log_f, max(float(gain_db[peak]), 0.0)


def phase_margin(frequency, response):
    """Phase margin (degrees) of the open loop G = H / (1 - H) behind a closed loop H.

    A loop whose sign is reversed has the same closed-loop magnitude at low frequency, so it is
    told apart here: its open-loop phase at the crossover lies outside -180 to -90 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    open_loop = response / (1 - response)
    above = np.abs(open_loop) >= 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size != 1:
        raise ModelError(f"the open loop crosses unity {falls.size} times falling, expected once")
    index = falls[0]
    gain = np.log(np.abs(open_loop[index:index + 2]))
    share = gain[0] / (gain[0] - gain[1])
    angle = np.unwrap(np.angle(open_loop[index:index + 2]))
    angle = angle[0] + share * (angle[1] - angle[0])
    margin = 180 + math.degrees((angle + math.pi) % (2 * math.pi) - math.pi)
    if not 0 < margin < 90.5:
        raise ModelError(f"open-loop phase margin {margin:.1f} degrees: the loop is reversed or unstable")
    return margin


def loop_at_gain(closed_loop, ratio):
    """Closed-loop and error transfers of the same loop with the detector-pump gain scaled by ratio,
    which may be complex, since the open loop is H / (1 - H) and in proportion to the gain."""
    closed_loop = np.asarray(closed_loop, dtype=complex)
    open_loop = ratio * closed_loop / (1 - closed_loop)
    return open_loop / (1 + open_loop), 1 / (1 + open_loop)


def value_at(frequency, response, target):
    """The complex response at one frequency of the sweep, which must hold it."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise ModelError(f"the sweep has no point at {target:.4g} Hz")
    return complex(response[index])


def ripple_terms(error_transfer, closed_loop, vclk_transfer, paths):
    """Output timing per volt of vdd at the ripple frequency, as complex amplitudes in s/V.

    paths holds the tones per volt of vdd: push (the free-running tank's timing against an ideal
    grid), out (tank to the lane output's edge), tap (tank to the divider tap), cml (tap to the
    edge that div6_tspc counts), div6 (that edge to fb, with vclk from vreg on the same supply) and
    pump (the pump's current into vtune divided by the detector-pump gain in A per second of phase
    error). pfd is the move of the lock point in phase error (fb less ref) per volt of vclk, which
    sees vdd through vclk_transfer.
    """
    return {
        "push": error_transfer * paths["push"],
        "buf": paths["out"],
        "tap": -closed_loop * paths["tap"],
        "cml": -closed_loop * paths["cml"],
        "div6_delay": -closed_loop * paths["div6"],
        "pump": closed_loop * paths["pump"],
        "pfd": closed_loop * vclk_transfer * paths["pfd"],
    }


def peak_to_peak_ps(amplitude_s_per_v):
    """Peak-to-peak timing in ps for the ripple's peak-to-peak voltage."""
    return abs(amplitude_s_per_v) * RIPPLE_PP_V * 1e12


# DECKS

class Runner:
    """Writes model.inc and each deck into the run folder, runs ngspice there and keeps CPU times."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.cpu = {}
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        try:
            shutil.copyfile(kit, self.folder / ".spiceinit")
        except OSError as error:
            raise ModelError(f"cannot copy the kit's .spiceinit: {error}") from error

    def run(self, deck, params=None, csparams=None, tag=None, extra=()):
        tag = tag or deck
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"', *extra]
        if params:
            lines.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()))
        if csparams:
            lines.append(".csparam " + " ".join(f"{name}={value:.9g}" for name, value in csparams.items()))
        (self.folder / "model.inc").write_text("\n".join(lines) + "\n")
        try:
            text = (BENCHES / f"{deck}.sp").read_text()
        except OSError as error:
            raise ModelError(f"cannot read the deck {deck}: {error}") from error
        (self.folder / f"{tag}.sp").write_text(text.replace("$ROOT", str(ROOT)))
        status, log_text, self.cpu[tag] = run_deck(self.folder, tag, ModelError)
        # ngspice can exit 0 after a failed analysis, so its own words are checked as well
        bad = [line for line in log_text.splitlines()
               if re.search(r"\berror\b|timestep too small|simulation interrupted|singular matrix", line, re.IGNORECASE)
               and "OSDI" not in line]
        if status != 0 or bad:
            raise ModelError(f"{tag}: ngspice exit {status}" + (f", {bad[0].strip()}" if bad else ""))
        return self.folder

    def table(self, name, columns):
        return read_table(self.folder / name, columns)


# STEPS

def measure_filter(runner, vlock):
    runner.run("model_lf", params={"vlock": vlock})
    data = runner.table("model_lf.txt", ("frequency", "yre", "yim"))
    r, c1, c2, misfit = fit_filter(data["frequency"], data["yre"] + 1j * data["yim"])
    if misfit > LF_FIT_LIMIT:
        raise ModelError(f"R, C1 and C2 miss the filter's admittance by up to {misfit:.1%}")
    return r, c1, c2, misfit


def vco_run(runner, run):
    """Frequency, vtune, its current and vtune's ramp over the counted cycles of a gain run."""
    data = runner.table(f"model_vco_{run}.txt", ("time", "vco", "vt", "ivt"))
    time = data["time"]
    frequency, first, last = rising_frequency(time, data["vco"], *VCO_WINDOW)
    if not 1e9 < frequency < 20e9:
        raise ModelError(f"model_vco run {run}: {frequency:.4g} Hz is not a running oscillator")
    inside = (time >= first) & (time <= last)
    return {
        "frequency": frequency,
        "vtune": window_mean(time, data["vt"], first, last),
        "current": window_mean(time, data["ivt"], first, last),
        "ramp": np.polyfit(time[inside], data["vt"][inside], 1)[0],
    }


def measure_vco(runner, band, vlock):
    runner.run("model_vco", params={"band": band, "vlock": vlock})
    runs = {run: vco_run(runner, run) for run in (1, 2)}
    span = runs[2]["vtune"] - runs[1]["vtune"]
    if abs(span) < 0.01:
        raise ModelError("the two gain runs are less than 10 mV apart in vtune")
    kvco = (runs[2]["frequency"] - runs[1]["frequency"]) / span
    if runs[2]["ramp"] < 1e6:
        raise ModelError("vtune did not ramp in the capacitance run")
    capacitance = -(runs[2]["current"] - runs[1]["current"]) / runs[2]["ramp"]
    if not 0.05e-12 < capacitance < 5e-12:
        raise ModelError(f"{capacitance:.3g} F on vtune is not a tank's capacitance")
    return {
        "kvco": kvco,
        "frequency": 0.5 * (runs[1]["frequency"] + runs[2]["frequency"]),
        "c_tank": capacitance,
    }


CHAIN_COLUMNS = ("time", "vco", "ip", "tap", "d15", "supply", "fb", "clk")


def supply_tone(time, supply, start, stop):
    """The supply's mean and tone over a window; the tone must be a ripple of 1 mV or more."""
    mean = window_mean(time, supply, start, stop)
    ripple = mean_tone(time, supply, start, stop, 1 / (50 * RIPPLE_HZ))
    if abs(ripple) < 1e-3:
        raise ModelError(f"the supply ripples by {2e3 * abs(ripple):.3g} mV pp, so there is no ripple to measure")
    return mean, ripple


def chain_tones(data, start, stop):
    """Tones per volt of the supply's tone for each path of the open clock chain.

    Each path is the later edge train's tone less the earlier one's: the tank's rising crossings,
    i_p's rising and falling crossings at half the mean supply, the tap's and d15's rising zero
    crossings and fb's rising crossings at half the mean vclk.
    """
    time = data["time"]
    supply, ripple = supply_tone(time, data["supply"], start, stop)
    vclk = window_mean(time, data["clk"], start, stop)

    def train(name, level, edge="rise"):
        return edge_tone(crossings(time, data[name], level, edge), start, stop)

    tank = train("vco", 0.0)
    rise = train("ip", supply / 2)
    fall = train("ip", supply / 2, "fall")
    tap = train("tap", 0.0)
    d15 = train("d15", 0.0)
    fb = train("fb", vclk / 2)
    paths = {
        "push": tank,
        "out_rise": rise - tank,
        "out_fall": fall - tank,
        "tap": tap - tank,
        "cml": d15 - tap,
        "div6": fb - d15,
        "vclk": mean_tone(time, data["clk"], start, stop, 1 / (50 * RIPPLE_HZ)),
    }
    tones = {name: value / ripple for name, value in paths.items()}
    tones["duty"] = window_mean(time, (data["ip"] > supply / 2).astype(float), start, stop)
    tones["ripple_pp_v"] = 2 * abs(ripple)
    return tones


def measure_chain(runner, band, vlock):
    runner.run("model_ripple", params={"band": band, "vlock": vlock},
               csparams={"tstart": CHAIN_WINDOW[0] - 1e-9, "tstop": CHAIN_WINDOW[1] + 0.5e-9})
    return chain_tones(runner.table("model_ripple.txt", CHAIN_COLUMNS), *CHAIN_WINDOW)


PUMP_COLUMNS = ("time", "ref", "fb", "iq", "rail", "iclk", "d15")


def regular_fb_edge(data):
    """The first fb edge followed by another one reference period later, the edges before it,
    and vclk's mean. div6_tspc's first edge after reset can come early."""
    rail = window_mean(data["time"], data["rail"], data["time"][0], data["time"][-1])
    edges = crossings(data["time"], data["fb"], rail / 2, "rise")
    regular = np.flatnonzero(np.abs(np.diff(edges) - 1 / F_REF) < 50e-12)
    if regular.size == 0:
        raise ModelError("fb has no two edges one reference period apart")
    index = regular[0]
    if index > 1:
        raise ModelError(f"{index} fb edges come before the first regular one, at most one is allowed")
    return edges[index], edges[:index], rail


def pump_run(data, edge, vdd):
    """At the fb edge nearest the expected one: phase error (fb less ref, s), net charge of that
    comparison (C), div6_tspc's lag behind its input, vclk and vclk's current."""
    rail = window_mean(data["time"], data["rail"], data["time"][0], data["time"][-1])
    edges = crossings(data["time"], data["fb"], rail / 2, "rise")
    edges = edges[np.abs(edges - edge) < 100e-12]
    if edges.size != 1:
        raise ModelError("no fb edge within 100 ps of where the first run had it")
    edge = edges[0]
    refs = crossings(data["time"], data["ref"], vdd / 2, "rise")
    near = refs[np.abs(refs - edge) < 1e-9]
    if near.size != 1:
        raise ModelError("no reference edge within 1 ns of the fb edge")
    start, stop = edge - 1e-9, edge - 1e-9 + 1 / F_REF
    if stop > data["time"][-1]:
        raise ModelError("the run does not hold the whole comparison")
    inside = (data["time"] >= start) & (data["time"] <= stop)
    charge = np.trapezoid(data["iq"][inside], data["time"][inside])
    inputs = crossings(data["time"], data["d15"], 0.0, "rise")
    inputs = inputs[(inputs > edge - 1.5e-9) & (inputs < edge)]
    return {
        "error": edge - near[0],
        "charge": charge,
        "div6_lag": lag(inputs, [edge], DIV6_INPUT_PERIOD),
        "rail": rail,
        "current": -window_mean(data["time"], data["iclk"], start, stop),
    }


def lock_point_shift(errors, charges, error, charge):
    """How far a run's lock point has moved from the nominal curve of charge against phase error.

    The nominal points are joined by the cubic through them, and the shift is the run's phase
    error less the error at which the nominal curve gives the run's charge.
    """
    curve = np.polyfit(np.asarray(errors) * 1e12, np.asarray(charges) * 1e15, 3)
    roots = np.roots(curve - np.array([0, 0, 0, charge * 1e15]))
    roots = roots[np.abs(roots.imag) < 1e-6].real
    roots = roots[(roots >= min(errors) * 1e12) & (roots <= max(errors) * 1e12)]
    if roots.size != 1:
        raise ModelError("the run's charge is not on the nominal curve between its outer points")
    return error - roots[0] * 1e-12


def measure_pump(runner, vlock, c_tank, vdd):
    params = {"vlock": vlock, "ctank": c_tank}
    stop = 9e-9
    late = stop - 0.5e-9
    runner.run("model_pump", params=params, tag="model_pump_stage0",
               csparams={"stage": 0, "tstop": stop, "first_0": late, "level_0": vdd, "second_0": stop + 5e-9})
    admittance = runner.table("model_pump_ac.txt", ("frequency", "yre", "yim", "vtop"))
    if abs(admittance["vtop"][0] - vlock) > 0.01:
        raise ModelError("vtune's operating point is not the lock voltage, so the pump is not idle")
    omega = 2 * math.pi * admittance["frequency"]
    c_pump = float(np.mean(admittance["yim"] / omega))
    if not 0 < c_pump < 2e-12:
        raise ModelError(f"{c_pump:.3g} F is not a pump's output capacitance")

    found = runner.table("model_pump_0.txt", PUMP_COLUMNS)
    edge, early, _ = regular_fb_edge(found)
    refs = crossings(found["time"], found["ref"], vdd / 2, "rise")
    if refs.size != 1 or refs[0] < edge + 1 / F_REF + 0.3e-9:
        raise ModelError("the first run has no reference edge after its fb edges")
    ref_delay = refs[0] - late

    # vclk's steps move the fb edge by about 1.1 ns/V, so those runs' reference follows it.
    # An early fb edge is met by a reference pulse of its own, so the detector is clear before
    # the measured comparison.
    shift = -1.1e-9 * VCLK_STEP_V
    seconds = dict(zip((1, 2, 3, 4), (edge - target * 1e-12 for target in PUMP_TARGETS_PS)))
    seconds[5] = edge - shift
    seconds[6] = edge + shift
    csparams = {"stage": 1, "tstop": edge + 3.2e-9}
    for run, second in seconds.items():
        csparams[f"second_{run}"] = second - ref_delay
        csparams[f"first_{run}"] = (early[0] if early.size else edge - 2e-9) - ref_delay
        csparams[f"level_{run}"] = vdd if early.size else 0.0
    runner.run("model_pump", params=params, csparams=csparams, tag="model_pump_stage1")
    runs = {run: pump_run(runner.table(f"model_pump_{run}.txt", PUMP_COLUMNS), edge, vdd)
            for run in (1, 2, 3, 4, 5, 6)}
    errors = [runs[run]["error"] for run in (1, 2, 3, 4)]
    charges = [runs[run]["charge"] for run in (1, 2, 3, 4)]
    slope, offset = pump_slope(errors, charges)
    wide = (charges[3] - charges[0]) / (errors[3] - errors[0])
    step = runs[6]["rail"] - runs[5]["rail"]
    if abs(step - 2 * VCLK_STEP_V) > 0.003:
        raise ModelError(f"vclk moved {step:.4f} V between its runs, not {2 * VCLK_STEP_V} V")
    moved = {run: lock_point_shift(errors, charges, runs[run]["error"], runs[run]["charge"]) for run in (5, 6)}
    return {
        "icp_eff": -slope,
        "icp_wide": -wide,
        "offset": offset,
        "c_pump": c_pump,
        "div6": lag_change(runs[5]["div6_lag"], runs[6]["div6_lag"], DIV6_INPUT_PERIOD) / step,
        "pfd": (moved[6] - moved[5]) / step,
        "iclk_run": float(np.mean([runs[run]["current"] for run in (1, 2, 3, 4)])),
    }


PUMP_RIPPLE_COLUMNS = ("time", "ref", "fb", "iq", "supply", "rail")


NUMBERS = {2: "two", 8: "eight"}


def edge_skews(data, vdd, start, stop, least):
    """The reference edges between start and stop and fb less ref at each, at the detector's inputs."""
    time = data["time"]
    rail = window_mean(time, data["rail"], time[0], time[-1])
    refs = crossings(time, data["ref"], vdd / 2, "rise")
    refs = refs[(refs >= start) & (refs <= stop)]
    fbs = crossings(time, data["fb"], rail / 2, "rise")
    if refs.size < least or fbs.size < least:
        raise ModelError(f"{refs.size} reference and {fbs.size} fb edges, at least {NUMBERS[least]} of each needed")
    skews = fbs[np.argmin(np.abs(fbs[None, :] - refs[:, None]), axis=1)] - refs
    if np.any(np.abs(skews) > 0.5e-9):
        raise ModelError("a reference edge has no fb edge within 0.5 ns")
    return refs, skews


def pump_skew(data, vdd, start, stop):
    """Mean of fb less ref at the detector's inputs over the reference edges between start and stop."""
    return float(np.mean(edge_skews(data, vdd, start, stop, 2)[1]))


def pump_tones(data, vdd, start, stop, icp_eff):
    """The current into vtune per volt of the supply's tone (A/V), its mean, and fb less ref."""
    time = data["time"]
    _, ripple = supply_tone(time, data["supply"], start, stop)
    current = mean_tone(time, data["iq"], start, stop, 1 / F_REF) / ripple
    mean = window_means(time, data["iq"], start, stop, 1 / F_REF)[0].mean()
    return {"current": current, "static": mean / (icp_eff * F_REF), "skew": pump_skew(data, vdd, start, stop)}


def pump_gain_tone(data, vdd, start, stop):
    """The detector and pump's gain at the ripple frequency from a run whose fb swings in phase.

    Returns the gain in A per second of phase error and reference cycle, -I / (e f_ref), as a complex
    number, with the tone e of fb less ref (s) and its mean. The phase error is sampled at the reference
    edges and the current averaged over the reference periods centred on them.
    """
    time = data["time"]
    refs, skews = edge_skews(data, vdd, start, stop, 8)
    error = tone(refs, skews)
    if abs(error) < 0.2e-12:
        raise ModelError(f"fb less ref swings by {abs(error) * 1e12:.3f} ps, too little for a gain")
    current = mean_tone(time, data["iq"], start, stop, 1 / F_REF)
    gain = -current / (error * F_REF)
    if gain.real <= 0:
        raise ModelError("the pump's current follows the phase error the wrong way, so the pump is reversed")
    return {"gain": gain, "error": error, "skew": float(np.mean(skews))}


def fb_source(skew, shift, stop):
    """The source line of fb's driver: 250 MHz edges skew behind the reference's, each moved by
    shift sin(w t) at the ripple frequency."""
    points = []
    edge = 2e-9 + skew
    while edge < stop:
        moved = edge + shift * math.sin(2 * math.pi * RIPPLE_HZ * edge)
        points += [(moved, 0.0), (moved + 30e-12, 1.0), (moved + 2e-9, 1.0), (moved + 2.03e-9, 0.0)]
        edge += 1 / F_REF
    if not points:
        raise ModelError("fb's source has no edge before the run's end")
    lines = ["vfbsrc fbsrc 0 pwl(0 0"]
    lines += [f"+ {time:.7e} {level:g}" for time, level in points]
    lines.append("+ )")
    return lines


def measure_pump_ripple(runner, vlock, vdd, offset, icp_eff):
    """The pump's current into vtune with the ripple on vdd, and the pump's gain at the ripple
    frequency, both at the lock point model_pump found.

    A short run with a clean supply gives the skew of the two drivers; the ripple run then puts fb
    the lock point's phase error behind the reference, and a run with a clean supply swings fb's
    phase about that point at the ripple frequency.
    """
    stops = {0: 13.5e-9, 1: PUMP_RIPPLE_WINDOW[1] + 0.5e-9, 2: PUMP_RIPPLE_WINDOW[1] + 0.5e-9}
    params = {"vlock": vlock, "ripple": 0.0}
    runner.run("model_pump_ripple", params=params, csparams={"tstop": stops[0]}, tag="model_pump_ripple_stage0",
               extra=fb_source(0.0, 0.0, stops[0]))
    found = runner.table("model_pump_ripple.txt", PUMP_RIPPLE_COLUMNS)
    skew = offset - pump_skew(found, vdd, 5e-9, 13.5e-9)

    runner.run("model_pump_ripple", params=dict(params, ripple=RIPPLE_PP_V / 2), csparams={"tstop": stops[1]},
               tag="model_pump_ripple_stage1", extra=fb_source(skew, 0.0, stops[1]))
    tones = pump_tones(runner.table("model_pump_ripple.txt", PUMP_RIPPLE_COLUMNS), vdd, *PUMP_RIPPLE_WINDOW, icp_eff)
    if abs(tones["skew"] - offset) > 2e-12:
        raise ModelError(f"fb less ref is {tones['skew'] * 1e12:.2f} ps in the ripple run, not the lock point's {offset * 1e12:.2f} ps")

    runner.run("model_pump_ripple", params=params, csparams={"tstop": stops[2]},
               tag="model_pump_ripple_stage2", extra=fb_source(skew, FB_SHIFT, stops[2]))
    swing = pump_gain_tone(runner.table("model_pump_ripple.txt", PUMP_RIPPLE_COLUMNS), vdd, *PUMP_RIPPLE_WINDOW)
    if abs(swing["skew"] - offset) > 2e-12:
        raise ModelError(f"fb less ref is {swing['skew'] * 1e12:.2f} ps in the gain run, not the lock point's {offset * 1e12:.2f} ps")
    return dict(tones, gain=swing["gain"], swing=swing["error"])


def measure_vreg(runner, iclk_run):
    runner.run("model_vreg", csparams={"iclk_run": iclk_run})
    data = runner.table("model_vreg.txt", ("frequency", "hre", "him", "vop", "rload_ohm"))
    return complex(data["hre"][0], data["him"][0]), float(data["vop"][0])


def run_loop(runner, kpd, r, c1, c2, kvco):
    params = {"kpd": kpd, "r": r, "c1": c1, "c2": c2, "kvco": abs(kvco), "n": N}
    runner.run("model_loop", params=params, csparams={"n_div": N})
    closed = runner.table("model_loop_ref.txt", ("frequency", "hre", "him"))
    error = runner.table("model_loop_vco.txt", ("frequency", "ere", "eim"))
    if not np.array_equal(closed["frequency"], error["frequency"]):
        raise ModelError("the two loop sweeps have different frequencies")
    return closed["frequency"], closed["hre"] + 1j * closed["him"], error["ere"] + 1j * error["eim"]


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set ({error})",
              file=sys.stderr)
        return 2
    try:
        band, vlock = corner_preset(read_presets(LOOP_BENCH), vdd)
        wire = read_capacitor(MACRO, "cw_vtune")
        runner = Runner(folder, header, netlist)

        r, c1, c2_filter, misfit = measure_filter(runner, vlock)
        vco = measure_vco(runner, band, vlock)
        pump = measure_pump(runner, vlock, vco["c_tank"], vdd)
        vclk_transfer, vclk_op = measure_vreg(runner, pump["iclk_run"])
        chain = measure_chain(runner, band, vlock)
        injection = measure_pump_ripple(runner, vlock, vdd, pump["offset"], pump["icp_eff"])

        c2 = c2_filter + vco["c_tank"] + pump["c_pump"] + wire
        # a running pump's slope is the same at DC and at 10 MHz, and above I_eff, so the loop takes it
        ratio = injection["gain"] / pump["icp_eff"]
        kpd = abs(injection["gain"]) / (2 * math.pi)
        frequency, closed, error = run_loop(runner, kpd, r, c1, c2, vco["kvco"])
        bandwidth, peaking = closed_loop_figures(frequency, closed)
        margin = phase_margin(frequency, closed)
        closed_10, error_10 = loop_at_gain(value_at(frequency, closed, RIPPLE_HZ), ratio / abs(ratio))
        closed_10, error_10 = complex(closed_10), complex(error_10)

        closed_single, error_single = loop_at_gain(closed, 1 / abs(ratio))
        bandwidth_single, peaking_single = closed_loop_figures(frequency, closed_single)
        closed_single_10mhz = value_at(frequency, closed_single, RIPPLE_HZ)
        error_single_10mhz = value_at(frequency, error_single, RIPPLE_HZ)

        def ripple_sums(closed_loop, error_transfer, gain):
            # a current into vtune acts as a phase error of current / (gain f_ref)
            common = {name: chain[name] for name in ("push", "tap", "cml", "div6")}
            common["pump"] = injection["current"] / (gain * F_REF)
            common["pfd"] = pump["pfd"]
            terms = {edge: ripple_terms(error_transfer, closed_loop, vclk_transfer, dict(common, out=chain[f"out_{edge}"]))
                     for edge in ("rise", "fall")}
            return terms, {edge: sum(values.values()) for edge, values in terms.items()}

        terms, totals = ripple_sums(closed_10, error_10, injection["gain"])
        worst = max(totals, key=lambda edge: abs(totals[edge]))
        _, totals_single = ripple_sums(closed_single_10mhz, error_single_10mhz, pump["icp_eff"])

        # random jitter, an estimate, through the fitted loop
        fitted = noise.Loop(kvco_hz_per_v=vco["kvco"], pd_gain_a_per_rad=kpd, resistance=r, c1=c1, c2=c2)
        jitter = noise.estimate(fitted, work=Path(folder) / "noise", header=header, netlist=netlist)
    except (WaveError, noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = [
        ("band", band),
        ("vtune_lock_v", vlock),
        ("kvco_mhz_per_v", vco["kvco"] / 1e6),
        ("f_lock_ghz", vco["frequency"] / 1e9),
        ("icp_eff_ua", pump["icp_eff"] * 1e6),
        ("kpd_ua_per_rad", kpd * 1e6),
        ("pump_gain_near_lock", pump["icp_eff"] / ICP),
        ("icp_eff_20ps_ua", pump["icp_wide"] * 1e6),
        ("pump_lock_offset_ps", pump["offset"] * 1e12),
        ("r_kohm", r / 1e3),
        ("c1_pf", c1 * 1e12),
        ("c2_pf", c2 * 1e12),
        ("c2_filter_pf", c2_filter * 1e12),
        ("c_tank_pf", vco["c_tank"] * 1e12),
        ("c_pump_pf", pump["c_pump"] * 1e12),
        ("filter_misfit_pct", misfit * 100),
        ("pump_gain_10mhz_ua", abs(injection["gain"]) * 1e6),
        ("pump_gain_10mhz_deg", math.degrees(cmath.phase(injection["gain"]))),
        ("pump_gain_10mhz_over_icp_eff", abs(ratio)),
        ("pump_gain_swing_ps", abs(injection["swing"]) * 1e12),
        ("bw_mhz", bandwidth / 1e6),
        ("peaking_db", peaking),
        ("phase_margin_deg", margin),
        ("bw_single_comparison_mhz", bandwidth_single / 1e6),
        ("peaking_single_comparison_db", peaking_single),
        ("closed_loop_10mhz_single_comparison_db", 20 * math.log10(abs(closed_single_10mhz))),
        ("closed_loop_10mhz_single_comparison_deg", math.degrees(cmath.phase(closed_single_10mhz))),
        ("error_transfer_10mhz_single_comparison_db", 20 * math.log10(abs(error_single_10mhz))),
        ("error_transfer_10mhz_single_comparison_deg", math.degrees(cmath.phase(error_single_10mhz))),
        ("closed_loop_10mhz_db", 20 * math.log10(abs(closed_10))),
        ("closed_loop_10mhz_deg", math.degrees(cmath.phase(closed_10))),
        ("error_transfer_10mhz_db", 20 * math.log10(abs(error_10))),
        ("error_transfer_10mhz_deg", math.degrees(cmath.phase(error_10))),
        ("vdd_to_vclk_10mhz_db", 20 * math.log10(abs(vclk_transfer))),
        ("vdd_to_vclk_10mhz_deg", math.degrees(cmath.phase(vclk_transfer))),
        ("vclk_rest_v", vclk_op),
        ("iclk_running_ma", pump["iclk_run"] * 1e3),
        ("delay_div6_ps_per_v", pump["div6"] * 1e12),
        ("pfd_lock_point_ps_per_v", pump["pfd"] * 1e12),
        ("ripple_supply_pp_mv", chain["ripple_pp_v"] * 1e3),
        ("duty_i_p_pct", chain["duty"] * 100),
        ("vdd_to_vclk_chain_10mhz_db", 20 * math.log10(abs(chain["vclk"]))),
    ]
    # 10 MHz tones per volt of vdd, with their phase against vdd
    pushing = -2j * math.pi * RIPPLE_HZ * F_OUT * chain["push"]
    tones = [("pushing_10mhz", "mhz", pushing / 1e6)]
    tones += [(f"delay_10mhz_{name}", "ps", chain[name] * 1e12) for name in ("out_rise", "out_fall", "tap", "cml", "div6")]
    tones.append(("pump_current_10mhz", "ua", injection["current"] * 1e6))
    for name, unit, value in tones:
        figures += [(f"{name}_{unit}_per_v", abs(value)), (f"{name}_deg", math.degrees(cmath.phase(value)))]
    figures.append(("pump_ripple_static_error_ps", injection["static"] * 1e12))
    for edge in ("rise", "fall"):
        figures.append((f"ripple_buf_{edge}_ps", peak_to_peak_ps(terms[edge]["buf"])))
    figures += [(f"ripple_{name}_ps", peak_to_peak_ps(terms[worst][name]))
                for name in ("push", "tap", "cml", "div6_delay", "pump", "pfd")]
    figures.append(("ripple_fb_vdd_ps", peak_to_peak_ps(terms[worst]["tap"] + terms[worst]["cml"])))
    for edge in ("rise", "fall"):
        figures.append((f"ripple_jitter_{edge}_ps", peak_to_peak_ps(totals[edge])))
    figures.append(("ripple_linear_sum_ps", sum(peak_to_peak_ps(value) for value in terms[worst].values())))
    figures.append(("ripple_jitter_single_comparison_ps", max(peak_to_peak_ps(value) for value in totals_single.values())))
    figures.append(("ripple_jitter_ps", peak_to_peak_ps(totals[worst])))
    figures += list(jitter.items())
    figures += [(f"cpu_{tag}_s", seconds) for tag, seconds in runner.cpu.items()]
    figures.append(("cpu_total_s", sum(runner.cpu.values())))
    try:
        for name, value in figures:
            print_figure(name, value)
    except WaveError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
