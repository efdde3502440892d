"""The logic bench's figures, its output parsing, and one run on the RTL."""

import json

import pytest

from fujin import logic_bench
from fujin.logic_bench import BenchError, parse_count, read_figures

# figures in the model's form, tt
FIGURES = {"corner": "tt", "lsb_mv": 0.98, "comparator_offset_sigma_mv": 0.25,
           "decision_noise_rms_mv": 0.32, "replica_offset_sigma_mv": 6.3, "constant_lsb_mv": 0.77,
           "follower_offset_sigma_mv": 1.3}

BENCH_OUTPUT = """\
figures: lsb 0.750000 mV, comparator offset 0.300000 mV, noise 0.300000 mV, replica offset 8.000000 mV, constant lsb 0.770000 mV, follower offset 1.300000 mV
FAIL at 1351000: centre 0: done rose on edge 13
checks = 25099
failures = 3
benches/logic/fujin_sar_tb.sv:42: $finish called at 1709351000 (1ps)
"""


def test_counts_from_known_output():
    assert parse_count(BENCH_OUTPUT, "failures") == 3
    assert parse_count(BENCH_OUTPUT, "checks") == 25099
    assert parse_count("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "failures = many\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 1\nfailures = 0\n",
    "checks = 10\n",
    "",
])
def test_garbled_or_missing_count_fails(text):
    with pytest.raises(BenchError):
        parse_count(text, "failures")


@pytest.fixture
def figures_file(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(FIGURES))
    return path


def test_figures_from_known_file(figures_file):
    figures = read_figures(figures_file)
    assert figures["corner"] == "tt"
    assert figures["lsb_mv"] == 0.98
    assert figures["constant_lsb_mv"] == 0.77
    assert figures["follower_offset_sigma_mv"] == 1.3


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_figures(tmp_path / "figures.json")


@pytest.mark.parametrize("change", [
    {"lsb_mv": None},
    {"lsb_mv": 0},
    {"decision_noise_rms_mv": -0.3},
    {"comparator_offset_sigma_mv": "0.3"},
    {"replica_offset_sigma_mv": True},
    {"constant_lsb_mv": None},
    {"constant_lsb_mv": 0},
    {"follower_offset_sigma_mv": -1.3},
    {"follower_offset_sigma_mv": float("nan")},
    {"corner": None},
])
def test_garbled_figures_fail(tmp_path, change):
    figures = dict(FIGURES)
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(BenchError):
        read_figures(path)


def test_truncated_figures_file_fails(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(FIGURES)[:40])
    with pytest.raises(BenchError):
        read_figures(path)


def test_missing_figures_file_fails_the_command(tmp_path, capsys):
    assert logic_bench.main(["--figures", str(tmp_path / "none.json"), "--out", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_bench_passes_on_the_rtl(tmp_path, figures_file, capsys):
    assert logic_bench.main(["--figures", str(figures_file), "--out", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0"]
