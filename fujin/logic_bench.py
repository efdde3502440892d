"""Runs the logic's self-checking bench and reset test in Icarus on the model's figures."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "fujin_sar.sv"
BENCHES = ROOT / "benches" / "logic"
FIGURES = ("lsb_mv", "comparator_offset_sigma_mv", "decision_noise_rms_mv",
           "replica_offset_sigma_mv", "constant_lsb_mv", "follower_offset_sigma_mv")
STEPS = ("lsb_mv", "constant_lsb_mv")


class BenchError(Exception):
    pass


def read_figures(path):
    """The model's figures from its JSON file, each a finite number of mV."""
    try:
        figures = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read the figures in {path}: {error}") from error
    if not isinstance(figures, dict):
        raise BenchError(f"{path} holds no JSON object")
    if not isinstance(figures.get("corner"), str):
        raise BenchError(f"{path} names no corner")
    for name in FIGURES:
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path} has no number for {name}")
        if value < 0 or (name in STEPS and value == 0):
            raise BenchError(f"{path} gives {name} as {value}")
    return figures


def model_figures(folder):
    """Runs the model in the signoff run's environment and reads what it wrote."""
    path = folder / "figures.json"
    path.unlink(missing_ok=True)
    command = [sys.executable, "-m", "fujin.model", "figures", "--out", str(path)]
    with open(folder / "model.log", "w") as log:
        run = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise BenchError(f"the model exited with {run.returncode}, see {folder / 'model.log'}")
    return read_figures(path)


def parse_count(text, name):
    """The one count printed as 'name = N' in a simulation's output."""
    lines = [line.strip() for line in text.splitlines()
             if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines give {name}, not one")
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"can't read the line '{lines[0]}'")
    return int(found.group(1))


def simulate(folder, top, plusargs):
    """Compiles a bench with the RTL and runs it, returning its output."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL),
         str(BENCHES / f"{top}.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        log.write_text(build.stdout + build.stderr)
        raise BenchError(f"iverilog failed on {top}, see {log}")
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log.write_text(build.stdout + build.stderr + run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {top}, see {log}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", type=Path,
                        help="JSON file of figures to use in place of the model, for work by hand")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR or build/logic/bench)")
    args = parser.parse_args(argv)
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")

    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures = read_figures(args.figures) if args.figures else model_figures(folder)
        print(f"logic bench: figures of corner {figures['corner']}", file=sys.stderr)
        plusargs = [f"+{name}={float(figures[name]):.9g}" for name in FIGURES]

        bench = simulate(folder, "fujin_sar_tb", plusargs)
        for line in [line for line in bench.splitlines() if line.startswith("FAIL")][:20]:
            print(line, file=sys.stderr)
        if parse_count(bench, "checks") == 0:
            raise BenchError("the bench made no checks")
        failures = parse_count(bench, "failures")

        reset = simulate(folder, "fujin_sar_reset_tb", [])
        for line in reset.splitlines():
            if "unknown after reset" in line:
                print(line, file=sys.stderr)
        unknown = parse_count(reset, "unknown_outputs")
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
