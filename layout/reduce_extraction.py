"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic lists every drawn finger as its own transistor, which made each whole-filter run
on the extracted op-amp 1.8 times as long as on its schematic.
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    pairs = OrderedDict()
    for item in text.split():
        key, _, value = item.partition("=")
        if not value:
            raise ValueError(f"unreadable parameter {item!r}")
        pairs[key.lower()] = value
    return pairs


def reduce(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if int(number(values.get("ng", "1"))) != 1 or "m" in values:
            raise ValueError(f"{name}: a multi-finger or multiplied device in the extraction")

        # a finger's drain and source may be drawn either way round
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model.lower(), values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "values": values, "fingers": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        group = groups[key]
        group["fingers"] += 1
        for item in SUMMED:
            group["sums"][item] += number(values.get(item, "0"))

    merged = []
    for entry in out:
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        group = groups[entry]
        values = OrderedDict(group["values"])
        fingers = group["fingers"]
        values["w"] = f"{number(values['w']) * fingers:.6g}"
        for item in SUMMED:
            values[item] = f"{group['sums'][item]:.6g}"
        values["ng"] = str(fingers)
        text = " ".join(f"{key}={value}" for key, value in values.items())
        merged.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {text}")
    return merged


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"{source}: continuation lines are not expected in Magic's netlist")
    reduced = reduce(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(reduced) + "\n")
    before = sum(1 for line in lines if MOS.match(line))
    after = sum(1 for line in reduced if MOS.match(line))
    print(f"{source}: {before} fingers merged into {after} devices, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: reduce_extraction.py EXTRACTED REDUCED")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"reduce_extraction: {error}")
