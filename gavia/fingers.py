"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes one MOS per finger, so a drawn block carries ten times the devices
of its schematic into every whole-circuit run. Fingers with the same gate, bulk,
length, width and the same pair of source/drain nets are one device with ng
fingers and the summed width and junction areas. Dummies with all four terminals
on one net are dropped, as LVS drops them. Capacitors between the same two nets
are summed.

Magic also writes a long resistor as its straight segments in series. A chain of
segments of one model, width and body, joined at nets that reach no other device
terminal and no port, becomes fewer devices. Each joint that goes would have added
the two end resistances of its segments, so the sections carry them in their own end
resistance (rzspec, whose temperature coefficient is the ends'), and the drawn length
is kept. The chain is kept as at most four equal sections,
and the wiring capacitance of each joint is shared between the nodes of its section
by its place along the chain, so that the distributed capacitance of a long resistor
keeps its effect on an OTA's phase. Everything else passes through
unchanged.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# end resistance times width (ohm m) of the kit's resistor subcircuits (rzspec)
END_RESISTANCE = {"rsil": 4.5e-6, "rppd": 35e-6, "rhigh": 80e-6}
RESISTORS = tuple(END_RESISTANCE)

# sections that a merged resistor chain keeps, so that its distributed capacitance
# still acts on phase as the segments' did
SECTIONS = 4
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


def parse_params(fields, first):
    params = OrderedDict()
    for item in fields[first:]:
        if "=" not in item:
            raise NetlistError(f"parameter without a value in {' '.join(fields)!r}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{fields[0]} has no {key}")
    return params


def parse_mos(fields):
    nets = fields[1:5]
    model = fields[5]
    params = parse_params(fields, 6)
    if int(float(params.get("ng", "1"))) != 1:
        raise NetlistError(f"{fields[0]} already has several fingers")
    return nets, model, params


def merge(lines):
    header, body, footer = [], [], []
    devices = OrderedDict()
    capacitors = OrderedDict()
    resistors = OrderedDict()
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

        if fields[0][0] in "Xx" and len(fields) > 4 and fields[4] in RESISTORS:
            resistors[fields[0]] = {"nets": fields[1:4], "model": fields[4], "fields": fields,
                                    "params": parse_params(fields, 5)}
            body.append(("res", fields[0]))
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

    ports = set(header[-1].split()[2:])
    terminals = {}
    for entry in [*devices.values(), *resistors.values()]:
        for net in entry["nets"]:
            terminals[net] = terminals.get(net, 0) + 1
    for item in body:
        if isinstance(item, str) and item.split()[:1] and item.split()[0][0] in "XxRr":
            for net in [field for field in item.split()[1:-1] if "=" not in field]:
                terminals[net] = terminals.get(net, 0) + 1
    merged, replaced, joints = series_chains(resistors, ports, terminals)

    added = 0
    for key in list(capacitors):
        entry = capacitors[key]
        if all(net not in joints for net in entry["nets"]):
            continue
        del capacitors[key]
        sides = [joints.get(net, [(net, 1.0)]) for net in entry["nets"]]
        for first, first_weight in sides[0]:
            for second, second_weight in sides[1]:
                share = entry["value"] * first_weight * second_weight
                if first == second or share == 0:
                    continue
                pair = frozenset((first, second))
                if pair in capacitors:
                    capacitors[pair]["value"] += share
                else:
                    capacitors[pair] = {"name": f"Cjoint{added}", "nets": [first, second], "value": share}
                    body.append(("cap", pair))
                    added += 1

    out = []
    for item in body:
        if isinstance(item, str):
            out.append(item)
        elif item[0] == "res":
            if item[1] in merged:
                out.append(merged[item[1]])
            elif item[1] not in replaced:
                out.append(" ".join(resistors[item[1]]["fields"]))
        elif item[0] == "cap":
            if item[1] not in capacitors:
                continue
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


def joinable(entry):
    params = entry["params"]
    return number(params.get("b", "0")) == 0 and number(params.get("m", "1")) == 1


def series_chains(resistors, ports, terminals):
    """Device lines for each chain's sections (under its first segments' names), the
    segments they replace, and each joint's share of the nodes between sections."""
    at = {}
    for name, entry in resistors.items():
        for net in entry["nets"][:2]:
            at.setdefault(net, []).append(name)

    def kind(name):
        entry = resistors[name]
        return entry["model"], entry["params"]["w"], entry["nets"][2]

    joints = set()
    for net, names in at.items():
        if (net not in ports and terminals.get(net) == 2 and len(names) == 2 and names[0] != names[1]
                and kind(names[0]) == kind(names[1]) and all(joinable(resistors[n]) for n in names)):
            joints.add(net)

    def across(name, net):
        return [other for other in at[net] if other != name][0]

    lines, replaced, ends, seen = {}, set(), {}, set()
    order = list(resistors)
    for name in order:
        if name in seen or not any(net in joints for net in resistors[name]["nets"][:2]):
            continue

        # walk to one end of the chain
        start, entry_net = name, None
        while True:
            onward = [net for net in resistors[start]["nets"][:2] if net != entry_net and net in joints]
            if not onward:
                break
            following = across(start, onward[0])
            if following == name:
                raise NetlistError(f"resistor segments of {name} close a loop")
            start, entry_net = following, onward[0]
        first_end = [net for net in resistors[start]["nets"][:2] if net != entry_net][0] \
            if entry_net is not None else [net for net in resistors[start]["nets"][:2] if net not in joints][0]

        # and collect it towards the other end
        chain, nodes, current, entry_net = [start], [], start, first_end
        while True:
            a, b = resistors[current]["nets"][:2]
            exit_net = b if a == entry_net else a
            if exit_net not in joints:
                break
            nodes.append(exit_net)
            current = across(current, exit_net)
            chain.append(current)
            entry_net = exit_net
        seen.update(chain)
        if len(chain) <= SECTIONS:
            continue

        model, width, bulk = kind(chain[0])
        lengths = [number(resistors[n]["params"]["l"]) for n in chain]
        kept = sorted(chain, key=order.index)[:SECTIONS]
        along = [first_end] + [f"{kept[0]}_section{k}" for k in range(1, SECTIONS)] + [exit_net]
        params = OrderedDict(resistors[kept[0]]["params"])
        params["l"] = spice_number(sum(lengths) / SECTIONS)
        params["rzspec"] = spice_number(END_RESISTANCE[model] * len(chain) / SECTIONS)
        text = " ".join(f"{key}={value}" for key, value in params.items())
        for k, segment in enumerate(kept):
            lines[segment] = f"{segment} {along[k]} {along[k + 1]} {bulk} {model} {text}"
        replaced.update(n for n in chain if n not in kept)

        # a joint's wiring goes to the two nearest section nodes, in proportion
        # to its place between them
        place = 0.0
        for segment_length, net in zip(lengths, nodes):
            place += segment_length
            position = place / sum(lengths) * SECTIONS
            below = min(int(position), SECTIONS - 1)
            upper = position - below
            shares = [(along[below], 1 - upper), (along[below + 1], upper)]
            ends[net] = [(node, share) for node, share in shares if share > 0]
    return lines, replaced, ends


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m gavia.fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    with open(source) as handle:
        lines = handle.readlines()
    header, body, footer = merge(lines)
    def count(text, models):
        return sum(1 for line in text if line.split()[:1] and line.split()[0][0] in "Xx"
                   and len(line.split()) > 4 and any(model in line.split()[4:6] for model in models))

    mos = (count(lines, MOS_MODELS), count(body, MOS_MODELS))
    resistors = (count(lines, RESISTORS), count(body, RESISTORS))
    summary = f"{mos[0]} MOS into {mos[1]}, {resistors[0]} resistors into {resistors[1]}"
    with open(target, "w") as handle:
        handle.write(f"* generated by gavia/fingers.py from {source}: fingers and resistor "
                     f"segments merged, {summary}\n")
        handle.write("\n".join(header + body + footer) + "\n")
    print(f"{target}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
