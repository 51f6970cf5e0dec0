# PARCEL comparator layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import GAP, METAL1, METAL2, MOS_CELLS, NWELL, Drawing, Row  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCHEMATIC = os.path.join(HERE, "..", "circuits", "comparator.spice")

# Every matched row is centred on this axis, a quarter of the spine pitch off the grid, so that
# the spines of each pair sit on the grid at equal distances either side of it.
AXIS = 27.75

# Matched devices are drawn as equal parallel units, which LVS merges back into the one device of
# the schematic. "dummy" is an unconnected unit of the same size, tied to the row's tap net.
UNITS = {"Xinp": 2, "Xinn": 2, "Xln": 4, "Xlp": 4, "Xun": 2, "Xup": 2}

# floorplan, bottom to top
# The input pair and the PMOS latch pair are ABBA, the NMOS latch pair ABBA twice, each with a
# dummy at both ends. All units keep the same orientation, so that their currents flow the same way.
INPUT_ROW = ["dummy", "Xinp", "Xinn", "Xinn", "Xinp", "dummy"]
NMOS_LATCH_ROW = ["dummy", "Xln", "Xlp", "Xlp", "Xln", "Xln", "Xlp", "Xlp", "Xln", "dummy"]
PMOS_LATCH_ROW = ["dummy", "Xun", "Xup", "Xup", "Xun", "dummy"]
PRECHARGE_ROW = ["Xrp", "Xrxn", "Xrxp", "Xrq"]
# The buffers and the NOR latch are mirrored about the axis too, set side left and reset side
# right, so that xn and xp see the same loads. The output driver sits in the middle.
LOGIC_PMOS_ROW = ["Xbsp", "Xlp1", "Xlp2", "Xop", "Xqp2", "Xqp1", "Xbrp"]
LOGIC_NMOS_ROW = ["Xbsn", "Xln1", "Xln2", "Xon", "Xqn2", "Xqn1", "Xbrn"]

# Track order in the channels of each row. Each order maps onto itself when the two sides are
# exchanged (p and q, xn and xp, set and reset, qh and ql, lm and qm, v2 and vtarget), so that
# both sides of a pair see the same neighbours. Dummies and taps are wired to the channel above
# to keep the order. The output is moved to the edge of its channels after this.
TRACKS = {
    "input": (["p", "tail", "q"], ["v2", "vss", "vtarget"]),
    "nmos_latch": (["xn", "p", "q", "xp"], ["xn", "vss", "xp"]),
    "pmos_latch": (["xn", "v2", "xp"], ["xp", "v2", "xn"]),
    "precharge": (["p", "xn", "v2", "xp", "q"], ["clk", "v2"]),
    "logic_pmos": (["out", "v2", "set", "lm", "ql", "qh", "qm", "reset"],
                   ["xn", "set", "qh", "v2", "ql", "reset", "xp"]),
    "logic_nmos": (["out", "vss", "set", "ql", "qh", "reset"],
                   ["xn", "set", "qh", "vss", "ql", "reset", "xp"]),
}

# Spines of each pair lie either side of the axis. The clock spine runs past the right end of the
# matched rows, clear of every track there, the output's spine well right of the pairs' spines,
# and the supplies' spines outside the rows.
SPINES = {
    "p": AXIS - 0.25, "q": AXIS + 0.25, "xn": AXIS - 0.75, "xp": AXIS + 0.75,
    "set": AXIS - 1.75, "reset": AXIS + 1.75, "ql": AXIS - 2.75, "qh": AXIS + 2.75,
    "tail": AXIS + 0.75, "out": AXIS + 10.25,
    "vss": AXIS - 28.75, "v2": AXIS + 27.25, "clk": AXIS + 29.25,
}

# Tracks of a pair are drawn to the same length in every channel that holds both.
PAIRS = [("p", "q"), ("xn", "xp"), ("set", "reset"), ("qh", "ql")]

# The clock and the output swing rail to rail: they keep to one edge of every channel.
FAST = ["clk", "out"]

# ports, then internal nodes
LABELS = [
    "v2", "vtarget", "clk", "out", "vss",
    "p", "q", "xn", "xp", "set", "reset", "qh", "ql", "tail",
]


class Comparator(Drawing):
    """Drawing with rows of parallel units centred on one axis and spines placed by net."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.units_placed = {}
        self.spines = {}
        self.queue = []

    def unit(self, name):
        """Model, nets and size of one unit of a device, or None for a dummy."""
        if name == "dummy":
            return None
        model, nets, params = self.devices[name]
        count = UNITS.get(name, 1)
        done = self.units_placed.get(name, 0) + 1
        self.units_placed[name] = done
        if done == count:
            self.device(name)
        if done > count:
            raise SystemExit(f"{name} has more than {count} units")
        width = float(params["w"].rstrip("u")) / count
        return model, nets, dict(params, w=f"{width:g}u")

    def dummy(self, row, x, like, tap):
        """An unconnected unit: source, drain and gate all to the channel above, on the tap net."""
        model, _, params = like
        before = len(row.below)
        end = self.mos(row, x, "dummy", model, [tap, tap, tap, tap], params, tap)
        cell = self.pcell(MOS_CELLS[model], {"w": params["w"], "l": params["l"], "ng": 1})
        top = max(box.top for box in self.boxes(cell, METAL1)) * 0.001
        for net, sx, _ in row.below[before:]:
            row.above.append((net, sx, top))
        del row.below[before:]
        return end

    def matched_row(self, name, entries, tap, well=False):
        """Units and dummies left to right between two taps, the row centred on AXIS."""
        row = Row(self, name)

        # resolve each entry; a dummy copies its neighbour
        resolved = [self.unit(entry) for entry in entries]
        for k, entry in enumerate(resolved):
            if entry is None:
                resolved[k] = resolved[k + 1] if k == 0 else resolved[k - 1]
        widths = []
        for model, _, params in resolved:
            cell = self.pcell(MOS_CELLS[model], {"w": params["w"], "l": params["l"], "ng": 1})
            widths.append(cell.bbox().width() * 0.001)
        span = 2 * (1.0 + 2 * GAP) + sum(widths) + GAP * (len(widths) - 1)
        left = AXIS - span / 2
        if left < 0:
            raise SystemExit(f"row {name} is {span:.1f} um wide, more than the axis allows")

        # units, then taps at both ends, wired up; the taps of a row taller than TAP_SPAN are as
        # tall as its units, so that the middle units' Activ lies within 20 um of a tap (LU.b)
        x = left + 1.0 + 2 * GAP
        for entry, (model, nets, params) in zip(entries, resolved):
            if entry == "dummy":
                x = self.dummy(row, x, (model, nets, params), tap) + GAP
            else:
                x = self.mos(row, x, entry, model, nets, params, tap) + GAP
        x += GAP
        tap_cell, tap_top = self.tap(well, row.tallest)
        for tx in (left, x):
            row.place(tap_cell, tx, 0)
            row.above.append((tap, tx + 0.5, tap_top - 0.08))
        # well 2.5 um past the taps, to hold their buried-layer squares (as in draw.py)
        if well:
            bbox = row.cell.bbox()
            row.box(NWELL, left - 2.5, -2.5, x + 3.5, bbox.top * 0.001 + 2.5)

        # put the channel tracks in their mirrored order
        below, above = TRACKS[name]
        row.below.sort(key=lambda stub: below.index(stub[0]))
        row.above.sort(key=lambda stub: above.index(stub[0]))
        return row

    def wire(self):
        channels = {}
        for channel in self.channels:
            for net in channel["tracks"]:
                channels[net] = channels.get(net, 0) + 1
        order = list(dict.fromkeys(self.labels_wanted + sorted(channels)))
        self.queue = [net for net in order if channels.get(net, 0) >= 2]
        super().wire()
        self.balance()

    def free_spine(self, want, y0, y1, taken):
        net = self.queue.pop(0)
        x = super().free_spine(SPINES.get(net, want), y0, y1, taken)
        if net in SPINES and abs(x - SPINES[net]) > 0.01:
            raise SystemExit(f"spine of {net} moved from {SPINES[net]} to {x}")
        self.spines[net] = x
        return x

    def balance(self):
        """Draw both tracks of each pair over the union of their spans in every shared channel."""
        for channel in self.channels:
            for pair in PAIRS:
                if not all(net in channel["tracks"] for net in pair):
                    continue
                spans = []
                for net in pair:
                    xs = [x for stub_net, x, _ in channel["stubs"] if stub_net == net]
                    if net in self.spines:
                        xs.append(self.spines[net])
                    spans.append((min(xs), max(max(xs), min(xs) + 0.6)))
                left = min(span[0] for span in spans)
                right = max(span[1] for span in spans)
                for net in pair:
                    y = channel["tracks"][net]
                    self.box(METAL2, left - 0.145, y - 0.1, right + 0.145, y + 0.1)


def build():
    comparator = Comparator("comparator", SCHEMATIC, LABELS, flipped={"Xtail"}, fast=FAST,
                            supplies=("vss", "v2"))
    rows = [
        (comparator.mos_row("tail", ["Xtail"], "vss"), None),
        (comparator.matched_row("input", INPUT_ROW, "vss"), None),
        (comparator.matched_row("nmos_latch", NMOS_LATCH_ROW, "vss"), None),
        (comparator.matched_row("pmos_latch", PMOS_LATCH_ROW, "v2", well=True), None),
        (comparator.matched_row("precharge", PRECHARGE_ROW, "v2", well=True), None),
        (comparator.matched_row("logic_pmos", LOGIC_PMOS_ROW, "v2", well=True), None),
        (comparator.matched_row("logic_nmos", LOGIC_NMOS_ROW, "vss"), None),
    ]
    comparator.stack(rows, 0.0)
    comparator.finish()
    return comparator


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "comparator.gds")
    build().write(out)


if __name__ == "__main__":
    main()
