#!/usr/bin/env python3
"""Merge the parallel fingers in Magic's netlist of a cell back into multi-finger transistors.

Magic writes one transistor for every gate finger, and the input device alone has 160. Fingers with the same
model, length, width and nets become one instance of one finger with m for their count and the mean junction
areas and perimeters. Wiring capacitors and every other line are kept as Magic wrote them.

The kit divides each device's gate fringe (cfrw) by ng, so ng=160 would drop about 200 fF of M1's gate-drain
fringe that 160 single fingers carry. With m the kit scales the fringe, the current and the mismatch sigma
exactly as for the single fingers.
"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def merge(lines):
    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or not re.fullmatch(r"sg13_\w\w_[np]mos", words[5]):
            kept.append((None, line))
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if int(values.get("ng", 1)) != 1 or "m" in values:
            raise ValueError(f"expected one finger a transistor: {line.strip()}")
        width = value(values["w"])
        key = (model, gate, body, *sorted((drain, source)), values["l"], round(width * 1e9), values.get("pre_layout"))
        if key not in groups:
            groups[key] = {"nodes": (drain, gate, source, body), "model": model, "values": values, "w": width, "count": 0,
                           "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
            order.append(key)
            kept.append((key, None))
        group = groups[key]
        flipped = drain != group["nodes"][0]
        group["count"] += 1
        for own, other in (("as", "ad"), ("ps", "pd")):
            group[own] += value(values.get(other if flipped else own, "0"))
            group[other] += value(values.get(own if flipped else other, "0"))

    out = []
    for key, line in kept:
        if key is None:
            out.append(line)
            continue
        group = groups[key]
        count = group["count"]
        words = [f"XM{order.index(key)}", *group["nodes"], group["model"], f"w={group['w'] * 1e6:.6g}u",
                 f"l={group['values']['l']}", "ng=1", f"m={count}", f"as={group['as'] / count * 1e12:.6g}p",
                 f"ad={group['ad'] / count * 1e12:.6g}p", f"ps={group['ps'] / count * 1e6:.6g}u", f"pd={group['pd'] / count * 1e6:.6g}u"]
        words += [f"{name}={text}" for name, text in group["values"].items() if name not in ("w", "l", "ng", "as", "ad", "ps", "pd")]
        out.append(" ".join(words))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    lines = args.netlist.read_text().splitlines()
    before = sum(1 for line in lines if re.match(r"[Xx]\S*\s+(\S+\s+){4}sg13_\w\w_[np]mos", line))
    if not lines or not any(line.lower().startswith(".subckt") for line in lines) or before == 0:
        sys.exit(f"{args.netlist}: no subcircuit with transistors")
    try:
        merged = merge(lines)
    except (ValueError, KeyError) as error:
        sys.exit(f"{args.netlist}: {error}")
    after = sum(1 for line in merged if re.match(r"[Xx]\S*\s+(\S+\s+){4}sg13_\w\w_[np]mos", line))
    merged[0] = merged[0].rstrip() + f", parallel fingers merged ({before} transistors to {after})"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
