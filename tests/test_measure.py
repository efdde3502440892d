"""Tests of fujin.measure on synthetic detector waveforms with known answers."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fujin import measure
from fujin.measure import Level, MeasureError

ROOT = Path(__file__).resolve().parents[1]

RIPPLE_HZ = 94e9
K_VPW = 1480.0
OFFSET_V = -3.2e-3
P_22DBM = 1e-3 * 10 ** (-22 / 10)
LAW_DBM = [-22.0, -19.5, -17.0, -14.5, -12.0]

# a few samples a ripple period where the ripple matters, coarser elsewhere to keep the run short
FINE_STEP = (1e-12, 3e-12)
COARSE_STEP = (20e-12, 60e-12)


# Synthetic waves

def contiguous_levels(powers, window):
    return [Level(index * window, (index + 1) * window, power) for index, power in enumerate(powers)]


def make_wave(levels, targets, tau, ripple=0.0, seed=7, step=FINE_STEP):
    """Exponential settling to each target, with a 94 GHz ripple scaled to the change from level 0.

    tau is one time constant, or a list of (share, time constant) terms whose shares of the
    step add up to one. The time grid is random, so window edges rarely fall on a sample.
    """
    terms = [(1.0, tau)] if np.isscalar(tau) else tau
    rng = np.random.default_rng(seed)
    stop = levels[-1].end
    count = int(stop / step[0]) + 2
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(*step, size=count))))
    time = np.append(time[time < stop], stop)

    signal = np.empty_like(time)
    value = targets[0]
    for level, target in zip(levels, targets):
        inside = (time >= level.start) & (time <= level.end)
        elapsed = time[inside] - level.start
        amplitude = ripple * abs(target - targets[0])
        approach = sum(share * np.exp(-elapsed / constant) for share, constant in terms)
        signal[inside] = (target + (value - target) * approach
                          + amplitude * np.sin(2 * np.pi * RIPPLE_HZ * time[inside] + 0.3))
        value = target + (value - target) * sum(share * math.exp(-level.length / constant)
                                                for share, constant in terms)
    return time, signal


def fitted_settling(levels, targets, tau):
    """Settling time of each powered level of a one-pole make_wave, as the fit finds it."""
    settling = []
    value = targets[0]
    for index, (level, target) in enumerate(zip(levels, targets)):
        step = value - target
        if index:
            band = measure.BAND_ABSOLUTE + measure.BAND_RELATIVE * abs(target - targets[index - 1])
            settling.append(max(tau * math.log(abs(step) / band), measure.BLANKING))
        value = target + step * math.exp(-level.length / tau)
    return settling


def expected_settling(levels, targets, tau, ripple=0.0):
    """Settled value and settling time of every window of make_wave.

    The ripple peak narrows the band for the exponential, and its mean over the
    last 20% of a window is taken as zero.
    """
    settled, settling = [], []
    value = targets[0]
    for index, (level, target) in enumerate(zip(levels, targets)):
        length = level.length
        step = value - target
        tail = tau / (0.2 * length) * (math.exp(-0.8 * length / tau) - math.exp(-length / tau))
        settled.append(target + step * tail)
        band = measure.BAND_ABSOLUTE
        if index:
            band += measure.BAND_RELATIVE * abs(settled[-1] - settled[-2])
        band -= ripple * abs(target - targets[0])
        if step == 0 or abs(step) * (1 - tail) <= band:
            settling.append(0.0)
        elif abs(step) * (tail - math.exp(-length / tau)) > band:
            settling.append(length)
        else:
            settling.append(-tau * math.log(band / abs(step) + tail))
        value = target + step * math.exp(-length / tau)
    return settled, settling


def write_wave(path, time, signal, header="time vdiff"):
    rows = "".join(f" {t:.8e}  {v:.8e}\n" for t, v in zip(time.tolist(), signal.tolist()))
    path.write_text(("" if header is None else f" {header}\n") + rows)


def write_levels(path, levels):
    with open(path, "w") as stream:
        stream.write("# start_s end_s power_w\n")
        for level in levels:
            stream.write(f"{level.start:.6e} {level.end:.6e} {level.power:.6e}\n")


def write_case(directory, levels, targets, tau, ripple=0.0, **options):
    time, signal = make_wave(levels, targets, tau, ripple, **options)
    write_wave(directory / "wave.txt", time, signal)
    write_levels(directory / "levels.txt", levels)
    return time, signal


def law_changes(deviations_db, k=K_VPW):
    powers = np.array([1e-3 * 10 ** (dbm / 10) for dbm in LAW_DBM])
    return powers, k * powers * 10 ** (np.asarray(deviations_db) / 10)


@pytest.fixture
def resp_case(tmp_path):
    levels = contiguous_levels([0.0, P_22DBM], 30e-9)
    targets = [OFFSET_V, OFFSET_V + K_VPW * P_22DBM]
    write_case(tmp_path, levels, targets, tau=3e-9, ripple=1e-3)
    return tmp_path, levels, targets


@pytest.fixture
def small_case(tmp_path):
    levels = contiguous_levels([0.0, P_22DBM], 30e-9)
    write_case(tmp_path, levels, [OFFSET_V, OFFSET_V + K_VPW * P_22DBM], tau=3e-9, step=COARSE_STEP)
    return tmp_path


def run(kind, directory, capsys):
    code = measure.main([kind, "--dir", str(directory)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z_]+) = (\S+)", line)
        assert match, f"unexpected output line {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


# Responsivity

def test_responsivity_known(resp_case, capsys):
    directory, levels, targets = resp_case
    code, out, err = run("resp", directory, capsys)
    assert code == 0, err
    values = figures(out)
    assert set(values) == {"responsivity_vpw", "settle_ns"}
    assert values["responsivity_vpw"] == pytest.approx(K_VPW, rel=5e-3)

    settling = fitted_settling(levels, targets, 3e-9)
    assert values["settle_ns"] == pytest.approx(max(settling) * 1e9, rel=0.01)


def test_responsivity_subtracts_reference(tmp_path, capsys):
    # a large offset makes a missing reference subtraction miss by far more than 2x
    levels = contiguous_levels([0.0, P_22DBM], 30e-9)
    targets = [0.05, 0.05 + K_VPW * P_22DBM]
    write_case(tmp_path, levels, targets, tau=3e-9, step=COARSE_STEP)
    code, out, err = run("resp", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["responsivity_vpw"] == pytest.approx(K_VPW, rel=5e-3)


def test_responsivity_factor_two_in_power(tmp_path, capsys):
    levels = contiguous_levels([0.0, 2 * P_22DBM], 30e-9)
    targets = [OFFSET_V, OFFSET_V + K_VPW * P_22DBM]
    write_case(tmp_path, levels, targets, tau=3e-9, step=COARSE_STEP)
    code, out, err = run("resp", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["responsivity_vpw"] == pytest.approx(K_VPW / 2, rel=5e-3)


def test_inverted_output_gives_negative_responsivity(tmp_path, capsys):
    levels = contiguous_levels([0.0, P_22DBM], 30e-9)
    time, signal = make_wave(levels, [OFFSET_V, OFFSET_V + K_VPW * P_22DBM], 3e-9, 1e-3)
    write_wave(tmp_path / "wave.txt", time, -signal)
    write_levels(tmp_path / "levels.txt", levels)
    code, out, err = run("resp", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["responsivity_vpw"] == pytest.approx(-K_VPW, rel=5e-3)


@pytest.mark.parametrize("swap", ["lines", "powers", "edges"])
def test_swapped_levels_fail(resp_case, capsys, swap):
    directory, levels, _ = resp_case
    first, second = levels
    if swap == "lines":
        levels = [second, first]
    elif swap == "powers":
        levels = [Level(first.start, first.end, second.power), Level(second.start, second.end, 0.0)]
    else:
        levels = [first, Level(second.end, second.start, second.power)]
    write_levels(directory / "levels.txt", levels)
    code, out, err = run("resp", directory, capsys)
    assert code == 1
    assert out == ""
    assert err


def test_responsivity_api(resp_case):
    directory, _, targets = resp_case
    time, signal = measure.read_wave(directory / "wave.txt")
    levels = measure.read_levels(directory / "levels.txt")
    results = measure.measure_levels(time, signal, levels)
    assert results[0].settled == pytest.approx(targets[0], abs=1e-6)
    assert measure.responsivity(results) == pytest.approx(K_VPW, rel=5e-3)
    with pytest.raises(MeasureError):
        measure.responsivity(results, 2)


def test_resp_needs_exactly_two_levels(tmp_path, capsys):
    levels = contiguous_levels([0.0, P_22DBM, 2 * P_22DBM], 30e-9)
    targets = [OFFSET_V] + [OFFSET_V + K_VPW * level.power for level in levels[1:]]
    write_case(tmp_path, levels, targets, tau=3e-9, step=COARSE_STEP)
    code, _, err = run("resp", tmp_path, capsys)
    assert code == 1
    assert "levels" in err


# Square law

# largest magnitude of d_i - mean(d), worked by hand
LAW_PATTERNS = {
    "expansion_top": ([0.0, 0.05, 0.15, 0.4, 0.8], 0.52),
    "negative_bottom": ([-0.9, -0.2, 0.0, 0.1, 0.2], 0.74),
    "positive_bottom": ([0.9, 0.0, 0.0, 0.0, 0.0], 0.72),
    "negative_top": ([0.0, 0.0, 0.0, 0.0, -0.9], 0.72),
    "positive_top_over_negative_bottom": ([-0.3, 0.0, 0.0, 0.0, 0.6], 0.54),
}


@pytest.mark.parametrize("name", sorted(LAW_PATTERNS))
def test_square_law_deviation_known(name):
    pattern, expected = LAW_PATTERNS[name]
    powers, changes = law_changes(pattern)
    assert measure.square_law_deviation(powers, changes) == pytest.approx(expected, abs=1e-3)

    # the worst level is picked by magnitude, with its sign kept in the fit
    k, deviations = measure.square_law_fit(powers, changes)
    centred = np.array(pattern) - np.mean(pattern)
    worst = int(np.argmax(np.abs(centred)))
    assert int(np.argmax(np.abs(deviations))) == worst
    assert deviations[worst] == pytest.approx(centred[worst], abs=1e-9)
    assert k == pytest.approx(K_VPW * 10 ** (np.mean(pattern) / 10), rel=1e-9)


def test_square_law_uses_power_decibels():
    # 20 log10 would give 1.04 dB on this pattern
    powers, changes = law_changes(LAW_PATTERNS["expansion_top"][0])
    result = measure.square_law_deviation(powers, changes)
    assert result == pytest.approx(0.52, abs=1e-3)
    assert abs(result - 1.04) > 0.5


def test_square_law_exact():
    powers, changes = law_changes([0.0] * 5)
    k, deviations = measure.square_law_fit(powers, changes)
    assert k == pytest.approx(K_VPW, rel=1e-12)
    assert np.max(np.abs(deviations)) < 1e-9


@pytest.mark.parametrize("bad", [0.0, -1e-3])
def test_square_law_rejects_non_positive_change(bad):
    powers, changes = law_changes([0.0] * 5)
    changes[2] = bad
    with pytest.raises(MeasureError, match="not positive"):
        measure.square_law_fit(powers, changes)


def make_law_case(directory, pattern, sign=1.0, **options):
    powers, changes = law_changes(pattern)
    levels = contiguous_levels([0.0, *powers], 30e-9)
    targets = [OFFSET_V, *(OFFSET_V + sign * changes)]
    write_case(directory, levels, targets, tau=3e-9, **options)
    return levels, targets


@pytest.mark.parametrize("name", ["expansion_top", "negative_bottom"])
def test_law_from_wave(tmp_path, capsys, name):
    pattern, expected = LAW_PATTERNS[name]
    levels, targets = make_law_case(tmp_path, pattern, ripple=1e-3)
    code, out, err = run("law", tmp_path, capsys)
    assert code == 0, err
    values = figures(out)
    assert set(values) == {"deviation_db", "responsivity_vpw", "settle_ns"}
    assert values["deviation_db"] == pytest.approx(expected, abs=1e-3)
    assert values["responsivity_vpw"] == pytest.approx(K_VPW * 10 ** (pattern[0] / 10), rel=5e-3)

    settling = fitted_settling(levels, targets, 3e-9)
    assert values["settle_ns"] == pytest.approx(max(settling) * 1e9, rel=0.01)


def test_law_inverted_output_fails(tmp_path, capsys):
    make_law_case(tmp_path, LAW_PATTERNS["expansion_top"][0], sign=-1.0, step=COARSE_STEP)
    code, out, err = run("law", tmp_path, capsys)
    assert code == 1
    assert out == ""
    assert "not positive" in err


def test_law_needs_five_powers(tmp_path, capsys):
    powers, changes = law_changes([0.0] * 5)
    levels = contiguous_levels([0.0, *powers[:4]], 30e-9)
    write_case(tmp_path, levels, [OFFSET_V, *(OFFSET_V + changes[:4])], tau=3e-9, step=COARSE_STEP)
    code, _, err = run("law", tmp_path, capsys)
    assert code == 1
    assert "levels" in err


# Settling

@pytest.mark.parametrize("tau, change", [(3e-9, 9.3e-3), (1.5e-9, 0.1), (4e-9, -2e-3)])
def test_settling_time_known(tau, change):
    levels = contiguous_levels([0.0, P_22DBM], 30e-9)
    targets = [OFFSET_V, OFFSET_V + change]
    time, signal = make_wave(levels, targets, tau)
    results = measure.measure_levels(time, signal, levels)
    assert results[1].settled == pytest.approx(targets[1], abs=1e-6 * abs(change))
    assert results[1].settling == pytest.approx(fitted_settling(levels, targets, tau)[0], rel=0.01)
    assert results[0].settling == 0.0

    band = measure.BAND_ABSOLUTE + measure.BAND_RELATIVE * abs(change)
    assert results[1].band == pytest.approx(band, rel=1e-3)

    # the plain settling time of the reference, on the same wave
    settled, settling = expected_settling(levels, targets, tau)
    direct = measure.settling_time(time, signal, levels[1].start, levels[1].end, settled[1], band)
    assert direct == pytest.approx(settling[1], rel=0.01)


def test_settling_time_interpolates_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 4e-9])
    signal = np.array([1.0, 0.5, 0.0, 0.0])
    assert measure.settling_time(time, signal, 0.0, 4e-9, 0.0, 0.25) == pytest.approx(1.5e-9)
    assert measure.settling_time(time, signal, 0.0, 4e-9, 0.0, 2.0) == 0.0
    assert measure.settling_time(time, signal, 0.0, 4e-9, 1.0, 0.25) == pytest.approx(4e-9)


def test_settling_time_ignores_ripple(resp_case):
    # the fitted approach leaves the ripple out, so its settling time is the ripple-free one
    directory, levels, targets = resp_case
    time, signal = measure.read_wave(directory / "wave.txt")
    results = measure.measure_levels(time, signal, levels)
    assert results[1].settling == pytest.approx(fitted_settling(levels, targets, 3e-9)[0], rel=0.01)


@pytest.mark.parametrize("tau, holds", [(3.6e-9, True), (9e-9, True), (10e-9, False), (14e-9, False)])
def test_time_constant_against_window(tau, holds):
    # a 20 ns level is fitted over 19 ns, so the limit is 9.5 ns
    levels = contiguous_levels([0.0, P_22DBM], 20e-9)
    targets = [OFFSET_V, OFFSET_V + 9.3e-3]
    time, signal = make_wave(levels, targets, tau, step=COARSE_STEP)
    if holds:
        results = measure.measure_levels(time, signal, levels)
        assert results[1].settled == pytest.approx(targets[1], abs=1e-6 * 9.3e-3)
    else:
        with pytest.raises(MeasureError, match="time constant"):
            measure.measure_levels(time, signal, levels)


def test_slow_window_fails_cli(tmp_path, capsys):
    levels = contiguous_levels([0.0, P_22DBM], 20e-9)
    write_case(tmp_path, levels, [OFFSET_V, OFFSET_V + K_VPW * P_22DBM], tau=10e-9, step=COARSE_STEP)
    code, out, err = run("resp", tmp_path, capsys)
    assert code == 1
    assert out == ""
    assert "level 1: a fitted time constant" in err


@pytest.mark.parametrize("tau, settles", [(3.6e-9, True), (5.2e-9, False), (6e-9, False)])
def test_mean_needs_settling_in_eighty_percent(tau, settles):
    # a slow tail also pulls the settled value, so these taus give 14.2 ns, 16.2 ns and
    # the whole window (the signal leaves the band again before the end), against the
    # 16 ns limit of a 20 ns window
    levels = contiguous_levels([0.0, P_22DBM], 20e-9)
    targets = [OFFSET_V, OFFSET_V + 9.3e-3]
    time, signal = make_wave(levels, targets, tau)
    settled, settling = expected_settling(levels, targets, tau)
    if settles:
        results = measure.measure_levels(time, signal, levels, fitted=False)
        assert results[1].settled == pytest.approx(settled[1], abs=1e-8)
        assert results[1].settling == pytest.approx(settling[1], rel=0.01)
    else:
        with pytest.raises(MeasureError, match="level 1: has not settled"):
            measure.measure_levels(time, signal, levels, fitted=False)


def test_mean_from_cli(resp_case, capsys):
    directory = resp_case[0]
    code = measure.main(["resp", "--dir", str(directory), "--period", str(1 / RIPPLE_HZ), "--mean"])
    values = figures(capsys.readouterr().out)
    assert code == 0
    assert values["responsivity_vpw"] == pytest.approx(K_VPW, rel=5e-3)

    levels = contiguous_levels([0.0, P_22DBM], 20e-9)
    write_case(directory, levels, [OFFSET_V, OFFSET_V + K_VPW * P_22DBM], tau=6e-9, step=COARSE_STEP)
    code = measure.main(["resp", "--dir", str(directory), "--mean"])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert "has not settled" in captured.err


def test_unsettled_reference_fails(tmp_path, capsys):
    levels = contiguous_levels([0.0, P_22DBM], 30e-9)
    time, signal = make_wave(levels, [OFFSET_V, OFFSET_V + K_VPW * P_22DBM], 3e-9, step=COARSE_STEP)
    signal = signal + 1e-3 * np.exp(-time / 10e-9)
    write_wave(tmp_path / "wave.txt", time, signal)
    write_levels(tmp_path / "levels.txt", levels)
    code, _, err = run("resp", tmp_path, capsys)
    assert code == 1
    assert "level 0" in err


# Fitted approach over a short level

# Shares of the step and time constants. The larger share sits on the slower or the faster
# term, and one term of each shape has the other sign, as the extracted core's fast term does.
APPROACHES = {
    "slow_larger": [(0.85, 3.3e-9), (0.15, 1.1e-9)],
    "fast_larger": [(0.3, 3.3e-9), (0.7, 1.1e-9)],
    "fast_opposite": [(1.25, 3.3e-9), (-0.25, 1.1e-9)],
    "slow_opposite": [(-0.2, 3.6e-9), (1.2, 1.2e-9)],
}
SHORT_LEVEL = 9e-9


def short_case(directory, terms, change=K_VPW * P_22DBM, power=P_22DBM, ripple=1e-3, **options):
    levels = [Level(0.0, 2e-9, 0.0), Level(2e-9, 2e-9 + SHORT_LEVEL, power)]
    targets = [OFFSET_V, OFFSET_V + change]
    return write_case(directory, levels, targets, tau=terms, ripple=ripple, **options)


def run_period(kind, directory, capsys):
    code = measure.main([kind, "--dir", str(directory), "--period", str(1 / RIPPLE_HZ)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("name", sorted(APPROACHES))
def test_two_exponentials_final_value(tmp_path, capsys, name):
    terms = APPROACHES[name]
    time, signal = short_case(tmp_path, terms)

    # the level ends 1.5 to 8% short of its final value, so reading its end would miss by far
    remaining = sum(share * math.exp(-SHORT_LEVEL / tau) for share, tau in terms)
    assert 0.015 < abs(remaining) < 0.09

    code, out, err = run_period("resp", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["responsivity_vpw"] == pytest.approx(K_VPW, rel=2e-4)


@pytest.mark.parametrize("name", sorted(APPROACHES))
def test_fitted_terms(name):
    terms = APPROACHES[name]
    levels = [Level(0.0, 2e-9, 0.0), Level(2e-9, 2e-9 + SHORT_LEVEL, P_22DBM)]
    change = K_VPW * P_22DBM
    time, signal = make_wave(levels, [OFFSET_V, OFFSET_V + change], terms)
    start = levels[1].start + measure.BLANKING
    approach = measure.fit_approach(time, signal, start, levels[1].end)
    assert approach.final == pytest.approx(OFFSET_V + change, abs=1e-5 * change)

    # amplitudes at the fit's start, fastest first
    expected = sorted(terms, key=lambda term: term[1])
    for (share, tau), amplitude, fitted in zip(expected, approach.amplitudes, approach.taus):
        assert fitted == pytest.approx(tau, rel=1e-3)
        assert amplitude == pytest.approx(-change * share * math.exp(-measure.BLANKING / tau), rel=1e-3)


@pytest.mark.parametrize("name", ["slow_larger", "fast_opposite"])
def test_short_level_factor_two_in_power(tmp_path, capsys, name):
    short_case(tmp_path, APPROACHES[name], power=2 * P_22DBM)
    code, out, err = run_period("resp", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["responsivity_vpw"] == pytest.approx(K_VPW / 2, rel=2e-4)


@pytest.mark.parametrize("name", ["slow_larger", "fast_opposite"])
def test_short_level_inverted_output(tmp_path, capsys, name):
    short_case(tmp_path, APPROACHES[name], change=-K_VPW * P_22DBM)
    code, out, err = run_period("resp", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["responsivity_vpw"] == pytest.approx(-K_VPW, rel=2e-4)


def test_short_law(tmp_path, capsys):
    pattern, expected = LAW_PATTERNS["expansion_top"]
    powers, changes = law_changes(pattern)
    levels = [Level(0.0, 2e-9, 0.0)]
    for power in powers:
        levels.append(Level(levels[-1].end, levels[-1].end + SHORT_LEVEL, power))
    write_case(tmp_path, levels, [OFFSET_V, *(OFFSET_V + changes)], tau=APPROACHES["fast_opposite"],
               ripple=1e-3)
    code, out, err = run_period("law", tmp_path, capsys)
    assert code == 0, err
    values = figures(out)
    assert values["deviation_db"] == pytest.approx(expected, abs=1e-3)
    assert values["responsivity_vpw"] == pytest.approx(K_VPW * 10 ** (pattern[0] / 10), rel=2e-4)


@pytest.mark.parametrize("end, message", [(4.5e-9, "too short"), (7e-9, "time constant")])
def test_level_too_short(tmp_path, capsys, end, message):
    levels = [Level(0.0, 2e-9, 0.0), Level(2e-9, end, P_22DBM)]
    write_case(tmp_path, levels, [OFFSET_V, OFFSET_V + K_VPW * P_22DBM], tau=APPROACHES["slow_larger"])
    code, out, err = run_period("resp", tmp_path, capsys)
    assert code == 1 and out == ""
    assert message in err


def test_slow_third_term_fails(tmp_path, capsys):
    # a fifth of the step on a 10 ns term, which the 8 ns fit window cannot resolve
    terms = [(0.65, 3.3e-9), (0.15, 1.1e-9), (0.2, 10e-9)]
    short_case(tmp_path, terms)
    code, out, err = run_period("resp", tmp_path, capsys)
    assert code == 1 and out == ""
    assert "level 1: the fit leaves" in err


def test_glitch_fails(tmp_path, capsys):
    time, signal = short_case(tmp_path, APPROACHES["slow_larger"])
    signal = signal + 0.02 * K_VPW * P_22DBM * (time > 7e-9)
    write_wave(tmp_path / "wave.txt", time, signal)
    code, out, err = run_period("resp", tmp_path, capsys)
    assert code == 1 and out == ""
    assert "rms" in err


# Bad inputs

def replace_line(path, index, text):
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


BAD_INPUTS = {
    "missing_wave": (lambda d: (d / "wave.txt").unlink(), "not found"),
    "missing_levels": (lambda d: (d / "levels.txt").unlink(), "not found"),
    "empty_wave": (lambda d: (d / "wave.txt").write_text(""), "empty"),
    "empty_levels": (lambda d: (d / "levels.txt").write_text(""), "no levels"),
    "header_only_wave": (lambda d: (d / "wave.txt").write_text(" time vdiff\n"), "fewer than two"),
    "comment_only_levels": (lambda d: (d / "levels.txt").write_text("# start_s end_s power_w\n"),
                            "no levels"),
    "garbled_wave": (lambda d: replace_line(d / "wave.txt", 500, " 1.00000000e-09  1.2x4e-03"),
                     "line 501: not a number"),
    "short_wave_row": (lambda d: replace_line(d / "wave.txt", 500, " 1.00000000e-09"),
                       "line 501: expected 2 columns"),
    "long_wave_row": (lambda d: replace_line(d / "wave.txt", 500, " 1.0e-09 1.0e-03 2.0e-03"),
                      "line 501: expected 2 columns"),
    "truncated_wave": (lambda d: (d / "wave.txt").write_text((d / "wave.txt").read_text()[:-3]),
                       "not a number"),
    "nan_wave": (lambda d: replace_line(d / "wave.txt", 500, " 1.00000000e-09  nan"),
                 "line 501: non-finite"),
    "inf_wave": (lambda d: replace_line(d / "wave.txt", 500, " 1.00000000e-09  -inf"),
                 "line 501: non-finite"),
    "time_backwards": (lambda d: replace_line(d / "wave.txt", 500, " 0.00000000e+00  1.0e-03"),
                       "line 501: time does not increase"),
    "binary_wave": (lambda d: (d / "wave.txt").write_bytes(b"\xff\xfe\x00\x01" * 64),
                    "not a text file"),
    "garbled_levels": (lambda d: replace_line(d / "levels.txt", 1, "0 3e-8 zero"),
                       "line 2: not a number"),
    "short_levels_row": (lambda d: replace_line(d / "levels.txt", 2, "3e-8 6e-8"),
                         "line 3: expected 3 columns"),
    "nan_levels": (lambda d: replace_line(d / "levels.txt", 2, "3e-8 6e-8 nan"),
                   "line 3: non-finite"),
    "window_after_wave": (lambda d: replace_line(d / "levels.txt", 2, "3e-8 6.5e-8 6.31e-6"),
                          "level 1: window"),
    "window_before_wave": (lambda d: replace_line(d / "levels.txt", 1, "-2e-9 3e-8 0"),
                           "level 0: window"),
    "zero_power": (lambda d: replace_line(d / "levels.txt", 2, "3e-8 6e-8 0"), "not positive"),
    "negative_power": (lambda d: replace_line(d / "levels.txt", 2, "3e-8 6e-8 -6.31e-6"),
                       "not positive"),
    "reference_not_zero": (lambda d: replace_line(d / "levels.txt", 1, "0 3e-8 1e-7"), "must be 0 W"),
    "overlapping_windows": (lambda d: replace_line(d / "levels.txt", 2, "2.5e-8 6e-8 6.31e-6"),
                            "overlaps"),
}


@pytest.mark.parametrize("name", sorted(BAD_INPUTS))
def test_bad_input_fails(small_case, capsys, name):
    directory = small_case
    code, _, err = run("resp", directory, capsys)
    assert code == 0, err

    spoil, message = BAD_INPUTS[name]
    spoil(directory)
    code, out, err = run("resp", directory, capsys)
    assert code == 1
    assert out == ""
    assert message in err


def test_bad_input_raises_in_api(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_wave(tmp_path / "wave.txt")
    (tmp_path / "levels.txt").write_text("0 1e-8 0\n1e-8 2e-8 -1e-6\n")
    with pytest.raises(MeasureError, match="not positive"):
        measure.read_levels(tmp_path / "levels.txt")
    time = np.linspace(0, 1e-8, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.settled_value(time, time, 5e-9, 2e-8)


# Formats and command line

def test_wave_header_names_and_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" t v(out_p,out_n) v(ref)\n 0 1.0 9\n 1e-9 2.0 9\n 3e-9 4.0 9\n")
    time, signal = measure.read_wave(path)
    assert time.tolist() == [0.0, 1e-9, 3e-9]
    assert signal.tolist() == [1.0, 2.0, 4.0]

    path.write_text(" 0 1.0\n 1e-9 2.0\n")
    time, signal = measure.read_wave(path)
    assert signal.tolist() == [1.0, 2.0]


def test_settled_value_is_time_weighted():
    # 1000 samples at 0 V from 8 to 9 ns, then one ramp to 1 V at 10 ns: the
    # time-weighted mean over 8 to 10 ns is 0.25 V, a sample mean would be 0.001 V
    time = np.concatenate(([0.0], np.linspace(8e-9, 9e-9, 1000), [10e-9]))
    signal = np.zeros_like(time)
    signal[-1] = 1.0
    assert measure.settled_value(time, signal, 0.0, 10e-9) == pytest.approx(0.25, rel=1e-9)


def test_signoff_dir_is_default(resp_case, capsys, monkeypatch, tmp_path_factory):
    directory = resp_case[0]
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    monkeypatch.chdir(tmp_path_factory.mktemp("elsewhere"))
    assert measure.main(["resp"]) == 0
    assert "responsivity_vpw" in figures(capsys.readouterr().out)


def test_module_entry_point(resp_case):
    directory = resp_case[0]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, "-m", "fujin.measure", "resp"], cwd=directory,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["responsivity_vpw"] == pytest.approx(K_VPW, rel=5e-3)

    (directory / "levels.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "fujin.measure", "resp"], cwd=directory,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "levels.txt" in done.stderr


# Averaging over one RF period

def test_period_average_removes_ripple(tmp_path, capsys):
    levels = contiguous_levels([0.0, P_22DBM], 30e-9)
    targets = [OFFSET_V, OFFSET_V + K_VPW * P_22DBM]
    # samples as dense as the benches' 0.5 ps step, so the average's own error stays small
    write_case(tmp_path, levels, targets, tau=3e-9, ripple=0.05, step=(0.5e-12, 1.5e-12))

    code, _, err = run("resp", tmp_path, capsys)
    assert code != 0 and "rms" in err

    code = measure.main(["resp", "--dir", str(tmp_path), "--period", str(1 / RIPPLE_HZ)])
    values = figures(capsys.readouterr().out)
    assert code == 0
    assert values["responsivity_vpw"] == pytest.approx(K_VPW, rel=5e-3)


def test_period_average_of_known_signal():
    time = np.linspace(0.0, 1e-9, 20001)
    signal = 2.0 + np.sin(2 * np.pi * RIPPLE_HZ * time)
    average = measure.period_average(time, signal, 1 / RIPPLE_HZ)
    assert np.max(np.abs(average[time > 2 / RIPPLE_HZ] - 2.0)) < 1e-4


@pytest.mark.parametrize("period", [0.0, -1e-12, float("nan"), 1.0])
def test_period_average_rejects_bad_period(period):
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.period_average(time, np.zeros_like(time), period)


# Responsivity over temperature

def write_tempco(directory, cold_vpw, hot_vpw):
    for name, value in (("cold", cold_vpw), ("hot", hot_vpw)):
        folder = directory / name
        folder.mkdir()
        levels = contiguous_levels([0.0, P_22DBM], 30e-9)
        write_case(folder, levels, [OFFSET_V, OFFSET_V + value * P_22DBM], tau=3e-9, step=COARSE_STEP)


@pytest.mark.parametrize("cold, hot", [(2000.0, 1000.0), (1000.0, 2000.0)])
def test_tempco_spread_in_both_orders(tmp_path, capsys, cold, hot):
    write_tempco(tmp_path, cold, hot)
    code, out, _ = run("tempco", tmp_path, capsys)
    values = figures(out)
    assert code == 0
    assert values["variation_db"] == pytest.approx(10 * math.log10(2), abs=0.01)
    assert values["cold_responsivity_vpw"] == pytest.approx(cold, rel=5e-3)


def test_tempco_missing_hot_run_fails(tmp_path, capsys):
    write_tempco(tmp_path, 1500.0, 1200.0)
    (tmp_path / "hot" / "wave.txt").unlink()
    code, out, _ = run("tempco", tmp_path, capsys)
    assert code != 0 and out == ""


def test_tempco_negative_responsivity_fails(tmp_path, capsys):
    write_tempco(tmp_path, 1500.0, -1200.0)
    code, _, err = run("tempco", tmp_path, capsys)
    assert code != 0 and "positive" in err
