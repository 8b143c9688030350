#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py    extracted netlist with parallel fingers merged
# ----------------------------------------------------------------------------

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    """An extracted netlist that cannot be merged."""


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def merge(text):
    """The netlist with each group of parallel MOS fingers as one device.

    Fingers are parallel when they share gate, body, model and length and
    connect the same two nets, in either order. Widths, finger counts and
    junction areas and perimeters add up. Every other line is kept.
    """
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    groups = OrderedDict()
    kept = []
    for line in lines:
        words = line.split()
        model = next((word for word in words[1:] if MOS.match(word)), None)
        if not words or not words[0][0] in "Xx" or model is None:
            kept.append(line)
            continue
        nets = words[1:words.index(model)]
        if len(nets) != 4:
            raise NetlistError(f"a transistor needs four nets: {line}")
        params = dict(word.split("=", 1) for word in words[words.index(model) + 1:] if "=" in word)
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"a transistor has no {key}: {line}")
        drain, gate, source, body = nets
        first, second = sorted((drain, source))
        key = (first, gate, second, body, model, params["l"])
        group = groups.setdefault(key, {"w": 0.0, "ng": 0, "a1": 0.0, "a2": 0.0, "p1": 0.0, "p2": 0.0})
        group["w"] += value(params["w"])
        group["ng"] += int(value(params.get("ng", "1")))
        near, far = ("ad", "as") if drain == first else ("as", "ad")
        group["a1"] += value(params.get(near, "0"))
        group["a2"] += value(params.get(far, "0"))
        group["p1"] += value(params.get("p" + near[1], "0"))
        group["p2"] += value(params.get("p" + far[1], "0"))

    if not groups:
        raise NetlistError("no transistor in the netlist")

    # merged devices go just ahead of .ends
    ending = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    merged = [
        f"XM{number} {first} {gate} {second} {body} {model} w={group['w'] * 1e6:.6g}u l={length} "
        f"ng={group['ng']} ad={group['a1'] * 1e12:.6g}p as={group['a2'] * 1e12:.6g}p "
        f"pd={group['p1'] * 1e6:.6g}u ps={group['p2'] * 1e6:.6g}u"
        for number, ((first, gate, second, body, model, length), group) in enumerate(groups.items())
    ]
    return "\n".join(kept[:ending] + merged + kept[ending:]) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as handle:
            text = handle.read()
        result = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* {target}: written by tools/merge_fingers.py from {source}\n")
        handle.write(result)
    print(f"merge_fingers: {text.count(chr(10))} lines in, {len(result.splitlines())} lines out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
