# PARCEL coarse clamp layout
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import METAL1, METAL2, METAL3, VIA1, Drawing, Row  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCHEMATIC = os.path.join(HERE, "..", "circuits", "clamp.spice")

THICK_OXIDE = (44, 0)

# The sense resistor Xrs and the inverter load Xrl share one row of 40 um rhigh units, Xrs at the
# left end, under the sense devices, so that the clamp level tracks the resistor's spread.
HIGH_ROW = ["Xrs", "Xrl"]
HIGH_UNIT = 40.0
HIGH_UNITS = 64

# Xrp folded into four rppd units
LOW_ROW = ["Xrp"]
LOW_UNIT = 14.5
LOW_UNITS = 6

# Xpf copies Xpi, so the two sit side by side in one well on v1, in the same orientation. Xp1 has
# its well on a and gets a row of its own.
INVERTER_ROW = ["Xpi", "Xpf"]
STACK_ROW = ["Xp1"]
NMOS_ROW = ["Xn1", "Xfs", "Xed", "Xen"]

CAP_ROW = [("Xcc", "start"), ("Xcg", "start"), ("Xce", "start")]

# bypass device, far from the sense stack
BYPASS = "Xmb"
BYPASS_X = 78.0
BYPASS_FINGERS = 10
# 2 mA: Metal2 takes 2 mA/um and Via1 0.4 mA a cut (kit tech LEF), so each strip carries its
# 0.4 mA on a 0.4 um Metal2 finger with a via every 0.6 um, into 2 um buses.
FINGER = 0.4
BUS = 2.0
VIA_PITCH = 0.6
BUS_REACH = 4.0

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

    def bypass_row(self, name, x0):
        """The bypass device with Metal2 fingers over its strips, drains down to the byp bus and
        sources up to the vss bus, both buses reaching out past its ring to the right."""
        row = Row(self, name)
        model, nets, params = self.device(BYPASS)
        right = self.mos(row, x0, BYPASS, model, nets, params, "vss")
        row.below = []
        cell = self.pcell("nmosHV", {"w": params["w"], "l": params["l"], "ng": BYPASS_FINGERS})
        left = x0 - cell.bbox().left * 0.001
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
                row.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                row.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            if k % 2:
                row.box(METAL2, x - FINGER / 2, drain_bus[1] - 0.1, x + FINGER / 2, height)
            else:
                row.box(METAL2, x - FINGER / 2, 0.0, x + FINGER / 2, source_bus[0] + 0.1)

        # buses, out to the ports on the right
        first = left + strips[0].center().x * 0.001 - FINGER / 2
        end = right + BUS_REACH
        row.box(METAL2, first + 0.83, drain_bus[0], end, drain_bus[1])
        row.box(METAL2, first, source_bus[0], end, source_bus[1])
        self.ports["byp"] = (row, end - 0.5, sum(drain_bus) / 2)
        self.ports["vss"] = (row, end - 0.5, sum(source_bus) / 2)

        # vss bus down to the channel above at both ends, clear of the gate stub
        for x in (first + 0.3, end - BUS_REACH + 0.2):
            y = sum(source_bus) / 2
            row.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            row.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            row.above.append(("vss", x, y))
        return row, right

    def finish(self):
        missing = sorted(set(self.devices) - self.placed)
        if missing:
            raise SystemExit(f"devices not placed: {' '.join(missing)}")
        self.wire()
        self.fill_notches()
        # port labels on the buses, moved to where the row was stacked
        for net, (row, x, y) in self.ports.items():
            placed = [inst for inst in self.top.each_inst() if inst.cell_index == row.cell.cell_index()]
            self.labels[net] = (METAL2, x, y + placed[0].trans.disp.y * 0.001)
        self.label()


def build():
    schematic = plain_schematic(SCHEMATIC)
    try:
        clamp = ClampDrawing("clamp", schematic, LABELS, fingers={BYPASS: BYPASS_FINGERS},
                             supplies=("vss", "v1"))
    finally:
        os.remove(schematic)

    # resistors, then the sense stack beside Xrs
    high = clamp.resistor_row("rhigh", HIGH_ROW, kind="rhigh", unit=HIGH_UNIT, row_units=HIGH_UNITS)
    low = clamp.resistor_row("rppd", LOW_ROW, unit=LOW_UNIT, row_units=LOW_UNITS)
    inverter = clamp.cover(clamp.mos_row("inverter", INVERTER_ROW, "v1", well=True))
    stack = clamp.cover(clamp.mos_row("stack", STACK_ROW, "a", well=True))
    nmos = clamp.cover(clamp.mos_row("nmos", NMOS_ROW, "vss"))
    caps = clamp.cap_row("capacitors", CAP_ROW, {"start": 2.0})
    y = clamp.stack([(high, None), (inverter, None), (stack, None), (nmos, None), (low, None), (caps, None)], 0.0)

    # bypass device in its own ring
    bypass, right = clamp.bypass_row("bypass", BYPASS_X)
    ring_x = BYPASS_X - 2.0
    ring_bottom = y + 1.5
    y = clamp.stack([(bypass, ring_x + 0.3)], ring_bottom + 1.2)
    clamp.ring(ring_x, ring_bottom, right + 2.0, y + 1.2)
    clamp.finish()
    return clamp


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "clamp.gds")
    build().write(out)


if __name__ == "__main__":
    main()
