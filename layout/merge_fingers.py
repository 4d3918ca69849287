#!/usr/bin/env python3
# Extracted core with its fingers merged

import re
import sys
from collections import OrderedDict

SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/yelmon_core.spice"
TARGET = sys.argv[2] if len(sys.argv) > 2 else "build/extracted/yelmon_core.merged.spice"
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"merge_fingers: unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def main():
    # read Magic's netlist, one finger a line
    with open(SOURCE) as handle:
        lines = handle.read().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_fingers: no subcircuit in {SOURCE}")

    # group fingers that share every terminal, model and size
    devices, kept, shorted, fingers = OrderedDict(), [], 0, 0
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        fingers += 1
        if drain == gate == source == bulk:
            shorted += 1
            continue
        if source > drain:
            drain, source = source, drain
            params["as"], params["ad"] = params.get("ad", "0"), params.get("as", "0")
            params["ps"], params["pd"] = params.get("pd", "0"), params.get("ps", "0")
        key = (model, drain, gate, source, bulk, params["w"], params["l"])
        group = devices.setdefault(key, {"count": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "name": name})
        group["count"] += 1
        for side in ("as", "ad", "ps", "pd"):
            group[side] += number(params.get(side, "0"))

    # write one multi-finger device for each group, where Magic's devices stood
    body = []
    for (model, drain, gate, source, bulk, width, length), group in devices.items():
        count = group["count"]
        body.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={number(width) * count * 1e6:.6g}u "
                    f"l={length} ng={count} as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p "
                    f"ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u")
    start = next(i for i, line in enumerate(kept) if line.startswith(".subckt")) + 1
    out = kept[:start] + body + kept[start:]
    out.insert(0, f"* Written by layout/merge_fingers.py from {SOURCE}: parallel fingers merged, shorted dummies dropped")
    with open(TARGET, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"merged {fingers} fingers into {len(devices)} devices, dropped {shorted} shorted dummies: {TARGET}")


if __name__ == "__main__":
    main()
