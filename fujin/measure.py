"""Settled levels, settling time, responsivity and square-law deviation from the detector benches."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SETTLED_FRACTION = 0.2
BAND_RELATIVE = 0.01
BAND_ABSOLUTE = 20e-6
LAW_MIN_POWERS = 5

# wrdata prints nine significant digits, so a window edge placed at the last time
# point can miss it by a rounding step.
EDGE_TOLERANCE = 1e-8


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    start: float
    end: float
    power: float

    @property
    def length(self):
        return self.end - self.start


@dataclass(frozen=True)
class LevelResult:
    level: Level
    settled: float
    settling: float
    band: float

    @property
    def is_settled(self):
        return self.settling <= (1 - SETTLED_FRACTION) * self.level.length


# Reading

def _data_lines(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    return [(number, fields) for number, fields in lines if fields]


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _parse_row(fields, columns, path, number):
    if len(fields) != columns:
        raise MeasureError(f"{path}, line {number}: expected {columns} columns, found {len(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}, line {number}: not a number in {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}, line {number}: non-finite value in {' '.join(fields)!r}")
    return values


def read_wave(path):
    """Return time and signal, the first two columns of an ngspice wrdata file."""
    lines = _data_lines(path)
    if not lines:
        raise MeasureError(f"{path}: empty")

    # Vector names, if any
    columns = len(lines[0][1])
    if not any(_is_number(field) for field in lines[0][1]):
        lines = lines[1:]
    if columns < 2:
        raise MeasureError(f"{path}: needs a time column and a signal column")
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    # The whole file is converted at once. Only a failure is parsed line by line, to
    # name the line.
    try:
        rows = np.array([fields for _, fields in lines], dtype=float)
    except ValueError:
        rows = None
    if rows is None or rows.ndim != 2 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        for number, fields in lines:
            _parse_row(fields, columns, path, number)
        raise MeasureError(f"{path}: unreadable")
    time = rows[:, 0]
    signal = rows[:, 1]

    steps = np.diff(time)
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path}, line {number}: time does not increase")
    return time, signal


def check_levels(levels):
    if not levels:
        raise MeasureError("no levels")
    for index, level in enumerate(levels):
        values = (level.start, level.end, level.power)
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"level {index}: non-finite value")
        if level.end <= level.start:
            raise MeasureError(f"level {index}: window ends before it starts")
        if index and level.start < levels[index - 1].end:
            raise MeasureError(f"level {index}: window overlaps or precedes level {index - 1}")
        if index and level.power <= 0:
            raise MeasureError(f"level {index}: power {level.power:g} W is not positive")
    if levels[0].power != 0:
        raise MeasureError(f"level 0: the reference must be 0 W, found {levels[0].power:g} W")


def read_levels(path):
    """Return the levels of a 'start_s end_s power_w' file, checked."""
    lines = _data_lines(path)
    lines = [(number, fields) for number, fields in lines if not fields[0].startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: no levels")
    levels = [Level(*_parse_row(fields, 3, path, number)) for number, fields in lines]
    try:
        check_levels(levels)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return levels


# Window measurements

def _check_window(time, start, end):
    tolerance = EDGE_TOLERANCE * max(abs(time[0]), abs(time[-1]))
    if start < time[0] - tolerance or end > time[-1] + tolerance:
        raise MeasureError(
            f"window {start:.6g} to {end:.6g} s lies outside the wave ({time[0]:.6g} to {time[-1]:.6g} s)")
    if end <= start:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s is empty")
    return max(start, time[0]), min(end, time[-1])


def _segment(time, signal, start, end):
    start, end = _check_window(time, start, end)
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, signal)
    segment_time = np.concatenate(([start], time[inside], [end]))
    segment_signal = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    return segment_time, segment_signal


def settled_value(time, signal, start, end, fraction=SETTLED_FRACTION):
    """Time-weighted mean over the last fraction of the window."""
    begin = end - fraction * (end - start)
    segment_time, segment_signal = _segment(time, signal, begin, end)
    area = np.sum(0.5 * (segment_signal[1:] + segment_signal[:-1]) * np.diff(segment_time))
    return float(area / (segment_time[-1] - segment_time[0]))


def settling_time(time, signal, start, end, target, band):
    """Time from the window start after which the signal stays within target +- band."""
    start, end = _check_window(time, start, end)

    # Only real samples count after the start. An interpolated end point leans on the
    # first sample of the next window and would read a fast step there as a failure to settle.
    inside = (time > start) & (time <= end)
    segment_time = np.concatenate(([start], time[inside]))
    segment_signal = np.concatenate((np.interp([start], time, signal), signal[inside]))

    error = segment_signal - target
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(segment_time) - 1:
        return float(end - start)

    # Band crossing between samples
    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    crossing = segment_time[last] + fraction * (segment_time[last + 1] - segment_time[last])
    return float(crossing - start)


def period_average(time, signal, period):
    """Running mean over one period ending at each sample, which removes the RF ripple."""
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"averaging period {period!r} must be positive")
    if time[-1] - time[0] < period:
        raise MeasureError("the wave is shorter than one averaging period")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    begin = np.maximum(time - period, time[0])
    span = time - begin
    average = signal.copy()
    valid = span > 0
    average[valid] = (area[valid] - np.interp(begin[valid], time, area)) / span[valid]
    return average


def measure_levels(time, signal, levels, require_settled=True):
    """Settled value and settling time of every level window."""
    check_levels(levels)
    results = []
    for index, level in enumerate(levels):
        try:
            settled = settled_value(time, signal, level.start, level.end)
            band = BAND_ABSOLUTE
            if index:
                band += BAND_RELATIVE * abs(settled - results[-1].settled)
            settling = settling_time(time, signal, level.start, level.end, settled, band)
        except MeasureError as error:
            raise MeasureError(f"level {index}: {error}") from None
        result = LevelResult(level, settled, settling, band)
        if require_settled and not result.is_settled:
            raise MeasureError(
                f"level {index} ({level.power:g} W) has not settled: "
                f"{settling * 1e9:.3g} ns of a {level.length * 1e9:.3g} ns window")
        results.append(result)
    return results


# Figures

def output_changes(results):
    """Powers and settled changes from the 0 W reference, for the non-zero levels."""
    powers = np.array([result.level.power for result in results[1:]])
    changes = np.array([result.settled - results[0].settled for result in results[1:]])
    return powers, changes


def responsivity(results, index=1):
    """Settled change from the reference over the power of level index, in V/W."""
    if index < 1 or index >= len(results):
        raise MeasureError(f"no level {index} beside the reference")
    change = results[index].settled - results[0].settled
    return change / results[index].level.power


def square_law_fit(powers, changes):
    """Fit the changes to k P on a log scale and return k with each level's deviation in dB."""
    powers = np.asarray(powers, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if powers.shape != changes.shape or powers.size < 2:
        raise MeasureError("the fit needs two or more powers, each with one change")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(changes))):
        raise MeasureError("non-finite power or change")
    if np.any(powers <= 0):
        raise MeasureError("every fitted power must be positive")

    # A change at or below zero points to a sign error in the circuit or the testbench,
    # so it fails here instead of showing up as a large deviation.
    if np.any(changes <= 0):
        bad = int(np.argmax(changes <= 0))
        raise MeasureError(
            f"output change {changes[bad]:.4g} V at {powers[bad]:.4g} W is not positive")

    ratios = np.log(changes / powers)
    k = math.exp(float(np.mean(ratios)))
    deviations = 10 * np.log10(changes / (k * powers))
    return k, deviations


def square_law_deviation(powers, changes):
    """Largest magnitude of the deviation from the fitted square law, in dB."""
    _, deviations = square_law_fit(powers, changes)
    return float(np.max(np.abs(deviations)))


def worst_settling_ns(results):
    return max(result.settling for result in results) * 1e9


# Bench kinds

def _load(directory, period=None):
    directory = Path(directory)
    time, signal = read_wave(directory / "wave.txt")
    levels = read_levels(directory / "levels.txt")
    if period is not None:
        signal = period_average(time, signal, period)
    return measure_levels(time, signal, levels)


def measure_resp(directory, period=None):
    results = _load(directory, period)
    if len(results) != 2:
        raise MeasureError(f"resp expects the 0 W level and one power, found {len(results)} levels")
    return {
        "responsivity_vpw": responsivity(results),
        "settle_ns": worst_settling_ns(results),
    }


def measure_law(directory, period=None):
    results = _load(directory, period)
    if len(results) < LAW_MIN_POWERS + 1:
        raise MeasureError(
            f"law expects the 0 W level and {LAW_MIN_POWERS} or more powers, found {len(results)} levels")
    powers, changes = output_changes(results)
    lowest = int(np.argmin(powers)) + 1
    return {
        "deviation_db": square_law_deviation(powers, changes),
        "responsivity_vpw": responsivity(results, lowest),
        "settle_ns": worst_settling_ns(results),
    }


def measure_tempco(directory, period=None):
    """Responsivity from the cold and hot runs, and their spread as an input-power error."""
    directory = Path(directory)
    cold = measure_resp(directory / "cold", period)["responsivity_vpw"]
    hot = measure_resp(directory / "hot", period)["responsivity_vpw"]
    if cold <= 0 or hot <= 0:
        raise MeasureError(f"responsivity must be positive, read {cold:.4g} V/W cold and {hot:.4g} V/W hot")
    return {
        "cold_responsivity_vpw": cold,
        "hot_responsivity_vpw": hot,
        "variation_db": abs(10 * math.log10(hot / cold)),
    }


KINDS = {
    "resp": measure_resp,
    "law": measure_law,
    "tempco": measure_tempco,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fujin.measure", description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding wave.txt and levels.txt")
    parser.add_argument("--period", type=float, default=None,
                        help="average the wave over this period in seconds first (one RF cycle)")
    arguments = parser.parse_args(argv)

    try:
        figures = KINDS[arguments.kind](arguments.dir, arguments.period)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"fujin.measure {arguments.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
