"""Drawing helpers shared by the block layout scripts in layout/.

Each script places the kit's PCells one at a time, in rows read from its subcircuit in circuits/,
and these helpers draw only what joins them: M1 stubs to one M2 track a net in the channel between
two rows, an M3 spine a net that joins the tracks, via stacks down from MIM plates, substrate
rings and labels. There is no router: a net's spine sits on the free grid place nearest the middle
of its stubs.
"""
import os
import re
import shutil
import sys
import tempfile

import klayout.db as db

sys.modules["pya"] = db
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
# The kit's PCell library writes each preprocessed PCell module to the same name in the temporary
# folder and removes it after loading, so two drawings started at once (the planted faults' builds
# run side by side) removed each other's file. Each drawing loads it from a folder of its own.
_PCELL_TEMP = tempfile.mkdtemp(prefix="pcells-")
tempfile.tempdir = _PCELL_TEMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    tempfile.tempdir = None
    shutil.rmtree(_PCELL_TEMP, ignore_errors=True)

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL5, TOPMETAL1 = (67, 0), (126, 0)
TEXT = {METAL2: (10, 25), METAL3: (30, 25)}

# pitches and clearances (um)
TRACK = 0.5
SPINE = 0.5
GAP = 0.8
CLEAR = 0.6
UNIT = 39.9
UNIT_PITCH = 1.4
ROW_UNITS = 100
TAP_SPAN = 14.0


def dbu(value):
    """Round to the 5 nm grid, in database units."""
    return int(round(value * 200)) * 5


def read_schematic(path, subckt):
    """Devices of a subcircuit: name -> (model, nets, parameters)."""
    devices = {}
    inside = False
    for line in open(path):
        line = line.split("$")[0].strip()
        if line.startswith(f".subckt {subckt} "):
            inside = True
            continue
        if line.startswith(".ends"):
            inside = False
        if not inside or not line or line.startswith("*"):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=([\w.]+)", line))
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nets[-1], nets[:-1], params)
    return devices


def apart(nets, fast_nets, supply_nets):
    """Track order of a channel: the fast nets first, then a supply track (or a spare track)."""
    fast = [net for net in nets if net in fast_nets]
    if not fast:
        return nets
    supplies = [net for net in nets if net in supply_nets]
    rest = [net for net in nets if net not in fast_nets and net not in supplies]
    return fast + (supplies or [None]) + rest


class Row:
    """A cell of devices, with the stubs that its channels below and above must take."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.below = []
        self.above = []
        self.where = {}
        self.blocks = []
        self.tallest = 0.0

    def box(self, layer, x0, y0, x1, y1):
        index = self.drawing.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(x), dbu(y))))


MOS_CELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


class Drawing:
    """One block's top cell, drawn from its subcircuit in circuits/ with the kit's PCells.

    fingers: devices folded into that many fingers; flipped: devices with their strips above and
    gate below; fast: nets kept at one edge of each channel, apart from the rest by a supply
    track (supplies) or a spare one; labels: ports, then every net that a bench reads or steers.
    """

    def __init__(self, name, schematic, labels, fingers=None, flipped=(), fast=(), supplies=("vss",)):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)
        self.devices = read_schematic(schematic, name)
        self.labels_wanted = list(labels)
        self.fingers = dict(fingers or {})
        self.flipped = set(flipped)
        self.fast = list(fast)
        self.supplies = tuple(supplies)
        self.placed = set()
        self.pcells = {}
        self.channels = []
        self.blocks = []

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                raise SystemExit(f"PCell {name} {params} drew nothing")
            self.pcells[key] = cell
        return self.pcells[key]

    def boxes(self, cell, layer):
        """The boxes of a layer in a cell, each once (the kit's PMOS cell draws its strips twice)."""
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        found = {}
        for shape in cell.shapes(index).each():
            if shape.is_box():
                box = shape.box
                found.setdefault((box.left, box.bottom, box.right, box.top), box)
        return list(found.values())

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def via(self, cut, lower, upper, x, y):
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, upper):
            self.box(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def device(self, name):
        if name not in self.devices:
            raise SystemExit(f"{name} is not in the schematic")
        if name in self.placed:
            raise SystemExit(f"{name} is placed twice")
        self.placed.add(name)
        return self.devices[name]

    # devices

    def mos(self, row, x, name, model, nets, params, tap_net):
        """One MOS: source and drain strips to the channel below, a gate contact above each finger.

        A device wider than TAP_SPAN gets two taps of its bulk over its middle, tied to tap_net.
        """
        if model not in MOS_CELLS:
            raise SystemExit(f"{name}: no PCell for model {model}")
        kind = MOS_CELLS[model]
        fingers = self.fingers.get(name, 1)
        cell = self.pcell(kind, {"w": params["w"], "l": params["l"], "ng": fingers})
        left = x - cell.bbox().left * 0.001
        row.place(cell, left, 0)
        row.where[name] = x
        row.tallest = max([row.tallest] + [b.height() * 0.001 for b in self.boxes(cell, ACTIV)])
        # strips alternate source and drain from the left
        strips = sorted(self.boxes(cell, METAL1), key=lambda b: b.left)
        flipped = name in self.flipped
        drain, gate, source = nets[0], nets[1], nets[2]
        for k, strip in enumerate(strips):
            net = source if k % 2 == 0 else drain
            if flipped:
                row.above.append((net, left + strip.center().x * 0.001, strip.top * 0.001))
            else:
                row.below.append((net, left + strip.center().x * 0.001, strip.bottom * 0.001))

        # gate contact on a poly head above the channel (below if flipped); the fingers of a
        # folded device share one poly bar
        polys = self.boxes(cell, GATPOLY)
        x0 = left + min(poly.left for poly in polys) * 0.001
        x1 = left + max(poly.right for poly in polys) * 0.001
        gx = (x0 + x1) / 2
        half = min(max(polys[0].width() * 0.0005, 0.17), 1.0)
        if len(polys) > 1:
            half = (x1 - x0) / 2
        if flipped:
            edge = polys[0].bottom * 0.001
            row.box(GATPOLY, gx - half, edge - 0.34, gx + half, edge + 0.01)
            row.box(CONT, gx - 0.08, edge - 0.25, gx + 0.08, edge - 0.09)
            row.box(METAL1, gx - 0.13, edge - 0.30, gx + 0.13, edge - 0.04)
            row.below.append((gate, gx, edge - 0.17))
        else:
            edge = polys[0].top * 0.001
            row.box(GATPOLY, gx - half, edge - 0.01, gx + half, edge + 0.34)
            row.box(CONT, gx - 0.08, edge + 0.09, gx + 0.08, edge + 0.25)
            row.box(METAL1, gx - 0.13, edge + 0.04, gx + 0.13, edge + 0.30)
            row.above.append((gate, gx, edge + 0.17))
        top = polys[0].top * 0.001

        # taps over the middle of a long device, for latch-up
        width = cell.bbox().width() * 0.001
        if width > TAP_SPAN:
            tap = self.pcell("ntap1" if kind.startswith("pmos") else "ptap1", {"w": "1u", "l": "1u"})
            for share in (0.25, 0.75):
                tx = x + width * share - 0.5
                row.place(tap, tx, top + 0.7)
                row.above.append((tap_net, tx + 0.5, top + 1.62))
        return x + width

    def tap(self, well, height):
        """A 1 um wide well (well=True) or substrate tap. It is 1 um tall beside devices up to
        TAP_SPAN tall, and as tall as the tallest device otherwise, so that the top of a tall
        device lies as near a tap as its foot (LU.a and LU.b allow 20 um from any part of the
        Activ; make taps measures it in every drawn block)."""
        tall = round(height, 3) if height > TAP_SPAN else 1.0
        return self.pcell("ntap1" if well else "ptap1", {"w": "1u", "l": f"{tall:g}u"}), tall

    def mos_row(self, name, names, tap, well=False):
        """Devices left to right between two well (well=True) or substrate taps tied to net tap."""
        row = Row(self, name)
        x = 0.0
        taps = [x]
        x += 1.0 + 2 * GAP
        last_tap = x
        for device in names:
            model, nets, params = self.device(device)
            length = float(params["l"].rstrip("u")) + 1.0
            if x + length - last_tap > TAP_SPAN and x > last_tap:
                taps.append(x + GAP)
                x += 1.0 + 3 * GAP
                last_tap = x
            x = self.mos(row, x, device, model, nets, params, tap) + GAP
        x += GAP
        taps.append(x)
        tap_cell, _ = self.tap(well, row.tallest)
        for tx in taps:
            row.place(tap_cell, tx, 0)
            row.below.append((tap, tx + 0.5, 0.08))
        if well:
            # The well reaches 2.5 um past every tap, so that each tap's buried-layer square lies
            # inside the buried layer generated from the well.
            bbox = row.cell.bbox()
            row.box(NWELL, -2.5, -2.5, x + 3.5, bbox.top * 0.001 + 2.5)
        return row

    def centroid_row(self, name, devices, dummy, tap="vss"):
        """Devices of a common-centroid array left to right, None for a dummy (model, nets, params)."""
        row = Row(self, name)
        x = 0.0
        for device in devices:
            model, nets, params = dummy if device is None else self.device(device)
            x = self.mos(row, x, device, model, nets, params, tap) + GAP
        return row

    def resistor_row(self, name, segments, kind="rppd", width="0.5u", unit=UNIT, pitch=UNIT_PITCH,
                     row_units=ROW_UNITS, dummy="vss"):
        """Units of each segment joined in series on M1, alternately at the top and at the bottom.

        Every segment is a whole number of units of one length; the row is filled out to
        row_units with dummies, half at each end, tied to net dummy.
        """
        row = Row(self, name)
        cell = self.pcell(kind, {"w": width, "l": f"{unit}u"})
        pads = sorted(self.boxes(cell, METAL1), key=lambda b: b.bottom)
        bottom, top = pads[0].center().y * 0.001, pads[-1].center().y * 0.001
        slots = []
        for device in segments:
            _, nets, params = self.device(device)
            length = float(params["l"].rstrip("u"))
            count = round(length / unit)
            if abs(count * unit - length) > 0.01:
                raise SystemExit(f"{device} is not a whole number of {unit} um units")
            slots += [(nets, k, count) for k in range(count)]
        spare = row_units - len(slots)
        if spare < 2:
            raise SystemExit(f"resistor row {segments} leaves no room for its dummies")
        slots = [None] * (spare // 2) + slots + [None] * (spare - spare // 2)
        half = float(width.rstrip("u")) / 2
        for index, slot in enumerate(slots):
            x = index * pitch
            row.place(cell, x, 0)
            cx = x + half
            if slot is None:
                row.below.append((dummy, cx, bottom))
                row.above.append((dummy, cx, top))
                continue
            nets, k, count = slot
            enter, leave = (bottom, top) if k % 2 == 0 else (top, bottom)
            if k == 0:
                (row.below if enter == bottom else row.above).append((nets[0], cx, enter))
            if k == count - 1:
                (row.below if leave == bottom else row.above).append((nets[1], cx, leave))
            else:
                row.box(METAL1, cx - 0.23, leave - 0.15, cx + pitch + 0.23, leave + 0.15)
        return row

    def cap_row(self, name, places, where):
        """MIM capacitors, each plate taken down to Metal1 by a via stack below the capacitor."""
        row = Row(self, name)
        down_m5 = self.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                           "vn_columns": 2, "vn_rows": 2})
        down_top = self.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                            "vn_columns": 2, "vn_rows": 2,
                                            "vt1_columns": 1, "vt1_rows": 1})
        edge = -1e9
        for device, over in places:
            _, nets, params = self.device(device)
            side = float(params["w"].rstrip("u"))
            cell = self.pcell("cmim", {"w": params["w"], "l": params["l"]})
            left = max(where[over] + 0.6, edge + 4.0)
            row.place(cell, left, 0)

            # bottom plate: a Metal5 tab below the left corner
            row.box(METAL5, left, -3.6, left + 2.0, -0.6)
            row.place(down_m5, left + 1.0, -2.6)
            row.below.append((nets[1], left + 1.0, -2.6))
            row.blocks.append((left + 0.65, -2.91, left + 1.35, -2.29))

            # top plate: a TopMetal1 strap down past the bottom plate on the right
            row.box(TOPMETAL1, left + side - 2.15, -5.0, left + side - 0.35, 1.0)
            row.place(down_top, left + side - 1.25, -4.2)
            row.below.append((nets[0], left + side - 1.25, -4.2))
            row.blocks.append((left + side - 1.6, -4.51, left + side - 0.9, -3.89))
            edge = left + side + 0.6
        return row

    # assembly

    def stack(self, rows, y):
        """Place the rows bottom up from y, each between its channel below and its channel above."""
        for row, ring in rows:
            below = {"stubs": [], "tracks": {}}
            above = {"stubs": [], "tracks": {}}
            nets_below = list(dict.fromkeys(net for net, _, _ in row.below))
            nets_above = list(dict.fromkeys(net for net, _, _ in row.above))
            if ring:
                nets_below = list(dict.fromkeys(["vss"] + nets_below))
                nets_above = list(dict.fromkeys(["vss"] + nets_above))
            nets_below = apart(nets_below, self.fast, self.supplies)
            nets_above = apart(nets_above, self.fast, self.supplies)
            for k, net in enumerate(nets_below):
                if net is not None:
                    below["tracks"][net] = y + CLEAR + TRACK * (k + 0.5)
            y += 2 * CLEAR + TRACK * len(nets_below)
            bbox = row.cell.bbox()
            origin = y - bbox.bottom * 0.001
            self.top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(0, dbu(origin))))
            y = origin + bbox.top * 0.001 + CLEAR
            for k, net in enumerate(nets_above):
                if net is not None:
                    above["tracks"][net] = y + CLEAR + TRACK * (k + 0.5)
            y += CLEAR + TRACK * len(nets_above) + CLEAR
            below["stubs"] = [(net, x, origin + sy) for net, x, sy in row.below]
            above["stubs"] = [(net, x, origin + sy) for net, x, sy in row.above]
            if ring:
                below["stubs"].append(("vss", ring, None))
                above["stubs"].append(("vss", ring, None))
            self.channels += [below, above]
            self.blocks += [(x0, origin + y0, x1, origin + y1) for x0, y0, x1, y1 in row.blocks]
        return y

    def ring(self, x0, y0, x1, y1):
        """Substrate ring of ptap bars, its M1 joined to the vss tracks that cross it."""
        width = 0.6
        side = self.pcell("ptap1", {"w": f"{width}u", "l": f"{y1 - y0:.3f}u"})
        across = self.pcell("ptap1", {"w": f"{x1 - x0 - 2 * width - 0.8:.3f}u", "l": f"{width}u"})
        for x in (x0, x1 - width):
            self.top.insert(db.CellInstArray(side.cell_index(), db.Trans(dbu(x), dbu(y0))))
        for y in (y0, y1 - width):
            self.top.insert(db.CellInstArray(across.cell_index(), db.Trans(dbu(x0 + width + 0.4), dbu(y))))
            self.box(METAL1, x0 + 0.22, y + 0.22, x1 - 0.22, y + width - 0.22)

    def wire(self):
        """Stubs, one M2 track a net in each channel, and an M3 spine near its stubs that joins them."""
        spread = {}
        for channel in self.channels:
            for net in channel["tracks"]:
                spread.setdefault(net, []).append(channel)
        order = list(dict.fromkeys(self.labels_wanted + sorted(spread)))
        spine_x = {}
        taken = []
        for net in order:
            channels = spread.get(net, [])
            if len(channels) < 2:
                continue
            ys = [channel["tracks"][net] for channel in channels]
            xs = sorted(x for channel in channels for n, x, _ in channel["stubs"] if n == net)
            x = self.free_spine(xs[len(xs) // 2], min(ys) - 0.3, max(ys) + 0.3, taken)
            taken.append((x, min(ys) - 0.3, max(ys) + 0.3))
            spine_x[net] = x
        self.labels = {}
        for channel in self.channels:
            for net, y in channel["tracks"].items():
                xs = [x for stub_net, x, _ in channel["stubs"] if stub_net == net]
                if net in spine_x:
                    xs.append(spine_x[net])
                left = min(xs)
                right = max(max(xs), left + 0.6)
                self.box(METAL2, left - 0.145, y - 0.1, right + 0.145, y + 0.1)
                if net in spine_x:
                    self.via(VIA2, METAL2, METAL3, spine_x[net], y)
                self.labels.setdefault(net, (METAL2, left, y))
            for net, x, y in channel["stubs"]:
                track = channel["tracks"][net]
                if y is not None:
                    self.box(METAL1, x - 0.08, min(y, track), x + 0.08, max(y, track))
                self.via(VIA1, METAL1, METAL2, x, track)
        for net, x in spine_x.items():
            ys = [channel["tracks"][net] for channel in spread[net]]
            self.box(METAL3, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
            self.labels[net] = (METAL3, x, (min(ys) + max(ys)) / 2)

    def free_spine(self, want, y0, y1, taken):
        """The grid place nearest to want where a spine from y0 to y1 meets no other spine or via stack."""
        base = round(want / SPINE) * SPINE
        for step in range(2000):
            x = base + SPINE * ((step + 1) // 2) * (1 if step % 2 else -1)
            if any(abs(x - tx) < SPINE - 0.01 and y0 < ty1 and ty0 < y1 for tx, ty0, ty1 in taken):
                continue
            if any(bx0 - 0.4 < x < bx1 + 0.4 and y0 < by1 and by0 < y1 for bx0, by0, bx1, by1 in self.blocks):
                continue
            return x
        raise SystemExit(f"no room for a spine near {want}")

    def label(self):
        missing = [net for net in self.labels_wanted if net not in self.labels]
        if missing:
            raise SystemExit(f"nets to label with no wire: {' '.join(missing)}")
        for net in self.labels_wanted:
            layer, x, y = self.labels[net]
            index = self.layout.layer(*TEXT[layer])
            self.top.shapes(index).insert(db.Text(net, db.Trans(dbu(x), dbu(y))))

    def finish(self):
        """Check that every device is placed, then wire and label."""
        missing = sorted(set(self.devices) - self.placed)
        if missing:
            raise SystemExit(f"devices not placed: {' '.join(missing)}")
        self.wire()
        self.label()

    def write(self, out):
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        self.layout.write(out)
        box = self.top.bbox()
        print(f"{self.name}: wrote {out}, {box.width() / 1000:.1f} by {box.height() / 1000:.1f} um")
