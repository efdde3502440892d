"""Settled levels, settling time, responsivity and square-law deviation from the detector benches."""

import argparse
import itertools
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

# Fitted approach of a powered level
BLANKING = 1e-9
FIT_POINTS = 400
FIT_MIN_SPAN = 2e-9
FIT_TAU_GRID = 20
FIT_TAU_RANGE = (0.01, 4.0)
FIT_TAU_SEPARATION = 1.2
FIT_ITERATIONS = 300

# Multiplicities of the time constants, fastest first, in the order of their parameter count.
# Double poles, (2,), (1, 2) and (2, 1), fit the whole channel's approach better but made its
# final value jump between windows, so only plain exponentials are tried.
FIT_SHAPES = ((1,), (1, 1), (1, 1, 1))
FIT_CHECK_SPAN = 0.8

# Quality limits, relative to the level's change from the reference, with a floor for a
# change near zero. The agreement limit is 0.013 dB, two thirds of the 0.02 dB that a figure
# may move against the settled long levels.
FIT_RESIDUAL = 1e-3
FIT_AGREEMENT = 3e-3
FIT_FLOOR = 1e-6
FIT_TAU_SPAN = 0.5
FIT_AMPLITUDE = 10.0

# A term whose amplitude is below this share of the change moves the final value by less
# than the agreement limit over any window, so its time constant is not judged.
FIT_NEGLIGIBLE = 1e-3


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
class Approach:
    """Constant plus decaying terms, time counted from the fit window's start.

    Each term is a time constant and a power of the elapsed time over it, 0 for a plain
    exponential and 1 for the second term of a double pole.
    """
    final: float
    amplitudes: tuple
    terms: tuple
    start: float
    end: float
    residual: float

    @property
    def taus(self):
        return tuple(sorted({tau for tau, _ in self.terms}))

    def __call__(self, time):
        elapsed = np.asarray(time, dtype=float) - self.start
        return self.final + _basis(elapsed, self.terms)[:, 1:] @ np.array(self.amplitudes)


@dataclass(frozen=True)
class LevelResult:
    level: Level
    settled: float
    settling: float
    band: float
    approach: Approach | None = None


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


# Fitted approach

def _basis(elapsed, terms):
    columns = [np.ones_like(elapsed)]
    columns += [(elapsed / tau) ** power * np.exp(-elapsed / tau) for tau, power in terms]
    return np.column_stack(columns)


def _terms(shape, taus):
    """Terms of a shape (the multiplicity of each time constant, fastest first)."""
    return tuple((tau, power) for tau, multiplicity in zip(taus, shape) for power in range(multiplicity))


def _project(elapsed, signal, terms):
    """Least-squares constant and amplitudes for fixed time constants, and the rms residual."""
    basis = _basis(elapsed, terms)
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    residual = signal - basis @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def _simplex(cost, start, size=0.3, iterations=FIT_ITERATIONS):
    """Nelder-Mead minimum of cost, from start."""
    points = [np.asarray(start, dtype=float)]
    points += [points[0] + size * row for row in np.eye(len(start))]
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        if values[-1] - values[0] <= 1e-12 * abs(values[0]):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = 2 * centre - points[-1]
        reflected_value = cost(reflected)
        if reflected_value < values[0]:
            expanded = 3 * centre - 2 * points[-1]
            expanded_value = cost(expanded)
            if expanded_value < reflected_value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            points[-1], values[-1] = reflected, reflected_value
        else:
            contracted = 0.5 * (centre + points[-1])
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0]] + [0.5 * (points[0] + point) for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = int(np.argmin(values))
    return points[best]


def _fit_shape(elapsed, signal, shape, span, start=None):
    """Best fit of one shape: a grid of time constants, then a simplex on their logs.

    Given start time constants, the simplex starts there and the grid is skipped.
    """
    if start is None:
        grid = np.geomspace(FIT_TAU_RANGE[0] * span, FIT_TAU_RANGE[1] * span, FIT_TAU_GRID)
        best = min(itertools.combinations(grid, len(shape)),
                   key=lambda taus: _project(elapsed, signal, _terms(shape, taus))[1])
    else:
        best = start
    lowest, highest = (math.log(bound * span) for bound in FIT_TAU_RANGE)

    def cost(logs):
        if np.any(logs < lowest) or np.any(logs > highest) or np.any(np.diff(logs) <= 0):
            return math.inf
        return _project(elapsed, signal, _terms(shape, np.exp(logs)))[1]

    taus = np.exp(_simplex(cost, np.log(best), iterations=FIT_ITERATIONS * len(shape)))
    terms = _terms(shape, taus)
    coefficients, residual = _project(elapsed, signal, terms)
    return coefficients, terms, residual


def fit_approach(time, signal, start, end, shape=None, taus=None):
    """Constant plus decaying terms fitted to the signal from start to end.

    The shapes are tried from the fewest parameters up, and the first whose residual is within
    twice the best is kept, among fits whose time constants are distinct and short enough for
    the window to show them. A term slower than the window is a drift, not an approach. A shape
    with a double pole stands for two exponentials that would otherwise merge into one time
    constant with large amplitudes of opposite sign. A given shape is fitted alone, from taus if
    given.
    """
    if end - start < FIT_MIN_SPAN * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"{(end - start) * 1e9:.3g} ns is too short to fit, at least "
                           f"{FIT_MIN_SPAN * 1e9:.3g} ns are needed after the blanking")
    start, end = _check_window(time, start, end)
    span = end - start
    grid = np.linspace(start, end, FIT_POINTS)
    sampled = np.interp(grid, time, signal)
    elapsed = grid - start

    def resolved(fit):
        constants = sorted({tau for tau, _ in fit[1]})
        return (all(slower > FIT_TAU_SEPARATION * faster for faster, slower in zip(constants, constants[1:]))
                and constants[-1] <= FIT_TAU_SPAN * span)

    fits = [_fit_shape(elapsed, sampled, one, span, taus) for one in ([shape] if shape else FIT_SHAPES)]
    if not shape:
        fits = [fit for fit in fits if resolved(fit)] or fits[:1]
    lowest = min(fit[2] for fit in fits)
    coefficients, terms, residual = next(fit for fit in fits if fit[2] <= 2 * lowest)
    return Approach(float(coefficients[0]), tuple(float(value) for value in coefficients[1:]),
                    tuple((float(tau), power) for tau, power in terms), start, end, residual)


def shape_of(approach):
    taus = approach.taus
    return tuple(sum(1 for tau, _ in approach.terms if tau == one) for one in taus)


def judge_approach(approach, reference, time, signal):
    """Fail an approach whose final value the data do not support."""
    change = abs(approach.final - reference)
    span = approach.end - approach.start
    if approach.residual > FIT_RESIDUAL * change + FIT_FLOOR:
        raise MeasureError(f"the fit leaves {approach.residual * 1e6:.3g} uV rms, over "
                           f"{FIT_RESIDUAL * 100:g}% of the change")
    for amplitude, (tau, _) in zip(approach.amplitudes, approach.terms):
        if abs(amplitude) > FIT_AMPLITUDE * change + FIT_FLOOR:
            raise MeasureError(f"a fitted amplitude of {amplitude * 1e3:.3g} mV is over "
                               f"{FIT_AMPLITUDE:g} times the change")
        if abs(amplitude) > FIT_NEGLIGIBLE * change + FIT_FLOOR and tau > FIT_TAU_SPAN * span:
            raise MeasureError(f"a fitted time constant of {tau * 1e9:.3g} ns is over "
                               f"{FIT_TAU_SPAN:g} of the {span * 1e9:.3g} ns fit window")

    # The same fit over the window's first part, from the same time constants, must give the
    # same final value. A fresh search there can land in another minimum.
    check_end = approach.start + FIT_CHECK_SPAN * span
    early = fit_approach(time, signal, approach.start, check_end, shape_of(approach), approach.taus)
    if abs(early.final - approach.final) > FIT_AGREEMENT * change + FIT_FLOOR:
        raise MeasureError(
            f"the final value moves by {(approach.final - early.final) * 1e6:.3g} uV between fits "
            f"over the first {FIT_CHECK_SPAN * 100:g}% and the whole window, over "
            f"{FIT_AGREEMENT * 100:g}% of the change")


def fitted_settling(approach, level, band):
    """Time from the level's start after which the fitted approach stays within final +- band."""
    slowest = max(approach.taus, default=0.0)
    stop = approach.start + 20 * slowest
    if stop <= approach.start:
        return approach.start - level.start
    grid = np.linspace(approach.start, stop, 20001)
    outside = np.flatnonzero(np.abs(approach(grid) - approach.final) > band)
    if outside.size == 0:
        return approach.start - level.start
    last = outside[-1]
    if last == grid.size - 1:
        return stop - level.start
    return float(grid[last + 1] - level.start)


def mean_level(time, signal, level, previous):
    """Mean of the level's last fifth, which must have settled within its first 80%."""
    settled = settled_value(time, signal, level.start, level.end)
    band = BAND_ABSOLUTE if previous is None else BAND_ABSOLUTE + BAND_RELATIVE * abs(settled - previous)
    settling = settling_time(time, signal, level.start, level.end, settled, band)
    if settling > (1 - SETTLED_FRACTION) * level.length:
        raise MeasureError(f"has not settled: {settling * 1e9:.3g} ns of a {level.length * 1e9:.3g} ns window")
    return LevelResult(level, settled, settling, band)


def measure_levels(time, signal, levels, fitted=True):
    """Settled value and settling time of every level.

    The reference (level 0) must settle, and its value is the mean of its last fifth. Every
    powered level is fitted after its blanking, and its settled value is the fit's final value.
    Without fitted, each powered level is read as the reference is.
    """
    check_levels(levels)
    results = []
    for index, level in enumerate(levels):
        try:
            if index == 0 or not fitted:
                results.append(mean_level(time, signal, level, results[-1].settled if index else None))
                continue
            approach = fit_approach(time, signal, level.start + BLANKING, level.end)
            judge_approach(approach, results[0].settled, time, signal)
        except MeasureError as error:
            raise MeasureError(f"level {index}: {error}") from None
        band = BAND_ABSOLUTE + BAND_RELATIVE * abs(approach.final - results[-1].settled)
        settling = fitted_settling(approach, level, band)
        results.append(LevelResult(level, approach.final, settling, band, approach))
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

def _load(directory, period=None, fitted=True):
    directory = Path(directory)
    time, signal = read_wave(directory / "wave.txt")
    levels = read_levels(directory / "levels.txt")
    if period is not None:
        signal = period_average(time, signal, period)
    return measure_levels(time, signal, levels, fitted)


def measure_resp(directory, period=None, fitted=True):
    results = _load(directory, period, fitted)
    if len(results) != 2:
        raise MeasureError(f"resp expects the 0 W level and one power, found {len(results)} levels")
    return {
        "responsivity_vpw": responsivity(results),
        "settle_ns": worst_settling_ns(results),
    }


def measure_law(directory, period=None, fitted=True):
    results = _load(directory, period, fitted)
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


def measure_tempco(directory, period=None, fitted=True):
    """Responsivity from the cold and hot runs, and their spread as an input-power error."""
    directory = Path(directory)
    cold = measure_resp(directory / "cold", period, fitted)["responsivity_vpw"]
    hot = measure_resp(directory / "hot", period, fitted)["responsivity_vpw"]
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
    parser.add_argument("--mean", action="store_true",
                        help="read each level as the mean of its last fifth, settled, instead of fitting it")
    arguments = parser.parse_args(argv)

    try:
        figures = KINDS[arguments.kind](arguments.dir, arguments.period, not arguments.mean)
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
