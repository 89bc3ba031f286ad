# ============================================================================
# merge_fingers.py  Parallel fingers of an extracted netlist as one device
# ============================================================================
# python3 layout/merge_fingers.py MAGIC.spice SCHEMATIC.spice MERGED.spice
#
# Magic writes every finger as a device of its own. Fingers that share all four
# nets and the length become one device again, with the summed width and
# junctions and ng = the number of fingers, and take the schematic's name of
# that device, so probes and the noise groups find it. Capacitors and other
# elements pass unchanged. Sixty separate fingers on the 35 ms reference
# node VREF_IN stop ngspice's gmin stepping at ss_hot, where the schematic's one
# device converges.

import re
import sys

UNIT = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "as", "ad", "ps", "pd")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    return float(match[1]) * UNIT[match[2]]


def schematic_names(path):
    names = {}
    for line in open(path).read().splitlines():
        words = line.split(";")[0].split()
        if len(words) > 5 and words[0][0] in "Xx" and re.fullmatch(r"sg13_(hv|lv)_[np]mos", words[5]):
            values = dict(word.split("=", 1) for word in words[6:])
            drain, gate, source_net, body = (word.lower() for word in words[1:5])
            key = (words[5], gate, tuple(sorted((drain, source_net))), body, f"{number(values['l']):.4g}")
            names.setdefault(key, words[0])
    return names


def main(source, schematic, target):
    names = schematic_names(schematic)
    lines = open(source).read().splitlines()
    merged, order, out = {}, [], []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and re.fullmatch(r"sg13_(hv|lv)_[np]mos", words[5]):
            drain, gate, source_net, body = words[1:5]
            values = dict(word.split("=", 1) for word in words[6:])
            ends = tuple(sorted((drain, source_net)))
            key = (words[5], gate, ends, body, values["l"], values.get("pre_layout", ""))
            if key not in merged:
                merged[key] = {"name": words[0], "nets": (ends[0], gate, ends[1], body), "values": values,
                               "sums": {name: 0.0 for name in SUMMED}, "fingers": 0}
                order.append(key)
                out.append(key)
            device = merged[key]
            for name in SUMMED:
                device["sums"][name] += number(values.get(name, "0"))
            device["fingers"] += int(values.get("ng", "1"))
        elif line.startswith("* ") and "extracted by Magic" in line:
            out.append(line + ", fingers merged")
        else:
            out.append(line)

    with open(target, "w") as file:
        for item in out:
            if not isinstance(item, tuple):
                file.write(item + "\n")
                continue
            device = merged[item]
            values = dict(device["values"])
            for name in SUMMED:
                values[name] = f"{device['sums'][name]:.6g}"
            values["ng"] = str(device["fingers"])
            text = " ".join(f"{name}={value}" for name, value in values.items())
            model, gate, ends, body, length = item[0], item[1], item[2], item[3], item[4]
            key = (model, gate.lower(), tuple(sorted(end.lower() for end in ends)), body.lower(), f"{number(length):.4g}")
            name = names.get(key, device["name"])
            file.write(f"{name} {' '.join(device['nets'])} {model} {text}\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
