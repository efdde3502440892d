"""Tests of the level comparison's own measures on synthetic waves."""

import math

import pytest

from fujin import levels, measure
from fujin.measure import Level, MeasureError
from test_measure import APPROACHES, K_VPW, OFFSET_V, P_22DBM, RIPPLE_HZ, write_case

RESP = levels.BENCHES[0]
LAW = levels.BENCHES[2]


@pytest.fixture(autouse=True)
def ripple_period(monkeypatch):
    monkeypatch.setattr(levels, "RF_PERIOD", 1 / RIPPLE_HZ)


def long_case(directory, terms, length=24e-9, change=K_VPW * P_22DBM):
    windows = [Level(0.0, 2e-9, 0.0), Level(2e-9, 2e-9 + length, P_22DBM)]
    write_case(directory, windows, [OFFSET_V, OFFSET_V + change], tau=terms, ripple=1e-3)


def test_long_and_cut_short_agree(tmp_path):
    long_case(tmp_path, APPROACHES["fast_opposite"])
    assert levels.long_figure("resp", tmp_path) == pytest.approx(K_VPW, rel=2e-3)
    assert levels.prefix_figure("resp", tmp_path, 9e-9) == pytest.approx(K_VPW, rel=2e-4)


def test_long_level_must_settle(tmp_path):
    long_case(tmp_path, 6e-9)
    with pytest.raises(MeasureError, match="not settled"):
        levels.long_figure("resp", tmp_path)


def test_tempco_spread(tmp_path):
    for name, value in (("cold", 1.0), ("hot", 2.0)):
        (tmp_path / name).mkdir()
        long_case(tmp_path / name, APPROACHES["slow_larger"], change=value * K_VPW * P_22DBM)
    assert levels.long_figure("tempco", tmp_path) == pytest.approx(10 * math.log10(2), abs=2e-3)
    assert levels.prefix_figure("tempco", tmp_path, 9e-9) == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_difference_in_decibels():
    assert levels.difference_db(RESP, 1000.0, 1000.0 * 10 ** 0.002) == pytest.approx(0.02)
    assert levels.difference_db(LAW, 0.31, 0.33) == pytest.approx(0.02)


def test_run_folder_names(tmp_path):
    assert levels.run_folder(tmp_path, RESP, "slow", "long").name == "resp_slow_long"
    spec = tmp_path / "spec" / "resp"
    (spec / "slow_level_2.4e-08").mkdir(parents=True)
    assert levels.deck_folder(tmp_path, RESP).name == "slow_level_2.4e-08"
    (spec / "tt").mkdir()
    with pytest.raises(MeasureError, match="expected one run"):
        levels.deck_folder(tmp_path, RESP)
