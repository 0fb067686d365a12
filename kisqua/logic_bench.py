"""Self-checking logic bench: kisqua_ctrl in d_cosim around the loop model, one ngspice run a case."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kisqua.lock import MEAN_MAX_PS, SPAN_MAX_PS, WINDOW, pair_edges
from kisqua.vcd import read_vcd
from kisqua.waves import WaveError, print_figure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "logic.sp"
CARD = ROOT / "model" / "qvco_typ.spice"
OSDI = ROOT / "build" / "qvco.osdi"
RECORD = "logic.vcd"
# signoff gives a bench one core, so the cases run one after another
RUNS_AT_ONCE = 1

# LOOP
REFERENCE_PERIOD = 4e-9
FIRST_REF_RISE = 2e-9
DIVIDE = 24
TARGET_HZ = 6.0e9
VREF = 0.6                   # parked vtune during the band search
VDD = 1.2

# QUADRATURE
QERR_RAW = 3.0               # degrees of extra Q lag from the coils in the cases that trim
TRIM_LAGS = {0: 79.20, 16: 84.70, 31: 89.86, 32: 90.16, 47: 95.38, 63: 100.85}  # model/qvco.va defaults
FORCED_TRIMS = (8, 48)       # 5.0 degrees below and 8.7 above the null with QERR_RAW
READING_MAX_DEG = 0.3        # reading against the model's error
CAL_ANGLE = 90               # kisqua_ctrl's CAL_ANGLE, 1/16 degree
CAL_DEG = CAL_ANGLE / 16
LADDER_TOP = 127

# MONITOR MODEL
# The cold start's monitor sits 2.4 codes above 64 with the lowest gain, so a search at code 64
# would end about 0.9 degree off. The loss-of-lock case's sits on the other side.
COLD_CENTRE, COLD_GAIN = 66.4, 2.7
LOSS_CENTRE, LOSS_GAIN = 61.8, 5.6

# LOSS OF LOCK
DETUNE_HZ = 2e6
HOLD_SETTLE = 1e-6           # vtune's move to the held value and the synchronisers
FAILED_SHIFT_HZ = 0.75e9     # puts band 31 above 6.15 GHz at the top of the pump's range

# REGISTERS
ADDRESS_CONTROL = 0
ADDRESS_TRIM_FORCED = 2
ADDRESS_DEGREES = 7
ADDRESS_READ_LOW = 0xA
ADDRESS_READ_HIGH = 0xB
CONTROL_RUN = 0x21           # enable, auto trim
CONTROL_FORCED_READING = 0x69  # enable, force trim, auto trim, start a reading

# SIGNALS IN THE DUMP
BAND_BITS = [f"d_b{bit}" for bit in range(4, -1, -1)]
TRIM_BITS = [f"d_t{bit}" for bit in range(5, -1, -1)]
READ_BITS = [f"d_r{bit}" for bit in range(7, -1, -1)]
LOCK = "d_lock"
FAIL = "d_fail"
HOLD = "d_hold"
REF_EDGE = "xpfd.dref"
FB_EDGE = "xpfd.dfb"

END_LINE = re.compile(r"^\s*end_time\s+(\S+)\s*$", re.M)


class BenchError(WaveError):
    """A run that failed or left a record that cannot be read."""


# MODEL LAW

def read_card(path=CARD):
    """Parameters of the oscillator's model card as a dict of floats."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    body = " ".join(line[1:] for line in text.splitlines() if line.startswith("+"))
    parameters = {}
    for item in body.split():
        name, equals, value = item.partition("=")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}: unreadable parameter {item!r}") from None
        if not equals:
            raise BenchError(f"{path}: unreadable parameter {item!r}")
    needed = [f"f_low{band}" for band in range(32)] + [f"f_high{band}" for band in range(32)]
    needed += ["shape1", "shape2", "shape3", "v_low", "v_high"]
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing[:4])}")
    return parameters


def frequency(parameters, band, vtune, shift=0.0):
    """The oscillator's frequency as model/qvco.va gives it for a whole band code."""
    x = 4 * (vtune - parameters["v_low"]) / (parameters["v_high"] - parameters["v_low"])
    knots = [0.0, parameters["shape1"], parameters["shape2"], parameters["shape3"], 1.0]
    segment = min(max(int(math.floor(x)), 0), 3)
    share = knots[segment] + (knots[segment + 1] - knots[segment]) * (x - segment)
    low = parameters[f"f_low{band}"]
    high = parameters[f"f_high{band}"]
    return low + (high - low) * share + shift


def nearest_band(parameters, vtune=VREF, target=TARGET_HZ, shift=0.0):
    return min(range(32), key=lambda band: abs(frequency(parameters, band, vtune, shift) - target))


def vtune_for(parameters, band, target, low=0.0, high=VDD):
    """Tuning voltage at which a band runs at target; the law falls with vtune."""
    if not frequency(parameters, band, high) <= target <= frequency(parameters, band, low):
        raise BenchError(f"band {band} cannot reach {target / 1e9:.4f} GHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if frequency(parameters, band, middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def quadrature_error(trim, raw=QERR_RAW):
    """Q lag less 90 degrees as model/qvco.va gives it for a whole trim code."""
    codes = sorted(TRIM_LAGS)
    return float(np.interp(trim, codes, [TRIM_LAGS[code] for code in codes])) + raw - 90.0


def best_trim(raw=QERR_RAW):
    """Trim code with the smallest quadrature error in the model (the lower of two equal ones)."""
    return min(range(64), key=lambda code: abs(quadrature_error(code, raw)))


def trip_code(centre, gain, chopped, cal, error_deg):
    """Trip code that a successive approximation finds: the floor of the trip point, on the ladder."""
    signal = gain * (error_deg + (CAL_DEG if cal else 0.0))
    point = centre - signal if chopped else centre + signal
    return min(max(math.floor(point), 0), LADDER_TOP)


def expected_degrees(centre, gain, error_deg):
    """The logic's reading in 1/8 degree from the monitor law: CAL x R / (Rcal - R), rounded.

    A trip code at a ladder end saturates the reading to +-127 by the sign of R, and a reading
    without a gain (Rcal <= R) is -128.
    """
    high_low, high_high, low_low, low_high = (trip_code(centre, gain, chopped, cal, error_deg)
                                              for cal, chopped in ((1, 0), (1, 1), (0, 0), (0, 1)))
    low = low_low - low_high
    span = (high_low - high_high) - low
    if any(code in (0, LADDER_TOP) for code in (high_low, high_high, low_low, low_high)):
        return -127 if low < 0 else 127
    if span <= 0:
        return -128
    quotient = min((CAL_ANGLE * abs(low) + span) // (2 * span), 127)
    return -quotient if low < 0 else quotient


# MEASUREMENTS

def ref_fall(cycle):
    """The falling ref edge of a reference cycle, where the bench changes register inputs."""
    return FIRST_REF_RISE + (cycle + 0.5) * REFERENCE_PERIOD


def phase_errors_ps(ref_edges, fb_edges, stop, cycles=WINDOW):
    """fb less ref over the last cycles ref edges before stop, in ps (NaN where none paired)."""
    ref_edges = np.asarray([edge for edge in ref_edges if edge <= stop], dtype=float)
    if ref_edges.size < cycles:
        raise BenchError(f"only {ref_edges.size} ref edges before {stop * 1e6:.2f} us")
    errors, _ = pair_edges(ref_edges[-cycles:], fb_edges, REFERENCE_PERIOD)
    return 1e12 * errors


def settled(errors_ps):
    """Whether the phase error has settled by the lock rule's span and mean."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    if errors_ps.size == 0 or not np.all(np.isfinite(errors_ps)):
        return False
    return np.ptp(errors_ps) <= SPAN_MAX_PS and abs(errors_ps.mean()) <= MEAN_MAX_PS


def signed_byte(value):
    if value is None:
        return None
    return value - 256 if value >= 128 else value


def sign_agrees(reading, error_deg):
    """Whether a monitor reading has the sign of the quadrature error; zero never agrees."""
    return reading is not None and reading != 0 and error_deg != 0 and (reading > 0) == (error_deg > 0)


def reading_agrees(reading, error_deg, limit=READING_MAX_DEG):
    """Whether a reading in 1/8 degree has the error's sign and lies within limit of it."""
    return sign_agrees(reading, error_deg) and abs(reading / 8 - error_deg) <= limit


def locked_at(dump, time):
    return dump.value(LOCK, time) == 1 and dump.value(FAIL, time) == 0


def first_after(times, start):
    later = [time for time in times if time > start]
    return later[0] if later else None


def clear_time_allowed(detune_hz):
    """Two fb cycles of difference at the detuning, plus vtune's move and the synchronisers."""
    return 2 * DIVIDE / detune_hz + HOLD_SETTLE


# CASES

@dataclass
class Case:
    name: str
    tstop: float
    vtune0: float = 0.25
    f_shift: float = 0.0
    qerr_raw: float = QERR_RAW
    centre: float = 64.0
    gain: float = 4.0
    t_open: float = 1.0
    v_hold: float = VREF
    detector_from: float = 1.0                   # the detector's reference runs from here to t_open
    writes: list = field(default_factory=list)   # (cycle, address, data, write)

    def registers(self):
        lines = ["0 " + " ".join(["0s"] * 13)]
        for cycle, address, data, write in sorted(self.writes):
            bits = [(address >> bit) & 1 for bit in range(3, -1, -1)]
            bits += [(data >> bit) & 1 for bit in range(7, -1, -1)] + [write]
            lines.append(f"{ref_fall(cycle):.6e} " + " ".join(f"{bit}s" for bit in bits))
        return "\n".join(lines) + "\n"

    def parameters(self):
        return (f".param vdd={VDD} tstop={self.tstop:.6e} vtune0={self.vtune0} f_shift={self.f_shift:.6e}\n"
                f".param qerr_raw={self.qerr_raw} centre={self.centre} gain={self.gain}"
                f" t_open={self.t_open:.6e} v_hold={self.v_hold:.6f}\n"
                f".param ref_start={self.detector_from:.6e} ref_pulses={self.detector_pulses()}\n")

    def detector_pulses(self):
        """Reference cycles of the detector's pulse source, up to the first edge after the cut."""
        if self.t_open <= self.detector_from:
            return 0
        return math.ceil((self.t_open - self.detector_from) / REFERENCE_PERIOD) + 1


@dataclass
class Timing:
    """When the logic is expected to be done with each step, in reference cycles from the first ref edge.

    From kisqua_ctrl's default counts: 2048 cycles of enable settling, 1024 of parking, eight windows
    of 2048 with 64 after each band change, 2048 after cal_hold falls and 1024 to qualify, then a
    reading (41 cycles), the trim search (20) and a second reading.
    """
    search_end: int = 20100
    detector_from: int = 19900  # half a us before cal_hold is released, at 80.1 us
    lock: int = 23300
    trim_end: int = 24000
    reading: int = 100         # one reading at a forced trim code
    register_read: int = 8     # from an address change to the read-out


TIMING = Timing()


def at_cycle(cycle):
    return FIRST_REF_RISE + cycle * REFERENCE_PERIOD


def register_reads(cycle):
    """Address changes that show the degrees and both raw readings, from cycle on."""
    addresses = (ADDRESS_DEGREES, ADDRESS_READ_LOW, ADDRESS_READ_HIGH)
    return [(cycle + index * TIMING.register_read, address, 0, 0) for index, address in enumerate(addresses)]


def read_register(dump, cycle, address):
    """Signed value of a register that register_reads put on the port, read just before the next change."""
    index = (ADDRESS_DEGREES, ADDRESS_READ_LOW, ADDRESS_READ_HIGH).index(address)
    return signed_byte(dump.bus(READ_BITS, at_cycle(cycle + (index + 1) * TIMING.register_read - 1)))


def cases(parameters):
    band = nearest_band(parameters)
    locked_v = vtune_for(parameters, band, TARGET_HZ)
    detuned_v = vtune_for(parameters, band, TARGET_HZ + DETUNE_HZ)
    read_at = TIMING.trim_end - 4 * TIMING.register_read
    writes = register_reads(read_at)
    cycle = TIMING.trim_end
    for code in FORCED_TRIMS:
        writes += [(cycle, ADDRESS_TRIM_FORCED, code, 1), (cycle + 1, ADDRESS_CONTROL, CONTROL_FORCED_READING, 1),
                   (cycle + 2, ADDRESS_DEGREES, 0, 0)]
        cycle += TIMING.reading
    writes.append((cycle, ADDRESS_CONTROL, CONTROL_RUN, 1))
    hold_open = at_cycle(cycle + 4)
    loss_open = at_cycle(TIMING.trim_end)
    detector_from = at_cycle(TIMING.detector_from)
    observe = clear_time_allowed(DETUNE_HZ) + 1e-6
    return [
        Case("cold_start", hold_open + observe, vtune0=0.25, centre=COLD_CENTRE, gain=COLD_GAIN, t_open=hold_open,
             v_hold=locked_v, detector_from=detector_from, writes=writes),
        Case("failed_search", at_cycle(TIMING.search_end + 500), vtune0=0.9, f_shift=FAILED_SHIFT_HZ),
        Case("lock_loss", loss_open + observe, vtune0=0.95, centre=LOSS_CENTRE, gain=LOSS_GAIN, t_open=loss_open,
             v_hold=detuned_v, detector_from=detector_from, writes=register_reads(read_at)),
    ]


# CHECKS

class Checks:
    def __init__(self):
        self.results = []

    def add(self, name, passed, detail):
        self.results.append((name, bool(passed), detail))
        print(f"check {name}: {'pass' if passed else 'FAIL'} ({detail})")

    @property
    def failures(self):
        return sum(1 for _, passed, _ in self.results if not passed)


def check_detector_window(dump, case, checks):
    """cal_hold must fall while the detector has its reference, or the loop ran without a detector."""
    released = first_after(dump.edges(HOLD, rising=False), 0.0)
    inside = released is not None and case.detector_from < released < case.t_open
    checks.add(f"{case.name}.detector_window", inside,
               f"cal_hold falls at {fmt_delay(released)}, reference from {case.detector_from * 1e6:.2f} us"
               f" to the cut at {case.t_open * 1e6:.2f} us")


def check_trim(dump, case, checks):
    """The search's code against the model's best and the reading in degrees after it."""
    trim_end = at_cycle(TIMING.trim_end)
    trim = dump.bus(TRIM_BITS, trim_end)
    best = best_trim(case.qerr_raw)
    error = quadrature_error(trim, case.qerr_raw) if trim is not None else math.inf
    checks.add(f"{case.name}.trim_best", trim is not None and abs(trim - best) <= 1,
               f"trim {trim} after the search, best code {best} in the model ({error:+.2f} degrees at {trim})")
    read_at = TIMING.trim_end - 4 * TIMING.register_read
    degrees = read_register(dump, read_at, ADDRESS_DEGREES)
    low = read_register(dump, read_at, ADDRESS_READ_LOW)
    high = read_register(dump, read_at, ADDRESS_READ_HIGH)
    expected = expected_degrees(case.centre, case.gain, error) if trim is not None else None
    agrees = degrees is not None and expected is not None and abs(degrees - expected) <= 1
    checks.add(f"{case.name}.reading", agrees and abs(degrees / 8 - error) <= READING_MAX_DEG,
               f"{fmt_eighths(degrees)} degrees (R {low}, Rcal {high}) at {error:+.3f} degrees in the model,"
               f" law gives {fmt_eighths(expected)}")


def check_cold_start(dump, case, parameters, checks):
    stop = at_cycle(TIMING.trim_end)
    lock_edges = dump.edges(LOCK)
    locked = locked_at(dump, stop)
    checks.add("cold_start.locked", locked, f"lock rises at {fmt_us(lock_edges[:1])}, high at {stop * 1e6:.2f} us: {locked}")
    band = dump.bus(BAND_BITS, stop)
    nearest = nearest_band(parameters)
    checks.add("cold_start.band_nearest", band == nearest, f"band {band}, nearest by the table {nearest}")
    errors = phase_errors_ps(dump.edges(REF_EDGE), dump.edges(FB_EDGE), stop)
    checks.add("cold_start.phase_settled", settled(errors),
               f"last {errors.size} cycles before {stop * 1e6:.2f} us: mean {np.nanmean(errors):.2f} ps,"
               f" span {np.nanmax(errors) - np.nanmin(errors):.2f} ps")
    check_trim(dump, case, checks)
    for index, code in enumerate(FORCED_TRIMS):
        at = at_cycle(TIMING.trim_end + (index + 1) * TIMING.reading - 2)
        reading = signed_byte(dump.bus(READ_BITS, at))
        expected = quadrature_error(code, case.qerr_raw)
        checks.add(f"monitor.reading_trim{code}", reading_agrees(reading, expected),
                   f"{fmt_eighths(reading)} degrees at {expected:+.3f} degrees in the model")


def check_failed_search(dump, case, checks):
    flagged = dump.value(FAIL, case.tstop) == 1
    never = not dump.ever(LOCK, 1, 0.0, case.tstop)
    checks.add("failed_search.flagged", flagged, f"cal_fail at the end: {dump.value(FAIL, case.tstop)}")
    checks.add("failed_search.never_locked", never, f"lock rises at {fmt_us(dump.edges(LOCK)[:3])}")
    return flagged


def check_lock_loss(dump, case, checks):
    allowed = clear_time_allowed(DETUNE_HZ)
    high = dump.value(LOCK, case.t_open) == 1
    checks.add("lock_loss.locked_before", high, f"lock at the cut ({case.t_open * 1e6:.2f} us): {dump.value(LOCK, case.t_open)}")
    cleared = first_after(dump.edges(LOCK, rising=False), case.t_open)
    delay = None if cleared is None else cleared - case.t_open
    checks.add("lock_loss.cleared", delay is not None and delay <= allowed,
               f"lock clears {fmt_delay(delay)} after the cut, allowed {allowed * 1e6:.2f} us")


def check_lock_hold(dump, case, checks):
    allowed = clear_time_allowed(DETUNE_HZ)
    high = dump.value(LOCK, case.t_open) == 1
    checks.add("lock_hold.locked_before", high, f"lock at the cut: {dump.value(LOCK, case.t_open)}")
    stays = high and not dump.ever(LOCK, 0, case.t_open, case.t_open + allowed)
    checks.add("lock_hold.stays", stays, f"lock falls at {fmt_us(dump.edges(LOCK, rising=False))}")


def fmt_us(times):
    return ", ".join(f"{time * 1e6:.2f} us" for time in times) or "never"


def fmt_eighths(value):
    return "none" if value is None else f"{value / 8:+.3f}"


def fmt_delay(delay):
    return "never" if delay is None else f"{delay * 1e6:.2f} us"


# RUNS

def compile_logic(folder, rtl):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog under {rtl}")
    commands = folder / "iverilog.cmd"
    commands.write_text("+timescale+1ps/1ps\n" + "".join(f"{source}\n" for source in sources))
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", "kisqua_ctrl", "-o", str(folder / "kisqua_ctrl"),
                               "-c", str(commands)], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog cannot run: {error}") from error
    if done.returncode:
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")


def simulate(case, folder, logic):
    """One ngspice run in its own folder; returns the dump and the CPU seconds of the run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kisqua_ctrl").write_bytes(logic.read_bytes())
    (folder / "case.inc").write_text(case.parameters())
    (folder / "registers.txt").write_text(case.registers())
    (folder / "run.sp").write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise BenchError(f"ngspice cannot run: {error}") from error
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode:
        raise BenchError(f"{case.name}: ngspice exited with {process.returncode}; see {folder / 'run.log'}")
    ends = END_LINE.findall(text)
    if len(ends) != 1 or float(ends[0]) < case.tstop * (1 - 1e-6):
        raise BenchError(f"{case.name}: the transient did not reach {case.tstop:.4g} s; see {folder / 'run.log'}")
    return read_vcd(folder / RECORD), cpu


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    rtl = Path(argv[0]) if argv else ROOT / "rtl"
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    try:
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing; run make")
        folder.mkdir(parents=True, exist_ok=True)
        compile_logic(folder, rtl)
        parameters = read_card()
        chosen = cases(parameters)
        with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
            futures = [pool.submit(simulate, case, folder / case.name, folder / "kisqua_ctrl") for case in chosen]
            outcomes = [future.result() for future in futures]
        checks = Checks()
        flagged = False
        for case, (dump, cpu) in zip(chosen, outcomes):
            print(f"run {case.name}: {case.tstop * 1e6:.1f} us simulated, {cpu:.0f} s of CPU")
            if case.name == "cold_start":
                check_detector_window(dump, case, checks)
                check_cold_start(dump, case, parameters, checks)
            elif case.name == "failed_search":
                flagged = check_failed_search(dump, case, checks)
            elif case.name == "lock_loss":
                check_detector_window(dump, case, checks)
                check_trim(dump, case, checks)
                check_lock_loss(dump, case, checks)
            if case.name == "cold_start":
                check_lock_hold(dump, case, checks)
        for case, (_, cpu) in zip(chosen, outcomes):
            print_figure(f"cpu_s_{case.name}", cpu)
        print_figure("failures", checks.failures)
        print_figure("failed_search_flagged", int(flagged))
    except WaveError as error:
        print(f"kisqua.logic_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
