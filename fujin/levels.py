"""Long against short RF levels: the RF benches at every corner, measured both ways.

Each bench runs once with long levels of 48 ns read as before the fitted measure (the mean of
each level's last fifth, which must have settled in its first 80%) and once with its deck's own
short levels (the fitted measure). The runs are kept under build/levels, and one that has finished is
not run again.
"""

import argparse
import math
import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fujin import measure
from fujin.measure import Level, MeasureError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
RF_PERIOD = 10.638e-12
LIMIT_DB = 0.02


@dataclass(frozen=True)
class Bench:
    name: str
    kind: str
    figure: str
    long_at: tuple
    long_text: str
    prefix: bool


# The short run of resp and tempco is a prefix of the long one, so the long wave measured over
# the short length must give the short run's figure.
# The long levels are twice the 24 ns the former measure used, because the collector load of the
# 4 um DAC units leaves a 24 ns level about 1% short of its final value at slow.
BENCHES = (
    Bench("resp", "resp", "responsivity_vpw", ("level=48e-9",), "48 ns", True),
    Bench("tempco", "tempco", "variation_db", ("level=48e-9",), "48 ns, cold and hot", True),
    Bench("law", "law", "deviation_db", ("level=48e-9", "level4=48e-9", "level5=48e-9"),
          "48 ns each", False),
)


# Runs

def run_folder(runs, bench, corner, length):
    return runs / f"{bench.name}_{corner}_{length}"


def deck_folder(out, bench):
    """The folder that signoff gave the deck's own files."""
    folders = sorted(path for path in (out / "spec" / bench.name).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise MeasureError(f"{out}: expected one run of {bench.name}, found {len(folders)}")
    return folders[0]


def simulate(runs, bench, corner, length):
    """Run one bench at one corner unless it has run, and return its folder and CPU seconds."""
    out = run_folder(runs, bench, corner, length)
    cpu_file = out / "cpu_s.txt"
    if not cpu_file.is_file():
        command = ["signoff", "sim", "signoff/fujin.toml", bench.name, "--corner", corner, "--out", str(out)]
        if length == "long":
            for setting in bench.long_at:
                command += ["--at", setting]
        print(" ".join(command), flush=True)
        log = runs / f"{out.name}.log"
        with open(log, "w") as output:
            process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
            _, _, usage = os.wait4(process.pid, 0)

        # signoff sim exits non-zero when a row fails, which is judged here from the wave instead
        if not (out / "spec").is_dir():
            raise MeasureError(f"{bench.name} at {corner} ({length}) left no run, see {log}")
        cpu_file.write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        (out / "commit.txt").write_text(commit + "\n")
    return deck_folder(out, bench), float(cpu_file.read_text())


# Measures

def long_figure(kind, directory):
    """The figure as the benches read it before the fit: each level's settled last fifth."""
    if kind == "tempco":
        cold = long_figure("resp", directory / "cold")
        hot = long_figure("resp", directory / "hot")
        return abs(10 * math.log10(hot / cold))
    figures = measure.KINDS[kind](directory, RF_PERIOD, fitted=False)
    return figures["responsivity_vpw" if kind == "resp" else "deviation_db"]


def prefix_figure(kind, directory, length):
    """The fitted measure on the long wave cut to the short run's level length."""
    if kind == "tempco":
        cold = prefix_figure("resp", directory / "cold", length)
        hot = prefix_figure("resp", directory / "hot", length)
        return abs(10 * math.log10(hot / cold))
    time, signal = measure.read_wave(directory / "wave.txt")
    levels = measure.read_levels(directory / "levels.txt")
    levels = [levels[0], Level(levels[1].start, levels[1].start + length, levels[1].power)]
    signal = measure.period_average(time, signal, RF_PERIOD)
    results = measure.measure_levels(time, signal, levels)
    return measure.responsivity(results)


def short_figure(bench, directory):
    return measure.KINDS[bench.kind](directory, RF_PERIOD)[bench.figure]


def level_lengths(directory):
    levels = measure.read_levels(directory / "levels.txt")
    return [level.length for level in levels[1:]]


def difference_db(bench, long, short):
    if bench.figure == "responsivity_vpw":
        return 10 * math.log10(short / long)
    return short - long


# Record

def compare(runs, jobs):
    work = [(bench, corner, length) for length in ("long", "short") for bench in BENCHES for corner in CORNERS]
    # longest runs first, so the pool ends together
    order = {"law": 0, "tempco": 1, "resp": 2}
    work.sort(key=lambda item: (order[item[0].name], item[2] != "long"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(work, pool.map(lambda item: simulate(runs, *item), work)))

    rows = []
    for bench in BENCHES:
        for corner in CORNERS:
            long_directory, long_cpu = done[(bench, corner, "long")]
            short_directory, short_cpu = done[(bench, corner, "short")]
            lengths_directory = short_directory / "cold" if bench.kind == "tempco" else short_directory
            lengths = level_lengths(lengths_directory)
            long = long_figure(bench.kind, long_directory)
            short = short_figure(bench, short_directory)
            row = {
                "bench": bench, "corner": corner, "long": long, "short": short,
                "difference": difference_db(bench, long, short), "lengths": lengths,
                "long_cpu": long_cpu, "short_cpu": short_cpu,
                "long_settings": settings(long_directory, corner),
                "long_commit": (long_directory.parents[2] / "commit.txt").read_text().strip(),
                "short_commit": (short_directory.parents[2] / "commit.txt").read_text().strip(),
            }
            if bench.prefix:
                row["prefix"] = prefix_figure(bench.kind, long_directory, lengths[0])
            rows.append(row)
    return rows


def value_text(bench, value):
    return f"{value:.1f} V/W" if bench.figure == "responsivity_vpw" else f"{value:.4f} dB"


def settings(directory, corner):
    """The --at settings of a run, from the name signoff gave its folder (tt_level_2.4e-08)."""
    words = directory.name.split("_")[len(corner.split("_")):]
    return ", ".join(f"{name}={value}" for name, value in zip(words[::2], words[1::2])) or "the deck's own"


def report(rows, jobs):
    lines = [
        "# Level comparison",
        "",
        "Generated by `make levels` (fujin/levels.py), do not edit. Each RF bench ran at every corner",
        "with long levels of 48 ns and with its deck's own short levels",
        "(`signoff sim signoff/fujin.toml BENCH --corner CORNER`, extracted core, the long runs with",
        "the `--at` settings listed). The long figure is the mean of each level's last fifth, after",
        "the check that the level settled in its first 80%. The short figure is the fitted measure of",
        "fujin/measure.py.",
        "",
        "| Bench | Figure | Long levels | Long runs | Short levels | Commits, long and short |",
        "|---|---|---|---|---|---|",
    ]
    for bench in BENCHES:
        mine = [row for row in rows if row["bench"] is bench]
        short = sorted({round(length * 1e9, 3) for length in mine[0]["lengths"]})
        commits = " and ".join(sorted({row["long_commit"] for row in mine}) + sorted({row["short_commit"] for row in mine}))
        lines.append(f"| {bench.name} | {bench.name}.{bench.figure} | {bench.long_text} | {mine[0]['long_settings']} "
                     f"| {', '.join(f'{length:g}' for length in short)} ns | {commits} |")
    lines += [
        "",
        f"Every difference must stay within {LIMIT_DB} dB. Responsivities are compared as power, 10 log10 of",
        "short over long. The square-law deviation and the temperature spread are already in dB, and",
        "their difference is short minus long.",
        "",
        "| Bench | Corner | Long | Short | Difference | Long wave, cut short | CPU long | CPU short |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        bench = row["bench"]
        prefix = value_text(bench, row["prefix"]) if "prefix" in row else "not a prefix"
        lines.append(
            f"| {bench.name} | {row['corner']} | {value_text(bench, row['long'])} | {value_text(bench, row['short'])} "
            f"| {row['difference']:+.4f} dB | {prefix} | {row['long_cpu']:.0f} s | {row['short_cpu']:.0f} s |")
    worst = max(abs(row["difference"]) for row in rows)
    long_total = sum(row["long_cpu"] for row in rows) / 60
    short_total = sum(row["short_cpu"] for row in rows) / 60
    lines += [
        "",
        f"The largest difference is {worst:.4f} dB. The column cut short applies the fitted measure to the",
        "long run's wave, ended where the short run's level ends, and is given where the short run is a",
        "prefix of the long one. CPU is user plus system time of `signoff sim` with its ngspice and",
        f"measure, one thread a run, up to {jobs} runs at a time on a machine shared with other work.",
        f"The long runs took {long_total:.1f} CPU-minutes in all and the short runs {short_total:.1f}.",
        "",
    ]
    return "\n".join(lines), worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fujin.levels", description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "levels"))
    parser.add_argument("--record", default=str(ROOT / "doc" / "level_comparison.md"))
    parser.add_argument("--jobs", type=int, default=4, help="simulations at a time")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)
    runs.mkdir(parents=True, exist_ok=True)
    started = clock.time()
    try:
        text, worst = report(compare(runs, arguments.jobs), arguments.jobs)
    except (MeasureError, OSError) as error:
        print(f"fujin.levels: {error}", file=sys.stderr)
        return 1
    Path(arguments.record).write_text(text)
    print(f"wrote {arguments.record} in {(clock.time() - started) / 60:.1f} min, largest difference {worst:.4f} dB")
    return 0 if worst <= LIMIT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
