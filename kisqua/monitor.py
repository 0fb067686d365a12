"""Monitor readings of the logic against the quadrature of the buffered phases in the same window."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kisqua.phases import PAIRS, edges, lag_deg
from kisqua.waves import WaveError, column, print_figure, read_wrdata

RECORD = "monitor.txt"
LOG = "run.log"
REFERENCE_PERIOD_NS = 4.0
SETTLE_CYCLES = 2            # trim and cal settle before the reading's first decision
SIGN_FLOOR_DEG = 1.0         # a set offset smaller than this is not judged for its sign

READING = re.compile(r"^logic_reading\s+(.*)$")
REQUESTED = re.compile(r"^\s*readings_requested\s*=\s*(\S+)\s*$")
FIELD = re.compile(r"^(\w+)=(-?\d+)$")
FIELDS = ("t_ns", "trim", "degrees_x8", "cycles")


@dataclass
class Reading:
    end_ns: float
    cycles: int
    trim: int
    degrees: float


def read_log(path):
    """The logic's readings in time order and the number of readings the deck asked for."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    readings = []
    requested = None
    for line in text.splitlines():
        match = REQUESTED.match(line)
        if match:
            try:
                requested = int(float(match.group(1)))
            except ValueError:
                raise WaveError(f"{path}: unreadable line: {line.strip()}") from None
            continue
        match = READING.match(line.strip())
        if not match:
            continue
        values = {}
        for item in match.group(1).split():
            field = FIELD.match(item)
            if not field:
                raise WaveError(f"{path}: unreadable logic_reading field {item!r}")
            values[field.group(1)] = int(field.group(2))
        missing = [name for name in FIELDS if name not in values]
        if missing:
            raise WaveError(f"{path}: a logic_reading line lacks {', '.join(missing)}")
        readings.append(Reading(end_ns=float(values["t_ns"]), cycles=values["cycles"], trim=values["trim"],
                                degrees=values["degrees_x8"] / 8))
    if requested is None:
        raise WaveError(f"{path}: the deck printed no readings_requested")
    if len(readings) != requested:
        raise WaveError(f"{path}: {len(readings)} readings for {requested} requested")
    return readings


def quadrature_deg(waves, start, stop):
    """Mean error of the p and n pairs between start and stop, positive when Q lags."""
    time = column(waves, "time")
    if time[0] > start or time[-1] < stop:
        raise WaveError(f"the record does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time >= start) & (time <= stop)
    rising = {}
    for name in ("i_p", "i_n", "q_p", "q_n"):
        try:
            rising[name], _ = edges(time[inside], column(waves, f"v({name})")[inside])
        except WaveError as error:
            raise WaveError(f"{name} between {start * 1e9:.1f} and {stop * 1e9:.1f} ns: {error}") from None
    period = (rising["i_p"][-1] - rising["i_p"][0]) / (rising["i_p"].size - 1)
    return float(np.mean([lag_deg(rising[lead], rising[lag], period) - 90 for lead, lag in PAIRS]))


def compare(readings, measured):
    """Largest reading error and the count of readings whose sign differs from the phases'."""
    if not readings or len(readings) != len(measured):
        raise WaveError("every reading needs one measured quadrature error")
    errors = [abs(reading.degrees - truth) for reading, truth in zip(readings, measured)]
    wrong = sum(1 for reading, truth in zip(readings, measured)
                if abs(truth) >= SIGN_FLOOR_DEG and np.sign(reading.degrees) != np.sign(truth))
    return max(errors), wrong


def figures(readings, waves):
    measured = []
    for reading in readings:
        start = (reading.end_ns - (reading.cycles - SETTLE_CYCLES) * REFERENCE_PERIOD_NS) * 1e-9
        measured.append(quadrature_deg(waves, start, reading.end_ns * 1e-9))
    error, wrong = compare(readings, measured)
    result = {}
    for number, (reading, truth) in enumerate(zip(readings, measured), start=1):
        result[f"reading_{number}_deg"] = reading.degrees
        result[f"measured_{number}_deg"] = truth
    result["error_deg"] = error
    result["sign_errors"] = wrong
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("monitor: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        result = figures(read_log(folder / LOG), read_wrdata(folder / RECORD))
        for name, value in result.items():
            print_figure(name, value)
    except WaveError as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
