"""Wiring capacitance of DAC1's switching nodes, per cell and half, from Magic's netlist.

Every capacitor of the extracted netlist that touches a node counts towards it,
whatever its other end. The table lists the source half's drain (dp), the keep
line and the swap line of each half of each cell, in fF, and the spread of each
row in fF between its largest and smallest entry.
"""

import sys

from gavia.fingers import NetlistError, number

CELLS = (0, 1, 2)
HALVES = ("a", "b")
KINDS = ("dp", "keep", "swap")


def node_capacitance(lines):
    totals = {}
    for raw in lines:
        line = raw.strip()
        if not line or line[0] not in "Cc":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"capacitor without a value: {line!r}")
        value = number(fields[3])
        if value < 0:
            raise NetlistError(f"negative capacitance: {line!r}")
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def switching_nodes(totals):
    table = {}
    for kind in KINDS:
        for cell in CELLS:
            for half in HALVES:
                net = f"{kind}{half}{cell}"
                if net not in totals:
                    raise NetlistError(f"no capacitance found on {net}")
                table[(kind, cell, half)] = totals[net]
    return table


def spread(table, kind):
    values = [value for (found, _, _), value in table.items() if found == kind]
    return max(values) - min(values)


def format_table(table):
    heading = "| Node | " + " | ".join(f"cell {cell} {half}" for cell in CELLS for half in HALVES) + " | spread |"
    rule = "|---" * (len(CELLS) * len(HALVES) + 2) + "|"
    rows = [heading, rule]
    for kind in KINDS:
        cells = " | ".join(f"{1e15 * table[(kind, cell, half)]:.2f}" for cell in CELLS for half in HALVES)
        rows.append(f"| {kind} (fF) | {cells} | {1e15 * spread(table, kind):.2f} |")
    return "\n".join(rows)


def main(path):
    with open(path) as netlist:
        table = switching_nodes(node_capacitance(netlist))
    print(format_table(table))


if __name__ == "__main__":
    main(sys.argv[1])
