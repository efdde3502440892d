"""Folds the parallel MOS units of the core's extraction back into one instance with m.

Magic writes every drawn DAC and mirror unit as a transistor of its own (219 where the
schematic has 47), which triples the CPU of every bench that includes the core. Units with
the same model, size, gate, body and channel nodes are one device with m, as in the
schematic, and the kit's MOS mismatch scales with m. The npn13G2 are left alone, because
the kit draws one area error for each instance.
"""

import re
import sys
from collections import OrderedDict

MOS = {"sg13_lv_pmos", "sg13_lv_nmos"}


def fold(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        words = line.split()
        if any(word in MOS for word in words) and (len(words) < 6 or words[5] not in MOS):
            raise ValueError(f"a MOS line without drain, gate, source and body: {line}")
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS:
            out.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        params = [word for word in words[6:] if not word.lower().startswith("m=")]
        count = sum(int(word[2:]) for word in words[6:] if word.lower().startswith("m=")) or 1
        # PSP is symmetric, so a unit drawn with drain and source the other way round is the same device
        key = (model, gate, body, tuple(sorted((drain, source))), tuple(params))
        if key not in groups:
            groups[key] = [words[0], drain, gate, source, body, model, params, 0]
            out.append(key)
        groups[key][7] += count
    for index, item in enumerate(out):
        if isinstance(item, tuple):
            name, drain, gate, source, body, model, params, count = groups[item]
            out[index] = " ".join([name, drain, gate, source, body, model, *params, f"m={count}"])
    return out


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    folded = fold(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(folded) + "\n")
    before = sum(1 for line in lines if re.search(r"\bsg13_lv_[pn]mos\b", line))
    after = sum(1 for line in folded if re.search(r"\bsg13_lv_[pn]mos\b", line))
    print(f"{source}: {before} MOS units folded into {after} instances")


if __name__ == "__main__":
    main(*sys.argv[1:])
