"""DAC1, drawn: klayout -zz -r layout/dac1.py -rd out=FOLDER [-rd pictures=doc]"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import *  # noqa: E402,F403  the shared primitives of the drawn blocks


class NetWiring:
    """metal drawn on named nets, so that shapes of two nets that touch are caught before DRC"""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []
        self.vias = {}

    def metal(self, net, name, x1, y1, x2, y2, draw=True):
        if draw:
            box(self.cell, name, x1, y1, x2, y2)
        self.shapes.append((net, name, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def via(self, net, x, y, bottom="Metal1", top="Metal2"):
        key = (bottom, top)
        if key not in self.vias:
            self.vias[key] = device(self.cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                                    vn_columns=1, vn_rows=1)
        place_on_grid(self.cell, self.vias[key], x, y)
        metals = ["Metal1", "Metal2", "Metal3"]
        for name in metals[metals.index(bottom):metals.index(top) + 1]:
            self.metal(net, name, x - 0.145, y - 0.105, x + 0.145, y + 0.105, draw=False)

    def check(self):
        layout = self.cell.layout()
        faults = []
        for name, space in SPACING.items():
            nets = {}
            for net, layer, found in self.shapes:
                if layer == name:
                    nets.setdefault(net, db.Region()).insert(found.to_itype(layout.dbu))
            for net, region in nets.items():
                grown = region.sized(round(space / layout.dbu) - 1)
                for other, others in nets.items():
                    if other > net and not (grown & others).is_empty():
                        where = (grown & others).bbox().to_dtype(layout.dbu)
                        faults.append("%s: %s meets %s at %s" % (name, net, other, where))
        if faults:
            raise ValueError("nets touch:\n" + "\n".join(faults[:20]))


# rows of rotated unit transistors
#
# Each unit is a one-finger PCell turned by 90 degrees, so its channel length runs up the
# row and its source and drain are Metal1 strips along its bottom and top edges. All real
# units of a row share one poly sheet, contacted in the gaps between them. The nets of a
# row run as Metal2 tracks over the gate area and every strip reaches its own track through
# a Metal1 stub.

RAIL_GAP = 0.6
RAIL_WIDTH = 1.0


def unit_length(length):
    return length + 0.68


def tap_rail(wiring, kind, net, x1, x2, y):
    """a substrate or well tie 1 um high under the row whose active starts at y"""
    cell = wiring.cell
    length = x2 - x1
    tie = device(cell.layout(), kind, w="1u", l="%gu" % length)
    bottom = y - RAIL_GAP - RAIL_WIDTH
    place_on_grid(cell, tie, x1 + length, bottom, rotation=90)
    wiring.metal(net, "Metal1", x1, bottom, x2, bottom + RAIL_WIDTH)
    return bottom


def unit_row(wiring, kind, length, slots, x0, y0, pitch, tracks, rail, gate, reach, shields=(), full_stubs=True):
    """slots: (width, source, drain) left to right, None for a dummy tied to rail.
    tracks: {net: y offset}; reach: {net: (x1, x2)} extent of each track; shields: offsets
    of rail tracks between the others, tied to the outer bars."""
    cell = wiring.cell
    layout = cell.layout()
    height = unit_length(length)
    top = y0 + height
    lefts = [x0 + index * pitch for index in range(len(slots))]
    real = [index for index, slot in enumerate(slots) if slot is not None]
    first, last = real[0], real[-1]

    # units and their strips
    for index, slot in enumerate(slots):
        x = lefts[index]
        width = slot[0] if slot else slots[first][0]
        unit = device(layout, kind, w="%gu" % width, l="%gu" % length, ng="1")
        place_on_grid(cell, unit, x + width, y0, rotation=90)
        source, drain = (slot[1], slot[2]) if slot else (rail, rail)
        wiring.metal(source, "Metal1", x, y0 + 0.07, x + width, y0 + 0.23, draw=False)
        wiring.metal(drain, "Metal1", x, top - 0.23, x + width, top - 0.07, draw=False)

        # source to the rail, or up to its track
        if source == rail:
            wiring.metal(rail, "Metal1", x, y0 - RAIL_GAP - 0.4, x + width, y0 + 0.23)
        else:
            stub = x + 0.6
            ys = y0 + tracks[source]
            wiring.metal(source, "Metal1", stub - 0.15, y0 + 0.07, stub + 0.15, ys + 0.15)
            wiring.via(source, stub, ys)
        if drain != rail:
            stub = x + width / 2 if source == rail else x + width - 0.6
            ys = y0 + tracks[drain]
            # in the arrays every drain stub runs the whole gate, so that each unit
            # couples the same wire to its gate whatever its track
            low = min(ys, y0 + min(tracks.values())) if source == rail and full_stubs else ys
            wiring.metal(drain, "Metal1", stub - 0.15, low - 0.15, stub + 0.15, top - 0.07)
            wiring.via(drain, stub, ys)

    # one poly sheet over the real units, contacted in every gap at the gate track
    box(cell, "GatPoly", lefts[first] - 0.18, y0 + 0.34, lefts[last] + slots[last][0] + 0.18, top - 0.34)
    yg = y0 + tracks[gate]
    for index in real[:-1]:
        gx = (lefts[index] + slots[index][0] + lefts[index + 1]) / 2
        box(cell, "Cont", gx - 0.08, yg - 0.08, gx + 0.08, yg + 0.08)
        wiring.metal(gate, "Metal1", gx - 0.16, yg - 0.16, gx + 0.16, yg + 0.16)
        wiring.via(gate, gx, yg)

    # dummies at each end, gate, source and drain on the rail through an outer bar
    width = slots[first][0]
    groups = [(0, first - 1, -1), (last + 1, len(slots) - 1, 1)]
    for start, end, side in groups:
        if start > end:
            continue
        x1, x2 = lefts[start], lefts[end] + width
        outer = x1 - 0.6 if side < 0 else x2 + 0.6
        box(cell, "GatPoly", min(x1 - 0.18, outer - 0.3), y0 + 0.34, max(x2 + 0.18, outer + 0.3), top - 0.34)
        yc = y0 + height / 2
        box(cell, "Cont", outer - 0.08, yc - 0.08, outer + 0.08, yc + 0.08)
        wiring.metal(rail, "Metal1", outer - 0.15, y0 - RAIL_GAP - 0.4, outer + 0.15, top - 0.07)
        wiring.metal(rail, "Metal1", min(x1, outer), top - 0.23, max(x2, outer), top - 0.07)

    # tracks, and shields on the rail between them
    for net, offset in tracks.items():
        if net not in reach:
            continue
        x1, x2 = reach[net]
        wiring.metal(net, "Metal2", x1, y0 + offset - 0.15, x2, y0 + offset + 0.15)
    bars = (lefts[0] - 0.6, lefts[-1] + width + 0.6)
    for offset in shields:
        wiring.metal(rail, "Metal2", bars[0] - 0.15, y0 + offset - 0.15, bars[1] + 0.15, y0 + offset + 0.15)
        for x in bars:
            wiring.via(rail, x, y0 + offset)
    return lefts, top


# the driver and switch strip
#
# Small devices stand upright in two rows, PMOS above NMOS. The gate of each column is one
# Metal1 line through the channel between the rows, the source and drain strips run out to
# channels above and below, and a net that appears in more than one channel is joined by a
# Metal3 line at its own column.

SLOT = 1.2
TRACK = 0.6
# each switch is four 1 um fingers side by side, one slot each, and each driver two
SWITCH_FINGERS = 4
DRIVER_FINGERS = 2


def assign_tracks(spans):
    """left-edge packing of {net: (x1, x2)} into rows; returns {net: row}"""
    rows, ends = {}, []
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for row, end in enumerate(ends):
            if x1 > end + 0.6:
                ends[row] = x2
                rows[net] = row
                break
        else:
            rows[net] = len(ends)
            ends.append(x2)
    return rows


def pad_offset(pmos, nmos):
    """where the contact of a shared gate sits: on the side without a drain line"""
    return 0.71 if pmos[0] == nmos[1] else 0.1


def gate_pad(wiring, net, x, y, up):
    """poly pad and contact beside an upright device's gate, whose poly ends at y"""
    sign = 1 if up else -1
    box(wiring.cell, "GatPoly", x + 0.34, y, x + 0.47, y + sign * 0.27)
    box(wiring.cell, "GatPoly", x + 0.255, y + sign * 0.07, x + 0.555, y + sign * 0.37)
    box(wiring.cell, "Cont", x + 0.325, y + sign * 0.14, x + 0.485, y + sign * 0.30)
    return y + sign * 0.22


# DAC1

# centroid patterns; a0..b2 are the source halves xpa0..xpb2, d is the mirror diode xpd
SOURCE_PATTERN = [
    "d b2 a0 a2 d b1 a1 b0 d",
    "d b1 b0 a0 d a1 b2 a2 d",
    "d a1 a2 b0 d b2 b1 a0 d",
]
# d xnd, p xksp, n xksn, m xnm, x dummy; rows are point images of each other
SINK_PATTERN = [
    "d d p m n n p d p d n d m m d d d m n d p",
    "x m d n n p m d d p d p d d m p n n d m x",
    "p d n m d d d m m d n d p d p n n m p d d",
]
# the mirror diode's finger, 106.56 um in nine, and the reference copy, 45 units in five rows
DIODE_FINGER = 11.84
COPY_ROWS = 5
COPY_UNITS = 9
SOURCE_NETS = {"a0": "dpa0", "b0": "dpb0", "a1": "dpa1", "b1": "dpb1", "a2": "dpa2", "b2": "dpb2", "d": "pg"}
SINK_NETS = {"d": "nd", "p": "OUTP", "n": "OUTN", "m": "nm"}
DP_NETS = ["dpa0", "dpb0", "dpa1", "dpb1", "dpa2", "dpb2"]


def draw_dac1(layout):
    cell = layout.create_cell("dac1")
    wiring = NetWiring(cell)

    # columns: the sink array, the cascodes and the source array on the left, then the
    # spine of Metal3 trunks, then drivers and switches, bias diode and resistor
    source_pitch, sink_pitch, cascode_pitch = 13.2, 4.0, 4.0
    left = 3.0
    source_units = len(SOURCE_PATTERN[0].split()) + 2
    sink_units = len(SINK_PATTERN[0].split()) + 2
    column_right = left + max(source_units * source_pitch, 37 * cascode_pitch) + 3.0
    spine = ["VBP", "AVDD", "AVSS", "pg", "nb", "nd", "nm", "na", "OUTP", "OUTN"] + DP_NETS
    trunk = {net: column_right + 1.0 + 1.6 * index for index, net in enumerate(spine)}
    spine_right = trunk[spine[-1]] + 1.5
    reach_spine = {net: [] for net in spine}

    # sink array
    sink_tracks = {"nb": 2.0, "nd": 4.0, "OUTP": 6.0, "OUTN": 8.0, "nm": 10.0}
    sink_shields = [3.0, 5.0, 7.0, 9.0, 11.0]
    sink_row_pitch = 27.0
    sink_y = [2.0 + row * sink_row_pitch for row in range(3)]
    sink_left = left + 1.0
    sink_right = sink_left + sink_units * sink_pitch
    for row, pattern in enumerate(SINK_PATTERN):
        slots = [None]
        for name in pattern.split():
            slots.append(None if name == "x" else (3.0, "AVSS", SINK_NETS[name]))
        slots.append(None)
        reach = {net: (sink_left, trunk[net] + 0.3) for net in sink_tracks}
        y0 = sink_y[row]
        unit_row(wiring, "nmos", 24.0, slots, sink_left, y0, sink_pitch, sink_tracks, "AVSS", "nb", reach, sink_shields)
        tap_rail(wiring, "ptap1", "AVSS", sink_left - 1.5, sink_right + 0.5, y0)
        for net, offset in sink_tracks.items():
            reach_spine[net].append(y0 + offset)
    sink_top = sink_y[-1] + unit_length(24.0)
    tap_rail(wiring, "ptap1", "AVSS", sink_left - 1.5, sink_right + 0.5, sink_top + RAIL_GAP + RAIL_WIDTH + RAIL_GAP)
    # outer bars join the rails and carry the rail to the spine in each tie's channel
    for x in (sink_left - 0.6, sink_right - sink_pitch + 3.0 + 0.6):
        wiring.metal("AVSS", "Metal1", x - 0.15, sink_y[0] - RAIL_GAP - RAIL_WIDTH, x + 0.15,
                     sink_top + RAIL_GAP + RAIL_WIDTH)
    bar = sink_right - sink_pitch + 3.0 + 0.6
    for y0 in sink_y:
        yr = y0 - RAIL_GAP - RAIL_WIDTH / 2
        wiring.via("AVSS", bar, yr)
        wiring.metal("AVSS", "Metal2", bar - 0.15, yr - 0.15, trunk["AVSS"] + 0.3, yr + 0.15)
        reach_spine["AVSS"].append(yr)

    # cascodes, xndc then xnmc, gates on na
    cascode_y = sink_top + 2 * RAIL_GAP + RAIL_WIDTH + 2 * RAIL_GAP + RAIL_WIDTH + 0.1
    cascode_tracks = {"nd": 0.9, "nb": 1.6, "na": 2.3, "nm": 3.0, "pg": 3.7}
    slots = [(3.0, "nd", "nb")] * 25 + [(3.0, "nm", "pg")] * 12
    reach = {net: (left, trunk[net] + 0.3) for net in cascode_tracks}
    unit_row(wiring, "nmos", 4.0, slots, left, cascode_y, cascode_pitch, cascode_tracks, "AVSS", "na", reach)
    rail = tap_rail(wiring, "ptap1", "AVSS", left - 0.5, left + 37 * cascode_pitch, cascode_y)
    for net, offset in cascode_tracks.items():
        reach_spine[net].append(cascode_y + offset)
    yr = rail + RAIL_WIDTH / 2
    wiring.via("AVSS", left + 37 * cascode_pitch - 0.5, yr)
    wiring.metal("AVSS", "Metal2", left + 37 * cascode_pitch - 0.65, yr - 0.15, trunk["AVSS"] + 0.3, yr + 0.15)
    reach_spine["AVSS"].append(yr)
    cascode_top = cascode_y + unit_length(4.0)

    # drivers and switches right of the spine; their lower channel lies in the gap between
    # the cascodes and the source array, where no other Metal2 crosses the spine
    drivers = DriverStrip(spine_right + 2.0, cascode_top + 1.0)
    source_y0 = drivers.row_n + 2.6
    source_row_pitch = unit_length(18.0) + 2 * RAIL_GAP + RAIL_WIDTH + 0.6
    source_y = [source_y0 + row * source_row_pitch for row in range(3)]

    # source array; each dp track runs only from its unit to the spine, because every
    # femtofarad on a switch's source node moves charge between the summing nodes. Every
    # drain stub still runs the whole gate, so that the six halves couple the same wire to pg.
    source_tracks = {"pg": 1.5}
    source_tracks.update({net: 3.7 + 2.2 * index for index, net in enumerate(DP_NETS)})
    source_shields = [2.6 + 2.2 * index for index in range(7)]
    source_left = left + 1.0
    source_right = source_left + source_units * source_pitch
    dp_length = {net: 0.0 for net in DP_NETS}
    for row, pattern in enumerate(SOURCE_PATTERN):
        slots = [None]
        reach = {"pg": (source_left, trunk["pg"] + 0.3)}
        for index, name in enumerate(pattern.split()):
            slots.append((DIODE_FINGER if name == "d" else 12.0, "AVDD", SOURCE_NETS[name]))
            if name != "d":
                net = SOURCE_NETS[name]
                reach[net] = (source_left + (index + 1) * source_pitch, trunk[net] + 0.3)
                dp_length[net] += reach[net][1] - reach[net][0]
        slots.append(None)
        y0 = source_y[row]
        unit_row(wiring, "pmos", 18.0, slots, source_left, y0, source_pitch, source_tracks, "AVDD", "pg", reach,
                 source_shields)
        tap_rail(wiring, "ntap1", "AVDD", source_left - 1.5, source_right + 0.5, y0)
        for net, offset in source_tracks.items():
            reach_spine[net].append(y0 + offset)
    for net in DP_NETS:
        dp_length[net] += source_y[-1] + source_tracks[net] - drivers.track_y[net] + drivers.dp_far - trunk[net]

    # the reference copy, rows of 12 um by 18 um units above the sources
    copy_tracks = {"VBP": 1.5, "na": 3.7}
    copy_y = [source_y[-1] + (row + 1) * source_row_pitch for row in range(COPY_ROWS)]
    for y0 in copy_y:
        slots = [None] + [(12.0, "AVDD", "na")] * COPY_UNITS + [None]
        reach = {"VBP": (source_left, trunk["VBP"] + 0.3), "na": (source_left + source_pitch, trunk["na"] + 0.3)}
        unit_row(wiring, "pmos", 18.0, slots, source_left, y0, source_pitch, copy_tracks, "AVDD", "VBP", reach,
                 full_stubs=False)
        tap_rail(wiring, "ntap1", "AVDD", source_left - 1.5, source_right + 0.5, y0)
        for net, offset in copy_tracks.items():
            reach_spine[net].append(y0 + offset)
    source_top = copy_y[-1] + unit_length(18.0)
    bar = source_right - source_pitch + 12.0 + 0.6
    for x in (source_left - 0.6, bar):
        wiring.metal("AVDD", "Metal1", x - 0.15, source_y[0] - RAIL_GAP - RAIL_WIDTH, x + 0.15, source_top - 0.07)
    for y0 in source_y + copy_y:
        yr = y0 - RAIL_GAP - RAIL_WIDTH / 2
        wiring.via("AVDD", bar, yr)
        wiring.metal("AVDD", "Metal2", bar - 0.15, yr - 0.15, trunk["AVDD"] + 0.3, yr + 0.15)
        reach_spine["AVDD"].append(yr)
    box(cell, "NWell", source_left - 3.0, source_y[0] - RAIL_GAP - RAIL_WIDTH - 1.5,
        source_right + 2.0, source_top + 1.0)
    label(cell, "Metal1", source_left - 0.6, source_top - 1.0, "AVDD")

    # drivers and switches
    drivers.draw(wiring, trunk)
    for net in DP_NETS + ["OUTP", "OUTN"]:
        reach_spine[net].append(drivers.track_y[net])
    reach_spine["AVSS"].append(drivers.rail_y)
    for y in drivers.shield_y:
        wiring.metal("AVSS", "Metal2", trunk["AVSS"] - 0.3, y - 0.15, drivers.dp_far, y + 0.15)
        reach_spine["AVSS"].append(y)
    wiring.metal("AVSS", "Metal2", trunk["AVSS"] - 0.3, drivers.rail_y - 0.15, drivers.x0 + 0.5, drivers.rail_y + 0.15)
    wiring.via("AVSS", drivers.x0 + 0.3, drivers.rail_y)

    # the cascode bias resistor, joined to the spine in the free upper part of the lowest
    # sink row
    bias_x = spine_right + 2.0
    na_y = sink_y[0] + 13.7
    resistor_x = bias_x + 14.4
    nb_y = sink_y[1] + 16.0
    ends = draw_resistor(wiring, resistor_x, na_y, nb_y)
    wiring.metal("na", "Metal2", trunk["na"] - 0.3, na_y - 0.15, ends["na"], na_y + 0.15)
    wiring.metal("nb", "Metal2", trunk["nb"] - 0.3, nb_y - 0.15, ends["nb"], nb_y + 0.15)
    reach_spine["na"].append(na_y)
    reach_spine["nb"].append(nb_y)

    # the spine
    for net, ys in reach_spine.items():
        x = trunk[net]
        wiring.metal(net, "Metal3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        for y in ys:
            wiring.via(net, x, y, "Metal2", "Metal3")
    for net in ("OUTP", "OUTN", "VBP"):
        label(cell, "Metal3", trunk[net], sum(reach_spine[net]) / len(reach_spine[net]), net)
    label(cell, "Metal1", sink_left - 0.6, sink_top - 1.0, "AVSS")

    return cell, wiring, {"dp_length": dp_length}


class DriverStrip:
    """Each cell is a mirror-symmetric group: the b half's inverter and NAND, its two
    switches, the T inverter in the middle, then the a half's switches, NAND and inverter.
    A pmos and nmos in one column share a poly gate, and where their drains are one net a
    straight Metal1 line joins them through the gate channel. The three cells are drawn
    alike, so every switch gate carries the same wire, and the a and b halves mirror each
    other."""

    def __init__(self, x0, y0):
        self.x0, self.y0 = x0, y0
        self.slots = []
        for cell in range(3):
            t, tb, w = "T%d" % cell, "tb%d" % cell, "W"
            keepa, keepb, swapa, swapb, dpa, dpb, ma, mb = (
                "%s%d" % (name, cell) for name in ("keepa", "keepb", "swapa", "swapb", "dpa", "dpb", "ma", "mb"))
            self.slots += [
                (("DVDD", keepb, swapb), ("0.5u", "AVSS", keepb, swapb)),
            ] * DRIVER_FINGERS + [
                (("DVDD", w, keepb), ("1u", "AVSS", w, mb)),
                (("DVDD", t, keepb), ("1u", mb, t, keepb)),
            ] * DRIVER_FINGERS + [(None, ("1u", dpb, keepb, "OUTN"))] * SWITCH_FINGERS + [
                (None, ("1u", dpb, swapb, "OUTP"))] * SWITCH_FINGERS + [
                (("DVDD", t, tb), ("0.5u", "AVSS", t, tb)),
            ] + [(None, ("1u", "OUTN", swapa, dpa))] * SWITCH_FINGERS + [
                (None, ("1u", "OUTP", keepa, dpa))] * SWITCH_FINGERS + [
                ((keepa, tb, "DVDD"), ("1u", keepa, tb, ma)),
                ((keepa, w, "DVDD"), ("1u", ma, w, "AVSS")),
            ] * DRIVER_FINGERS + [
                ((swapa, keepa, "DVDD"), ("0.5u", swapa, keepa, "AVSS")),
            ] * DRIVER_FINGERS
        self.xs = [x0 + 1.0 + index * SLOT for index in range(len(self.slots))]
        self.right = self.xs[-1] + SLOT + 1.0

        # pins of each channel: {net: [x]}; a drain line counts as a pin of the gate channel
        upper, gates, lower = {}, {}, {}
        for x, (pmos, nmos) in zip(self.xs, self.slots):
            if pmos:
                upper.setdefault(pmos[0], []).append(x + 0.15)
                upper.setdefault(pmos[2], []).append(x + 0.66)
                gates.setdefault(nmos[2], []).append(x + pad_offset(pmos, nmos))
                for side, at in ((0, 0.15), (2, 0.66)):
                    if pmos[side] == nmos[side + 1]:
                        gates.setdefault(pmos[side], []).append(x + at)
            else:
                gates.setdefault(nmos[2], []).append(x + 0.405)
            lower.setdefault(nmos[1], []).append(x + 0.15)
            lower.setdefault(nmos[3], []).append(x + 0.66)
        for pins in (upper, gates, lower):
            pins.pop("AVSS", None)
            pins.pop("DVDD", None)
            for net in [net for net, xs in pins.items() if len(xs) < 2]:
                del pins[net]
        self.pins = {"upper": upper, "gates": gates, "lower": lower}

        # Each cell's own nets take the rows of cell 0's. Below them run the outputs, then
        # the dp tracks of cell 0, 1 and 2 out to the spine, wider apart, so that no switch
        # stub crosses another cell's dp track.
        self.spans = {channel: {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in pins.items()}
                      for channel, pins in self.pins.items()}
        self.spans["gates"]["W"] = (x0, self.right)
        self.rows = {}
        for channel, table in self.spans.items():
            own = [net for net in table if net[-1] in "012" and not net.startswith("dp")]
            rows = assign_tracks({net: table[net] for net in own if net.endswith("0")})
            for net in own:
                rows[net] = rows[net[:-1] + "0"]
            if channel == "gates":
                rows["W"] = max(rows.values()) + 1
            self.rows[channel] = rows

        self.rail_y = y0 + RAIL_WIDTH / 2
        self.dp_reach = {net: self.spans["lower"][net][1] for net in DP_NETS + ["OUTP", "OUTN"]}
        self.dp_far = max(self.dp_reach[net] for net in DP_NETS)
        self.track_y = {}
        y = y0 + RAIL_WIDTH + 0.9
        # an AVSS shield below, between and above the dp tracks gives each the same neighbours
        self.shield_y = [y - TRACK]
        for cell in (2, 1, 0):
            for half in "ba":
                self.track_y["dp%s%d" % (half, cell)] = y
                self.shield_y.append(y + TRACK)
                y += 2 * TRACK
        for net in ("OUTN", "OUTP"):
            self.track_y[net] = y
            y += 2 * TRACK
        local = self.rows["lower"]
        self.track_y.update({net: y + row * TRACK for net, row in local.items()})
        self.row_n = y + (max(local.values()) + 1) * TRACK + 0.6

        base = self.row_n + 1.0 + 0.18 + 0.37 + 0.5
        self.gate_y = {net: base + row * TRACK for net, row in self.rows["gates"].items()}
        self.row_p = base + (max(self.rows["gates"].values()) + 1) * TRACK + 0.5
        base = self.row_p + 1.0 + 0.6
        self.upper_y = {net: base + row * TRACK for net, row in self.rows["upper"].items()}
        self.top_rail = base + (max(self.rows["upper"].values()) + 1) * TRACK + 0.3

    def draw(self, wiring, trunk):
        cell = wiring.cell
        layout = cell.layout()
        for net in self.dp_reach:
            self.spans["lower"][net] = (trunk[net] - 0.3, self.spans["lower"][net][1])

        # Every dp track runs on to the far end of cell 2's switches, so that each source
        # node carries the same wire whatever the distance of its cell from the spine. The
        # charge that a source node's wiring moves at each edge otherwise made cell 0 the
        # largest and cell 2 the smallest step.
        for net in DP_NETS:
            self.spans["lower"][net] = (self.spans["lower"][net][0], self.dp_far)

        # rails and wells
        tie = device(layout, "ptap1", w="1u", l="%gu" % (self.right - self.x0))
        place_on_grid(cell, tie, self.right, self.y0, rotation=90)
        wiring.metal("AVSS", "Metal1", self.x0, self.y0, self.right, self.y0 + RAIL_WIDTH)
        tie = device(layout, "ntap1", w="1u", l="%gu" % (self.right - self.x0))
        place_on_grid(cell, tie, self.right, self.top_rail, rotation=90)
        wiring.metal("DVDD", "Metal1", self.x0, self.top_rail, self.right, self.top_rail + RAIL_WIDTH)
        box(cell, "NWell", self.x0 - 1.0, self.row_p - 1.4, self.right + 1.0, self.top_rail + RAIL_WIDTH + 1.0)
        label(cell, "Metal1", self.x0 + 0.5, self.top_rail + RAIL_WIDTH / 2, "DVDD")
        # one implant over each pmos run, which is too dense for each device's own
        runs = []
        for x, (pmos, _) in zip(self.xs, self.slots):
            if pmos and runs and abs(runs[-1][1] - x) < SLOT + 0.01:
                runs[-1][1] = x + SLOT
            elif pmos:
                runs.append([x, x + SLOT])
        for x1, x2 in runs:
            box(cell, "pSD", x1 - 0.18, self.row_p - 0.3, x2 - SLOT + 0.99, self.row_p + 1.3)

        for x, (pmos, nmos) in zip(self.xs, self.slots):
            width = float(nmos[0][:-1])
            place_on_grid(cell, device(layout, "nmos", w=nmos[0], l="0.13u", ng="1"), x, self.row_n)
            top = self.row_n + width

            # nmos strips down to their track or the rail
            for net, xs in ((nmos[1], x + 0.15), (nmos[3], x + 0.66)):
                wiring.metal(net, "Metal1", xs - 0.08, self.row_n, xs + 0.08, top, draw=False)
                if net == "AVSS":
                    wiring.metal(net, "Metal1", xs - 0.08, self.y0 + 0.5, xs + 0.08, top)
                elif net in self.track_y:
                    y = self.track_y[net]
                    # each dp stub runs down to the lowest dp track, so that every cell's
                    # stubs cross the same tracks and shields
                    low = min(self.track_y[dp] for dp in DP_NETS) if net in DP_NETS else y
                    wiring.metal(net, "Metal1", xs - 0.08, low, xs + 0.08, top)
                    wiring.via(net, xs, y)

            gate = nmos[2]
            yg = self.gate_y.get(gate)
            if not pmos:
                low = gate_pad(wiring, gate, x, top + 0.18, True)
                wiring.metal(gate, "Metal1", x + 0.26, low - 0.13, x + 0.55, yg + 0.13)
                wiring.via(gate, x + 0.405, yg)
                continue

            # pmos strips up to their track or the rail
            place_on_grid(cell, device(layout, "pmos", w="1u", l="0.13u", ng="1"), x, self.row_p)
            for net, xs in ((pmos[0], x + 0.15), (pmos[2], x + 0.66)):
                wiring.metal(net, "Metal1", xs - 0.08, self.row_p, xs + 0.08, self.row_p + 1.0, draw=False)
                if net == "DVDD":
                    wiring.metal(net, "Metal1", xs - 0.08, self.row_p, xs + 0.08, self.top_rail + 0.5)
                elif net in self.upper_y:
                    y = self.upper_y[net]
                    wiring.metal(net, "Metal1", xs - 0.08, self.row_p, xs + 0.08, y)
                    wiring.via(net, xs, y)

            # shared gate, contacted beside the line at its track, away from a drain line
            xc = x + pad_offset(pmos, nmos)
            box(cell, "GatPoly", x + 0.34, top + 0.18, x + 0.47, self.row_p - 0.18)
            box(cell, "GatPoly", min(xc - 0.15, x + 0.34), yg - 0.15, max(xc + 0.15, x + 0.47), yg + 0.15)
            box(cell, "Cont", xc - 0.08, yg - 0.08, xc + 0.08, yg + 0.08)
            wiring.metal(gate, "Metal1", xc - 0.145, yg - 0.16, xc + 0.145, yg + 0.16)
            wiring.via(gate, xc, yg)

            # drains of one net joined straight through the gate channel
            for side, xs in ((0, x + 0.15), (2, x + 0.66)):
                net = pmos[side]
                if net == nmos[side + 1]:
                    wiring.metal(net, "Metal1", xs - 0.08, top, xs + 0.08, self.row_p)
                    if net in self.gate_y:
                        wiring.via(net, xs, self.gate_y[net])

        # tracks
        for channel, ys in (("lower", self.track_y), ("gates", self.gate_y), ("upper", self.upper_y)):
            for net, (x1, x2) in self.spans[channel].items():
                wiring.metal(net, "Metal2", x1, ys[net] - 0.15, x2, ys[net] + 0.15)
        for net in ("T0", "T1", "T2", "W"):
            x1, x2 = self.spans["gates"][net]
            label(cell, "Metal2", (x1 + x2) / 2, self.gate_y[net], net)


def draw_resistor(wiring, x0, y_low, y_high):
    """xrb as eight straight 65 um segments in series, both ends at the bottom"""
    cell = wiring.cell
    segment = device(cell.layout(), "rsil", w="1u", l="65u")
    bottom = y_low + 0.2
    xs = [x0 + index * 2.5 for index in range(8)]
    for x in xs:
        place_on_grid(cell, segment, x, bottom)
    for index in range(7):
        y1, y2 = (bottom + 65.07, bottom + 65.33) if index % 2 == 0 else (bottom - 0.33, bottom - 0.07)
        net = "nab%d" % index
        wiring.metal(net, "Metal1", xs[index] + 0.02, y1, xs[index + 1] + 0.98, y2)
    wiring.metal("na", "Metal1", xs[0] + 0.02, bottom - 0.33, xs[0] + 0.98, bottom - 0.07, draw=False)
    wiring.via("na", xs[0] + 0.5, y_low)
    wiring.metal("na", "Metal2", xs[0] + 0.2, y_low - 0.15, xs[0] + 0.8, y_low + 0.15)
    # the far end climbs beside the last segment to its own free height
    wiring.metal("nb", "Metal1", xs[-1] + 0.02, bottom - 0.33, xs[-1] + 2.0, bottom - 0.07)
    wiring.metal("nb", "Metal1", xs[-1] + 1.7, bottom - 0.33, xs[-1] + 2.0, y_high + 0.15)
    wiring.via("nb", xs[-1] + 1.85, y_high)
    return {"na": xs[0] + 0.5, "nb": xs[-1] + 2.0}



def main():
    layout = new_layout()
    dac1, wiring, figures = draw_dac1(layout)
    wiring.check()
    write_block(globals(), "dac1", dac1, (900, 600))
    print("dac1 source node wire: " + ", ".join("%s %.1f um" % item for item in sorted(figures["dp_length"].items())))


main()
