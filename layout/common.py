"""What the drawn blocks share: layers, primitives, device rows of the kit's PCells, resistor
banks, cmim capacitors and the picture writer. Each drawn block has its own short script
beside this one (ota1.py, ota2.py, dac1.py), run as

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/<block>.py -rd out=FOLDER

which writes FOLDER/<block>.gds and, with -rd pictures=doc, renders doc/<block>_layout.png."""
import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
LABEL_PURPOSE = 25
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}
GRID = 0.005


# primitives

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def device(layout, kind, **params):
    # via_stack takes its counts as integers, the transistors every value as text
    return layout.create_cell(kind, "SG13_dev", {key: value if isinstance(value, int) else str(value)
                                                 for key, value in params.items()})


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def snap(value):
    return round(value / GRID) * GRID


def place_on_grid(cell, child, x, y, rotation=0):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rotation, False, snap(x), snap(y))))


def box(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, bottom, top, width=0.0, height=0.0):
    """cuts from metal bottom up to metal top, centred on (x, y), with pads of at least width x height"""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUTS[lower]
        size, margin = (0.42, 0.42) if cut == "TopVia1" else (0.19, 0.06)
        half = size / 2
        box(cell, cut, x - half, y - half, x + half, y + half)
        for metal in (lower, upper):
            edge = half + (0.42 if metal == "TopMetal1" else margin)
            box(cell, metal, x - max(edge, width / 2), y - max(edge, height / 2),
                x + max(edge, width / 2), y + max(edge, height / 2))


def pin(cell, metal, x, y, text, size=0.6):
    layout = cell.layout()
    number, _ = LAYERS[metal]
    cell.shapes(layout.layer(number, 2)).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    cell.shapes(layout.layer(number, 2)).insert(db.DText(text, db.DTrans(x, y)))


def label(cell, metal, x, y, text):
    number, _ = LAYERS[metal]
    cell.shapes(cell.layout().layer(number, LABEL_PURPOSE)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def merged_boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()),
                  key=lambda found: (found.left, found.bottom))


# rows and tracks
#
# every device row carries its source and drain nets on horizontal Metal2 stripes over the
# active area (or below it when the row is short), and its gate nets on stripes above the
# gate straps. Each net that leaves a row has a vertical Metal3 track, which meets its own
# stripes through Via2 and nothing else.

STRIPE_PITCH = 0.9
STRIPE_WIDTH = 0.5


class Wiring:
    def __init__(self, cell):
        self.cell = cell
        self.stripes = []
        self.lines = []
        self.tracks = {}

    def stripe(self, net, y, x1, x2):
        self.stripes.append([net, y, min(x1, x2), max(x1, x2)])

    def line(self, net, y, x):
        self.lines.append([net, y, x])

    def finish(self, ports):
        cell = self.cell
        reach = {}
        for net, y, x1, x2 in self.stripes:
            for x in self.tracks.get(net, []):
                x1, x2 = min(x1, x - 0.3), max(x2, x + 0.3)
                via(cell, x, y, "Metal2", "Metal3", width=0.4)
                reach.setdefault(x, []).append(y)
            box(cell, "Metal2", x1 - 0.1, y - STRIPE_WIDTH / 2, x2 + 0.1, y + STRIPE_WIDTH / 2)
        for net, y, x0 in self.lines:
            x = min(self.tracks[net], key=lambda track: abs(track - x0))
            box(cell, "Metal4", min(x0, x) - 0.3, y - 0.3, max(x0, x) + 0.3, y + 0.3)
            via(cell, x, y, "Metal3", "Metal4", width=0.4)
            reach.setdefault(x, []).append(y)
        for net, xs in self.tracks.items():
            for x in xs:
                ys = reach.get(x)
                if not ys:
                    raise ValueError("track of %s at %.2f meets nothing" % (net, x))
                top = max(ys) + 0.6
                width = 1.0 if net in ("AVDD", "AVSS") else 0.4
                box(cell, "Metal3", x - width / 2, min(ys) - 0.3, x + width / 2, top)
                if net in ports:
                    pin(cell, "Metal3", x, top - 0.3, net, size=0.38)


def mos_row(wiring, kind, finger, units, x0, y0, gap=0.8, ties=None, order=None, matched=()):
    """mos units left to right from (x0, y0), returning the row's extent

    A unit is (ng, l, source, drain, gate), and a gate of None makes a dummy with every
    terminal on its source net. ties names the net of a tap at each end of the row, and
    a unit "tap" puts one more inside it. order lists the stripes from the bottom up,
    None for a level left empty, ahead of the nets it leaves out; the stripes of the
    matched nets run over the same span."""
    cell = wiring.cell
    layout = cell.layout()
    placed = []
    taps = []
    x = x0
    if ties:
        taps.append(x)
        x += 1.0 + gap
    for unit in units:
        if unit == "tap":
            taps.append(x)
            x += 1.0 + gap
            continue
        ng, length, source, drain, gate = unit
        child = device(layout, kind, w="%gu" % (finger * ng), l="%gu" % length, ng=ng)
        columns = [found for found in merged_boxes(child, "Metal1") if found.height() >= finger - 0.01]
        gates = [found for found in merged_boxes(child, "GatPoly") if found.height() > finger]
        active = merged_boxes(child, "Activ")[0]
        place(cell, child, x - active.left, y0)
        placed.append((x - active.left, columns, gates, source, drain, gate))
        x += active.width() + gap
    right = x - gap

    # stripe places: source and drain nets over the active area while they fit
    nets = list(order) if order else [ties] if ties else []
    for _, _, _, source, drain, gate in placed:
        for net in (source, drain):
            if net not in nets:
                nets.append(net)
    fit = int((finger - 0.7) / STRIPE_PITCH) + 1
    level = {}
    for index, net in enumerate(nets):
        if net is None:
            continue
        if index < fit:
            level[net] = y0 + 0.45 + index * STRIPE_PITCH
        else:
            level[net] = y0 - 0.7 - (index - fit) * STRIPE_PITCH
    bottom = min(level.values()) - 0.5
    gate_nets = []
    for *_, gate in placed:
        if gate is not None and gate not in gate_nets:
            gate_nets.append(gate)
    strap = y0 + finger + 0.3
    gate_level = {net: strap + 1.05 + index * STRIPE_PITCH for index, net in enumerate(gate_nets)}
    top = strap + 0.6 + (len(gate_nets) * STRIPE_PITCH if gate_nets else 0.0)

    spans = {}
    for origin, columns, gates, source, drain, gate in placed:
        # gate strap in poly with a Metal1 bar
        left = origin + gates[0].left
        right_gate = origin + gates[-1].right
        middle = (left + right_gate) / 2
        left, right_gate = min(left, middle - 0.25), max(right_gate, middle + 0.25)
        bar_left, bar_right = left, right_gate
        if gate is None:
            bar_left, bar_right = origin + columns[0].left, origin + columns[-1].right
        for found in gates:
            box(cell, "GatPoly", origin + found.left, y0 + finger, origin + found.right, strap + 0.36)
        box(cell, "GatPoly", left, strap, right_gate, strap + 0.36)
        count = max(1, int((right_gate - left - 0.3) / 0.5) + 1)
        step = (right_gate - left - 0.3) / max(1, count - 1)
        for index in range(count):
            cx = left + 0.15 + index * step if count > 1 else middle
            box(cell, "Cont", cx - 0.08, strap + 0.1, cx + 0.08, strap + 0.26)
        box(cell, "Metal1", bar_left, strap + 0.03, bar_right, strap + 0.33)

        for index, column in enumerate(columns):
            cx = origin + column.center().x
            net = source if index % 2 == 0 else drain
            y = level[net]
            if gate is None:
                box(cell, "Metal1", cx - 0.08, y0 + finger - 0.1, cx + 0.08, strap + 0.1)
            if y < y0:
                box(cell, "Metal1", cx - 0.08, y - 0.2, cx + 0.08, y0 + 0.1)
            via(cell, cx, y, "Metal1", "Metal2", width=0.26, height=0.4)
            spans.setdefault(net, []).append(cx)
        if gate is not None:
            y = gate_level[gate]
            box(cell, "Metal1", middle - 0.13, strap + 0.1, middle + 0.13, y + 0.2)
            via(cell, middle, y, "Metal1", "Metal2", width=0.26, height=0.4)
            spans.setdefault(("gate", gate), []).append(middle)

    if ties:
        taps.append(right + gap)
        for tx in taps:
            tap = device(layout, "ntap1" if kind == "pmos" else "ptap1", w="1u", l="%gu" % finger)
            place(cell, tap, tx, y0)
            via(cell, tx + 0.5, level[ties], "Metal1", "Metal2", width=0.26, height=0.4)
            spans[ties].append(tx + 0.5)
        right += 1.0 + gap

    if matched:
        common = [x for net in matched for x in spans[net]]
        for net in matched:
            spans[net] = [min(common), max(common)]
    for key, xs in spans.items():
        if isinstance(key, tuple):
            wiring.stripe(key[1], gate_level[key[1]], min(xs), max(xs))
        else:
            wiring.stripe(key, level[key], min(xs), max(xs))
    return db.DBox(x0, bottom, right, top)


def resistor_bank(wiring, kind, pieces, x0, y0, spacing, first_level=0):
    """resistors of straight segments in series, each piece (segments, length, width, net_a, net_b)

    An even segment count brings both ends to the bottom, where Metal1 stubs drop to the
    terminal stripes. Returns the bank's extent."""
    cell = wiring.cell
    layout = cell.layout()
    nets = []
    for *_, net_a, net_b in pieces:
        for net in (net_a, net_b):
            if net not in nets:
                nets.append(net)
    level = {net: y0 - 1.2 - (first_level + index) * STRIPE_PITCH for index, net in enumerate(nets)}
    x = x0
    spans = {}
    for segments, length, width, net_a, net_b in pieces:
        child = device(layout, kind, w="%gu" % width, l="%gu" % length, NumberOfSegments=segments,
                       SegmentConnection="Serial", SegmentSpacing="%gu" % spacing)
        place(cell, child, x, y0)
        ends = [found for found in merged_boxes(child, "Metal1") if found.top < 0]
        for found, net in ((ends[0], net_a), (ends[-1], net_b)):
            cx = x + found.center().x
            y = level[net]
            box(cell, "Metal1", cx - 0.15, y - 0.2, cx + 0.15, y0 + found.top)
            via(cell, cx, y, "Metal1", "Metal2", width=0.3, height=0.4)
            spans.setdefault(net, []).append(cx)
        x += segments * spacing + 1.5
    for net, xs in spans.items():
        wiring.stripe(net, level[net], min(xs), max(xs))
    return db.DBox(x0, min(level.values()) - 0.5, x - 1.5, y0 + max(piece[1] for piece in pieces) + 0.6)


def mim(wiring, side, x0, y0, top_net, bottom_net, top_line, bottom_line):
    """cmim of side x side at (x0, y0), the top plate brought out upwards on TopMetal1 and the
    Metal5 bottom plate downwards, each to a Metal4 line at the given height"""
    cell = wiring.cell
    place(cell, device(cell.layout(), "cmim", w="%gu" % side, l="%gu" % side), x0, y0)
    cx = x0 + side / 2
    box(cell, "TopMetal1", cx - 1.0, y0 + side - 1.0, cx + 1.0, top_line + 1.0)
    box(cell, "Metal5", cx - 0.6, y0 + side + 1.0, cx + 0.6, top_line + 0.6)
    via(cell, cx, top_line, "Metal4", "TopMetal1")
    wiring.line(top_net, top_line, cx)
    box(cell, "Metal5", cx - 0.6, bottom_line - 0.3, cx + 0.6, y0)
    via(cell, cx, bottom_line, "Metal4", "Metal5")
    wiring.line(bottom_net, bottom_line, cx)


# what both OTAs share

def miller_network(wiring, width, y, segments, length, miller):
    """the nulling rsil at both sides, the miller cmims (miller um square, in a band of 23 um)
    inside them and the common-mode sense cmims in the middle, above a row ending at y; returns
    the resistors' extent and the height of the capacitors' top-plate lines"""
    zero = resistor_bank(wiring, "rsil", [(segments, length, 1.0, "n1p", "zp")], x0=2.0, y0=y + 3.5, spacing=1.3)
    resistor_bank(wiring, "rsil", [(segments, length, 1.0, "zn", "n1n")], x0=width - 2.0 - zero.width(), y0=y + 3.5,
                  spacing=1.3)
    caps_y = y + 4.5
    lines_top = caps_y + 23.0 + 3.0
    inset = zero.right + 2.8
    mim(wiring, miller, inset, caps_y, "zp", "OUTP", lines_top, y + 2.9)
    mim(wiring, miller, width - inset - miller, caps_y, "zn", "OUTN", lines_top, y + 2.9)
    mim(wiring, 8.0, width / 2 - 10.0, caps_y + 7.0, "OUTP", "cms", lines_top + 1.5, y + 1.7)
    mim(wiring, 8.0, width / 2 + 2.0, caps_y + 7.0, "OUTN", "cms", lines_top + 1.5, y + 1.7)
    return zero, lines_top


def track_order(wiring, order, width, pitch=1.5):
    """one vertical track a net, in the given order, centred on the cell"""
    start = width / 2 - pitch * (len(order) - 1) / 2
    for index, net in enumerate(order):
        wiring.tracks.setdefault(net, []).append(start + index * pitch)



def write_picture(gds, png, width, height):
    """renders a drawn block for doc/ (-rd pictures=doc); the PNGs there are generated by this"""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def write_block(settings, name, cell, picture_size):
    """writes the block's GDS into the folder -rd out names, prints its area, and renders it
    into the folder -rd pictures names, if any"""
    out = settings.get("out") or "build/layout"
    pictures = settings.get("pictures")
    os.makedirs(out, exist_ok=True)
    gds = os.path.join(out, name + ".gds")
    cell.write(gds)
    area = cell.dbbox()
    print("%s width_um = %.2f height_um = %.2f area_um2 = %.1f" % (name, area.width(), area.height(), area.area()))
    if pictures:
        write_picture(gds, os.path.join(pictures, name + "_layout.png"), *picture_size)

