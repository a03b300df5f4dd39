"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes one MOS per finger, so a drawn block carries ten times the devices
of its schematic into every whole-circuit run. Fingers with the same gate, bulk,
length, width and the same pair of source/drain nets are one device with ng
fingers and the summed width and junction areas. Dummies with all four terminals
on one net are dropped, as LVS drops them. Capacitors between the same two nets
are summed. Resistors and everything else pass through unchanged.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice_number(value):
    return f"{value:.6g}"


def parse_mos(fields):
    nets = fields[1:5]
    model = fields[5]
    params = OrderedDict()
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"parameter without a value in {' '.join(fields)!r}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{fields[0]} has no {key}")
    if int(float(params.get("ng", "1"))) != 1:
        raise NetlistError(f"{fields[0]} already has several fingers")
    return nets, model, params


def merge(lines):
    header, body, footer = [], [], []
    devices = OrderedDict()
    capacitors = OrderedDict()
    state = "header"
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        fields = line.split()
        if state == "header":
            header.append(line)
            if fields and fields[0].lower() == ".subckt":
                state = "body"
            continue
        if not fields or line.startswith("*"):
            body.append(line)
            continue
        if fields[0].lower() == ".ends":
            footer.append(line)
            state = "footer"
            continue
        if state == "footer":
            footer.append(line)
            continue

        if fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            (drain, gate, source, bulk), model, params = parse_mos(fields)
            if drain == gate == source == bulk:
                continue
            key = (model, gate, bulk, frozenset((drain, source)), params["l"], params["w"])
            if key in devices:
                entry = devices[key]
                entry["count"] += 1
                flipped = drain != entry["nets"][0]
                for name in SUMMED:
                    if name in params:
                        target = SWAPPED.get(name, name) if flipped else name
                        entry["sums"][target] = entry["sums"].get(target, 0.0) + number(params[name])
            else:
                sums = {name: number(params[name]) for name in SUMMED if name in params}
                devices[key] = {"name": fields[0], "nets": (drain, gate, source, bulk),
                                "model": model, "params": params, "sums": sums, "count": 1}
                body.append(key)
            continue

        if fields[0][0] in "Cc":
            if len(fields) != 4:
                raise NetlistError(f"unexpected capacitor line {line!r}")
            key = frozenset(fields[1:3]) if fields[1] != fields[2] else None
            if key is None:
                continue
            if key in capacitors:
                capacitors[key]["value"] += number(fields[3])
            else:
                capacitors[key] = {"name": fields[0], "nets": fields[1:3], "value": number(fields[3])}
                body.append(("cap", key))
            continue

        body.append(line)

    if state != "footer":
        raise NetlistError("no .subckt ... .ends found")

    out = []
    for item in body:
        if isinstance(item, str):
            out.append(item)
        elif item[0] == "cap":
            entry = capacitors[item[1]]
            out.append(f"{entry['name']} {entry['nets'][0]} {entry['nets'][1]} {spice_number(entry['value'])}")
        else:
            entry = devices[item]
            params = OrderedDict(entry["params"])
            for name, total in entry["sums"].items():
                params[name] = spice_number(total)
            params["ng"] = str(entry["count"])
            text = " ".join(f"{key}={value}" for key, value in params.items())
            out.append(f"{entry['name']} {' '.join(entry['nets'])} {entry['model']} {text}")
    return header, out, footer


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m gavia.fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    with open(source) as handle:
        lines = handle.readlines()
    header, body, footer = merge(lines)
    before = sum(1 for line in lines if line.split()[:1] and line.split()[0][0] in "Xx"
                 and any(model in line for model in MOS_MODELS))
    after = sum(1 for line in body if line.split()[:1] and line.split()[0][0] in "Xx"
                and any(model in line for model in MOS_MODELS))
    with open(target, "w") as handle:
        handle.write(f"* generated by gavia/fingers.py from {source}: parallel fingers merged, "
                     f"{before} MOS into {after}\n")
        handle.write("\n".join(header + body + footer) + "\n")
    print(f"{target}: {before} MOS into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
