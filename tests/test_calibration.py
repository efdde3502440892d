"""The cal bench's reading of its runs, its noise and its held circuit."""

import re

import numpy as np
import pytest

from fujin import calibration as cal


def test_figure_read_once():
    assert cal.figure("x\noffset_mv = 0.298\n", "offset_mv", "run") == pytest.approx(0.298)


@pytest.mark.parametrize("text", [
    "",
    "offset_mv = nan\n",
    "offset_mv = 0.2x\n",
    "offset_mv = \n",
    "offset_mv = 0.1\noffset_mv = 0.2\n",
    "raw_offset_mv = 0.1\n",
])
def test_missing_twice_or_garbled_figure_fails(text):
    with pytest.raises(cal.CalibrationError):
        cal.figure(text, "offset_mv", "run")


def test_codes_must_be_whole_and_in_range():
    assert cal.whole_code("code = 33\n", "code", 6, "run") == 33
    for text in ("code = 32.5\n", "code = 64\n", "code = -1\n"):
        with pytest.raises(cal.CalibrationError):
            cal.whole_code(text, "code", 6, "run")
    with pytest.raises(cal.CalibrationError):
        cal.whole_code("ccode = 16\n", "ccode", 4, "run")


def test_largest_move_is_a_magnitude_in_either_order():
    assert cal.largest_move({"cold_to_hot_mv": -1.9, "hot_to_cold_mv": 0.4}) == pytest.approx(1.9)
    assert cal.largest_move({"cold_to_hot_mv": 0.4, "hot_to_cold_mv": -1.9}) == pytest.approx(1.9)
    assert cal.largest_move({"cold_to_hot_mv": 1.2, "hot_to_cold_mv": -0.3}) == pytest.approx(1.2)
    with pytest.raises(cal.CalibrationError):
        cal.largest_move({})


def test_noise_step_is_the_one_the_noise_injection_row_reads():
    text = (cal.BENCHES / "noise_sources.inc").read_text()
    step = re.search(r"^\.param noise_step=(\d+(?:\.\d+)?)n$", text, re.M)
    assert step and float(step.group(1)) * 1e-9 == pytest.approx(cal.NOISE_STEP)


def test_noise_sits_in_the_decision_windows_only():
    points = cal.noise_points(np.random.default_rng(3))
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(times) > 0)
    inside = np.zeros(len(times), dtype=bool)
    for strobe in cal.STROBES:
        inside |= (times > strobe + cal.WINDOW[0]) & (times < strobe + cal.WINDOW[1])
    assert np.all(values[~inside] == 0)
    assert 0.7 < np.std(values[inside]) < 1.3
    # every strobe has noise in the 20 ns before it, 0.5 ns off the clock grid
    for strobe in cal.STROBES:
        near = times[(times > strobe - 20e-9) & (times < strobe)]
        assert len(near) >= 9
        assert np.allclose(np.mod(near * 1e9, 1.0), 0.5, atol=1e-6)


def test_noise_is_seeded():
    assert cal.noise_sources([5, 1]) == cal.noise_sources([5, 1])
    assert cal.noise_sources([5, 1]) != cal.noise_sources([5, 2])
    assert cal.noise_sources([5, 1]) != cal.noise_sources([6, 1])


def test_held_circuit_drops_the_logic_with_its_continuation_lines():
    circuit = "\n".join([
        "ain [a b] [c d] receive",
        "asar [c d]",
        "+ [e f]",
        "+ sar",
        "aout [e f]",
        "+ [g h] drive",
        "xcode5 code5 code5_a vdd vss sg13g2_buf_1",
    ])
    held = cal.held_circuit(circuit)
    assert not re.search(r"^(ain|asar|aout|\+)", held, re.M)
    assert "xcode5 code5 code5_a vdd vss sg13g2_buf_1" in held
    for name in [f"code{bit}" for bit in range(6)] + [f"ccode{bit}" for bit in range(4)] + ["done", "tie"]:
        assert re.search(rf"^vheld_{name} xdut\.xlogic\.{name}_a 0 ", held, re.M)
    assert "vheld_done xdut.xlogic.done_a 0 {vdd}" in held


def test_held_codes_set_each_bit():
    lines = cal.code_levels("code", 6, 0b100101, 1.2)
    assert lines == ["alter vheld_code0 dc = 1.2", "alter vheld_code1 dc = 0", "alter vheld_code2 dc = 1.2",
                     "alter vheld_code3 dc = 0", "alter vheld_code4 dc = 0", "alter vheld_code5 dc = 1.2"]


def test_outside_signoff_the_command_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert cal.main([]) == 1
    assert "not inside a signoff command bench" in capsys.readouterr().err


def test_failed_power_up_runs_once_more_with_shorter_steps(monkeypatch, tmp_path):
    decks = []

    def fake_ngspice(deck):
        decks.append(deck.read_text())
        (deck.parent / "run.log").write_text("log\n")
        if len(decks) == 1:
            raise cal.blocks.OperatingPointError("Error: Transient op failed, timestep too small")

    monkeypatch.setattr(cal.blocks, "ngspice", fake_ngspice)
    monkeypatch.setattr(cal, "LOGIC_MODULE", tmp_path / "fujin_sar.vvp")
    cal.ngspice(tmp_path / "run", f"* deck\n{cal.POWER_UP}\n")
    assert cal.POWER_UP in decks[0]
    assert cal.POWER_UP_AGAIN in decks[1] and cal.POWER_UP not in decks[1]
    assert (tmp_path / "run" / "run_first.log").is_file()


def test_power_up_that_fails_twice_fails(monkeypatch, tmp_path):
    def fake_ngspice(deck):
        (deck.parent / "run.log").write_text("log\n")
        raise cal.blocks.OperatingPointError("Error: Transient op failed, timestep too small")

    monkeypatch.setattr(cal.blocks, "ngspice", fake_ngspice)
    monkeypatch.setattr(cal, "LOGIC_MODULE", tmp_path / "fujin_sar.vvp")
    with pytest.raises(cal.CalibrationError):
        cal.ngspice(tmp_path / "run", f"* deck\n{cal.POWER_UP}\n")
