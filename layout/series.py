# PARCEL series path layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import klayout.db as db  # noqa: E402
from draw import GAP, GATPOLY, METAL2, NWELL, SPINE, TAP_SPAN, Drawing, Row, read_schematic  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCHEMATIC = os.path.join(HERE, "..", "circuits", "series.spice")

PMOS = "sg13_hv_pmos"
THICK_OXIDE = (44, 0)

# devices taller than this get taps above them too (um)
TALL = 8.0

# dummies, each with every terminal on its row's well
MIRROR_DUMMY = (PMOS, ["v1"] * 4, {"w": "23u", "l": "1u"})
DIODE_DUMMY = (PMOS, ["v1"] * 4, {"w": "0.75u", "l": "2u"})
SPLIT_DUMMY = (PMOS, ["limited"] * 4, {"w": "20u", "l": "1u"})
REPLICA_DUMMY = (PMOS, ["limited"] * 4, {"w": "0.5u", "l": "1u"})

# floorplan, bottom to top
# A list in a row is a matched group, drawn with no tap inside it. (name, n) is n fingers of a
# folded device, so that a small device can sit between the two halves of a large one.
RESISTOR_ROW = ["Xrs2", "Xrs1"]

# start-up current and its hand-over
START_ROW = ["Xns1", "Xns2", "Xnso", "Xsda", "Xsdb", "Xndis", "Xndb", "Xbd", "Xbo", "Xcn", "Xmc", "Xgd"]

# the bias_ref mirror with Xnb0 in its middle, then the edge path
BIAS_ROW = [
    "Xnsg", "Xnb2", "Xnb1",
    ["Xrbs", "Xal2", "Xnie", "Xnie2", "Xnb0", "Xnib", "Xnie3", "Xrk", "Xarbs"],
    "Xncg", "Xncl", "Xnrs", "Xnrg", "Xskn", "Xshn",
]

# gap latch, request inverters and the set enables
LOGIC_ROW = [
    "Xirn", "Xclr", "Xrst", "Xrdn1", "Xrdn2", "Xrbl", "Xarn1", "Xarn2", "Xarbl", "Xaln",
    "Xset2", "Xset1", "Xset3", "Xset4", "Xln1", "Xln2",
    "Xi1n", "Xi2n", "Xi5n", "Xi4n", "Xi3n",
]

# PMOS rows, one well each, tied to the row's bulk net
V2_ROW = [
    "Xpb", "Xpcp",
    "Xrdp1", "Xrdp2", "Xrdp3", "Xarp1", "Xarp2", "Xarp3", "Xalp", "Xirp",
    "Xi1p", "Xi2p", "Xi5p", "Xi3p",
]
WELL_ROW = ["Xshp", "Xpwa", "Xpwb", "Xpwl", "Xlp1", "Xlp2", "Xi4p", "Xmsw", "Xpsw"]

# Xmr and its copies between the two halves of Xms, ringed by dummies
SPLIT_ROW = [
    [SPLIT_DUMMY, ("Xms", 5), REPLICA_DUMMY, "Xmr2", "Xmr", "Xmr3", REPLICA_DUMMY, ("Xms", 5), SPLIT_DUMMY],
]

# Xmd between the halves of Xmo, with Xrep as the twelfth finger beside it, ringed by dummies
V1_ROW = [
    [MIRROR_DUMMY, ("Xmo", 6), DIODE_DUMMY, "Xmd", DIODE_DUMMY, "Xrep", ("Xmo", 5), MIRROR_DUMMY],
    "Xri", "Xrd", "Xpc", "Xpdet", "Xal1", "Xrc", "Xcen",
]

# start-up supply and the long devices on V1, in a well of their own
V1_START_ROW = [["Xcpa"], ["Xcpb"], "Xgp", "Xpsu", "Xpsd", "Xbp", "Xpst"]

# The gap latch, its requests and enables swing rail to rail within nanoseconds: their tracks lie
# at one edge of every channel, apart from the rest by a supply track.
FAST = [
    "gap", "gap_early", "latched", "latched_bar", "replica_low", "replica_high_bar", "switch_gate",
    "ready", "armed", "collapsed", "at_limit_bar", "release", "ref_bar", "start_off",
]

# Nodes that hold a sample or carry a few nA lie at the other edge, apart from the rest by a
# second supply track or a spare one. At a gap's start mirror, held and start_off fall with V1
# by 0.7 V while sink_gate samples bias_ref, and about 20 fF from them pulled the sample 80 mV
# low, which released the latch 8 us into every long gap.
QUIET = [
    "bias_ref", "sink_gate", "iref_gate", "cascode", "bias_high", "bias_low",
    "sense", "quiet_sense", "high_sense",
]

# capacitors, each over the device that it serves
CAP_ROWS = [
    [("Xcb", "Xmo"), ("Xccas", "Xpc"), ("Xcd", "Xcen")],
    [("Xcx", "Xmo"), ("Xcw", "Xmd"), ("Xcr", "Xrep")],
]

# The latch's and the set enables' small capacitors lie between the logic row and the V2 row,
# beside the devices that they load: a spine up to the capacitor rows tripled the load of armed,
# which then charged too slowly to latch a second gap 1.5 us after a return.
LOGIC_CAPS = [("Xcdn", "Xln1"), ("Xcup", "Xln2"), ("Xcar", "Xarn1"), ("Xcrd", "Xrdn1"),
              ("Xch", "Xshn"), ("Xck", "Xskn")]

# grid places kept free beside a quiet net's spine, and beside any spine next to it
QUIET_ROOM = 4

# rhigh units of 17 um: 5 for Xrs2, 10 for Xrs1
RESISTOR_UNIT = 17.0

# ports, then every net that a bench reads or steers
LABELS = [
    "v1", "v2", "iref", "ref_ok", "gap", "vss",
    "armed", "armed_quiet", "bias_high", "bias_low", "bias_ref", "boost_ref", "cascode",
    "collapsed_pull", "edge", "gap_early", "held", "high_sense", "iref_gate", "latched",
    "latched_bar", "limited", "mirror", "quiet_sense", "ramp", "ready", "ready_quiet",
    "ready_supply", "ref_bar", "release", "replica_high_bar", "replica_low", "return_drain",
    "sense", "sink_gate", "start_gate", "start_loop", "start_off", "start_out", "start_supply",
    "switch_gate", "switched", "well",
]


class SeriesDrawing(Drawing):
    """Drawing with mixed rows: lone devices between taps, and matched groups with dummies.

    quiet: nets whose tracks lie at the far edge of each channel, apart from the fast nets' edge.
    """

    def __init__(self, *args, quiet=(), **kwargs):
        super().__init__(*args, **kwargs)
        self.quiet = list(quiet)
        self.drawn_fingers = {}

    def part(self, name, count):
        """count fingers of a folded device, under a name of their own."""
        model, nets, params = self.devices[name]
        total = self.fingers[name]
        width = float(params["w"].rstrip("u")) * count / total
        piece = f"{name}.{sum(1 for key in self.fingers if key.startswith(name + '.')) + 1}"
        self.fingers[piece] = count
        self.drawn_fingers[name] = self.drawn_fingers.get(name, 0) + count
        return piece, model, nets, dict(params, w=f"{width:g}u")

    def entry(self, item):
        if isinstance(item, str):
            return (item, *self.device(item))
        if isinstance(item, tuple) and isinstance(item[0], str) and isinstance(item[1], int):
            return self.part(*item)
        return (None, *item)

    def row(self, name, items, tap, well=False):
        """Lone devices and matched groups left to right, with taps of net tap between them."""
        row = Row(self, name)
        tap_cell = self.pcell("ntap1" if well else "ptap1", {"w": "1u", "l": "1u"})

        # place a tap and note its stub
        def put_tap(x):
            row.place(tap_cell, x, 0)
            row.below.append((tap, x + 0.5, 0.08))

        put_tap(0.0)
        x = 1.0 + 2 * GAP
        last_tap = x
        for item in items:
            group = item if isinstance(item, list) else [item]
            entries = [self.entry(member) for member in group]
            span = sum(self.extent(model, params, name) + GAP for name, model, _, params in entries)
            if x + span - last_tap > TAP_SPAN and x > last_tap:
                put_tap(x + GAP)
                x += 1.0 + 3 * GAP
                last_tap = x
            middle = x + span / 2
            for device, model, nets, params in entries:
                start = x
                x = self.mos(row, x, device, model, nets, params, tap) + GAP
                if self.height(model, params, device) > TALL and x - GAP - start <= TAP_SPAN:
                    self.top_taps(row, start, x - GAP, model, params, device, tap)
                elif span > 30.0 and start <= middle < x:
                    self.top_taps(row, start, x - GAP, model, params, device, tap)
        x += GAP
        put_tap(x)

        # one thick-oxide region over the whole row, so that no gap between devices is too narrow
        bbox = row.cell.bbox()
        row.box(THICK_OXIDE, bbox.left * 0.001 - 0.3, bbox.bottom * 0.001 - 0.3,
                bbox.right * 0.001 + 0.3, bbox.top * 0.001 + 0.3)
        if well:
            # Well 2.5 um past every tap, as in Drawing.mos_row
            bbox = row.cell.bbox()
            row.box(NWELL, -2.5, -2.5, x + 3.5, bbox.top * 0.001 + 2.5)
        return row

    def cell_of(self, model, params, name):
        kind = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}[model]
        return self.pcell(kind, {"w": params["w"], "l": params["l"], "ng": self.fingers.get(name, 1)})

    def extent(self, model, params, name):
        """Width of a device's PCell, in um."""
        return self.cell_of(model, params, name).bbox().width() * 0.001

    def height(self, model, params, name):
        return self.cell_of(model, params, name).bbox().height() * 0.001

    def top_taps(self, row, x0, x1, model, params, name, tap):
        """Taps above a device, for latch-up.

        Drawing.mos puts taps over devices wider than TAP_SPAN only, so the tall fingers of the
        mirrors and the middle of a matched group would lie too far from the taps at the row's ends.
        """
        cell = self.cell_of(model, params, name)
        top = max(box.top for box in self.boxes(cell, GATPOLY)) * 0.001
        tap_cell = self.pcell("ntap1" if model.endswith("pmos") else "ptap1", {"w": "1u", "l": "1u"})
        width = x1 - x0
        shares = (0.5,) if width < 4.0 else (0.25, 0.75)
        for share in shares:
            tx = x0 + width * share - 0.5
            if width < 4.0:
                tx = x0 + width * share + 0.9
            row.place(tap_cell, tx, top + 0.7)
            row.above.append((tap, tx + 0.5, top + 1.62))

    def stack(self, rows, y):
        """Drawing.stack with the quiet nets' tracks at the far edge of each channel.

        Drawing.stack orders a channel through draw.apart, which knows fast nets only, so the
        order is swapped for this call.
        """
        plain = draw.apart
        draw.apart = self.order_tracks
        try:
            return super().stack(rows, y)
        finally:
            draw.apart = plain

    def order_tracks(self, nets, fast_nets, supply_nets):
        """Fast nets, a supply track, the rest, a second supply track, then the quiet nets.

        A spare track (None) stands in where a channel has no supply track to spare.
        """
        fast = [net for net in nets if net in fast_nets]
        quiet = [net for net in nets if net in self.quiet]
        supplies = [net for net in nets if net in supply_nets]
        rest = [net for net in nets if net not in fast + quiet + supplies]
        groups = [group for group in (fast, rest, quiet) if group]
        if len(groups) < 2:
            return supplies + (groups[0] if groups else [])
        order = []
        for index, group in enumerate(groups):
            if index:
                order.append(supplies.pop(0) if supplies else None)
            order += group
        return supplies + order if not fast else order[:len(fast)] + supplies + order[len(fast):]

    def free_spine(self, want, y0, y1, taken):
        """Drawing.free_spine with room beside every spine, and more beside a quiet net's.

        The spines run up to 300 um side by side: at the plain pitch iref_gate took 15 fF from
        its neighbour, and at twice that pitch held's spine still gave sink_gate 8.5 fF.
        """
        net = next(self.spine_nets, None)
        if net is None or len(taken) != len(self.spines):
            raise SystemExit("spines placed out of the order of Drawing.wire")
        room = []
        for (tx, ty0, ty1), other in zip(taken, self.spines):
            places = QUIET_ROOM if net in self.quiet or other in self.quiet else 1
            room += [(tx + SPINE * step, ty0, ty1) for step in range(-places, places + 1) if step]
        x = super().free_spine(want, y0, y1, taken + room)
        self.spines.append(net)
        return x

    def wire(self):
        """Drawing.wire, then the notches between close via pads on one track filled."""
        # the nets that get a spine, in the order that Drawing.wire places them
        spread = {}
        for channel in self.channels:
            for net in channel["tracks"]:
                spread[net] = spread.get(net, 0) + 1
        order = list(dict.fromkeys(self.labels_wanted + sorted(spread)))
        self.spine_nets = iter([net for net in order if spread.get(net, 0) >= 2])
        self.spines = []
        super().wire()
        index = self.layout.layer(*METAL2)
        pads = {}
        for shape in self.top.shapes(index).each():
            box = shape.box
            if box.width() == box.height() == 290:
                pads.setdefault(box.center().y, []).append(box)

        # A spine's via can land beside a stub's via on the same track, less than M2.b apart.
        for y, boxes in pads.items():
            boxes.sort(key=lambda box: box.left)
            for left, right in zip(boxes, boxes[1:]):
                if 0 < right.left - left.right < 250:
                    self.top.shapes(index).insert(db.Box(left.left, left.bottom, right.right, right.top))

    def check_parts(self):
        """Every folded device is drawn with all its fingers."""
        for name, count in self.drawn_fingers.items():
            if count != self.fingers[name]:
                raise SystemExit(f"{name}: {count} fingers drawn, {self.fingers[name]} in the schematic")
            self.placed.add(name)


def build():
    # fold every device into the fingers that the schematic gives it
    devices = read_schematic(SCHEMATIC, "series")
    fingers = {name: int(params["ng"]) for name, (_, _, params) in devices.items() if "ng" in params}
    series = SeriesDrawing("series", SCHEMATIC, LABELS, fingers=fingers, fast=FAST, quiet=QUIET,
                           supplies=("vss", "v2", "v1"))
    below = [
        series.resistor_row("resistors", RESISTOR_ROW, kind="rhigh", unit=RESISTOR_UNIT, row_units=17),
        series.row("start", START_ROW, "vss"),
        series.row("bias", BIAS_ROW, "vss"),
        series.row("logic", LOGIC_ROW, "vss"),
    ]
    above = [
        series.row("pmos_v2", V2_ROW, "v2", well=True),
        series.row("pmos_split", SPLIT_ROW, "limited", well=True),
        series.row("pmos_well", WELL_ROW, "well", well=True),
        series.row("pmos_v1_start", V1_START_ROW, "v1", well=True),
        series.row("pmos_v1", V1_ROW, "v1", well=True),
    ]
    series.check_parts()

    # capacitors, placed by the x of the devices that they serve
    where = {}
    for row in below + above:
        where.update(row.where)
    where.update({name.split(".")[0]: x for name, x in where.items() if name and name.endswith(".1")})
    logic_caps = series.cap_row("logic_capacitors", sorted(LOGIC_CAPS, key=lambda place: where[place[1]]), where)
    caps = [series.cap_row(f"capacitors_{k}", places, where) for k, places in enumerate(CAP_ROWS)]

    series.stack([(row, None) for row in below + [logic_caps] + above + caps], 0.0)
    series.finish()
    return series


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "series.gds")
    build().write(out)


if __name__ == "__main__":
    main()
