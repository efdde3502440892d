"""The cal bench: the whole channel calibrates at the corner, then the zero after a temperature move.

A signoff command bench, run once for each corner and mismatch sample. benches/cal.sp calibrates
at the corner's temperature and measures the offset, done, power and the preamp tail. For the
temperature move the channel also searches at -40 C and 85 C, where the corner is not already
there, each in an ngspice run of its own because the logic's co-simulation serves one analysis a
run. A last run holds each code with done high in a copy of the channel without the logic and
reads the buffer outputs at the other temperature. Every run of one sample has the same header,
so the same mismatch draws.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from fujin import blocks

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
LOGIC_MODULE = ROOT / "build" / "logic" / "fujin_sar.vvp"
CAL_DECK = BENCHES / "cal.sp"

COLD_C = -40.0
HOT_C = 85.0
CODE_BITS = 6
CCODE_BITS = 4

# figures of the cal deck, printed again by this command
CAL_FIGURES = ("done_us", "half_unit_mv", "raw_offset_mv", "raw_code", "offset_mv", "code", "ccode",
               "tail_margin_ns", "power_uw")

# A search ends when done rises, 1.32 us after the reset release at 330 ns.
SEARCH_STOP = "1.66u"

# Noise at the .noise densities of benches/noise_sources.inc, as a PWL through Gaussian values
# every 2 ns, 0.5 ns off the clock grid, from 30 ns before each of the ten strobes to 4 ns after
# it. The collector, follower and preamp settle with time constants under 10 ns, so a decision
# sees under 0.3% of the noise power from before its window. Steps instead of ramps, or noise all the way, cost
# half as many time points again.
NOISE_STEP = 2e-9  # noise_step of benches/noise_sources.inc, which the noise_injection row reads
STROBES = [600e-9 + 100e-9 * k for k in range(10)]
WINDOW = (-29.5e-9, 4.5e-9)
NOISE_NODES = (("rf", "xdut.col_rf", "col_density"), ("ref", "xdut.col_ref", "col_density"),
               ("pa", "xdut.xcmp.pa", "pre_density"), ("pb", "xdut.xcmp.pb", "pre_density"))

# A powered-up start whose settling failed is run once more with shorter steps. At fast, sample 13's
# search at -40 C lost the 10 ns start to an HBT's self-heating node turning NaN, and 5 ns ran it.
POWER_UP = "optran 0 0 0 10n 2u 0"
POWER_UP_AGAIN = "optran 0 0 0 5n 2u 0"


LOGIC_INSTANCES = re.compile(r"^\s*(ain|asar|aout)\s", re.I)


class CalibrationError(Exception):
    pass


# Circuit

def channel_cells(module_link):
    """fujin_logic and fujin_channel as written, without the cells that signoff supplies."""
    text = []
    for name in ("fujin_logic", "fujin_channel"):
        for line in (CELLS / f"{name}.spice").read_text().splitlines():
            if line.lower().startswith(".include"):
                continue
            text.append(line.replace("$ROOT/build/logic/fujin_sar.vvp", module_link))
    return "\n".join(text) + "\n"


def absolute_includes(text, skip=()):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if any(words[1].endswith(name) for name in skip):
                continue
            line = f".include {BENCHES / words[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def noise_points(generator):
    """Unit-variance vertices every noise step inside the decision windows, zero outside."""
    points = [(0.0, 0.0)]
    for strobe in STROBES:
        times = np.arange(strobe + WINDOW[0], strobe + WINDOW[1] + NOISE_STEP / 2, NOISE_STEP)
        values = generator.standard_normal(len(times))
        values[0] = values[-1] = 0.0
        points += list(zip(times, values))
    return points


def noise_sources(seed):
    """Seeded noise currents into the collectors and the preamp outputs until done rises."""
    generator = np.random.default_rng(seed)
    lines = []
    for name, node, density in NOISE_NODES:
        vertices = " ".join(f"{time:.5e} {value:.4f}" for time, value in noise_points(generator))
        lines.append(f"vunit_{name} unit_{name} 0 pwl({vertices})")
        lines.append(f"bnoise_{name} 0 {node} i=v(unit_{name})*v({density})*1e-12/sqrt(2*{NOISE_STEP:g})"
                     "*(v(done) < 0.5*{vdd} ? 1 : 0)")
    return "\n".join(lines) + "\n"


def circuit_text(header, netlist, setup, noise):
    """The cal deck's circuit: models and cells, the channel bench, the noise, no control block."""
    deck = CAL_DECK.read_text()
    bench = deck[:deck.index(".control")]
    bench = bench.replace(".include channel_setup.inc", setup)
    return (f"* cal\n.include {header}\n.include {netlist}\n{channel_cells('./fujin_sar.vvp')}"
            f"{absolute_includes(bench)}{noise}")


def held_circuit(circuit):
    """The channel with the logic's co-simulation replaced by held levels on its drivers' inputs."""
    lines = []
    dropping = False
    for line in circuit.splitlines():
        if line.startswith("+") and dropping:
            continue
        dropping = bool(LOGIC_INSTANCES.match(line))
        if not dropping:
            lines.append(line)
    held = [f"vheld_code{bit} xdut.xlogic.code{bit}_a 0 0" for bit in range(CODE_BITS)]
    held += [f"vheld_ccode{bit} xdut.xlogic.ccode{bit}_a 0 0" for bit in range(CCODE_BITS)]
    held += ["vheld_done xdut.xlogic.done_a 0 {vdd}", "vheld_pre xdut.xlogic.pre_a 0 0",
             "vheld_strobe xdut.xlogic.strobe_a 0 0", "vheld_tie xdut.xlogic.tie_a 0 0"]
    return "\n".join(lines + held) + "\n"


# Control blocks

def cal_control(temp_c):
    deck = CAL_DECK.read_text()
    control = deck[deck.index(".control"):]
    return control.replace("set num_threads=1", f"set num_threads=1\noption temp={temp_c:g}", 1)


def search_control(temp_c, vdd):
    bits = [("code", "c", bit) for bit in range(CODE_BITS)] + [("ccode", "k", bit) for bit in range(CCODE_BITS)]
    finds = [f"meas tran {short}{bit} find v({name}{bit}) at=$&t_read" for name, short, bit in bits]
    saves = " ".join(f"v({name}{bit})" for name, _, bit in bits)
    code = " + ".join(f"{1 << bit}*(c{bit} gt half)" for bit in range(CODE_BITS))
    ccode = " + ".join(f"{1 << bit}*(k{bit} gt half)" for bit in range(CCODE_BITS))
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"option temp={temp_c:g}",
        f"save v(rst_n) v(done) {saves}",
        POWER_UP,
        # Steps of up to 10 ns saved 6% of the time points, but the logic's co-simulation then saw
        # time go back after a rejected step (slow sample 8 at 85 C), so the steps stay at 2 ns.
        f"tran 1n {SEARCH_STOP} 0 2n",
        "meas tran t_release when v(rst_n)=0.6 rise=1",
        "meas tran t_done when v(done)=0.6 rise=1",
        "let t_read = t_done + 5e-9",
        "let done_us = (t_done - t_release)*1e6",
        'echo "done_us = $&done_us"',
        *finds,
        f"let half = {0.5 * vdd:g}",
        f"let code = {code}",
        f"let ccode = {ccode}",
        'echo "code = $&code"',
        'echo "ccode = $&ccode"',
        ".endc",
        ".end",
    ]) + "\n"


def code_levels(name, bits, code, vdd):
    return [f"alter vheld_{name}{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(bits)]


def read_control(reads, vdd):
    """reads: (name, temp_c, code, ccode) for each operating point."""
    lines = [".control", "set num_threads=1", "save v(out_p) v(out_n)"]
    for name, temp_c, code, ccode in reads:
        lines += [f"* {name}"]
        lines += code_levels("code", CODE_BITS, code, vdd) + code_levels("ccode", CCODE_BITS, ccode, vdd)
        lines += [f"option temp={temp_c:g}", POWER_UP, "op",
                  f"let {name} = (v(out_p) - v(out_n))*1e3", f'echo "{name}_mv = $&{name}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# Running and reading

def ngspice(folder, text):
    """Run one deck in its folder with the logic's module beside it; return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "fujin_sar.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC_MODULE)
    deck = folder / "run.sp"
    deck.write_text(text)
    try:
        try:
            blocks.ngspice(deck)
        except blocks.OperatingPointError as error:
            if POWER_UP not in text:
                raise
            print(f"cal: {error}; run again with 5 ns steps at power-up", file=sys.stderr, flush=True)
            (folder / "run.log").replace(folder / "run_first.log")
            deck.write_text(text.replace(POWER_UP, POWER_UP_AGAIN))
            blocks.ngspice(deck)
    except blocks.SimulationError as error:
        raise CalibrationError(str(error)) from None
    log = (folder / "run.log").read_text(errors="replace")
    stalled = re.search(r"^.*timestep too small.*$", log, re.M | re.I)
    if stalled:
        raise CalibrationError(f"{folder}: {stalled.group(0).strip()}")
    return log


def figure(text, name, where):
    """One printed figure; it must be there exactly once and be a finite number."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise CalibrationError(f"{where}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise CalibrationError(f"{where}: {name} is {found[0]!r}") from None
    if not np.isfinite(value):
        raise CalibrationError(f"{where}: {name} is {found[0]}")
    return value


def whole_code(text, name, bits, where):
    value = figure(text, name, where)
    if value != int(value) or not 0 <= value < 1 << bits:
        raise CalibrationError(f"{where}: {name} = {value:g} is no {bits}-bit code")
    return int(value)


def largest_move(moved):
    """The temperature move's figure: the largest magnitude of the moved offsets, in mV."""
    if not moved:
        raise CalibrationError("no moved offsets")
    return max(abs(value) for value in moved.values())


def run(folder, header, netlist, corner_c, vdd, seed, setup):
    if not LOGIC_MODULE.is_file():
        raise CalibrationError(f"{LOGIC_MODULE} is missing: make logic")

    def circuit(index):
        return circuit_text(header, netlist, setup, noise_sources([seed, index]))

    where = folder / "cal"
    text = ngspice(where, circuit(0) + cal_control(corner_c))
    figures = {name: figure(text, name, where) for name in CAL_FIGURES}

    codes = {}
    for index, (name, temp_c) in enumerate((("cold", COLD_C), ("hot", HOT_C)), start=1):
        where = folder / f"search_{name}"
        if temp_c == corner_c:
            codes[name] = (int(figures["code"]), int(figures["ccode"]))
            continue
        text = ngspice(where, circuit(index) + search_control(temp_c, vdd))
        codes[name] = (whole_code(text, "code", CODE_BITS, where), whole_code(text, "ccode", CCODE_BITS, where))
        figures[f"done_{name}_us"] = figure(text, "done_us", where)

    reads = [("cold_to_hot", HOT_C, *codes["cold"]), ("hot_to_cold", COLD_C, *codes["hot"])]
    where = folder / "read"
    text = ngspice(where, held_circuit(circuit_text(header, netlist, setup, "")) + read_control(reads, vdd))
    moved = {f"{name}_mv": figure(text, f"{name}_mv", where) for name, *_ in reads}

    for name in ("cold", "hot"):
        figures[f"code_{name}"], figures[f"ccode_{name}"] = codes[name]
    figures.update(moved)
    figures["move_mv"] = largest_move(moved)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench_setup(track_start=None):
    """benches/channel_setup.inc without the channel's include, which signoff's netlist replaces."""
    text = absolute_includes((BENCHES / "channel_setup.inc").read_text(), skip=("fujin_channel.spice",))
    if track_start is not None:
        text = re.sub(r"^\.param track_start=\S+$", f".param track_start={track_start}", text, flags=re.M)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    try:
        if missing:
            raise CalibrationError(f"not inside a signoff command bench: {', '.join(missing)} unset")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(os.environ[name]).is_file():
                raise CalibrationError(f"{os.environ[name]}: file not found")
        run(Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ["SIGNOFF_TEMP"]),
            float(os.environ["SIGNOFF_VDD"]), int(os.environ.get("SIGNOFF_SEED") or 0),
            bench_setup(os.environ.get("SIGNOFF_TRACK_START")))
    except (CalibrationError, OSError, ValueError) as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
