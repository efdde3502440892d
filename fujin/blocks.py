"""Block simulations that give the model its parameters at one corner."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from fujin import measure
from fujin.model import (BOLTZMANN, CHARGE, CONSTANT_CODES, DAC_CODES, KELVIN, REFERENCE_POWER, RF_PERIOD,
                         ModelError, Parameters, inverse_bessel_rise)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECKS = BENCHES / "model"

MISMATCH_SEEDS = tuple(range(1, 17))
RECORD_TEMPERATURES = (-40.0, 27.0, 85.0)

# Operating points from 2 us of transient after the supplies step on, as in the cal bench
SETTLED_START = "optran 0 0 0 10n 2u 0"

# Libraries of the corner files that have a mismatch section
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


class SimulationError(ModelError):
    pass


class OperatingPointError(SimulationError):
    pass


# Environment of a signoff command bench

@dataclass(frozen=True)
class Run:
    directory: Path
    header: Path
    netlist: Path
    corner: str
    temp_c: float
    vdd: float

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not inside a signoff command bench: {', '.join(missing)} unset")
        try:
            temp_c = float(os.environ["SIGNOFF_TEMP"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise SimulationError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
        run = cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                  Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"], temp_c, vdd)
        for path in (run.header, run.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: file not found")
        return run


# Netlist reading

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _subcircuits(text):
    circuits = {}
    name = None
    for line in _logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            circuits[name] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
        elif keyword == ".ends":
            name = None
        elif name is not None:
            circuits[name]["lines"].append([word.lower() for word in words if "=" not in word])
    return circuits


def rf_units(netlist_text, top="fujin_core", collector="col_rf"):
    """Instance paths of the npn13G2 units on the RF collector, and the path of their base net."""
    circuits = _subcircuits(netlist_text)
    if top not in circuits:
        raise SimulationError(f"no subcircuit {top} in the netlist")
    units = []
    bases = set()

    def walk(name, prefix, nets):
        for words in circuits[name]["lines"]:
            if not words[0].startswith("x"):
                continue
            cell = words[-1]
            pins = words[1:-1]
            mapped = [nets.get(pin, f"{prefix}{pin}") for pin in pins]
            path = f"{prefix}{words[0]}"
            if cell == "npn13g2" and len(pins) == 4:
                if mapped[0] == collector and mapped[1] != collector:
                    units.append(path)
                    bases.add(mapped[1])
            elif cell in circuits:
                child = dict(zip(circuits[cell]["ports"], mapped))
                walk(cell, f"{path}.", child)

    walk(top, "xcore.", {port: port for port in circuits[top]["ports"]})
    if not units:
        raise SimulationError(f"no npn13G2 unit on {collector} in {top}")
    if len(bases) != 1:
        raise SimulationError(f"the RF units have {len(bases)} base nets")
    return units, bases.pop()


def device_line(netlist_text, cell, instance):
    """Model and parameters of one instance in a subcircuit, as written."""
    inside = False
    for line in _logical_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0].lower() == instance:
            pins = [word for word in words[1:] if "=" not in word]
            settings = [word for word in words[1:] if "=" in word]
            return " ".join([pins[-1]] + settings)
    raise SimulationError(f"no instance {instance} in {cell}")


def mismatch_header(header_text, seed):
    """The corner's header with the mismatch sections of its libraries and the given seed."""
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) == 3 and Path(words[1]).name in MISMATCH_LIBRARIES:
            if not words[2].endswith("_mismatch"):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif words and words[0].lower() == ".option" and any(word.startswith("seed=") for word in words):
            line = " ".join(f"seed={seed}" if word.startswith("seed=") else word for word in words)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if f"seed={seed}" not in text:
        text += f".option seed={seed}\n"
    return text


def reference_include(netlist_text):
    """The deck line for fujin_ztc, which must come with the run's netlist.

    A schematic copy pulled in beside an extracted netlist would mix the two views, so a netlist
    without the reference fails.
    """
    if "fujin_ztc" not in _subcircuits(netlist_text):
        raise SimulationError("the run's netlist has no fujin_ztc; list it among the bench's cells")
    return "* fujin_ztc from the run's netlist"


# Running decks

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise SimulationError(f"deck words left unfilled: {', '.join(sorted(set(left)))}")
    return text


def run_deck(directory, name, template, values, results, columns=2):
    """Write and run one deck in its own folder; return the results file's name-value lines."""
    directory = Path(directory) / name
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / f"{name}.sp"
    deck.write_text(fill(Path(DECKS / template).read_text(), values))
    ngspice(deck)
    return read_results(directory / results, columns)


def ngspice(deck):
    """Run one deck in its folder; an exit status or an error line in the log fails."""
    log = deck.parent / "run.log"
    try:
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lower().startswith(("error", "fatal"))]
    # ngspice exits with 1 after a failed operating point too, and that one is run again
    if errors and "op failed" in errors[0].lower():
        raise OperatingPointError(f"{deck}: {errors[0].strip()}, see {log}")
    if status != 0:
        raise SimulationError(f"{deck}: ngspice exited with {status}, see {log}")
    if errors:
        raise SimulationError(f"{deck}: {errors[0].strip()}, see {log}")


def read_results(path, columns=2):
    """Lines of a name, a temperature where columns is 3, and a number, ended by 'done'.

    A short or garbled file fails, and so does a line whose number ngspice left empty.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{path}: file not found") from None
    lines = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if not lines or lines[-1] != ["done"]:
        raise SimulationError(f"{path}: the run did not finish")
    values = {}
    for words in lines[:-1]:
        text = " ".join(words)
        if len(words) != columns:
            raise SimulationError(f"{path}: expected {columns} words in {text!r}")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise SimulationError(f"{path}: not a number in {text!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise SimulationError(f"{path}: non-finite value in {text!r}")
        key = words[0] if columns == 2 else (words[0], numbers[0])
        values[key] = numbers[-1]
    return values


def require(values, keys, source):
    missing = [key for key in keys if key not in values]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(map(str, missing))}")
    return [values[key] for key in keys]


def _rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


# The block simulations

def extract(run, temperatures=(), seeds=MISMATCH_SEEDS):
    """Every model parameter at the run's corner, from block simulations in run.directory/blocks."""
    netlist_text = run.netlist.read_text()
    header_text = run.header.read_text()
    directory = run.directory / "blocks"
    directory.mkdir(parents=True, exist_ok=True)
    units, base = rf_units(netlist_text)
    temps = [run.temp_c] + [temp for temp in temperatures if temp != run.temp_c]
    common = {"header": run.header, "netlist": run.netlist, "reference": reference_include(netlist_text),
              "benches": BENCHES, "vdd": run.vdd}

    # Operating point, swing and loads
    values = run_deck(directory, "blocks", "blocks.sp", {
        **common,
        "temps": " ".join(f"{temp:g}" for temp in temps),
        "unit_ic": " + ".join(f"@q.{unit}.qnpn13g2[ic]" for unit in units),
        "unit_gm": " + ".join(f"@q.{unit}.qnpn13g2[gm]" for unit in units),
        "base": base,
    }, "blocks.txt", columns=3)
    names = ("collector_current", "transconductance", "base_voltage", "collector_voltage", "sense_voltage",
             "dac_collector_span", "dac_output_span", "constant_lsb", "available_power_gain", "base_swing",
             "collector_load", "follower_gain")
    at = {temp: dict(zip(names, require(values, [(name, temp) for name in names], "blocks run")))
          for temp in temps}
    here = at[run.temp_c]
    thermal = BOLTZMANN * (run.temp_c + KELVIN) / CHARGE
    if not (here["collector_current"] > 0 and here["transconductance"] > 0 and here["available_power_gain"] > 0):
        raise SimulationError("blocks run: collector current, transconductance or power gain not positive")
    base_swing = here["base_swing"] / math.sqrt(here["available_power_gain"])
    parameters = Parameters(
        corner=run.corner, temp_c=run.temp_c, vdd=run.vdd,
        collector_current=here["collector_current"],
        ideality=here["collector_current"] / (here["transconductance"] * thermal),
        collector_load={temp: at[temp]["collector_load"] for temp in temps},
        follower_gain=here["follower_gain"],
        base_swing_per_root_watt=base_swing,
        dac_unit_current=here["dac_collector_span"] / DAC_CODES / here["collector_load"],
        constant_lsb={temp: at[temp]["constant_lsb"] for temp in temps},
    )

    # Junction swing of one unit at the -22 dBm base swing
    amplitude = base_swing * math.sqrt(REFERENCE_POWER)
    unit = run_deck(directory, "unit", "unit.sp", {
        "header": run.header, "temp": f"{run.temp_c:g}", "amplitude": f"{amplitude:.6g}",
        "base_voltage": f"{here['base_voltage']:.9g}", "collector_voltage": f"{here['collector_voltage']:.9g}",
    }, "unit.txt")
    current, transconductance, rise = require(
        unit, ["collector_current", "transconductance", "collector_rise"], "unit run")
    if not (current > 0 and transconductance > 0 and rise > 0):
        raise SimulationError("unit run: collector current, transconductance or rise not positive")
    parameters.junction_fraction = junction_fraction(rise / current, amplitude, current / transconductance)

    # Decision noise in the search state
    noise = run_deck(directory, "noise", "noise.sp", {**common, "temp": f"{run.temp_c:g}"},
                     "noise.txt")
    parameters.decision_noise_rms, parameters.preamp_gain = require(
        noise, ["input_noise_rms", "preamp_gain"], "noise run")

    # Mismatch samples
    latch = device_line(netlist_text, "fujin_comparator", "xl1")
    samples = []
    for seed in seeds:
        name = f"mismatch_{seed}"
        (directory / name).mkdir(exist_ok=True)
        seeded = directory / name / "header_mismatch.spice"
        seeded.write_text(mismatch_header(header_text, seed))
        values = {**common, "header": seeded, "temp": f"{run.temp_c:g}",
                  "sense_voltage": f"{here['sense_voltage']:.9g}", "latch_device": latch, "latch_current": "5u",
                  "operating_point": "* plain operating point"}
        try:
            sample = run_deck(directory, name, "mismatch.sp", values, "mismatch.txt")
        except OperatingPointError as error:
            # Some samples at -40 C lose the plain operating point in gmin stepping. They are run
            # again from a powered-up transient, which takes about half as long again as a plain run.
            print(f"seed {seed}: {error}; run again with optran", flush=True)
            (directory / name / "run.log").replace(directory / name / "run_plain.log")
            sample = run_deck(directory, name, "mismatch.sp", {**values, "operating_point": SETTLED_START},
                              "mismatch.txt")
        samples.append(dict(zip(MISMATCH_NAMES, require(sample, MISMATCH_NAMES, f"mismatch run, seed {seed}"))))
    parameters.seeds = list(seeds)
    if samples:
        apply_mismatch(parameters, samples, here["dac_output_span"] / DAC_CODES)

    parameters.check()
    parameters.save(directory / "parameters.json")
    return parameters


MISMATCH_NAMES = ("output_32", "follower_offset", "collector_offset", "preamp_output", "latch_pair_offset",
                  "output_31", "preamp_gain", "constant_step")


def apply_mismatch(parameters, samples, step):
    """Sigmas of the replica offset, its parts, the DAC unit, the constant trim's unit and the comparator.

    The MSB steps are compared with the nominal LSBs at the outputs (step, and the constant LSB),
    so each trim's scale error counts in with its unit errors.
    """
    constant_step = parameters.constant_lsb[parameters.temp_c]
    comparator = []
    steps = []
    constant_steps = []
    followers = []
    for sample in samples:
        gain = sample["preamp_gain"]
        if abs(gain) < 1:
            raise SimulationError(f"preamp gain {gain:.3g} below one in a mismatch sample")
        comparator.append((-sample["preamp_output"] + sample["latch_pair_offset"]) / gain)
        steps.append((sample["output_32"] - sample["output_31"] - step) / step)
        constant_steps.append((sample["constant_step"] - constant_step) / constant_step)
        # At ccode 1000 with tie low, sense_n carries one unit and the half unit more than sense_p,
        # three quarters of a constant LSB
        followers.append(sample["follower_offset"] + 0.75 * constant_step)
    parameters.replica_offset_sigma = _rms([sample["output_32"] for sample in samples])
    parameters.collector_offset_sigma = parameters.follower_gain * _rms(
        [sample["collector_offset"] for sample in samples])
    parameters.follower_offset_sigma = _rms(followers)
    parameters.comparator_offset_sigma = _rms(comparator)
    # An MSB step sums the errors of every unit (63 in the DAC, 15 in the constant trim)
    parameters.dac_unit_sigma = _rms(steps) / math.sqrt(DAC_CODES)
    parameters.constant_unit_sigma = _rms(constant_steps) / math.sqrt(CONSTANT_CODES)


def junction_fraction(rise_ratio, amplitude, thermal):
    """Share of the base swing that reaches the junction, from the rise of the mean collector current."""
    return inverse_bessel_rise(rise_ratio) * thermal / amplitude


# The extracted core's own run

CORE_DECK = """* model core: the resp bench on the run's netlist
.include {header}
.include {netlist}
.include {resp}
"""


def core_responsivity(run):
    """Responsivity of the core and buffer at -22 dBm, measured as the resp bench measures it."""
    directory = run.directory / "core"
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / "core.sp"
    deck.write_text(CORE_DECK.format(header=run.header, netlist=run.netlist, resp=BENCHES / "resp.sp"))
    ngspice(deck)
    try:
        levels = measure.read_levels(directory / "levels.txt")
        figures = measure.measure_resp(directory, RF_PERIOD)
    except measure.MeasureError as error:
        raise SimulationError(f"core run: {error}") from None
    return {"responsivity_vpw": figures["responsivity_vpw"], "power_w": levels[1].power}
