"""OTA2, drawn: klayout -zz -r layout/ota2.py -rd out=FOLDER [-rd pictures=doc]"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import *  # noqa: E402,F403  the shared primitives of the drawn blocks


def draw_ota2(layout):
    cell = layout.create_cell("ota2")
    wiring = Wiring(cell)
    width = 95.0

    def centred(row_width):
        return (width - row_width) / 2

    # sink bias resistor between the common-mode sense resistors
    sense = resistor_bank(wiring, "rppd", [(6, 48.335, 0.5, "OUTP", "cms")], x0=centred(63.0), y0=8.0, spacing=1.5,
                          first_level=2)
    bank = resistor_bank(wiring, "rsil", [(30, 47.665, 1.0, "nsc", "ns")], x0=sense.right + 3.0, y0=8.0, spacing=1.3)
    resistor_bank(wiring, "rppd", [(6, 48.335, 0.5, "OUTN", "cms")], x0=bank.right + 3.0, y0=8.0, spacing=1.5,
                  first_level=2)

    # nmos bias and common-mode amplifier
    y = bank.top + 6.5
    units = [(2, 2.0, "AVSS", "ns", "ns"), (4, 1.0, "AVSS", "nb", "nb"), (8, 1.0, "AVSS", "cmt", "nb"),
             (2, 1.0, "cmt", "cmc", "cms"), (2, 1.0, "cmt", "cmo", "VCM"), (8, 1.0, "AVSS", "cmt", "nb")]
    row = mos_row(wiring, "nmos", 4.0, units, centred(47.3), y, ties="AVSS")

    # output sinks over two rows, each half crossed, and their cascodes
    y = row.top + 1.6
    units = [(10, 2.0, "AVSS", "x7n", "ns"), "tap", (10, 2.0, "AVSS", "x7p", "ns")]
    row = mos_row(wiring, "nmos", 4.0, units, centred(54.4), y, ties="AVSS")
    y = row.top + 1.6
    units = [(10, 0.5, "x7p", "OUTP", "nsc"), (10, 2.0, "AVSS", "x7p", "ns"),
             (10, 2.0, "AVSS", "x7n", "ns"), (10, 0.5, "x7n", "OUTN", "nsc")]
    row = mos_row(wiring, "nmos", 4.0, units, centred(72.4), y, ties="AVSS")

    # tail with the reset clamp at its middle
    y = row.top + 1.6
    units = [(17, 1.0, "AVSS", "tail", "nb"), (1, 0.13, "n1p", "n1n", "RST"), (17, 1.0, "AVSS", "tail", "nb")]
    row = mos_row(wiring, "nmos", 4.0, units, centred(53.5), y, ties="AVSS")

    # input pair, ABBA, its dummies on AVSS with the bulk so that LVS drops them, and a
    # substrate tap at its middle that keeps every part of the row within 20 um of a tie
    y = row.top + 1.6
    a = (3, 3.0, "tail", "n1p", "INP")
    b = (3, 3.0, "tail", "n1n", "INN")
    dummy = (2, 3.0, "AVSS", "AVSS", None)
    row = mos_row(wiring, "nmos", 6.0, [dummy, a, b, "tap", b, a, dummy], centred(65.3), y, ties="AVSS",
                  order=["AVSS", None, "n1p", "tail", "n1n"], matched=("n1p", "n1n"))

    # miller networks and common-mode sense capacitors
    y = row.top + 2.0
    zero, lines_top = miller_network(wiring, width, y, 6, 41.665, 21.5)

    # first-stage loads: the loop's share ABBA, and the one-finger fixed share mirrored
    # at the middle, between inner taps that keep the row within 20 um of a well tie
    well_bottom = max(lines_top + 2.0, zero.top + 1.0)
    y = well_bottom + 2.5
    a = (2, 0.5, "AVDD", "n1p", "cmc")
    b = (2, 0.5, "AVDD", "n1n", "cmc")
    dummy = (2, 0.5, "AVDD", "AVDD", None)
    units = [dummy, a, b, "tap", (1, 1.0, "AVDD", "n1p", "VBP"), (1, 1.0, "AVDD", "n1n", "VBP"), "tap", b, a, dummy]
    row = mos_row(wiring, "pmos", 4.0, units, centred(45.6), y, ties="AVDD", order=["n1p", "AVDD", "n1n"],
                  matched=("n1p", "n1n"))

    # second stage, ABBA on each side of a tap
    y = row.top + 1.6
    a = (4, 0.5, "AVDD", "OUTP", "n1p")
    b = (4, 0.5, "AVDD", "OUTN", "n1n")
    row = mos_row(wiring, "pmos", 4.0, [a, b, b, a, "tap", a, b, b, a], centred(41.6), y, ties="AVDD",
                  order=["OUTP", "AVDD", "OUTN"], matched=("OUTP", "OUTN"))

    # pmos bias and common-mode mirror
    y = row.top + 1.6
    units = [(4, 1.0, "AVDD", "nb", "VBP"), (2, 0.5, "AVDD", "cmc", "cmc"), (2, 0.5, "AVDD", "cmo", "cmo"),
             (4, 1.0, "AVDD", "nsc", "VBP")]
    row = mos_row(wiring, "pmos", 4.0, units, centred(29.3), y, ties="AVDD")
    box(cell, "NWell", 1.0, well_bottom, width - 1.0, row.top - 1.4)

    # vertical tracks, p side mirrored by n side
    left = ["AVSS", "AVDD", "zp", "OUTP", "n1p", "x7p", "INP"]
    middle = ["nsc", "ns", "nb", "VCM", "cms", "cmc", "cmo", "RST", "tail", "VBP"]
    right = ["INN", "x7n", "n1n", "OUTN", "zn", "AVDD", "AVSS"]
    track_order(wiring, left + middle + right, width)
    wiring.finish(["INP", "INN", "OUTP", "OUTN", "VCM", "VBP", "RST", "AVDD", "AVSS"])
    return cell


layout = new_layout()
write_block(globals(), "ota2", draw_ota2(layout), (480, 920))
