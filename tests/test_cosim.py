"""fujin_sar co-simulated in ngspice through fujin_logic at tt."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "logic" / "fujin_sar.vvp"
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

VDD = 1.2
NS = 1e-9
PERIOD = 100 * NS
FIRST_RISE = 50 * NS
RELEASE = 330 * NS
CODE_PINS = ["code5", "code4", "code3", "code2", "code1", "code0"]
CONSTANT_PINS = ["ccode3", "ccode2", "ccode1", "ccode0"]
OUTPUTS = CODE_PINS + CONSTANT_PINS + ["done", "pre_en", "strobe", "tie"]
PROBES = ["clk", "rst_n", "cal_en", "cmp"] + OUTPUTS

# rising edges after the release: tie high from the third to the seventh, done on the fourteenth
TIE_RISE_EDGE = 3
TIE_FALL_EDGE = 7
DONE_EDGE = 14
DECISIONS = 10


@dataclass
class Case:
    name: str
    decisions: list
    expected: int
    expected_constant: int
    cal_en: list = field(default_factory=lambda: [(0.0, 0), (100 * NS, 1)])
    reset: float = None
    stop: float = 2200 * NS


def edge_after_release(n):
    """Time of the n-th rising clk edge after reset release."""
    first = FIRST_RISE + PERIOD * int((RELEASE - FIRST_RISE) / PERIOD + 1)
    return first + (n - 1) * PERIOD


def decision_pwl(decisions):
    # The comparator latch settles 1 ns after the falling edge of strobe k,
    # which opens the cycle after edge 3 + k.
    points, level = [(0.0, 0)], 0
    for k, value in enumerate(decisions):
        if value != level:
            change = edge_after_release(3 + k) + PERIOD / 2 + NS
            points += [(change, level), (change + 0.1 * NS, value)]
            level = value
    return points


def steps_pwl(steps):
    points, level = [(0.0, steps[0][1])], steps[0][1]
    for when, value in steps[1:]:
        points += [(when, level), (when + 0.1 * NS, value)]
        level = value
    return points


def pwl_text(points):
    return "pwl(" + " ".join(f"{when / NS:.3f}n {value * VDD:.3g}" for when, value in points) + ")"


# four ccode decisions, then six code decisions
CASES = [
    Case("pattern", [1, 0, 1, 0] + [1, 0, 1, 0, 1, 0], 0b010101, 0b0101, reset=1975 * NS,
         stop=2400 * NS),
    Case("inverse", [0, 1, 0, 1] + [0, 1, 0, 1, 0, 1], 0b101010, 0b1010, reset=1975 * NS,
         stop=2400 * NS),
    Case("stuck_high", [1] * DECISIONS, 0, 0),
    Case("stuck_low", [0] * DECISIONS, 63, 15),
    Case("idle", [0] * DECISIONS, 0b100000, 0b1000, cal_en=[(0.0, 0), (1000 * NS, 1)]),
    Case("abandoned_in_ccode", [1] * DECISIONS, 0b100000, 0b1000,
         cal_en=[(0.0, 0), (100 * NS, 1), (edge_after_release(3) - 20 * NS, 0), (1400 * NS, 1)]),
    Case("abandoned_in_code", [1, 0, 1, 0] + [1] * 6, 0b100000, 0b1000,
         cal_en=[(0.0, 0), (100 * NS, 1), (edge_after_release(9) - 20 * NS, 0), (1800 * NS, 1)]),
]

# cal_en falls 20 ns before this rising edge after the release (0: low through the reset)
CAL_EN_FALLS = {"idle": 0, "abandoned_in_ccode": 3, "abandoned_in_code": 9}


def write_deck(folder, case):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        + "".join(f"osdi {MODELS}/osdi/{name}.osdi\n"
                  for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))

    # ngspice lowers the case of sim_args, so the module is linked into the
    # run folder under a lower-case name, as signoff does with $ROOT paths
    cell = (ROOT / "cells" / "fujin_logic.spice").read_text()
    named = '"$ROOT/build/logic/fujin_sar.vvp"'
    assert named in cell, f"fujin_logic.spice no longer loads {named}"
    (folder / "fujin_sar.vvp").symlink_to(VVP)
    (folder / "fujin_logic.spice").write_text(cell.replace(named, '"./fujin_sar.vvp"'))

    reset = [(0.0, 0), (RELEASE, 1)] + ([(case.reset, 0)] if case.reset else [])
    loads = "\n".join(
        f"xload_{pin} {pin}_load {pin} vdd 0 sg13g2_inv_1\nxwire_{pin} {pin} 0 cparasitic c=10f"
        for pin in OUTPUTS)
    probes = " ".join(f"v({name})" for name in PROBES)
    (folder / "deck.sp").write_text(f"""fujin_logic co-simulation, case {case.name}
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerCAP.lib cap_typ
.include {STDCELL}
.include fujin_logic.spice
.param vdd={VDD}
.temp 27

vdd vdd 0 {{vdd}}
vclk clk_source 0 pulse(0 {{vdd}} {FIRST_RISE:.4g} 100p 100p {PERIOD / 2 - 0.1 * NS:.4g} {PERIOD:.4g})
rclk clk_source clk 50
vrst rst_source 0 {pwl_text(steps_pwl(reset))}
rrst rst_source rst_n 50
vcal cal_source 0 {pwl_text(steps_pwl(case.cal_en))}
rcal cal_source cal_en 50
vcmp cmp_source 0 {pwl_text(decision_pwl(case.decisions))}
rcmp cmp_source cmp 50

xlogic vdd 0 clk rst_n cal_en cmp {" ".join(reversed(CODE_PINS))} {" ".join(reversed(CONSTANT_PINS))}
+ done pre_en strobe tie fujin_logic

* next-stage gate and wire loads
{loads}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {case.stop:.4g}
wrdata waves.txt {probes}
.endc
.end
""")


def simulate(folder, case):
    if not VVP.is_file():
        pytest.fail(f"{VVP.relative_to(ROOT)} is missing: build the logic target first")
    write_deck(folder, case)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                         capture_output=True, text=True, errors="replace")
    log = (run.stdout + run.stderr).replace("\r", "\n")
    (folder / "run.log").write_text(log)
    problems = [line for line in log.splitlines()
                if any(word in line.lower() for word in
                       ("error", "unable to open", "mismatched", "timestep too small", "abort"))]
    assert run.returncode == 0, f"ngspice exited with {run.returncode}"
    assert not problems, "ngspice reported:\n" + "\n".join(problems[:10])
    waves = folder / "waves.txt"
    assert waves.is_file(), "ngspice wrote no waveforms"
    return read_waves(waves, case.stop)


def read_waves(path, stop):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if line.strip():
            for name, value in zip(names, line.split()):
                columns[name].append(float(value))
    waves = {name.removeprefix("v(").removesuffix(")"): values for name, values in columns.items()}
    assert set(PROBES) <= set(waves), f"missing columns in {path.name}"
    assert waves["time"][-1] > 0.999 * stop, "the transient stopped early"
    return waves


def crossings(waves, name, rising):
    time, value, level = waves["time"], waves[name], VDD / 2
    found = []
    for i in range(1, len(time)):
        before, after = value[i - 1] > level, value[i] > level
        if before != after and after == rising:
            fraction = (level - value[i - 1]) / (value[i] - value[i - 1])
            found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def level_at(waves, name, when):
    time = waves["time"]
    index = min(range(len(time)), key=lambda i: abs(time[i] - when))
    return int(waves[name][index] > VDD / 2)


def code_at(waves, when):
    return sum(level_at(waves, pin, when) << (5 - bit) for bit, pin in enumerate(CODE_PINS))


def constant_at(waves, when):
    return sum(level_at(waves, pin, when) << (3 - bit) for bit, pin in enumerate(CONSTANT_PINS))


def code_changes(waves, start, stop):
    return [when for pin in CODE_PINS + CONSTANT_PINS for rising in (True, False)
            for when in crossings(waves, pin, rising) if start < when < stop]


def check_tie(waves, edges, fall_edge):
    """tie high from the third rising edge after the release to the given one, once."""
    rises, falls = crossings(waves, "tie", True), crossings(waves, "tie", False)
    assert len(rises) == 1 and len(falls) == 1, f"tie rose {len(rises)} and fell {len(falls)} times"
    assert 0 < rises[0] - edges[TIE_RISE_EDGE - 1] < 2 * NS, "tie not on the third edge"
    assert 0 < falls[0] - edges[fall_edge - 1] < 2 * NS, f"tie not off on edge {fall_edge}"
    return rises[0], falls[0]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    results = {}
    for case in CASES:
        folder = tmp_path_factory.mktemp(case.name)
        results[case.name] = simulate(folder, case)
    return results


def check_sequence(waves, case):
    release = crossings(waves, "rst_n", True)[0]
    edges = [when for when in crossings(waves, "clk", True) if when > release]
    falls = crossings(waves, "clk", False)
    done_rise = crossings(waves, "done", True)[0]

    # done on the fourteenth edge
    count = sum(1 for edge in edges if edge <= done_rise)
    assert count == DONE_EDGE, f"done rose after {count} edges, not {DONE_EDGE}"
    assert done_rise - edges[DONE_EDGE - 1] < 2 * NS
    assert done_rise - release < 1.5e-6

    # one strobe a bit, inside the low half of the clock
    strobe_rises = crossings(waves, "strobe", True)
    strobe_falls = crossings(waves, "strobe", False)
    assert len(strobe_rises) == DECISIONS and len(strobe_falls) == DECISIONS
    for k, (rise, fall) in enumerate(zip(strobe_rises, strobe_falls)):
        opening = min(when for when in falls if when > edges[2 + k])
        assert 0 < rise - opening < 2 * NS, f"strobe {k} rose {rise - opening:.3g} s after clk fell"
        assert 0 < fall - edges[3 + k] < 2 * NS, f"strobe {k} fell {fall - edges[3 + k]:.3g} s after clk rose"

    # preamp enable from the synchronised release until done
    pre_rises = crossings(waves, "pre_en", True)
    pre_falls = crossings(waves, "pre_en", False)
    assert len(pre_rises) == 1 and 0 < pre_rises[0] - edges[1] < 2 * NS
    assert abs(pre_falls[0] - done_rise) < 1 * NS

    # tie over the four ccode strobes only
    tie_rise, tie_fall = check_tie(waves, edges, TIE_FALL_EDGE)
    tied = [tie_rise < rise < tie_fall for rise in strobe_rises]
    assert tied == [True] * 4 + [False] * 6, f"tie at the strobes: {tied}"
    assert not [when for when in crossings(waves, "tie", True) if when > done_rise]

    # ccode settled when tie falls, code still at its first trial
    assert constant_at(waves, tie_fall + 1 * NS) == case.expected_constant
    assert code_at(waves, tie_fall + 1 * NS) == 0b100000
    assert code_at(waves, done_rise + 1 * NS) == case.expected
    assert constant_at(waves, done_rise + 1 * NS) == case.expected_constant
    return done_rise


@pytest.mark.parametrize("case", [case for case in CASES if case.name not in CAL_EN_FALLS],
                         ids=lambda case: case.name)
def test_search(runs, case):
    waves = runs[case.name]
    done_rise = check_sequence(waves, case)
    end = crossings(waves, "done", False)
    held_until = end[0] if end else waves["time"][-1]
    assert not code_changes(waves, done_rise, held_until), "code moved while done was high"


@pytest.mark.parametrize("name", ["pattern", "inverse"])
def test_reset_from_done(runs, name):
    waves = runs[name]
    case = next(case for case in CASES if case.name == name)
    fall = crossings(waves, "rst_n", False)[0]
    done_fall = crossings(waves, "done", False)[0]
    assert 0 < done_fall - fall < 1 * NS, "done did not fall at once"

    # codes held until the synchronised reset, then mid-scale
    edges = [when for when in crossings(waves, "clk", True) if when > fall]
    assert code_at(waves, edges[2] - 1 * NS) == case.expected
    assert constant_at(waves, edges[2] - 1 * NS) == case.expected_constant
    assert code_at(waves, edges[2] + 2 * NS) == 0b100000
    assert constant_at(waves, edges[2] + 2 * NS) == 0b1000
    assert not code_changes(waves, fall, edges[2])
    for pin in ("pre_en", "strobe", "tie"):
        assert not [when for when in crossings(waves, pin, True) if when > fall], f"{pin} rose in reset"


def test_every_output_moves_both_ways(runs):
    for pin in OUTPUTS:
        moves = [(name, len(crossings(waves, pin, True)), len(crossings(waves, pin, False)))
                 for name, waves in runs.items()]
        assert any(up and down for _, up, down in moves), f"{pin} does not move both ways: {moves}"


@pytest.mark.parametrize("name", list(CAL_EN_FALLS))
def test_cal_en_low_abandons_the_search(runs, name):
    waves = runs[name]
    fall_edge = CAL_EN_FALLS[name]
    release = crossings(waves, "rst_n", True)[0]
    edges = [when for when in crossings(waves, "clk", True) if when > release]

    # The register sees the fall two edges later and returns both codes to mid-scale there,
    # and done rises on the next edge.
    abandon_edge = max(fall_edge, 1) + 2
    done_edge = abandon_edge + 1
    done_rises = crossings(waves, "done", True)
    assert len(done_rises) == 1
    done_rise = done_rises[0]
    assert 0 < done_rise - edges[done_edge - 1] < 2 * NS, "done not on the edge after the abandon"
    assert code_at(waves, done_rise + 1 * NS) == 0b100000
    assert constant_at(waves, done_rise + 1 * NS) == 0b1000
    assert not code_changes(waves, edges[abandon_edge - 1] + 2 * NS, waves["time"][-1])

    # tie from the third edge until the abandon or the end of the ccode decisions
    if abandon_edge > TIE_RISE_EDGE:
        check_tie(waves, edges, min(abandon_edge, TIE_FALL_EDGE))
    else:
        assert not crossings(waves, "tie", True), "tie rose with cal_en low"

    # strobes only for the trials before the abandon, preamp off from done
    strobes = crossings(waves, "strobe", True)
    assert len(strobes) == max(fall_edge - 1, 0)
    assert all(when < done_rise for when in strobes)
    pre_falls = crossings(waves, "pre_en", False)
    assert len(pre_falls) == 1 and abs(pre_falls[0] - done_rise) < 1 * NS
    assert not [when for when in crossings(waves, "pre_en", True) if when > done_rise]

    # cal_en rising again after done changes nothing
    assert level_at(waves, "cal_en", waves["time"][-1]) == 1
    assert level_at(waves, "done", waves["time"][-1]) == 1
