"""Responsivity, offset and calibration model of the fujin-sense channel."""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

REFERENCE_POWER = 10 ** ((-22 - 30) / 10)
RF_PERIOD = 1 / 94e9
BITS = 6
DAC_CODES = (1 << BITS) - 1
OFFSET_LIMIT = 2e-3
COMPARATOR_BUDGET = 0.25e-3


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    corner: str
    temp_c: float
    vdd: float
    collector_current: float
    ideality: float
    collector_load: dict = field(default_factory=dict)
    follower_gain: float = 0.0
    base_swing_per_root_watt: float = 0.0
    junction_fraction: float = 0.0
    dac_unit_current: float = 0.0
    replica_offset_sigma: float = 0.0
    collector_offset_sigma: float = 0.0
    follower_offset_sigma: float = 0.0
    dac_unit_sigma: float = 0.0
    comparator_offset_sigma: float = 0.0
    preamp_gain: float = 0.0
    decision_noise_rms: float = 0.0
    seeds: list = field(default_factory=list)

    def save(self, path):
        data = asdict(self)
        data["collector_load"] = {f"{key:g}": value for key, value in self.collector_load.items()}
        Path(path).write_text(json.dumps(data, indent=2) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            data["collector_load"] = {float(key): value for key, value in data["collector_load"].items()}
            parameters = cls(**data)
        except FileNotFoundError:
            raise ModelError(f"{path}: file not found") from None
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise ModelError(f"{path}: unreadable parameters ({error})") from None
        parameters.check()
        return parameters

    def check(self):
        for name, value in asdict(self).items():
            if isinstance(value, float) and not math.isfinite(value):
                raise ModelError(f"parameter {name} is not finite")
        positive = ("collector_current", "ideality", "follower_gain", "base_swing_per_root_watt",
                    "junction_fraction", "dac_unit_current")
        for name in positive:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value > 0):
                raise ModelError(f"parameter {name} = {value!r} is not positive")
        loads = self.collector_load.values()
        if not loads or not all(math.isfinite(value) and value > 0 for value in loads):
            raise ModelError("collector load missing or not positive")


# Detector

def kelvin(temp_c):
    return temp_c + KELVIN


def thermal_voltage(parameters, temp_c):
    """n k T / q, with the ideality from the array's own transconductance."""
    return parameters.ideality * BOLTZMANN * kelvin(temp_c) / CHARGE


def collector_current(parameters, temp_c):
    """I_C of one half, mirrored from the PTAT reference."""
    return parameters.collector_current * kelvin(temp_c) / kelvin(parameters.temp_c)


def collector_load(parameters, temp_c):
    """R_C as the collector sees it, through the temperatures that the blocks were run at."""
    temps = np.array(sorted(parameters.collector_load))
    loads = np.array([parameters.collector_load[temp] for temp in temps])
    order = min(2, len(temps) - 1)
    return float(np.polyval(np.polyfit(temps, loads, order), temp_c))


def junction_swing(parameters, power):
    """Amplitude at the junction for an available power, from the RF network's swing per root watt."""
    return parameters.junction_fraction * parameters.base_swing_per_root_watt * math.sqrt(power)


def output_change(parameters, power, temp_c=None):
    """A_F R_C I_C (I0(x) - 1), x = V_be / V_T."""
    temp_c = parameters.temp_c if temp_c is None else temp_c
    x = junction_swing(parameters, power) / thermal_voltage(parameters, temp_c)
    return (parameters.follower_gain * collector_load(parameters, temp_c) * collector_current(parameters, temp_c)
            * (float(np.i0(x)) - 1))


def responsivity(parameters, power=REFERENCE_POWER, temp_c=None):
    return output_change(parameters, power, temp_c) / power


def source_resistance(parameters):
    """R_S = V_be^2 / 2P, the resistance that turns available power into junction swing."""
    return (parameters.junction_fraction * parameters.base_swing_per_root_watt) ** 2 / 2


def small_signal_responsivity(parameters, temp_c=None):
    """alpha R_C I_C R_S / 2 V_T^2, with alpha the follower gain."""
    temp_c = parameters.temp_c if temp_c is None else temp_c
    thermal = thermal_voltage(parameters, temp_c)
    return (parameters.follower_gain * collector_load(parameters, temp_c) * collector_current(parameters, temp_c)
            * source_resistance(parameters) / (2 * thermal ** 2))


def inverse_bessel_rise(rise):
    """x for which I0(x) - 1 equals rise."""
    if not (math.isfinite(rise) and rise > 0):
        raise ModelError(f"rise {rise!r} must be positive")
    low, high = 0.0, 1.0
    while float(np.i0(high)) - 1 < rise:
        high *= 2
        if high > 1e3:
            raise ModelError(f"rise {rise!r} is out of range")
    for _ in range(200):
        middle = (low + high) / 2
        if float(np.i0(middle)) - 1 < rise:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def error_db(model, core):
    """Magnitude of the model's error as an input power error, 10 log10."""
    if not (model > 0 and core > 0):
        raise ModelError(f"responsivity must be positive, model {model:.4g} V/W and core {core:.4g} V/W")
    return abs(10 * math.log10(model / core))


# DAC and search

def dac_unit_current(parameters, temp_c=None):
    """The unit is mirrored from the PTAT reference, like I_C."""
    temp_c = parameters.temp_c if temp_c is None else temp_c
    return parameters.dac_unit_current * kelvin(temp_c) / kelvin(parameters.temp_c)


def lsb(parameters, temp_c=None):
    """One unit at the buffer outputs: A_F R_C I_unit."""
    temp_c = parameters.temp_c if temp_c is None else temp_c
    return parameters.follower_gain * collector_load(parameters, temp_c) * dac_unit_current(parameters, temp_c)


def weights(step, errors=None):
    """Output step of each code bit, LSB first, with relative errors."""
    errors = np.zeros(BITS) if errors is None else np.asarray(errors, dtype=float)
    return step * (2.0 ** np.arange(BITS)) * (1 + errors)


def dac_output(code, bit_weights):
    """Output change from the mid code 100000."""
    bits = [(code >> bit) & 1 for bit in range(BITS)]
    return float(np.dot(bits, bit_weights) - bit_weights[BITS - 1])


def search(offset, bit_weights, half_unit, comparator_offset=0.0, noise=None):
    """Code left by the SAR search for an output offset at mid code.

    The comparator sees the output lowered by the half unit and reports it positive when
    output + comparator offset + noise > 0. A positive report clears the trial bit.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        seen = offset + dac_output(trial, bit_weights) - half_unit + comparator_offset
        if noise is not None:
            seen += noise()
        if seen <= 0:
            code = trial
    return code


def residual(offset, code, bit_weights):
    """Output after done, with the half unit taken out."""
    return offset + dac_output(code, bit_weights)


# Offset budget over mismatch draws

def offset_draws(parameters, count, seed=1, comparator_sigma=None, cal_temp=None, read_temp=None):
    """Residual offsets after calibration at cal_temp, read at read_temp.

    The collector part of the replica offset and the DAC scale with R_C and the PTAT current
    between the two temperatures. The follower and comparator offsets stay as they are.
    """
    generator = np.random.default_rng(seed)
    cal_temp = parameters.temp_c if cal_temp is None else cal_temp
    read_temp = cal_temp if read_temp is None else read_temp
    comparator_sigma = parameters.comparator_offset_sigma if comparator_sigma is None else comparator_sigma
    step = lsb(parameters, cal_temp)
    at_cal = step / lsb(parameters)
    scale = lsb(parameters, read_temp) / step
    unit_sigmas = parameters.dac_unit_sigma / np.sqrt(2.0 ** np.arange(BITS))
    # The half unit is one device of twice the unit's length
    half_sigma = parameters.dac_unit_sigma / math.sqrt(2)

    def noise():
        return generator.normal(0, parameters.decision_noise_rms)

    residuals = np.empty(count)
    for index in range(count):
        collector = generator.normal(0, parameters.collector_offset_sigma) * at_cal
        follower = generator.normal(0, parameters.follower_offset_sigma)
        comparator = generator.normal(0, comparator_sigma)
        bit_weights = weights(step, generator.normal(0, unit_sigmas))
        half_unit = step / 2 * (1 + generator.normal(0, half_sigma))
        code = search(collector + follower, bit_weights, half_unit, comparator, noise)
        residuals[index] = scale * (collector + dac_output(code, bit_weights)) + follower
    return residuals


# Command line

def _print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def parameter_figures(parameters):
    return {
        "corner": parameters.corner,
        "lsb_mv": lsb(parameters) * 1e3,
        "comparator_offset_sigma_mv": parameters.comparator_offset_sigma * 1e3,
        "decision_noise_rms_mv": parameters.decision_noise_rms * 1e3,
        "replica_offset_sigma_mv": parameters.replica_offset_sigma * 1e3,
    }


def run_bench(arguments):
    from fujin import blocks

    run = blocks.Run.from_environment()
    parameters = blocks.extract(run, temperatures=blocks.RECORD_TEMPERATURES)
    core = blocks.core_responsivity(run)
    model = responsivity(parameters, core["power_w"])
    summary = {
        "error_db": error_db(model, core["responsivity_vpw"]),
        "responsivity_vpw": model,
        "core_responsivity_vpw": core["responsivity_vpw"],
        "small_signal_vpw": small_signal_responsivity(parameters),
        "junction_swing_mv": junction_swing(parameters, core["power_w"]) * 1e3,
        "junction_fraction": parameters.junction_fraction,
        "collector_current_ua": parameters.collector_current * 1e6,
        "collector_load_kohm": collector_load(parameters, parameters.temp_c) * 1e-3,
        "follower_gain": parameters.follower_gain,
        "lsb_mv": lsb(parameters) * 1e3,
        "replica_offset_sigma_mv": parameters.replica_offset_sigma * 1e3,
        "comparator_offset_sigma_mv": parameters.comparator_offset_sigma * 1e3,
        "decision_noise_rms_mv": parameters.decision_noise_rms * 1e3,
        "dac_unit_sigma_pct": parameters.dac_unit_sigma * 100,
    }
    _print_figures(summary)
    (run.directory / "model.json").write_text(json.dumps({**summary, "power_w": core["power_w"]}, indent=2) + "\n")


def run_figures(arguments):
    from fujin import blocks

    run = blocks.Run.from_environment()
    parameters = blocks.extract(run)
    figures = parameter_figures(parameters)
    for name, value in figures.items():
        if name != "corner" and not (isinstance(value, float) and math.isfinite(value)):
            raise ModelError(f"{name} is not finite")
    Path(arguments.out).write_text(json.dumps(figures, indent=2) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fujin.model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block simulations, the core's -22 dBm run and the model's figures")
    figures = commands.add_parser("figures", help="the search's figures at this corner, as JSON")
    figures.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        {"bench": run_bench, "figures": run_figures}[arguments.command](arguments)
    except ModelError as error:
        print(f"fujin.model {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
