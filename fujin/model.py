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
CONSTANT_BITS = 4
CONSTANT_CODES = (1 << CONSTANT_BITS) - 1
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
    constant_lsb: dict = field(default_factory=dict)
    replica_offset_sigma: float = 0.0
    collector_offset_sigma: float = 0.0
    follower_offset_sigma: float = 0.0
    dac_unit_sigma: float = 0.0
    constant_unit_sigma: float = 0.0
    comparator_offset_sigma: float = 0.0
    preamp_gain: float = 0.0
    decision_noise_rms: float = 0.0
    seeds: list = field(default_factory=list)

    def save(self, path):
        data = asdict(self)
        for name in ("collector_load", "constant_lsb"):
            data[name] = {f"{key:g}": value for key, value in getattr(self, name).items()}
        Path(path).write_text(json.dumps(data, indent=2) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            for name in ("collector_load", "constant_lsb"):
                data[name] = {float(key): value for key, value in data[name].items()}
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
        for name in ("collector_load", "constant_lsb"):
            points = getattr(self, name)
            if not (isinstance(points, dict) and points and all(
                    isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                    for value in points.values())):
                raise ModelError(f"parameter {name} missing or not positive")
        sigmas = ("replica_offset_sigma", "collector_offset_sigma", "follower_offset_sigma", "dac_unit_sigma",
                  "constant_unit_sigma", "comparator_offset_sigma", "decision_noise_rms")
        for name in sigmas:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value >= 0):
                raise ModelError(f"parameter {name} = {value!r} is negative")


# Detector

def kelvin(temp_c):
    return temp_c + KELVIN


def thermal_voltage(parameters, temp_c):
    """n k T / q, with the ideality from the array's own transconductance."""
    return parameters.ideality * BOLTZMANN * kelvin(temp_c) / CHARGE


def collector_current(parameters, temp_c):
    """I_C of one half, mirrored from the PTAT reference."""
    return parameters.collector_current * kelvin(temp_c) / kelvin(parameters.temp_c)


def through_points(points, temp_c):
    """A value at temp_c from the block runs' temperatures, quadratic through three."""
    temps = np.array(sorted(points))
    values = np.array([points[temp] for temp in temps])
    order = min(2, len(temps) - 1)
    return float(np.polyval(np.polyfit(temps, values, order), temp_c))


def collector_load(parameters, temp_c):
    """R_C as the collector sees it."""
    return through_points(parameters.collector_load, temp_c)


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


def weights(step, errors=None, bits=BITS):
    """Output step of each code bit, LSB first, with relative errors."""
    errors = np.zeros(bits) if errors is None else np.asarray(errors, dtype=float)
    return step * (2.0 ** np.arange(bits)) * (1 + errors)


def code_bits(code, bits):
    return np.array([(code >> bit) & 1 for bit in range(bits)])


def dac_output(code, bit_weights):
    """Output change from the mid code 100000."""
    return float(np.dot(code_bits(code, BITS), bit_weights) - bit_weights[BITS - 1])


def approximate(bits, seen):
    """Successive approximation from the top bit; a positive report clears the trial bit."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if seen(trial) <= 0:
            code = trial
    return code


def search(offset, bit_weights, half_unit, comparator_offset=0.0, noise=None):
    """Code left by the second phase for an output offset at mid code.

    The comparator sees the output lowered by the half unit and reports it positive when
    output + comparator offset + noise > 0.
    """
    def seen(trial):
        level = offset + dac_output(trial, bit_weights) - half_unit + comparator_offset
        return level + noise() if noise is not None else level

    return approximate(BITS, seen)


def residual(offset, code, bit_weights):
    """Output after done, with the half unit taken out."""
    return offset + dac_output(code, bit_weights)


# Constant trim

def constant_lsb(parameters, temp_c=None):
    """One ccode step at the buffer outputs, 2 I_unit / g_m of the followers."""
    temp_c = parameters.temp_c if temp_c is None else temp_c
    return through_points(parameters.constant_lsb, temp_c)


def constant_shift(ccode, bit_weights, half_unit, tied=False):
    """(2 ccode - 15) I_unit / g_m, and the half unit on sense_p while tied, on sense_n after.

    A bit's units sink from sense_n when it is high and from sense_p when it is low. half_unit is
    the output step of the half unit moving across, half a ccode LSB.
    """
    side = -0.5 if tied else 0.5
    return float(np.dot(code_bits(ccode, CONSTANT_BITS) - 0.5, bit_weights)) + side * half_unit


def constant_search(offset, bit_weights, half_unit, comparator_offset=0.0, noise=None):
    """ccode left by the first phase, gates tied, for a follower offset at the outputs.

    The half unit sits on the other side while tied, so the search rounds.
    """
    def seen(trial):
        level = offset + constant_shift(trial, bit_weights, half_unit, tied=True) + comparator_offset
        return level + noise() if noise is not None else level

    return approximate(CONSTANT_BITS, seen)


def calibrate(collector, follower, bit_weights, half_unit, constant_weights, constant_half, comparator_offset=0.0,
              noise=None):
    """ccode from the first phase, then code from the second on what the first left."""
    ccode = constant_search(follower, constant_weights, constant_half, comparator_offset, noise)
    shift = constant_shift(ccode, constant_weights, constant_half)
    code = search(collector + follower + shift, bit_weights, half_unit, comparator_offset, noise)
    return ccode, code


def moved_offset(collector, correction, follower, shift, scale, constant_scale):
    """Output read after a move of scale = LSB(T_read) / LSB(T_cal).

    The collector part and the code's correction scale with R_C and the PTAT unit, the follower
    part stays and the ccode shift follows its own LSB by constant_scale.
    """
    return scale * (collector + correction) + follower + constant_scale * shift


# Offset budget over mismatch draws

def offset_draws(parameters, count, seed=1, comparator_sigma=None, cal_temp=None, read_temp=None,
                 constant_trim=True, with_codes=False):
    """Residual offsets after calibration at cal_temp, read at read_temp.

    The collector part of the replica offset and the DAC scale with R_C and the PTAT current
    between the two temperatures. The follower and comparator offsets stay, and the constant
    trim's shift moves with its LSB. Without constant_trim the search has its second phase only,
    on the same channels. with_codes adds the ccode of each draw.
    """
    channels = np.random.default_rng(seed)
    decisions = np.random.default_rng([seed, 1])
    cal_temp = parameters.temp_c if cal_temp is None else cal_temp
    read_temp = cal_temp if read_temp is None else read_temp
    comparator_sigma = parameters.comparator_offset_sigma if comparator_sigma is None else comparator_sigma
    step = lsb(parameters, cal_temp)
    at_cal = step / lsb(parameters)
    scale = lsb(parameters, read_temp) / step
    constant_step = constant_lsb(parameters, cal_temp)
    constant_scale = constant_lsb(parameters, read_temp) / constant_step
    unit_sigmas = parameters.dac_unit_sigma / np.sqrt(2.0 ** np.arange(BITS))
    constant_sigmas = parameters.constant_unit_sigma / np.sqrt(2.0 ** np.arange(CONSTANT_BITS))
    # The DAC's half unit is one device of twice the unit's length, the constant trim's two units in series
    half_sigma = parameters.dac_unit_sigma / math.sqrt(2)
    constant_half_sigma = parameters.constant_unit_sigma / math.sqrt(2)

    def noise():
        return decisions.normal(0, parameters.decision_noise_rms)

    residuals = np.empty(count)
    ccodes = np.full(count, -1)
    for index in range(count):
        collector = channels.normal(0, parameters.collector_offset_sigma) * at_cal
        follower = channels.normal(0, parameters.follower_offset_sigma)
        comparator = channels.normal(0, comparator_sigma)
        bit_weights = weights(step, channels.normal(0, unit_sigmas))
        half_unit = step / 2 * (1 + channels.normal(0, half_sigma))
        constant_weights = weights(constant_step, channels.normal(0, constant_sigmas), CONSTANT_BITS)
        constant_half = constant_step / 2 * (1 + channels.normal(0, constant_half_sigma))
        if constant_trim:
            ccode, code = calibrate(collector, follower, bit_weights, half_unit, constant_weights, constant_half,
                                    comparator, noise)
            shift = constant_shift(ccode, constant_weights, constant_half)
            ccodes[index] = ccode
        else:
            shift = 0.0
            code = search(collector + follower, bit_weights, half_unit, comparator, noise)
        residuals[index] = moved_offset(collector, dac_output(code, bit_weights), follower, shift, scale,
                                        constant_scale)
    return (residuals, ccodes) if with_codes else residuals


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
        "constant_lsb_mv": constant_lsb(parameters) * 1e3,
        "comparator_offset_sigma_mv": parameters.comparator_offset_sigma * 1e3,
        "decision_noise_rms_mv": parameters.decision_noise_rms * 1e3,
        "replica_offset_sigma_mv": parameters.replica_offset_sigma * 1e3,
        "follower_offset_sigma_mv": parameters.follower_offset_sigma * 1e3,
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
        "constant_lsb_mv": constant_lsb(parameters) * 1e3,
        "constant_lsb_hot_over_cold": constant_lsb(parameters, 85) / constant_lsb(parameters, -40),
        "replica_offset_sigma_mv": parameters.replica_offset_sigma * 1e3,
        "follower_offset_sigma_mv": parameters.follower_offset_sigma * 1e3,
        "comparator_offset_sigma_mv": parameters.comparator_offset_sigma * 1e3,
        "decision_noise_rms_mv": parameters.decision_noise_rms * 1e3,
        "dac_unit_sigma_pct": parameters.dac_unit_sigma * 100,
        "constant_unit_sigma_pct": parameters.constant_unit_sigma * 100,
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
