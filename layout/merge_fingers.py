#!/usr/bin/env python3
# Extracted core with its fingers merged

import re
import sys
from collections import OrderedDict

SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/yelmon_core.spice"
TARGET = sys.argv[2] if len(sys.argv) > 2 else "build/extracted/yelmon_core.merged.spice"
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
SUPPLIES = {"VSS", "VDD", "0"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"merge_fingers: unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def owner(neighbours, resistors):
    # A body couples to both ends of its own resistor, so it belongs to the resistor whose weaker end
    # couples most. A dummy has both ends on one net, so each end is credited with half of it, to avoid
    # a dummy on VDD claiming the bodies of the resistors whose top ends are on VDD.
    def score(ends):
        if len(ends) == 1:
            half = neighbours.get(ends[0], 0.0) / 2
            return half, 2 * half
        values = [neighbours.get(end, 0.0) for end in ends]
        return min(values), sum(values)

    best = max(resistors, key=score, default=None)
    if best is None or score(best)[0] <= 0.0:
        return None
    return best


def join_floating(lines, devices):
    wired = {net for key in devices for net in key[1:5]}
    coupling, resistors = {}, []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Xx":
            nets = [field for field in fields[1:] if "=" not in field]
            wired.update(nets)
            if nets and nets[-1] == "rppd" and len(nets) >= 4:
                resistors.append(tuple(dict.fromkeys(nets[:2])))
        elif fields[0][0] in "Cc":
            for net, other in ((fields[1], fields[2]), (fields[2], fields[1])):
                coupling.setdefault(net, {})
                coupling[net][other] = coupling[net].get(other, 0.0) + number(fields[3])

    # Pick the target among wired nets only. Side by side resistor bodies couple to each other more than
    # to their own ends, and a body joined to another body would still float.
    floating = {}
    for net, neighbours in coupling.items():
        if net in wired:
            continue
        candidates = [other for other in neighbours if other in wired]
        if not candidates:
            raise SystemExit(f"merge_fingers: floating net {net} couples to no wired net")

        # join a body to its own resistor's end, a signal end before a supply
        ends = owner(neighbours, resistors)
        if ends:
            candidates = [other for other in candidates if other in ends]
        floating[net] = max(candidates, key=lambda other: (other not in SUPPLIES, neighbours.get(other, 0.0)))
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("Rfloat") and fields[1] in floating:
            continue
        if fields and fields[0][0] in "Cc":
            fields[1], fields[2] = (floating.get(net, net) for net in fields[1:3])
            if fields[1] == fields[2]:
                continue
            line = " ".join(fields)
        out.append(line)
    for net, target in floating.items():
        print(f"joined floating net {net} to {target}")
    return out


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
        extra = " ".join(f"{item}={value}" for item, value in params.items()
                         if item not in ("w", "l", "ng", "as", "ad", "ps", "pd"))
        group = devices.setdefault(key, {"count": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "name": name,
                                         "extra": extra})
        group["count"] += 1
        for side in ("as", "ad", "ps", "pd"):
            group[side] += number(params.get(side, "0"))

    # join each net that touches no device to its strongest neighbour
    # Magic gives each poly resistor's body a net of its own, coupled only through capacitance. With no
    # DC path ngspice's transient operating point failed, so each body is joined to an end of its own
    # resistor, a signal end before a supply.
    kept = join_floating(kept, devices)

    # write one multi-finger device for each group, where Magic's devices stood
    body = []
    for (model, drain, gate, source, bulk, width, length), group in devices.items():
        count = group["count"]
        body.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={number(width) * count * 1e6:.6g}u "
                    f"l={length} ng={count} as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p "
                    f"ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u {group['extra']}".rstrip())
    start = next(i for i, line in enumerate(kept) if line.startswith(".subckt")) + 1
    out = kept[:start] + body + kept[start:]
    out.insert(0, f"* Written by layout/merge_fingers.py from {SOURCE}: parallel fingers merged, shorted dummies dropped")
    with open(TARGET, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"merged {fingers} fingers into {len(devices)} devices, dropped {shorted} shorted dummies: {TARGET}")


if __name__ == "__main__":
    main()
