import json
import math

import numpy as np
import pytest

from fujin import blocks, model
from fujin.blocks import SimulationError
from fujin.model import ModelError, Parameters


def parameters(**changes):
    values = dict(
        corner="tt", temp_c=27.0, vdd=1.2,
        collector_current=20e-6, ideality=1.0,
        collector_load={-40.0: 12.3e3, 27.0: 12.5e3, 85.0: 12.7e3},
        follower_gain=0.8, base_swing_per_root_watt=4.0, junction_fraction=1.0,
        dac_unit_current=91e-9, constant_lsb={-40.0: 0.75e-3, 27.0: 0.77e-3, 85.0: 0.8e-3},
        replica_offset_sigma=5e-3, collector_offset_sigma=4.5e-3, follower_offset_sigma=0.5e-3,
        dac_unit_sigma=0.01, constant_unit_sigma=0.02, comparator_offset_sigma=0.25e-3,
        preamp_gain=7.0, decision_noise_rms=0.1e-3, seeds=[1, 2])
    values.update(changes)
    return Parameters(**values)


def bessel_series(x, terms=30):
    return sum((x / 2) ** (2 * k) / math.factorial(k) ** 2 for k in range(terms))


# Detector

def test_small_swing_follows_the_square_law():
    detector = parameters()
    power = 1e-9
    thermal = model.BOLTZMANN * 300.15 / model.CHARGE
    expected = 0.8 * 12.5e3 * 20e-6 * (4.0 ** 2 / 2) / (2 * thermal ** 2)
    assert model.responsivity(detector, power) == pytest.approx(expected, rel=1e-4)
    assert model.small_signal_responsivity(detector) == pytest.approx(expected, rel=1e-9)


def test_expansion_at_large_swing():
    detector = parameters()
    power = 1e-3
    x = 4.0 * math.sqrt(power) / (model.BOLTZMANN * 300.15 / model.CHARGE)
    ratio = model.responsivity(detector, power) / model.small_signal_responsivity(detector)
    assert ratio == pytest.approx((bessel_series(x) - 1) / (x ** 2 / 4), rel=1e-9)
    assert ratio > 1.5


def test_twice_the_collector_current_gives_twice_the_responsivity():
    once = model.responsivity(parameters())
    twice = model.responsivity(parameters(collector_current=40e-6))
    assert twice / once == pytest.approx(2, rel=1e-12)


def test_output_change_is_positive_and_rises_with_power():
    detector = parameters()
    changes = [model.output_change(detector, power) for power in (1e-7, 1e-6, 1e-5)]
    assert all(change > 0 for change in changes)
    assert changes[0] < changes[1] < changes[2]
    assert model.output_change(detector, 0.0) == 0


def test_collector_current_is_ptat_and_the_load_follows_its_points():
    detector = parameters()
    assert model.collector_current(detector, 85) == pytest.approx(20e-6 * 358.15 / 300.15)
    assert model.collector_load(detector, -40) == pytest.approx(12.3e3)
    assert model.collector_load(detector, 85) == pytest.approx(12.7e3)


@pytest.mark.parametrize("x", [0.05, 0.4, 1.44, 3.0])
def test_bessel_rise_against_its_series(x):
    assert float(np.i0(x)) == pytest.approx(bessel_series(x), rel=1e-12)
    assert model.inverse_bessel_rise(bessel_series(x) - 1) == pytest.approx(x, rel=1e-9)


def test_error_is_a_magnitude_in_power_decibels():
    assert model.error_db(1000 * 10 ** 0.05, 1000) == pytest.approx(0.5)
    assert model.error_db(1000, 1000 * 10 ** 0.05) == pytest.approx(0.5)
    with pytest.raises(ModelError):
        model.error_db(-1000, 1000)


# Search and quantisation

@pytest.mark.parametrize("offset_lsb, code, left_lsb", [
    (0.3, 32, 0.3), (0.7, 31, -0.3), (-0.3, 32, -0.3), (-0.7, 33, 0.3),
    (5.2, 27, 0.2), (-5.8, 38, 0.2)])
def test_half_unit_rounds_the_search(offset_lsb, code, left_lsb):
    step = 1e-3
    bit_weights = model.weights(step)
    found = model.search(offset_lsb * step, bit_weights, step / 2)
    assert found == code
    assert model.residual(offset_lsb * step, found, bit_weights) == pytest.approx(left_lsb * step)


def test_search_without_the_half_unit_truncates():
    step = 1e-3
    assert model.search(0.7 * step, model.weights(step), 0.0) == 31
    assert model.search(0.3 * step, model.weights(step), 0.0) == 31


def test_comparator_offset_moves_the_code():
    step = 1e-3
    assert model.search(0.0, model.weights(step), step / 2, comparator_offset=0.6 * step) == 31
    assert model.search(0.0, model.weights(step), step / 2, comparator_offset=-0.6 * step) == 33


def test_search_pins_at_the_ends():
    step = 1e-3
    assert model.search(0.1, model.weights(step), step / 2) == 0
    assert model.search(-0.1, model.weights(step), step / 2) == 63


def test_offset_draws_without_errors_stay_within_half_an_lsb():
    detector = parameters(follower_offset_sigma=0.0, dac_unit_sigma=0.0, constant_unit_sigma=0.0,
                          comparator_offset_sigma=0.0, decision_noise_rms=0.0)
    residuals = model.offset_draws(detector, 200)
    assert np.max(np.abs(residuals)) <= model.lsb(detector) / 2 * (1 + 1e-9)


# Constant trim and the two-phase search

def test_constant_shift_is_one_unit_per_side_per_step():
    unit_shift = 71e-9 / 190e-6
    bit_weights = model.weights(2 * unit_shift, bits=model.CONSTANT_BITS)
    for ccode in range(16):
        shift = (2 * ccode - 15) * unit_shift
        assert model.constant_shift(ccode, bit_weights, unit_shift) == pytest.approx(shift + unit_shift / 2)
        assert model.constant_shift(ccode, bit_weights, unit_shift, tied=True) == pytest.approx(shift - unit_shift / 2)


def constant_weights(step=0.77e-3):
    return model.weights(step, bits=model.CONSTANT_BITS)


@pytest.mark.parametrize("offset_lsb, ccode, left_lsb", [
    (0.0, 7, -0.25), (0.3, 7, 0.05), (2.2, 5, -0.05), (-2.2, 9, -0.45), (-0.6, 8, 0.15),
    (-1.1, 8, -0.35), (7.2, 0, -0.05), (-7.2, 14, -0.45)])
def test_first_phase_rounds_with_its_half_unit(offset_lsb, ccode, left_lsb):
    step = 0.77e-3
    found = model.constant_search(offset_lsb * step, constant_weights(step), step / 2)
    assert found == ccode
    left = offset_lsb * step + model.constant_shift(found, constant_weights(step), step / 2)
    assert left == pytest.approx(left_lsb * step)


def test_first_phase_without_the_half_unit_truncates():
    step = 0.77e-3
    assert model.constant_search(0.3 * step, constant_weights(step), 0.0) == 7
    assert model.constant_search(-0.3 * step, constant_weights(step), 0.0) == 7
    assert model.constant_search(-0.6 * step, constant_weights(step), 0.0) == 8


def test_first_phase_pins_at_the_ends():
    step = 0.77e-3
    assert model.constant_search(8 * step, constant_weights(step), step / 2) == 0
    assert model.constant_search(-8 * step, constant_weights(step), step / 2) == 15
    assert model.constant_search(7.5 * step, constant_weights(step), step / 2) == 0
    assert model.constant_search(-7.6 * step, constant_weights(step), step / 2) == 15


def test_first_phase_sees_the_comparator_offset():
    step = 0.77e-3
    assert model.constant_search(0.0, constant_weights(step), step / 2, comparator_offset=1.2 * step) == 6
    assert model.constant_search(0.0, constant_weights(step), step / 2, comparator_offset=-1.2 * step) == 8


def test_twice_the_constant_lsb_is_caught():
    step = 0.77e-3
    follower = 2.2 * step
    assert model.constant_search(follower, constant_weights(step), step / 2) == 5
    assert model.constant_search(follower, constant_weights(2 * step), step) == 6
    detector = parameters(constant_lsb={27.0: step})
    assert model.constant_lsb(detector) == pytest.approx(step)
    assert model.parameter_figures(detector)["constant_lsb_mv"] == pytest.approx(0.77)


@pytest.mark.parametrize("collector, follower, ccode, code, left", [
    (5.3e-3, 1.0e-3, 6, 26, -0.45e-3),
    (-5.3e-3, -1.0e-3, 9, 37, -0.25e-3),
    (0.0, -1.9e-3, 10, 32, -0.25e-3)])
def test_second_phase_takes_what_the_first_left(collector, follower, ccode, code, left):
    step = 1e-3
    bit_weights = model.weights(step)
    found = model.calibrate(collector, follower, bit_weights, step / 2, constant_weights(0.6e-3), 0.3e-3)
    assert found == (ccode, code)
    shift = model.constant_shift(ccode, constant_weights(0.6e-3), 0.3e-3)
    assert model.residual(collector + follower + shift, code, bit_weights) == pytest.approx(left)


@pytest.mark.parametrize("collector, follower, comparator", [
    (5.3e-3, 1.0e-3, 0.2e-3), (-4.1e-3, -1.7e-3, -0.3e-3), (2.0e-3, 3.1e-3, 0.1e-3)])
def test_residues_scale_with_the_move(collector, follower, comparator):
    step = 1e-3
    bit_weights = model.weights(step)
    ccode, code = model.calibrate(collector, follower, bit_weights, step / 2, constant_weights(0.6e-3), 0.3e-3,
                                  comparator)
    shift = model.constant_shift(ccode, constant_weights(0.6e-3), 0.3e-3)
    first = follower + shift + comparator
    second = collector + follower + shift + model.dac_output(code, bit_weights) + comparator
    scale = 358.15 / 233.15
    moved = model.moved_offset(collector, model.dac_output(code, bit_weights), follower, shift, scale, 1.0)
    assert moved == pytest.approx(scale * second - (scale - 1) * first - comparator)


def test_offset_draws_follow_the_residues_after_a_move():
    # no spread, so every channel has ccode 0111 and a quarter of a constant LSB left by the first phase
    detector = parameters(collector_offset_sigma=0.0, follower_offset_sigma=0.0, dac_unit_sigma=0.0,
                          constant_unit_sigma=0.0, comparator_offset_sigma=0.0, decision_noise_rms=0.0,
                          constant_lsb={-40.0: 1.6e-3, 27.0: 1.7e-3, 85.0: 1.8e-3})
    residuals, ccodes = model.offset_draws(detector, 5, cal_temp=-40, read_temp=85, with_codes=True)
    assert list(ccodes) == [7] * 5
    step = model.lsb(detector, -40)
    bit_weights = model.weights(step)
    first = -1.6e-3 / 4
    code = model.search(first, bit_weights, step / 2)
    second = first + model.dac_output(code, bit_weights)
    scale = model.lsb(detector, 85) / step
    expected = scale * second - (scale - 1) * first + (1.8 / 1.6 - 1) * first
    assert residuals == pytest.approx(np.full(5, expected))


def test_constant_trim_holds_the_follower_offset_over_a_move():
    detector = parameters(collector_offset_sigma=0.0, dac_unit_sigma=0.0, constant_unit_sigma=0.0,
                          comparator_offset_sigma=0.0, decision_noise_rms=0.0, follower_offset_sigma=1.3e-3,
                          constant_lsb={27.0: 0.77e-3})
    still = model.offset_draws(detector, 300, cal_temp=-40)
    moved = model.offset_draws(detector, 300, cal_temp=-40, read_temp=85)
    former = model.offset_draws(detector, 300, cal_temp=-40, read_temp=85, constant_trim=False)
    scale = model.lsb(detector, 85) / model.lsb(detector, -40)
    bound = scale * model.lsb(detector, -40) / 2 + (scale - 1) * 0.77e-3 / 2
    assert np.max(np.abs(still)) <= model.lsb(detector, -40) / 2 * (1 + 1e-9)
    assert np.max(np.abs(moved)) <= bound * (1 + 1e-9)
    assert np.max(np.abs(former)) > 1.5 * bound


# Reading the block runs

def test_results_are_read_with_their_temperatures(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text("# name temp_c value\ncollector_current -40 1.5e-05\nfollower_gain 27 0.88\ndone\n")
    values = blocks.read_results(path, columns=3)
    assert values[("collector_current", -40.0)] == 1.5e-05
    assert blocks.require(values, [("follower_gain", 27.0)], "test") == [0.88]


@pytest.mark.parametrize("text", [
    "collector_current 27 1.5e-05\n",
    "collector_current 27 1.5e-05\ndone\nmore\n",
    "collector_current 27 \ndone\n",
    "collector_current 27 nan\ndone\n",
    "collector_current 27 abc\ndone\n",
    "collector_current warm 1e-5\ndone\n",
    "",
])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "blocks.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        blocks.read_results(path, columns=3)


def test_missing_results_fail(tmp_path):
    with pytest.raises(SimulationError):
        blocks.read_results(tmp_path / "blocks.txt")
    path = tmp_path / "unit.txt"
    path.write_text("collector_current\ndone\n")
    with pytest.raises(SimulationError):
        blocks.read_results(path)
    with pytest.raises(SimulationError):
        blocks.require({"a": 1.0}, ["a", "b"], "test")


@pytest.mark.parametrize("change", [
    {"constant_lsb": {}}, {"constant_lsb": {"27": -0.7e-3}}, {"constant_lsb": {"27": "0.7m"}},
    {"constant_lsb": {"warm": 0.7e-3}}, {"constant_lsb": [0.7e-3]}, {"constant_unit_sigma": -0.01},
    {"follower_offset_sigma": "1.3m"}])
def test_garbled_constant_trim_parameters_fail(tmp_path, change):
    path = tmp_path / "parameters.json"
    parameters().save(path)
    data = json.loads(path.read_text())
    data.update(change)
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Parameters.load(path)


def test_missing_constant_lsb_fails(tmp_path):
    path = tmp_path / "parameters.json"
    parameters().save(path)
    data = json.loads(path.read_text())
    del data["constant_lsb"]
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Parameters.load(path)


def mismatch_sample(follower, constant_step):
    return {"output_32": 1e-3, "follower_offset": follower, "collector_offset": 1e-3, "preamp_output": 0.0,
            "latch_pair_offset": 0.0, "output_31": 0.0, "preamp_gain": 7.0, "constant_step": constant_step}


def test_mismatch_takes_the_reset_ccode_out_of_the_follower_part():
    detector = parameters(constant_lsb={27.0: 0.8e-3})
    samples = [mismatch_sample(1.3e-3 - 0.6e-3, 0.8e-3 * 1.06), mismatch_sample(-1.3e-3 - 0.6e-3, 0.8e-3 * 0.94)]
    blocks.apply_mismatch(detector, samples, 1e-3)
    assert detector.follower_offset_sigma == pytest.approx(1.3e-3)
    assert detector.constant_unit_sigma == pytest.approx(0.06 / math.sqrt(15))
    figures = model.parameter_figures(detector)
    assert figures["follower_offset_sigma_mv"] == pytest.approx(1.3)
    assert figures["constant_lsb_mv"] == pytest.approx(0.8)


def test_mismatch_sample_without_the_constant_step_fails():
    sample = mismatch_sample(0.0, 0.8e-3)
    del sample["constant_step"]
    with pytest.raises(SimulationError):
        blocks.require(sample, blocks.MISMATCH_NAMES, "test")


def test_reference_cell_comes_from_the_netlist_alone():
    assert blocks.reference_include(".subckt fujin_ztc vdd vss vbn vbz\n.ends\n").startswith("*")
    with pytest.raises(SimulationError):
        blocks.reference_include(SCHEMATIC)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.json"
    parameters().save(path)
    assert Parameters.load(path) == parameters()
    data = json.loads(path.read_text())
    data["follower_gain"] = -0.8
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Parameters.load(path)
    path.write_text("{")
    with pytest.raises(ModelError):
        Parameters.load(path)
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "none.json")


def test_figures_outside_a_bench_fail(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["figures", "--out", str(tmp_path / "figures.json")]) == 1
    assert not (tmp_path / "figures.json").exists()
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unfilled_deck_words_fail():
    with pytest.raises(SimulationError):
        blocks.fill("vdd vdd 0 {{vdd}}\nx {{netlist}}\n", {"vdd": 1.2})


# Netlists

EXTRACTED = """* extracted
.subckt fujin_core vdd vss rf_in col_rf col_ref
X1 col_rf xdet_base_rf vss vss npn13g2 nx=1
X2 col_rf xdet_base_rf vss vss npn13g2 nx=1
X3 vb_hbt vb_hbt vss vss npn13g2 nx=1
X4 col_ref xdet_base_ref vss vss npn13g2 nx=1
.ends
"""

SCHEMATIC = """* schematic
.subckt fujin_detector vdd vss col_rf col_ref
xq_rf00 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf01 col_rf base_rf vss vss npn13G2
+ Nx=1
xq_ref00 col_ref base_ref vss vss npn13G2 Nx=1
.ends fujin_detector
.subckt fujin_core vdd vss rf_in col_rf col_ref
xdet vdd vss col_rf col_ref fujin_detector
.ends fujin_core
"""


def test_rf_units_in_an_extracted_core():
    units, base = blocks.rf_units(EXTRACTED)
    assert units == ["xcore.x1", "xcore.x2"]
    assert base == "xcore.xdet_base_rf"


def test_rf_units_in_a_schematic_core():
    units, base = blocks.rf_units(SCHEMATIC)
    assert units == ["xcore.xdet.xq_rf00", "xcore.xdet.xq_rf01"]
    assert base == "xcore.xdet.base_rf"


def test_no_rf_units_fail():
    with pytest.raises(SimulationError):
        blocks.rf_units(EXTRACTED.replace("col_rf xdet", "col_x xdet"))
    with pytest.raises(SimulationError):
        blocks.rf_units(".subckt other a\n.ends\n")


def test_mismatch_header():
    header = ("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerHBT.lib hbt_typ\n"
              ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1 klu\n")
    seeded = blocks.mismatch_header(header, 7)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in seeded
    assert ".lib /kit/cornerHBT.lib hbt_typ_mismatch" in seeded
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in seeded
    assert ".option seed=7 klu" in seeded


# Deck errors

@pytest.mark.parametrize("line, status, failure", [
    ("Error: Transient op failed, timestep too small", 0, blocks.OperatingPointError),
    ("Error: Transient op failed, timestep too small", 1, blocks.OperatingPointError),
    ("Error: no such vector as v(out_p)", 0, SimulationError),
    ("Note: nothing wrong said", 1, SimulationError)])
def test_deck_errors_are_told_apart(tmp_path, monkeypatch, line, status, failure):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")

    def fake_run(command, cwd, stdout, stderr):
        stdout.write(f"Note: something\n{line}\n")

        class Finished:
            returncode = status
        return Finished()

    monkeypatch.setattr(blocks.subprocess, "run", fake_run)
    with pytest.raises(failure) as caught:
        blocks.ngspice(deck)
    assert isinstance(caught.value, blocks.OperatingPointError) == (failure is blocks.OperatingPointError)
