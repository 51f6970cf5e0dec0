# PARCEL coarse clamp layout
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import METAL1, METAL2, METAL3, VIA1, VIA2, Drawing, Row  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCHEMATIC = os.path.join(HERE, "..", "circuits", "clamp.spice")

THICK_OXIDE = (44, 0)

# The sense resistor Xrs and the inverter load Xrl share one row of 40 um rhigh units, Xrs at the
# left end, under the sense devices, so that the clamp level tracks the resistor's spread.
HIGH_ROW = ["Xrs", "Xrl"]
HIGH_UNIT = 40.0
HIGH_UNITS = 64

# Xrp folded into two rppd units, beside the NMOS row
LOW_ROW = ["Xrp"]
LOW_UNIT = 29.0
LOW_UNITS = 4
LOW_X = 30.0

# Xpf copies Xpi, so the two sit side by side in one well on v1, in the same orientation. Xp1 has
# its well on a and gets a row of its own.
INVERTER_ROW = ["Xpi", "Xpf"]
STACK_ROW = ["Xp1"]
NMOS_ROW = ["Xn1", "Xfs", "Xed", "Xen"]

# Xed is drawn drain up, so that f joins Xfs and Xed in the channel below the NMOS row and does
# not climb past Xen. f must rise within a 2 mA edge to release g, and every femtofarad on it
# delays that.
FLIPPED = {"Xed"}

CAP_ROW = [("Xcc", "start"), ("Xcg", "start"), ("Xce", "start")]

# bypass device, far from the sense stack
BYPASS = "Xmb"
BYPASS_X = 70.0
BYPASS_FINGERS = 10
# 2 mA: Metal2 takes 2 mA/um and Via1 0.4 mA a cut (kit tech LEF), so each strip carries its
# 0.4 mA on a 0.4 um Metal2 finger with a via every 0.6 um, into 2 um buses.
FINGER = 0.4
BUS = 2.0
VIA_PITCH = 0.6
BUS_REACH = 2.0
RING = 0.6
RING_GAP = 1.2

# ports, then every net that a bench reads or steers
LABELS = ["v1", "byp", "vss", "g", "a", "b", "h", "f", "e"]


def plain_schematic(path):
    """A copy of the schematic with its ';' comments turned into '$' ones, which draw reads."""
    text = "".join(line.replace(" ;", " $") for line in open(path))
    handle, copy = tempfile.mkstemp(suffix=".spice", text=True)
    with os.fdopen(handle, "w") as out:
        out.write(text)
    return copy


class ClampDrawing(Drawing):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.ports = {}
        self.bypass_at = (0.0, 0.0)

    def cover(self, row):
        """One thick-oxide marker over a MOS row. The devices' own markers, 0.8 um apart, would
        leave gaps that TGO.e (0.86 um) refuses."""
        bbox = row.cell.bbox()
        row.box(THICK_OXIDE, bbox.left * 0.001 - 0.3, bbox.bottom * 0.001 - 0.3,
                bbox.right * 0.001 + 0.3, bbox.top * 0.001 + 0.3)
        return row

    def fill_notches(self):
        """Fill the track between two vias of one net closer than a via and a space (M2.b)."""
        spine_x = {net: x for net, (layer, x, _) in self.labels.items() if layer == METAL3}
        for channel in self.channels:
            for net, y in channel["tracks"].items():
                xs = sorted({x for stub_net, x, _ in channel["stubs"] if stub_net == net}
                            | ({spine_x[net]} if net in spine_x else set()))
                for x0, x1 in zip(xs, xs[1:]):
                    if x1 - x0 < 0.5:
                        self.box(METAL2, x0, y - 0.145, x1, y + 0.145)

    def row_via(self, row, cut, x, y, lower, upper):
        """A via cut with its two metal pads, drawn in a row."""
        row.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, upper):
            row.box(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def bypass_row(self, name):
        """The bypass device in its own substrate ring, with Metal2 fingers over its strips, drains
        down to the byp bus and sources up to the vss bus, both buses reaching out past the ring
        to the right. The gate climbs over the vss bus and the ring on Metal3."""
        row = Row(self, name)
        model, nets, params = self.device(BYPASS)
        right = self.mos(row, 0.0, BYPASS, model, nets, params, "vss")
        gate, gx, gy = row.above[0]
        row.below, row.above = [], []
        cell = self.pcell("nmosHV", {"w": params["w"], "l": params["l"], "ng": BYPASS_FINGERS})
        left = -cell.bbox().left * 0.001
        strips = sorted(self.boxes(cell, METAL1), key=lambda b: b.left)
        height = strips[0].top * 0.001
        drain_bus = (-1.0 - BUS, -1.0)
        source_bus = (height + 1.0, height + 1.0 + BUS)

        # fingers and their vias
        vias = int((height - 0.3) / VIA_PITCH)
        for k, strip in enumerate(strips):
            x = left + strip.center().x * 0.001
            for n in range(vias + 1):
                y = round((0.29 + n * (height - 0.6) / vias) * 200) / 200
                self.row_via(row, VIA1, x, y, METAL1, METAL2)
            if k % 2:
                row.box(METAL2, x - FINGER / 2, drain_bus[1] - 0.1, x + FINGER / 2, height - 0.1)
            else:
                row.box(METAL2, x - FINGER / 2, 0.0, x + FINGER / 2, source_bus[0] + 0.1)

        # ring
        x0, x1 = -RING_GAP - RING, right + RING_GAP
        y0, y1 = drain_bus[0] - RING_GAP - RING, source_bus[1] + RING_GAP + RING
        side = self.pcell("ptap1", {"w": f"{RING}u", "l": f"{y1 - y0:.3f}u"})
        across = self.pcell("ptap1", {"w": f"{x1 - x0 - 2 * RING - 0.8:.3f}u", "l": f"{RING}u"})
        for x in (x0, x1 - RING):
            row.place(side, x, y0)
        for y in (y0, y1 - RING):
            row.place(across, x0 + RING + 0.4, y)
            row.box(METAL1, x0 + 0.22, y + 0.22, x1 - 0.22, y + RING - 0.22)
        row.above.append(("vss", x0 + RING / 2, y1 - RING / 2))

        # buses, out to the ports on the right, the vss bus tied to the ring on its way
        first = left + strips[0].center().x * 0.001 - FINGER / 2
        end = x1 + BUS_REACH
        row.box(METAL2, first + 0.83, drain_bus[0], end, drain_bus[1])
        row.box(METAL2, first, source_bus[0], end, source_bus[1])
        for y in (source_bus[0] + 0.4, sum(source_bus) / 2, source_bus[1] - 0.4):
            self.row_via(row, VIA1, x1 - RING / 2, y, METAL1, METAL2)
        self.ports["byp"] = (end - 0.5, sum(drain_bus) / 2)
        self.ports["vss"] = (end - 0.5, sum(source_bus) / 2)

        # gate over the vss bus and the ring on Metal3
        top = y1 + 0.6
        for y in (gy, top):
            self.row_via(row, VIA1, gx, y, METAL1, METAL2)
            self.row_via(row, VIA2, gx, y, METAL2, METAL3)
            row.box(METAL2, gx - 0.3, y - 0.145, gx + 0.3, y + 0.145)
        row.box(METAL1, gx - 0.3, gy - 0.145, gx + 0.3, gy + 0.145)
        row.box(METAL3, gx - 0.1, gy, gx + 0.1, top)
        row.blocks.append((gx - 0.3, gy - 0.3, gx + 0.3, top + 0.3))
        row.above.append((gate, gx, top))
        return row

    def beside(self, row, other, x):
        """Put another row's cell into a row at x, with its stubs and via stacks."""
        row.place(other.cell, x, 0.0)
        row.below += [(net, sx + x, sy) for net, sx, sy in other.below]
        row.above += [(net, sx + x, sy) for net, sx, sy in other.above]
        row.blocks += [(bx0 + x, by0, bx1 + x, by1) for bx0, by0, bx1, by1 in other.blocks]
        row.where.update({device: where + x for device, where in other.where.items()})

    def finish(self):
        missing = sorted(set(self.devices) - self.placed)
        if missing:
            raise SystemExit(f"devices not placed: {' '.join(missing)}")
        self.wire()
        self.fill_notches()
        # port labels on the buses, moved to where the bypass was placed
        for net, (x, y) in self.ports.items():
            self.labels[net] = (METAL2, x + self.bypass_at[0], y + self.bypass_at[1])
        self.label()


def build():
    schematic = plain_schematic(SCHEMATIC)
    try:
        clamp = ClampDrawing("clamp", schematic, LABELS, fingers={BYPASS: BYPASS_FINGERS},
                             flipped=FLIPPED, supplies=("vss", "v1"))
    finally:
        os.remove(schematic)

    # resistors, then the sense stack beside Xrs
    high = clamp.resistor_row("rhigh", HIGH_ROW, kind="rhigh", unit=HIGH_UNIT, row_units=HIGH_UNITS)
    inverter = clamp.cover(clamp.mos_row("inverter", INVERTER_ROW, "v1", well=True))
    stack = clamp.cover(clamp.mos_row("stack", STACK_ROW, "a", well=True))
    nmos = clamp.cover(clamp.mos_row("nmos", NMOS_ROW, "vss"))

    # Xrp and the bypass device beside the NMOS row, which Xen makes 50 um tall
    clamp.beside(nmos, clamp.resistor_row("rppd", LOW_ROW, unit=LOW_UNIT, row_units=LOW_UNITS), LOW_X)
    clamp.beside(nmos, clamp.bypass_row("bypass"), BYPASS_X)
    caps = clamp.cap_row("capacitors", CAP_ROW, {"start": 2.0})
    clamp.stack([(high, None), (inverter, None), (stack, None), (nmos, None), (caps, None)], 0.0)
    placed = [inst for inst in clamp.top.each_inst() if inst.cell_index == nmos.cell.cell_index()]
    clamp.bypass_at = (BYPASS_X, placed[0].trans.disp.y * 0.001)
    clamp.finish()
    return clamp


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "clamp.gds")
    build().write(out)


if __name__ == "__main__":
    main()
