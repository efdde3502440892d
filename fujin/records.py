"""Records from the model: responsivity over power and temperature, offset yield and its moves.

The parameters and the core's -22 dBm point of each corner come from one run of the model bench,
kept under build/records. Everything else is the model alone.
"""

import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fujin import measure, model
from fujin.model import ModelError, Parameters

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
POWERS_DBM = np.arange(-40, -5.5, 0.5)
LAW_POWERS_DBM = (-22, -19.5, -17, -14.5, -12)
TEMPERATURES = np.arange(-40, 86, 5)
DRAWS = 20000
SIGMA_MULTIPLE = 3.2
MOVES = ((-40, 85), (85, -40), (27, 85))
TRIMS = (("two_phase", True), ("ptat_only", False))
TRIM_LABELS = {"two_phase": "two-phase", "ptat_only": "PTAT only"}


def dbm_to_watt(dbm):
    return 10 ** ((dbm - 30) / 10)


def corner_run(corner, cache):
    """Run folder of the model bench at one corner, made once."""
    out = cache / corner
    directory = out / "spec" / "model" / corner
    if not (directory / "model.json").is_file():
        command = ["signoff", "sim", "signoff/fujin.toml", "model", "--corner", corner, "--out", str(out)]
        print(" ".join(command), flush=True)
        log = cache / f"{corner}.log"
        with open(log, "w") as output:
            subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        if not (directory / "model.json").is_file():
            raise ModelError(f"the model bench at {corner} left no model.json, see {log}")
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        (directory / "commit.txt").write_text(commit + "\n")
    try:
        bench = json.loads((directory / "model.json").read_text())
        commit = (directory / "commit.txt").read_text().strip()
    except (OSError, ValueError) as error:
        raise ModelError(f"{directory}: unreadable run ({error})") from None
    return Parameters.load(directory / "blocks" / "parameters.json"), bench, commit


def offset_budget(parameters):
    step = model.lsb(parameters)
    return {
        "quantisation": step / 2,
        "dac_step": SIGMA_MULTIPLE * parameters.dac_unit_sigma * math.sqrt(model.DAC_CODES) * step,
        "comparator": SIGMA_MULTIPLE * parameters.comparator_offset_sigma,
        "noise": SIGMA_MULTIPLE * parameters.decision_noise_rms,
    }


def summary(residuals):
    magnitude = np.abs(residuals)
    return {
        "rms_mv": float(np.sqrt(np.mean(residuals ** 2)) * 1e3),
        "p9987_mv": float(np.quantile(magnitude, 0.9987) * 1e3),
        "max_mv": float(np.max(magnitude) * 1e3),
        "yield_pct": float(np.mean(magnitude <= model.OFFSET_LIMIT) * 100),
    }


def new_plot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot.subplots(figsize=(6, 4), dpi=80)


def finish_plot(figure, axes, xlabel, ylabel, legend_size, path):
    from matplotlib import pyplot

    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=legend_size)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_power(results, path):
    figure, axes = new_plot()
    for corner, result in results.items():
        line, = axes.plot(POWERS_DBM, result["power_curve"], label=f"{corner}, model")
        axes.plot([-22], [result["bench"]["core_responsivity_vpw"]], "o", color=line.get_color(),
                  label=f"{corner}, extracted core")
    axes.axhline(800, color="grey", linestyle="--", linewidth=1)
    finish_plot(figure, axes, "available power (dBm)", "responsivity (V/W)", 8, path)


def plot_temperature(results, path):
    figure, axes = new_plot()
    for corner, result in results.items():
        axes.plot(TEMPERATURES, result["temperature_curve"], label=f"{corner} process and supply")
    axes.axhline(800, color="grey", linestyle="--", linewidth=1)
    finish_plot(figure, axes, "temperature (C)", "responsivity at -22 dBm (V/W)", 8, path)


def share_above(axes, residuals, style, color, label):
    magnitude = np.sort(np.abs(residuals)) * 1e3
    share = 1 - np.arange(len(magnitude)) / len(magnitude)
    line, = axes.semilogy(magnitude, share, style, color=color, label=label)
    return line.get_color()


def plot_offset(results, path):
    figure, axes = new_plot()
    for corner, result in results.items():
        color = share_above(axes, result["residuals"], "-", None, f"{corner}, calibrated")
        for trim, style in (("two_phase", "-."), ("ptat_only", ":")):
            share_above(axes, result["moves"][trim][(-40, 85)], style, color,
                        f"{corner}, -40 to 85 C, {TRIM_LABELS[trim]}")
    axes.axvline(model.OFFSET_LIMIT * 1e3, color="grey", linestyle="--", linewidth=1)
    axes.set_ylim(1 / DRAWS, 1)
    finish_plot(figure, axes, "offset magnitude at the outputs (mV)", "share of draws above", 7, path)


def plot_moves(result, path):
    figure, axes = new_plot()
    for move in MOVES:
        color = None
        for trim, style in (("two_phase", "-"), ("ptat_only", ":")):
            color = share_above(axes, result["moves"][trim][move], style, color,
                                f"{move[0]} to {move[1]} C, {TRIM_LABELS[trim]}")
    axes.axvline(model.OFFSET_LIMIT * 1e3, color="grey", linestyle="--", linewidth=1)
    axes.set_ylim(1 / DRAWS, 1)
    finish_plot(figure, axes, "offset magnitude after the move (mV)", "share of draws above", 7, path)


def build(cache, doc):
    # two corners at a time, each one ngspice thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(CORNERS, pool.map(lambda corner: corner_run(corner, cache), CORNERS)))

    results = {}
    for corner in CORNERS:
        parameters, bench, commit = runs[corner]
        law_powers = [dbm_to_watt(power) for power in LAW_POWERS_DBM]
        changes = [model.output_change(parameters, power) for power in law_powers]
        temperature_curve = [model.responsivity(parameters, temp_c=temp) for temp in TEMPERATURES]
        residuals, ccodes = model.offset_draws(parameters, DRAWS, seed=1, with_codes=True)
        results[corner] = {
            "parameters": parameters,
            "bench": bench,
            "commit": commit,
            "power_curve": [model.responsivity(parameters, dbm_to_watt(power)) for power in POWERS_DBM],
            "law_deviation_db": measure.square_law_deviation(law_powers, changes),
            "temperature_curve": temperature_curve,
            "temperature_spread_db": 10 * math.log10(max(temperature_curve) / min(temperature_curve)),
            "residuals": residuals,
            "ccodes": ccodes,
            "residuals_budget": model.offset_draws(parameters, DRAWS, seed=1,
                                                   comparator_sigma=model.COMPARATOR_BUDGET),
            "residuals_ptat_only": model.offset_draws(parameters, DRAWS, seed=1, constant_trim=False),
            "moves": {trim: {move: model.offset_draws(parameters, DRAWS, seed=2 + index, cal_temp=move[0],
                                                      read_temp=move[1], constant_trim=constant_trim)
                             for index, move in enumerate(MOVES)}
                      for trim, constant_trim in TRIMS},
        }

    plot_power(results, doc / "model_power.png")
    plot_temperature(results, doc / "model_temperature.png")
    plot_offset(results, doc / "model_offset.png")
    plot_moves(results["tt"], doc / "model_moves.png")
    (doc / "model_records.md").write_text(report(results))


def report(results):
    runs = ", ".join(f"{corner} at commit {result['commit']}" for corner, result in results.items())
    lines = [
        "# Model records",
        "",
        "Generated by `make records` (fujin/records.py), do not edit. The parameters and the extracted",
        "core's -22 dBm points come from `signoff sim signoff/fujin.toml model --corner CORNER` "
        f"({runs}), with fujin_core extracted and fujin_buffer, fujin_comparator and fujin_ztc as schematics.",
        "Every other figure here is the model's.",
        "",
        "## Parameters",
        "",
        *table_head("Parameter", results),
    ]
    rows = (
        ("I_C, one half (uA)", lambda p: p.collector_current * 1e6),
        ("R_C at the collector (kohm)", lambda p: model.collector_load(p, p.temp_c) * 1e-3),
        ("ideality n", lambda p: p.ideality),
        ("follower gain", lambda p: p.follower_gain),
        ("base swing per root watt (V/W^0.5)", lambda p: p.base_swing_per_root_watt),
        ("share of the swing at the junction", lambda p: p.junction_fraction),
        ("R_S (ohm)", model.source_resistance),
        ("DAC unit (nA)", lambda p: p.dac_unit_current * 1e9),
        ("LSB at the buffer outputs (mV)", lambda p: model.lsb(p) * 1e3),
        ("constant trim LSB at the buffer outputs (mV)", lambda p: model.constant_lsb(p) * 1e3),
        ("constant trim LSB, 85 C over -40 C", lambda p: model.constant_lsb(p, 85) / model.constant_lsb(p, -40)),
        ("replica offset sigma (mV)", lambda p: p.replica_offset_sigma * 1e3),
        ("collector part, sigma (mV)", lambda p: p.collector_offset_sigma * 1e3),
        ("follower part, sigma (mV)", lambda p: p.follower_offset_sigma * 1e3),
        ("DAC unit sigma (%)", lambda p: p.dac_unit_sigma * 100),
        ("constant trim unit sigma (%)", lambda p: p.constant_unit_sigma * 100),
        ("comparator offset sigma (mV)", lambda p: p.comparator_offset_sigma * 1e3),
        ("decision noise, rms (mV)", lambda p: p.decision_noise_rms * 1e3),
    )
    for label, value in rows:
        lines.append(f"| {label} | " + " | ".join(f"{value(result['parameters']):.4g}"
                                                  for result in results.values()) + " |")
    lines += [
        "",
        f"Sigmas come from the fixed seeds {results['tt']['parameters'].seeds[0]} to "
        f"{results['tt']['parameters'].seeds[-1]} at each corner.",
        "",
        "## Responsivity over power",
        "",
        "![Responsivity over power](model_power.png)",
        "",
        *table_head("Figure", results),
    ]
    for power in (-40, -22, -12, -6):
        index = int(np.argmin(np.abs(POWERS_DBM - power)))
        lines.append(f"| model, {power} dBm (V/W) | " + " | ".join(
            f"{result['power_curve'][index]:.0f}" for result in results.values()) + " |")
    lines.append("| extracted core, -22 dBm (V/W) | " + " | ".join(
        f"{result['bench']['core_responsivity_vpw']:.0f}" for result in results.values()) + " |")
    lines.append("| model against core, -22 dBm (dB) | " + " | ".join(
        f"{result['bench']['error_db']:.3f}" for result in results.values()) + " |")
    lines.append("| square-law deviation, -22 to -12 dBm (dB) | " + " | ".join(
        f"{result['law_deviation_db']:.2f}" for result in results.values()) + " |")
    lines += [
        "",
        "## Responsivity over temperature",
        "",
        "I_C and the DAC follow the PTAT reference, V_T follows n k T / q, and R_C is fitted through",
        "the blocks run at -40, 27 and 85 C. The swing, the junction share and the follower gain are",
        "held at their values at the corner's own temperature.",
        "",
        "![Responsivity over temperature](model_temperature.png)",
        "",
        *table_head("Figure", results),
        "| -22 dBm at -40 C (V/W) | " + " | ".join(
            f"{result['temperature_curve'][0]:.0f}" for result in results.values()) + " |",
        "| -22 dBm at 85 C (V/W) | " + " | ".join(
            f"{result['temperature_curve'][-1]:.0f}" for result in results.values()) + " |",
        "| spread, 10 log10 (dB) | " + " | ".join(
            f"{result['temperature_spread_db']:.2f}" for result in results.values()) + " |",
        "",
        "## Offset after calibration",
        "",
        f"Each corner draws {DRAWS} channels. A channel is the collector part of the replica offset,",
        "the follower part, the comparator offset, and the unit errors of the six code bits, the four",
        "ccode bits and both half units, each from a normal distribution with the sigma in the table",
        "above. The search then runs as the logic runs it. Four decisions on ccode come first, with",
        "the follower gates tied to col_rf, so the comparator sees the follower part, its own offset",
        "and the ccode shift. The constant trim's half unit sinks from sense_p while the gates are",
        "tied and from sense_n after, so this phase rounds. Six decisions on code follow with the",
        "gates untied and the DAC's half unit in col_rf. Every decision adds fresh noise of the rms in",
        "the table. The offset is read at the outputs after done, without the DAC's half unit and the",
        "comparator. The LSBs are those of the blocks run without mismatch, and every sigma comes from",
        "the mismatch samples at the corner's own temperature. The offset row allows 2 mV in every",
        "sample.",
        "",
        "![Offset after calibration](model_offset.png)",
        "",
        *table_head("Figure", results),
    ]
    budget = {corner: offset_budget(result["parameters"]) for corner, result in results.items()}
    for name, label in (("quantisation", "quantisation, half an LSB"), ("dac_step", "MSB step error, 3.2 sigma"),
                        ("comparator", "comparator offset, 3.2 sigma"), ("noise", "decision noise, 3.2 sigma")):
        lines.append(f"| budget: {label} (mV) | " + " | ".join(
            f"{budget[corner][name] * 1e3:.3f}" for corner in results) + " |")
    lines.append("| budget: sum (mV) | " + " | ".join(
        f"{sum(budget[corner].values()) * 1e3:.3f}" for corner in results) + " |")
    for name, label in (("residuals", "comparator as simulated"), ("residuals_budget", "comparator at 0.25 mV sigma"),
                        ("residuals_ptat_only", "PTAT trim only")):
        lines += summary_rows(label, {corner: result[name] for corner, result in results.items()})
    lines.append("| ccode at 0 or 15 (%) | " + " | ".join(
        f"{np.mean((result['ccodes'] == 0) | (result['ccodes'] == model.CONSTANT_CODES)) * 100:.2f}"
        for result in results.values()) + " |")
    lines += [
        "",
        "## Offset after a temperature move",
        "",
        "The same draws are calibrated at one temperature and read at another, at the corner's",
        "process and supply. The code's LSB and the collector part follow R_C and the PTAT current",
        "between the two, and the ccode shift follows the constant LSB through its three points.",
        "The follower part, the comparator offset and the decision noise are held at their values",
        "at the corner's own temperature. Beside the two-phase trim, the PTAT trim alone runs the",
        "six decisions on code on the same channels, with no constant trim.",
        "",
        "![Offset after a temperature move, tt](model_moves.png)",
        "",
        *table_head("Calibrated, read | Trim | Figure", results),
    ]
    for move in MOVES:
        for trim, _ in TRIMS:
            stats = {corner: summary(result["moves"][trim][move]) for corner, result in results.items()}
            for key, figure, digits in (("yield_pct", "within 2 mV (%)", 2), ("p9987_mv", "99.87% within (mV)", 3),
                                        ("max_mv", "largest (mV)", 3)):
                lines.append(f"| {move[0]} C, {move[1]} C | {TRIM_LABELS[trim]} | {figure} | " + " | ".join(
                    f"{stats[corner][key]:.{digits}f}" for corner in results) + " |")
    lines += [
        "",
        "After a move, the PTAT trim's correction scales with R_C and the PTAT current while the",
        "follower and comparator offsets stay, so their sum returns multiplied by T_read/T_cal - 1.",
        "The constant trim takes the follower part out before the second phase, which leaves the",
        "first phase's residue multiplied by T_read/T_cal - 1 and the second phase's by T_read/T_cal.",
        "The ccode shift itself moves with its LSB, whose drift from -40 to 85 C is in the parameters",
        "table.",
        "",
    ]
    return "\n".join(lines)


def table_head(first, results):
    columns = first.count("|") + 1 + len(results)
    return [f"| {first} | " + " | ".join(results) + " |", "|" + "---|" * columns]


def summary_rows(label, draws):
    stats = {corner: summary(residuals) for corner, residuals in draws.items()}
    rows = []
    for key, figure, digits in (("rms_mv", "rms (mV)", 3), ("p9987_mv", "99.87% of draws within (mV)", 3),
                                ("max_mv", "largest (mV)", 3), ("yield_pct", "within 2 mV (%)", 2)):
        rows.append(f"| {label}: {figure} | " + " | ".join(
            f"{stats[corner][key]:.{digits}f}" for corner in draws) + " |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fujin.records", description=__doc__)
    parser.add_argument("--cache", default=str(ROOT / "build" / "records"))
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    cache = Path(arguments.cache)
    cache.mkdir(parents=True, exist_ok=True)
    try:
        build(cache, Path(arguments.doc))
    except (ModelError, measure.MeasureError) as error:
        print(f"fujin.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
