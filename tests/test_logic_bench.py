"""The logic bench's figures, its output parsing, and one run on the RTL."""

import json

import pytest

from fujin import logic_bench
from fujin.logic_bench import BenchError, parse_count, read_figures

CASES = logic_bench.ROOT / "tests" / "cases"

BENCH_OUTPUT = """\
figures: lsb 0.750000 mV, comparator offset 0.300000 mV, noise 0.300000 mV, replica offset 8.000000 mV
FAIL at 1351000: centre 0: done rose on edge 9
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


def test_figures_from_known_file():
    figures = read_figures(CASES / "logic_figures.json")
    assert figures["corner"] == "tt"
    assert figures["lsb_mv"] == 0.75
    assert figures["replica_offset_sigma_mv"] == 8


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_figures(tmp_path / "figures.json")


@pytest.mark.parametrize("change", [
    {"lsb_mv": None},
    {"lsb_mv": 0},
    {"decision_noise_rms_mv": -0.3},
    {"comparator_offset_sigma_mv": "0.3"},
    {"replica_offset_sigma_mv": True},
    {"corner": None},
])
def test_garbled_figures_fail(tmp_path, change):
    figures = json.loads((CASES / "logic_figures.json").read_text())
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
    path.write_text((CASES / "logic_figures.json").read_text()[:40])
    with pytest.raises(BenchError):
        read_figures(path)


def test_missing_figures_file_fails_the_command(tmp_path, capsys):
    assert logic_bench.main(["--figures", str(tmp_path / "none.json"), "--out", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_bench_passes_on_the_rtl(tmp_path, capsys):
    assert logic_bench.main(["--figures", str(CASES / "logic_figures.json"),
                             "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0"]
