"""Calibration drift after a temperature move, by hand on the cal bench's mismatch samples.

Run the cal bench at both temperatures first, for example
    signoff sim benches/records.toml cal --corner tt --at temp=-40 --samples 16 --out build/try/tmove_cold
    signoff sim benches/records.toml cal --corner tt --at temp=85 --samples 16 --out build/try/tmove_hot
then
    python3 benches/temperature_move.py build/try/tmove_cold build/try/tmove_hot
Each sample's code from one temperature is held in the other temperature's deck of the same seed,
with the logic's outputs replaced by fixed levels (done high), and the ADC's track end is read.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

LOGIC_LINES = re.compile(r"^(ain|asar|aout) ")
READ = """.control
set num_threads=1
optran 0 0 0 10n 1u 0
tran 1n 600n 0 2n
let vdiff = v(out_p) - v(out_n)
meas tran offset_v avg vdiff from=580n to=595n
let offset_mv = offset_v*1e3
echo "read_offset_mv = $&offset_mv"
.endc
.end
"""


def sample_folders(root):
    folders = {}
    for folder in (Path(root).resolve() / "spec" / "cal").iterdir():
        found = re.search(r"_sample_(\d+)$", folder.name)
        if found:
            folders[int(found.group(1))] = folder
    if not folders:
        raise SystemExit(f"{root}: no mismatch samples")
    return folders


def figure(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not found:
        raise SystemExit(f"{name} not printed")
    return float(found.group(1))


def held_deck(deck, code, vdd):
    lines = []
    for line in deck.splitlines():
        if LOGIC_LINES.match(line):
            continue
        if line.startswith(".control"):
            break
        lines.append(line)
    levels = [vdd if code >> bit & 1 else 0 for bit in range(6)]
    for bit, level in enumerate(levels):
        lines.append(f"vheld{bit} xdut.xlogic.code{bit}_a 0 {level}")
    lines.append(f"vheld_done xdut.xlogic.done_a 0 {vdd}")
    lines.append("vheld_pre xdut.xlogic.pre_a 0 0")
    lines.append("vheld_strobe xdut.xlogic.strobe_a 0 0")
    return "\n".join(lines) + "\n" + READ


def read(calibrated, target, out):
    code = int(figure((calibrated / "run.log").read_text(), "code"))
    deck = (target / "run.sp").read_text()
    vdd = float(re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1))
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text((target / "cells.spice").read_text())
    (out / "run.sp").write_text(held_deck(deck, code, vdd))
    init = target.resolve().parent.parent.parent / "spice"
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    (out / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise SystemExit(f"{out}: ngspice failed")
    return code, figure((calibrated / "run.log").read_text(), "offset_mv"), figure(result.stdout, "read_offset_mv")


def main(cold_root, hot_root):
    cold, hot = sample_folders(cold_root), sample_folders(hot_root)
    print("| Sample | code at -40 C | offset at -40 C | read at 85 C | code at 85 C | offset at 85 C | read at -40 C |")
    print("|---|---|---|---|---|---|---|")
    out = Path(cold_root).parent / "tmove_reads"
    with ThreadPoolExecutor(4) as pool:
        cold_reads = {sample: pool.submit(read, cold[sample], hot[sample], out / f"sample_{sample}" / "cold_read_hot")
                      for sample in cold}
        hot_reads = {sample: pool.submit(read, hot[sample], cold[sample], out / f"sample_{sample}" / "hot_read_cold")
                     for sample in cold}
        for sample in sorted(cold):
            cold_code, cold_offset, at_hot = cold_reads[sample].result()
            hot_code, hot_offset, at_cold = hot_reads[sample].result()
            print(f"| {sample} | {cold_code} | {cold_offset:.3f} | {at_hot:+.3f} | {hot_code} | {hot_offset:.3f} | {at_cold:+.3f} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
