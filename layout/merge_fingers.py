import collections
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    number = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(number[1]) * scale.get(number[2], 1.0)


# SOURCE SIDE
# Magic orients each finger at random. A device run backwards reads a negative Vds in the saturation
# bench, so each merged device takes its source on the net nearest its rail, as the schematic has it.
SOURCES = {"n": ("vss", "tail", "sink", "fold", "sourcegate", "out"),
           "p": ("vdd", "sourcedrain", "fold", "sourcegate", "out")}


def rank(model, net):
    order = SOURCES[model[-4]]
    return next((k for k, part in enumerate(order) if part in net.lower()), len(order))


def merge(lines):
    """Magic writes one transistor a finger. Fingers of one size that share gate, bulk and the same two
    diffusion nets become one device of ng fingers, so the netlist simulates as fast as the schematic."""
    kept, groups = [], collections.OrderedDict()
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and MOS.fullmatch(words[5])):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        sizes = dict(word.split("=", 1) for word in words[6:])
        if rank(model, drain) < rank(model, source):
            drain, source = source, drain
            sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"] = sizes["as"], sizes["ad"], sizes["ps"], sizes["pd"]
        key = (drain, gate, source, bulk, model, sizes["l"], sizes["w"])
        group = groups.setdefault(key, {name: 0.0 for name in SUMMED} | {"ng": 0})
        for name in SUMMED:
            group[name] += value(sizes[name])
        group["ng"] += int(sizes.get("ng", "1"))

    merged = []
    for index, ((drain, gate, source, bulk, model, length, _), group) in enumerate(groups.items()):
        merged.append(f"Xf{index} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u l={length} "
                      f"ng={group['ng']} ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
                      f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u")
    end = next(k for k, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + merged + kept[end:], len(lines) - len(kept), len(merged)


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines, fingers, devices = merge(source.read_text().splitlines())
    lines[0] = f"* {source.stem}, extracted by Magic, fingers merged by layout/merge_fingers.py"
    target.write_text("\n".join(lines) + "\n")
    print(f"{target}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main()
