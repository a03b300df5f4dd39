"""Comparator, drawn: klayout -zz -r layout/comparator.py -rd out=FOLDER [-rd pictures=doc]"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import *  # noqa: E402,F403  the shared primitives of the drawn blocks


# comparator

PAIRS = [("oa", "ob"), ("xa", "xb"), ("up", "dn"), ("Q", "QB"), ("q_m", "qb_m"), ("q_s", "qb_s"),
         ("INP", "INN"), ("REFP", "REFN"), ("src_sig", "src_ref")]

def draw_comparator(layout):
    cell = layout.create_cell("comparator")
    wiring = Wiring(cell)
    width = 44.0
    sizing = new_layout()

    def centred(row_width):
        return (width - row_width) / 2

    def above(top, kind, finger, units, gap=1.6):
        # rows whose nets do not all fit over the active area put stripes below it, so the
        # row starts that much higher
        nets = ["AVDD" if kind == "pmos" else "AVSS"]
        for unit in units:
            for net in unit[2:4]:
                if net not in nets:
                    nets.append(net)
        extra = len(nets) - (int((finger - 0.7) / STRIPE_PITCH) + 1)
        depth = 0.7 + (extra - 1) * STRIPE_PITCH + 0.5 if extra > 0 else 0.0
        tie = "AVDD" if kind == "pmos" else "AVSS"
        first = len(wiring.stripes)
        y0 = top + gap + depth
        scratch = Wiring(sizing.create_cell("scratch"))
        row_width = mos_row(scratch, kind, finger, units, 0.0, 0.0, ties=tie).width()
        row = mos_row(wiring, kind, finger, units, centred(row_width), y0, ties=tie)

        # the two halves' stripes of a row get the same span, so that each pair of
        # nets carries the same wire
        stripes = wiring.stripes[first:]
        for a_net, b_net in PAIRS:
            for gate in (False, True):
                found = [stripe for stripe in stripes if stripe[0] in (a_net, b_net)
                         and (stripe[1] > y0 + finger) == gate]
                if len(found) == 2:
                    x1 = min(stripe[2] for stripe in found)
                    x2 = max(stripe[3] for stripe in found)
                    for stripe in found:
                        stripe[2], stripe[3] = x1, x2
        return row

    # preamplifier loads and tails, loads outside
    bank = resistor_bank(wiring, "rhigh", [(2, 8.0, 0.5, "AVDD", "dn"), (2, 12.0, 0.5, "src_sig", "AVSS"),
                                           (2, 12.0, 0.5, "src_ref", "AVSS"), (2, 8.0, 0.5, "AVDD", "up")],
                         x0=centred(20.5), y0=6.0, spacing=2.0)

    # preamplifier pairs, each ABBA with dummies
    dummy = (2, 1.0, "AVSS", "AVSS", None)
    a = (3, 1.0, "src_sig", "dn", "INP")
    b = (3, 1.0, "src_sig", "up", "INN")
    row = above(bank.top, "nmos", 2.0, [dummy, a, b, b, a, dummy], gap=2.0)
    a = (3, 1.0, "src_ref", "dn", "REFN")
    b = (3, 1.0, "src_ref", "up", "REFP")
    row = above(row.top, "nmos", 2.0, [dummy, a, b, b, a, dummy])

    # the row order leaves up about 1 fF lighter than dn, which the latch's kick turns into
    # an offset of several mV, so up gets a stub in the gap above the pairs
    wiring.stripe("up", row.top + 0.8, width / 2 + 4.5, width / 2 + 12.0)

    # latch input pair, ABBA with dummies, with the halves of the tail switch inside, so
    # that the CK gate stripe lies between the up and dn stripes and couples to both alike
    dummy = (1, 0.5, "AVSS", "AVSS", None)
    a = (1, 0.5, "tail", "xa", "up")
    b = (1, 0.5, "tail", "xb", "dn")
    switch = (2, 0.13, "AVSS", "tail", "CK")
    row = above(row.top, "nmos", 2.0, [dummy, a, switch, b, b, switch, a, dummy])

    # and xb, whose imbalance against xa moves the offset by about 4.5 mV a fF
    wiring.stripe("xb", row.top + 0.8, width / 2 + 3.0, width / 2 + 3.0 + 11.0)

    # latch nmos, ABBA with dummies
    dummy = (1, 0.2, "AVSS", "AVSS", None)
    a = (1, 0.2, "xa", "oa", "ob")
    b = (1, 0.2, "xb", "ob", "oa")
    row = above(row.top, "nmos", 2.0, [dummy, a, b, b, a, dummy])

    # sr latch nmos, Q half mirrored by QB half
    units = [(2, 0.13, "q_s", "Q", "QB"), (2, 0.13, "AVSS", "q_s", "oa"), (1, 0.13, "AVSS", "Q", "PCLR"),
             (1, 0.13, "AVSS", "QB", "PSET"), (2, 0.13, "AVSS", "qb_s", "ob"), (2, 0.13, "qb_s", "QB", "Q")]
    row = above(row.top, "nmos", 1.0, units)

    # pmos under AVDD: sr latch next to its nmos, then the latch and the precharge
    well_bottom = row.top + 2.2
    units = [(2, 0.13, "AVDD", "q_m", "PCLR"), (1, 0.13, "q_m", "Q", "oa"), (2, 0.13, "q_m", "Q", "QB"),
             (2, 0.13, "qb_m", "QB", "Q"), (1, 0.13, "qb_m", "QB", "ob"), (2, 0.13, "AVDD", "qb_m", "PSET")]
    row = above(well_bottom, "pmos", 1.0, units, gap=2.5)
    dummy = (1, 0.2, "AVDD", "AVDD", None)
    a = (1, 0.2, "AVDD", "oa", "ob")
    b = (1, 0.2, "AVDD", "ob", "oa")
    row = above(row.top, "pmos", 2.0, [dummy, a, b, b, a, dummy])
    units = [(1, 0.13, "AVDD", "oa", "CK"), (1, 0.13, "AVDD", "xa", "CK"),
             (1, 0.13, "AVDD", "xb", "CK"), (1, 0.13, "AVDD", "ob", "CK")]
    row = above(row.top, "pmos", 1.0, units)
    box(cell, "NWell", 1.0, well_bottom, width - 1.0, row.top - 1.4)

    # vertical tracks, a side mirrored by b side
    left = ["AVSS", "AVDD", "PCLR", "src_sig", "INP", "REFN", "Q", "dn", "xa", "oa"]
    right = ["ob", "xb", "up", "QB", "REFP", "INN", "src_ref", "PSET", "AVDD", "AVSS"]
    order = left + ["CK"] + right
    pitch = 1.5
    start = width / 2 - pitch * (len(order) - 1) / 2
    for index, net in enumerate(order):
        wiring.tracks.setdefault(net, []).append(start + index * pitch)
    wiring.finish(["INP", "INN", "REFP", "REFN", "CK", "PSET", "PCLR", "Q", "QB", "AVDD", "AVSS"])
    return cell


layout = new_layout()
write_block(globals(), "comparator", draw_comparator(layout), (480, 720))
