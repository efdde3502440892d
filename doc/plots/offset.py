"""Generates doc/offset_after_calibration.png from a signoff run's spec/values.csv.

    python3 doc/plots/offset.py build/signoff/fujin/spec/values.csv
"""

import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "slow", "fast")
LIMIT_MV = 2.0


def offsets(path):
    found = {corner: {} for corner in CORNERS}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "offset":
                continue
            where = re.fullmatch(r"(\w+) sample (\d+)", row["where"])
            if not where or where.group(1) not in found:
                raise SystemExit(f"{path}: can't read the offset row at {row['where']!r}")
            found[where.group(1)][int(where.group(2))] = float(row["value"])
    for corner, samples in found.items():
        if len(samples) != 16:
            raise SystemExit(f"{path}: {len(samples)} offset samples at {corner}, not 16")
    return found


def main(path, target="doc/offset_after_calibration.png"):
    found = offsets(path)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    for index, corner in enumerate(CORNERS):
        samples = sorted(found[corner])
        axes.plot([sample + (index - 1) * 0.2 for sample in samples], [found[corner][s] for s in samples],
                  "o", markersize=4, label=corner)
    axes.axhline(LIMIT_MV, color="black", linewidth=1, linestyle="--", label="limit")
    axes.set_xlabel("mismatch sample (seed)")
    axes.set_ylabel("offset after calibration (mV)")
    axes.set_ylim(0, 2.6)
    axes.set_xticks(range(1, 17))
    axes.legend(ncol=4, fontsize=8, loc="upper center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
