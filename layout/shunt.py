# PARCEL fine shunt layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCHEMATIC = os.path.join(HERE, "..", "circuits", "shunt.spice")

# floorplan, bottom to top
# Every resistor row carries a dummy unit at each end, and short rows get more dummies, so that
# every row has the same length and every unit the same neighbours.
RESISTOR_ROWS = [
    ["Xr3"],
    ["Xr2b", "Xrs2"],
    ["Xr1", "Xrs3", "Xrs1", "Xrs0", "Xrsh"],
    ["Xr2a", "Xrs4"],
]

# PTAT pair, mn1 in the centre of the eight mn2 units, ringed by dummies
CENTROID = [
    [None, None, None, None, None],
    [None, "Xmn2a", "Xmn2b", "Xmn2c", None],
    [None, "Xmn2h", "Xmn1", "Xmn2d", None],
    [None, "Xmn2g", "Xmn2f", "Xmn2e", None],
    [None, None, None, None, None],
]
CENTROID_DUMMY = ("sg13_lv_nmos", ["vss", "vss", "vss", "vss"], {"w": "2u", "l": "8u"})

# Both MOS rows run in the same groups left to right, so that each group's wires stay short:
# hold gate, CTAT share with M6 and mq, input, iref and its sink, R2 current and ladder switches,
# core and start-up. The hold gate's halves sit one above the other at the left end, beside mq
# and the hold device, so that q and h, which the hold gate drives with 20 nA, stay a few
# microns long. mc1, the CTAT device (40 um long), lies under mq and M6, which sit side by side
# in the same orientation, and under the CTAT PMOS devices. The slew path sits at the right end
# of both rows, so that no device of the reference or the hold gate moves: at ss_cold the start's
# peak rose 7 mV for 10 fF more on gp.
NMOS_ROW = [
    "Xmqn", "Xmhb_n", "Xmha_n", "Xmhl_n", "Xmhold",
    "Xmc1", "Xmc2",
    "Xgi_n", "Xm7", "Xsw7", "Xm8", "Xsw8",
    "Xmns", "Xnpc", "Xmnr", "Xmnk", "Xmna",
    "Xsw4", "Xsw3", "Xsw2", "Xsw1", "Xsw0", "Xswh",
    "Xmcb", "Xmcas", "Xmsm", "Xmsd", "Xmss", "Xmsh", "Xmok_n",
    "Xsln", "Xsla", "Xsls", "Xsl8",
]
PMOS_ROW = [
    "Xmha_p", "Xmhb_p", "Xmhl_p",
    "Xmq", "Xm6", "Xmpc", "Xmp4", "Xmsy",
    "Xgi_p",
    "Xmp5", "Xmpc3", "Xmpk", "Xpcb", "Xmpa",
    "Xmp3", "Xmpc2",
    "Xmp1", "Xmp2", "Xmsk", "Xmsu", "Xmsi", "Xmok_p",
    "Xsl6", "Xsli",
]

# The wide M8 and its gap switch are folded into 5 um fingers, so that the NMOS row, and with it
# every net that crosses it, stays short. The reference's current sources keep one finger, as in
# the schematic: mp3 folded in two moved V2 by 19 mV at tt, since the kit's PMOS model changes
# with the width of a finger.
FINGERS = {"Xm8": 4, "Xsw8": 4}

# Devices drawn with their source and drain to the channel above and their gate below, so that
# h and q, between the two MOS rows, need not cross the NMOS row.
FLIPPED = {"Xmha_n", "Xmqn"}

# The gap logic and the slew path swing rail to rail: in every channel their tracks lie at one
# edge, apart from the rest by a supply track or a spare one, so that they do not couple into the
# hold gate's nodes or r2top.
FAST = ["gap", "gapb", "slew", "slew_sense"]

# each capacitor over the device of the PMOS row that it serves
CAP_ROW = [("Xc1", "Xm6"), ("Xcff", "Xm6"), ("Xcyc", "Xmp3"), ("Xcx", "Xmsu")]

# ports, then every net that a bench reads or steers
LABELS = [
    "v1", "v2", "byp", "iref", "ref_ok", "gap", "t0", "t1", "t2", "t3", "t4", "th", "vss",
    "r2top", "tap", "d", "gp", "gn", "sr", "x", "yc", "xc", "gc", "ns", "q", "h",
    "gk", "sc", "xs", "xh", "nw", "pc", "kr", "kg", "hp", "hn", "hl", "gapb", "s7", "s8",
    "s4", "s3", "s2", "s1", "s0", "sh", "slew", "slew_sense", "slew_tail",
]


def build():
    shunt = Drawing("shunt", SCHEMATIC, LABELS, fingers=FINGERS, flipped=FLIPPED, fast=FAST, supplies=("vss", "v2"))
    rows = []
    for k, segments in enumerate(RESISTOR_ROWS):
        rows.append((shunt.resistor_row(f"resistors_{k}", segments), None))
    ring_x = -1.4
    centroid_rows = [(shunt.centroid_row(f"ptat_{k}", devices, CENTROID_DUMMY), ring_x + 0.3)
                     for k, devices in enumerate(CENTROID)]
    rows.append((shunt.mos_row("nmos", NMOS_ROW, "vss"), None))
    rows.append((shunt.mos_row("pmos", PMOS_ROW, "v2", well=True), None))
    pmos = rows[-1][0]
    rows.append((shunt.cap_row("capacitors", CAP_ROW, pmos.where), None))

    # PTAT pair between the resistors and the NMOS row, inside its ring
    ring_bottom = shunt.stack(rows[:4], 0.0) + 1.5
    y = shunt.stack(centroid_rows, ring_bottom + 1.2)
    width = max(row.cell.bbox().right for row, _ in centroid_rows) * 0.001
    shunt.ring(ring_x, ring_bottom, width + 1.4, y + 1.2)
    shunt.stack(rows[4:], y + 2.7)
    shunt.finish()
    return shunt


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "shunt.gds")
    build().write(out)


if __name__ == "__main__":
    main()
