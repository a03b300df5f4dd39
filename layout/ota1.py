"""OTA1, drawn: klayout -zz -r layout/ota1.py -rd out=FOLDER [-rd pictures=doc]"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import *  # noqa: E402,F403  the shared primitives of the drawn blocks


# OTA1

def draw_ota1(layout):
    cell = layout.create_cell("ota1")
    wiring = Wiring(cell)
    width = 92.0

    def centred(row_width):
        return (width - row_width) / 2

    # bias and common-mode sense resistors
    bank = resistor_bank(wiring, "rsil", [(30, 47.0, 1.0, "nr", "AVSS"), (18, 47.61, 1.0, "vbc2", "vbc")],
                         x0=6.0, y0=8.0, spacing=1.3)
    resistor_bank(wiring, "rppd", [(6, 48.335, 0.5, "OUTP", "cms"), (6, 48.335, 0.5, "OUTN", "cms")],
                  x0=bank.right + 3.0, y0=8.0, spacing=1.5, first_level=4)

    # nmos bias, common-mode amplifier
    y = bank.top + 6.5
    bias_units = [(2, 0.5, "nr", "vbc", "vbc"), (2, 0.5, "nbs", "nbd", "vbc"), (4, 1.0, "AVSS", "nbs", "nbd"),
                  (4, 1.0, "AVSS", "cmt", "nbd"), (1, 1.0, "cmt", "cmc", "cms"), (1, 1.0, "cmt", "cmo", "VCM")]
    row = mos_row(wiring, "nmos", 4.0, bias_units, centred(30.0), y, ties="AVSS")

    # first-stage loads, ABBA with dummies
    y = row.top + 1.6
    a = (6, 1.0, "AVSS", "s3p", "nbd")
    b = (6, 1.0, "AVSS", "s3n", "nbd")
    dummy = (2, 1.0, "AVSS", "AVSS", None)
    row = mos_row(wiring, "nmos", 4.0, [dummy, a, b, b, a, dummy], centred(48.0), y, ties="AVSS")

    # first-stage cascodes, ABBA with dummies, and the reset clamp
    y = row.top + 1.6
    a = (3, 0.5, "s3p", "n1p", "vbc")
    b = (3, 0.5, "s3n", "n1n", "vbc")
    dummy = (2, 0.5, "AVSS", "AVSS", None)
    clamp = (1, 0.13, "n1p", "n1n", "RST")
    row = mos_row(wiring, "nmos", 4.0, [dummy, a, b, b, a, dummy, clamp], centred(25.0), y, ties="AVSS")

    # second stage and its cascodes
    y = row.top + 1.6
    units = [(5, 0.3, "x5p", "OUTP", "vbc2"), (6, 0.3, "AVSS", "x5p", "n1p"),
             (6, 0.3, "AVSS", "x5n", "n1n"), (5, 0.3, "x5n", "OUTN", "vbc2")]
    row = mos_row(wiring, "nmos", 7.0, units, centred(22.0), y, ties="AVSS")

    # miller networks and common-mode sense capacitors
    y = row.top + 2.0
    zero, lines_top = miller_network(wiring, width, y, 4, 35.0, 21.5)

    # input pair in its own well at the tail, a palindrome so that both centroids sit
    # at the middle; the inner taps keep every active area within 20 um of a well tie
    y = max(lines_top + 5.0, zero.top + 2.0)
    a = (4, 1.5, "tail", "n1p", "INP")
    b = (4, 1.5, "tail", "n1n", "INN")
    dummy = (2, 1.5, "tail", "tail", None)
    units = [dummy, a, b, "tap", b, a, "tap", a, b, "tap", b, a, dummy]
    row = mos_row(wiring, "pmos", 5.0, units, centred(88.0), y, ties="tail")
    box(cell, "NWell", row.left - 0.5, y - 0.8, row.right + 0.5, y + 5.8)

    # pmos under AVDD: tail share and common-mode mirror, tail and bias, output sources
    well_bottom = row.top + 2.2
    y = well_bottom + 2.5
    units = [(1, 0.3, "AVDD", "cmc", "cmc"), (6, 0.3, "AVDD", "tail", "cmc"), (1, 0.3, "AVDD", "cmo", "cmo")]
    row = mos_row(wiring, "pmos", 2.0, units, centred(12.0), y, ties="AVDD")
    y = row.top + 1.6
    units = [(4, 1.0, "AVDD", "vbc2", "VBP"), (12, 1.0, "AVDD", "tail", "VBP"), (4, 1.0, "AVDD", "nbd", "VBP")]
    row = mos_row(wiring, "pmos", 4.0, units, centred(34.0), y, ties="AVDD")
    y = row.top + 1.6
    units = [(25, 1.0, "AVDD", "OUTP", "VBP"), "tap", (25, 1.0, "AVDD", "OUTN", "VBP")]
    row = mos_row(wiring, "pmos", 4.0, units, centred(76.0), y, ties="AVDD")
    y = row.top + 1.6
    units = [(25, 1.0, "AVDD", "OUTN", "VBP"), "tap", (25, 1.0, "AVDD", "OUTP", "VBP")]
    row = mos_row(wiring, "pmos", 4.0, units, centred(76.0), y, ties="AVDD")
    box(cell, "NWell", 1.0, well_bottom, width - 1.0, row.top - 1.4)

    # vertical tracks, p side mirrored by n side
    left = ["AVSS", "AVDD", "zp", "OUTP", "n1p", "s3p", "INP"]
    middle = ["vbc2", "vbc", "nr", "nbd", "VCM", "cms", "cmc", "cmo", "RST", "tail", "VBP"]
    right = ["INN", "s3n", "n1n", "OUTN", "zn", "AVDD", "AVSS"]
    track_order(wiring, left + middle + right, width)
    wiring.finish(["INP", "INN", "OUTP", "OUTN", "VCM", "VBP", "RST", "AVDD", "AVSS"])
    return cell



layout = new_layout()
write_block(globals(), "ota1", draw_ota1(layout), (480, 920))
