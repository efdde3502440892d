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
        dac_unit_current=91e-9, replica_offset_sigma=5e-3, collector_offset_sigma=4.5e-3,
        follower_offset_sigma=0.5e-3, dac_unit_sigma=0.01, comparator_offset_sigma=0.25e-3,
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
    detector = parameters(follower_offset_sigma=0.0, dac_unit_sigma=0.0, comparator_offset_sigma=0.0,
                          decision_noise_rms=0.0)
    residuals = model.offset_draws(detector, 200)
    assert np.max(np.abs(residuals)) <= model.lsb(detector) / 2 * (1 + 1e-9)


def test_follower_offset_drifts_after_a_temperature_move():
    detector = parameters(collector_offset_sigma=0.0, dac_unit_sigma=0.0, comparator_offset_sigma=0.0,
                          decision_noise_rms=0.0, follower_offset_sigma=1e-3)
    still = model.offset_draws(detector, 100, cal_temp=-40)
    moved = model.offset_draws(detector, 100, cal_temp=-40, read_temp=85)
    assert np.max(np.abs(still)) <= model.lsb(detector, -40) / 2 * (1 + 1e-9)
    assert np.max(np.abs(moved)) > np.max(np.abs(still))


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
