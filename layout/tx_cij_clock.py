# Layout of tx_cij_clock, drawn from its schematic with the kit's PCells
#
# Run with: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tx_cij_clock.py
# (-rd png=1 also writes the picture in doc/plots)
#
# Every device of the flattened schematic is one PCell in a row. Each source/drain stripe and each gate
# goes up or down on its own Metal2 strap into the channel beside its row, where every net has a Metal3
# track; nets that reach more than one channel join through a Metal4 spine. The even, static and odd
# paths are three copies of one slice, side by side in one orientation, so their CLKD nets, loaded nodes
# and unit capacitors see the same wiring and the same neighbours.

import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "tx_cij_clock.spice")
GDS = os.path.join(ROOT, "build", "layout", "tx_cij_clock.gds")
PNG = os.path.join(ROOT, "doc", "plots", "layout_tx_cij_clock.png")
TOP = "tx_cij_clock"
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
BOUNDARY = (189, 4)

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

# rules used, in nm
VIA_SIZE = 190
STRAP = 200              # Metal2 strap and Metal3/Metal4 wire width
PAD_HALF = 145           # Metal1 pad around a Via1: 50 of enclosure each side
TRACK_PITCH = 420        # Metal3 0.20 wide, 0.22 apart
SPINE_PITCH = 840        # Metal4 spines two tracks apart, to keep side coupling down
END = 150                # wire end past a via centre: 95 + 55 of end cap
DEVICE_GAP = 400         # active to active in a row; leaves room for Metal2 straps
TAP_GAP = 700            # tap to device, clear of the other implant
TAP_EVERY = 9000         # a substrate or well tap at least this often along a row
CHANNEL_MARGIN = 600     # between a row's pads and its first track
GRID = 5


def snap(value):
    return int(round(value / GRID)) * GRID


# netlist

def read_subckts(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = {"ports": words[2:], "body": []}
            subckts[words[1]] = current
        elif key == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
    return subckts


def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    if not match:
        raise ValueError(f"unreadable size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def standard_cell_ports(name):
    for line in open(os.path.join(STDCELL, "spice", "sg13g2_stdcell.spice")):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"{name} is not a cell of the kit's standard-cell library")


def standard_cell_size(name):
    """Transistors in a kit standard cell, from its SPICE."""
    count, inside = 0, False
    for line in open(os.path.join(STDCELL, "spice", "sg13g2_stdcell.spice")):
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words and words[0].lower().startswith(".ends"):
            return count
        elif inside and words and "sg13_lv_" in line:
            count += 1
    raise ValueError(f"{name} is not a cell of the kit's standard-cell library")


def terminals(device):
    if device["type"] == "std":
        return set(device["nets"].values())
    return {device["d"], device["g"], device["s"]}


def flatten(subckts, name, nets, path, devices):
    cell = subckts[name]
    local = dict(zip(cell["ports"], nets))

    def net(node):
        if node in local:
            return local[node]
        return (path + "." + node) if path else node

    for words in cell["body"]:
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        inst = (path + "." + words[0]) if path else words[0]
        model = nodes[-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            d, g, s, b = (net(n) for n in nodes[:4])
            if int(params.get("m", "1")) != 1:
                raise ValueError(f"{inst}: draw every multiple as its own instance")
            devices.append({
                "name": inst, "type": "n" if model.endswith("nmos") else "p",
                "d": d, "g": g, "s": s, "b": b,
                "w": value_um(params["w"]), "l": value_um(params["l"]),
                "ng": int(params.get("ng", "1")),
            })
        elif model in subckts:
            flatten(subckts, model, [net(n) for n in nodes[:-1]], inst, devices)
        elif model.startswith("sg13g2_"):
            ports = standard_cell_ports(model)
            devices.append({"name": inst, "type": "std", "cell": model,
                            "nets": dict(zip(ports, (net(n) for n in nodes[:-1])))})
        else:
            raise ValueError(f"{inst}: {model} is neither a kit MOS nor a subcircuit of this file")
    return devices


# devices: the PCell with its gate contact and stripe pads, one cell for each size

class DeviceMaker:
    def __init__(self, layout):
        self.layout = layout
        self.cells = {}
        self.layer = {}

    def index(self, spec):
        if spec not in self.layer:
            self.layer[spec] = self.layout.layer(*spec)
        return self.layer[spec]

    def box(self, cell, spec, x1, y1, x2, y2):
        cell.shapes(self.index(spec)).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def via_pad(self, cell, x, y):
        """A Via1 with its Metal2 landing, centred on (x, y)."""
        self.box(cell, VIA[1], x - 95, y - 95, x + 95, y + 95)
        self.box(cell, METAL[2], x - 100, y - 145, x + 100, y + 145)

    def keep(self, key, wrapper, **fields):
        """Cache a finished cell with its outline."""
        bbox = wrapper.bbox()
        entry = {"cell": wrapper, "bottom": bbox.bottom, "top": bbox.top, "stripes": [], "gate": None}
        entry.update(fields)
        self.cells[key] = entry
        return entry

    def make(self, kind, w, l, ng):
        key = (kind, round(w, 4), round(l, 4), ng)
        if key in self.cells:
            return self.cells[key]
        pcell = self.layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev", {
            "w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": str(ng)})
        wrapper = self.layout.create_cell(f"{kind}mos_w{w:.4g}_l{l:.4g}_ng{ng}".replace(".", "p"))
        wrapper.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

        # stripes and fingers as the PCell drew them
        stripes = sorted({(s.bbox().left + s.bbox().right) // 2
                          for s in pcell.shapes(self.index(METAL[1])).each()})
        fingers = sorted((s.bbox().left, s.bbox().right)
                         for s in pcell.shapes(self.index(GATPOLY)).each())
        fingers = sorted(set(fingers))
        height = snap(w / ng * 1000)
        if len(stripes) != ng + 1 or len(fingers) != ng:
            raise RuntimeError(f"PCell {key}: {len(stripes)} stripes, {len(fingers)} fingers")

        # gate: a poly bar under the fingers, one contact, a Metal1 pad and a Via1
        gate_x = snap((fingers[0][0] + fingers[-1][1]) / 2)
        bar_left = min(fingers[0][0], gate_x - 150)
        bar_right = max(fingers[-1][1], gate_x + 150)
        self.box(wrapper, GATPOLY, bar_left, -560, bar_right, -120)
        self.box(wrapper, CONT, gate_x - 80, -460, gate_x + 80, -300)
        self.box(wrapper, METAL[1], gate_x - PAD_HALF, -545, gate_x + PAD_HALF, -215)
        self.box(wrapper, VIA[1], gate_x - 95, -475, gate_x + 95, -285)
        self.box(wrapper, METAL[2], gate_x - 100, -525, gate_x + 100, -235)
        gate_pin = (gate_x, -380)

        # stripes: a Metal1 pad and a Via1 at the top end of each
        stripe_pins = []
        for x in stripes:
            self.box(wrapper, METAL[1], x - PAD_HALF, height - 100, x + PAD_HALF, height + 190)
            self.box(wrapper, VIA[1], x - 95, height - 50, x + 95, height + 140)
            self.box(wrapper, METAL[2], x - 100, height - 100, x + 100, height + 190)
            stripe_pins.append((x, height + 45))

        active = pcell.bbox_per_layer(self.index(ACTIV))
        return self.keep(key, wrapper, stripes=stripe_pins, gate=gate_pin, height=height,
                         left=active.left, right=active.right)

    def standard(self, name):
        """A kit standard cell with a Via1 on each pin and on both rails."""
        key = ("std", name)
        if key in self.cells:
            return self.cells[key]
        if self.layout.cell(name) is None:
            self.layout.read(os.path.join(STDCELL, "gds", "sg13g2_stdcell.gds"))
        cell = self.layout.cell(name)
        wrapper = self.layout.create_cell(f"{name}_pinned")
        wrapper.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        outline = cell.bbox_per_layer(self.index(BOUNDARY))
        width, height = outline.right, outline.top

        pins = []
        shapes = [s.bbox() for s in cell.shapes(self.index(PIN[1])).each()]
        for text in cell.shapes(self.index(LABEL[1])).each():
            if not text.is_text() or text.text_string in ("VDD", "VSS"):
                continue
            point = text.text.trans.disp
            inside = [b for b in shapes if b.contains(db.Point(point.x, point.y))]
            if not inside:
                raise RuntimeError(f"{name}: label {text.text_string} lies on no pin shape")
            pin = inside[0]
            x, y = snap(pin.center().x), snap(pin.center().y)
            pins.append((x, y, text.text_string, "up" if y > height / 2 else "down"))
        taken = [x for x, _, _, _ in pins]
        for port, y, side in (("VSS", 0, "down"), ("VDD", height, "up")):
            choices = range(500, width - 500, 170)
            x = max(choices, key=lambda c: min([abs(c - t) for t in taken] or [width]))
            taken.append(x)
            pins.append((x, y, port, side))
        for x, y, port, side in pins:
            self.via_pad(wrapper, x, y)
        return self.keep(key, wrapper, pins=pins, height=height, left=0, right=width)

    def tap(self, kind):
        key = ("tap", kind)
        if key in self.cells:
            return self.cells[key]
        pcell = self.layout.create_cell("ptap1" if kind == "n" else "ntap1", "SG13_dev",
                                        {"w": "1u", "l": "1u"})
        wrapper = self.layout.create_cell(f"{'ptap' if kind == 'n' else 'ntap'}_1u")

        # The tap's own buried layer leaves slivers where it meets the one that the deck derives
        # from the row's NWell (NBL.a), so the tap is copied without it.
        for layer in self.layout.layer_indexes():
            if self.layout.get_info(layer).layer not in (32, 63):
                wrapper.shapes(layer).insert(pcell.shapes(layer))
        centre = 500
        self.box(wrapper, METAL[1], centre - PAD_HALF, centre - PAD_HALF, centre + PAD_HALF, centre + PAD_HALF)
        self.via_pad(wrapper, centre, centre)
        return self.keep(key, wrapper, stripes=[(centre, centre)], height=1000, left=0, right=1000)


# placement

UNITS_PER_ROW = 6
CRITICAL = {"E1", "E2", "S1", "S2", "O1", "O2", "CLKD_E", "CLKD_S", "CLKD_O", "TAP", "TAPB", "Y",
            "CLKT", "CLKTB", "I", "TAPD", "TAPDB"}


def slice_of(name):
    """Which path slice a device belongs to: 'e', 's', 'o', or None for the shared part."""
    parts = name.split(".")
    leaf = parts[-1]
    if parts[0] == "xdelay":
        unit = re.fullmatch(r"xu([eso])[12]_\d+", parts[1])
        if unit:
            return unit.group(1)
        for pattern in (r"xl([eso])[12]_[np]", r"xo([eso])_[np]"):
            match = re.fullmatch(pattern, leaf)
            if match:
                return match.group(1)
        taps = {"xte": "e", "xde": "e", "xts": "s", "xds": "s", "xto": "o", "xt3": "o"}
        if leaf[:3] in taps and leaf[3:] in ("_n", "_p"):
            return taps[leaf[:3]]
        return None
    if parts[0] == "xmux":
        match = re.fullmatch(r"x([eso])_[np][12]", leaf)
        return match.group(1) if match else None
    return None


def slice_rows(devices, path):
    """Rows of one path slice: unit rows in NMOS/PMOS pairs, then the path devices."""
    units = {(node, kind): [] for node in "12" for kind in "np"}
    path_n, path_p = [], []
    for device in devices:
        if slice_of(device["name"]) != path:
            continue
        parts = device["name"].split(".")
        if len(parts) == 3 and parts[1].startswith("xu"):
            node = parts[1][3]
            number = int(parts[1].split("_")[1])
            order = {"xsn": 0, "xcn": 1, "xsp": 0, "xcp": 1}[parts[2]]
            units[(node, device["type"])].append(((number, order), device, parts[2].startswith("xc")))
        else:
            (path_n if device["type"] == "n" else path_p).append(device)

    def path_order(device):
        leaf = device["name"].split(".")[-1]
        ranks = [r"xl.1_", r"xl.2_", r"xo._", r"xt[eso]_", r"x(d.|t3)_", r"x._[np]2", r"x._[np]1"]
        for rank, pattern in enumerate(ranks):
            if re.match(pattern, leaf):
                return rank
        raise ValueError(f"no place for {device['name']}")

    rows = []
    for node in "12":
        ordered = {kind: sorted(units[(node, kind)], key=lambda item: item[0]) for kind in "np"}
        for start in range(0, len(ordered["n"]), 2 * UNITS_PER_ROW):
            for kind in "np":
                piece = ordered[kind][start:start + 2 * UNITS_PER_ROW]
                rows.append((f"unit{node}{kind}{start // 2}", kind, kind == "p",
                             [(device, flipped) for _, device, flipped in piece]))
    rows.append(("path_n", "n", False, [(device, False) for device in sorted(path_n, key=path_order)]))
    rows.append(("path_p", "p", False, [(device, False) for device in sorted(path_p, key=path_order)]))
    return rows


def shared_by_affinity(devices, rows, maker):
    """Shared devices in the order of the slice pins that they drive or read, so that each enable
    gate sits over its own leg and the wires between slices and shared rows stay short."""
    slice_x = {}
    for row in rows:
        for x, _, net, _ in row.pins(0):
            slice_x.setdefault(net, []).append(x)
    shared = [d for d in devices if slice_of(d["name"]) is None]
    where = {}
    for device in shared:
        xs = [sum(slice_x[n]) / len(slice_x[n]) for n in terminals(device)
              if n in slice_x and n not in ("VDD", "VSS")]
        if xs:
            where[device["name"]] = sum(xs) / len(xs)
    for _ in range(4):
        for device in shared:
            if device["name"] in where:
                continue
            xs = [where[other["name"]] for other in shared if other["name"] in where and
                  terminals(device) & terminals(other) - {"VDD", "VSS"}]
            if xs:
                where[device["name"]] = sum(xs) / len(xs)
    cells = {}
    for device in shared:
        cells.setdefault(cell_of(device["name"]), []).append(device)
    for members in cells.values():
        members.sort(key=shared_order)

    def place(key):
        xs = [where[d["name"]] for d in cells[key] if d["name"] in where]
        return sum(xs) / len(xs) if xs else 0
    return [cells[key] for key in sorted(cells, key=lambda key: (place(key), key))]


def cell_of(name):
    """The small circuit a shared device belongs to: a select flop, an enable gate, a code buffer."""
    first = name.split(".")[0]
    code = re.match(r"xdelay\.xd[ct](\d)", name)
    if code:
        return "code" + code.group(1)
    if first.startswith("xtd"):
        return "tapd"
    if first.startswith("xtb"):
        return "tapbd"
    if first == "xmux":
        return "tail"
    return first


def shared_rows(cells, maker, limit):
    """Shared circuits side by side in NMOS/PMOS row pairs, each circuit's NMOS under its PMOS."""
    rows = []
    cursor, since = None, 0

    def open_pair():
        pair = (Row(f"shared{len(rows) // 2}n", "n"), Row(f"shared{len(rows) // 2}p", "p"))
        rows.extend(pair)
        return pair

    def taps(pair, x):
        return max(row._put(maker.tap(row.kind), None, x, False) for row in pair)

    standard = [members for members in cells if members[0]["type"] == "std"]
    cells = [members for members in cells if members[0]["type"] != "std"]
    pair = open_pair()
    cursor = taps(pair, 0)
    for members in cells:
        geometry = [(d, maker.make(d["type"], d["w"], d["l"], d["ng"])) for d in members]
        width = max(sum(g["right"] - g["left"] + DEVICE_GAP for d, g in geometry if d["type"] == kind)
                    for kind in "np")
        if cursor + width > limit:
            end = taps(pair, cursor)
            for row in pair:
                row.width = end - DEVICE_GAP
            pair = open_pair()
            cursor, since = taps(pair, 0), 0
        elif since >= TAP_EVERY:
            cursor, since = taps(pair, cursor), 0
        ends = []
        for row in pair:
            x = cursor
            for device, cell in geometry:
                if device["type"] == row.kind:
                    x = row._put(cell, device, x, False)
            ends.append(x)
        since += max(ends) - cursor
        cursor = max(ends)
    end = taps(pair, cursor)
    for row in pair:
        row.width = end - DEVICE_GAP

    # standard cells abut in one row of their own, with the taps that they carry
    if standard:
        row = Row("standard", "std")
        x = 0
        for members in standard:
            for device in members:
                cell = maker.standard(device["cell"])
                row.items.append((device, cell, x, False))
                x += cell["right"]
        row.width = x
        rows.append(row)
    return rows


def shared_order(device):
    name = device["name"]
    groups = [r"xdelay\.xd[ct]\d", r"xt[db]\d_", r"xs[rf]\d", r"xen\d", r"xep\d", r"xmux\."]
    for rank, pattern in enumerate(groups):
        if re.match(pattern, name):
            return (rank, name)
    raise ValueError(f"no place for {name}")


class Row:
    def __init__(self, name, kind, mirrored=False, slices=False):
        self.name, self.kind, self.mirrored, self.slices = name, kind, mirrored, slices
        self.items = []          # (device or None for a tap, maker entry, x, flipped)
        self.width = 0
        self.below = self.above = None

    def place(self, maker, entries, origin=0):
        x = origin
        since_tap = TAP_EVERY
        for device, flipped in entries:
            if since_tap >= TAP_EVERY:
                x = self._put(maker.tap(self.kind), None, x, False)
                since_tap = 0
            cell = maker.make(device["type"], device["w"], device["l"], device["ng"])
            start = x
            x = self._put(cell, device, x, flipped)
            since_tap += x - start
        x = self._put(maker.tap(self.kind), None, x, False)
        self.width = max(self.width, x - DEVICE_GAP)
        return x - origin

    def _put(self, cell, device, x, flipped):
        if self.items and (self.items[-1][0] is None) != (device is None):
            x += TAP_GAP - DEVICE_GAP
        self.items.append((device, cell, x - cell["left"], flipped))
        return x + cell["right"] - cell["left"] + DEVICE_GAP

    def flipped(self, item_flipped):
        return item_flipped != self.mirrored

    def pins(self, y0):
        """Every strap end of the row: (x, y, net, 'up' or 'down')."""
        found = []
        supply = "VSS" if self.kind == "n" else "VDD"
        for device, cell, x, item_flipped in self.items:
            flipped = self.flipped(item_flipped)

            def at(point):
                return (x + point[0], y0 + (cell["height"] - point[1] if flipped else point[1]))
            up, down = ("down", "up") if flipped else ("up", "down")
            if device is None:
                px, py = at(cell["stripes"][0])
                found.append((px, py, supply, down))
                continue
            if device["type"] == "std":
                for px, py, port, side in cell["pins"]:
                    net = device["nets"][port] if port in device["nets"] else port
                    found.append((x + px, y0 + py, net, side))
                continue
            for index, point in enumerate(cell["stripes"]):
                px, py = at(point)
                found.append((px, py, device["s"] if index % 2 == 0 else device["d"], up))
            px, py = at(cell["gate"])
            found.append((px, py, device["g"], down))
        return found

    def extent(self):
        low, high = 0, 0
        for device, cell, x, item_flipped in self.items:
            if self.flipped(item_flipped):
                low = min(low, cell["height"] - cell["top"])
                high = max(high, cell["height"] - cell["bottom"])
            else:
                low = min(low, cell["bottom"])
                high = max(high, cell["top"])
        return low, high


# routing

def left_edge(intervals, first_track=0):
    """Pack (left, right, net) intervals onto tracks; returns ({net: track}, tracks used)."""
    ends, tracks = [], {}
    for left, right, net in sorted(intervals):
        for index, end in enumerate(ends):
            if end + TRACK_PITCH - STRAP <= left:
                ends[index] = right
                tracks[net] = first_track + index
                break
        else:
            ends.append(right)
            tracks[net] = first_track + len(ends) - 1
    return tracks, len(ends)


def leaf(net):
    return net.split(".")[-1]


def build():
    subckts = read_subckts(SCHEMATIC)
    ports = subckts[TOP]["ports"]
    devices = flatten(subckts, TOP, ports, "", [])
    for device in devices:
        if device["type"] == "std":
            continue
        expected = "VSS" if device["type"] == "n" else "VDD"
        if device["b"] != expected:
            raise ValueError(f"{device['name']}: body on {device['b']}, the layout ties it to {expected}")

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(TOP)
    maker = DeviceMaker(layout)

    # path slices side by side, one pitch apart, then the shared rows above them
    per_path = {path: slice_rows(devices, path) for path in "eso"}
    if len({len(rows) for rows in per_path.values()}) != 1:
        raise ValueError("the three paths do not have the same rows")
    widest = max(Row(name, kind).place(maker, entries)
                 for path in "eso" for name, kind, _, entries in per_path[path])
    slice_pitch = (widest // SPINE_PITCH + 3) * SPINE_PITCH
    rows = []
    for index, (name, kind, mirrored, _) in enumerate(per_path["e"]):
        row = Row(name, kind, mirrored, slices=True)
        for number, path in enumerate("eso"):
            row.place(maker, per_path[path][index][3], origin=number * slice_pitch)
        rows.append(row)
    array_right = 3 * slice_pitch

    shared = shared_by_affinity(devices, rows, maker)
    rows += shared_rows(shared, maker, array_right)

    # channels in stacking order; a mirrored PMOS row shares the channel under it with its NMOS row
    channels = 0
    for number, row in enumerate(rows):
        if row.mirrored and number and rows[number - 1].kind == "n" and not rows[number - 1].mirrored:
            row.below = rows[number - 1].above
        else:
            row.below = channels
            channels += 1
        row.above = channels
        channels += 1

    pins = {}
    for number, row in enumerate(rows):
        for x, y, net, side in row.pins(0):
            channel = row.above if side == "up" else row.below
            pins.setdefault(net, []).append((x, side, channel))
    for channel in range(channels):
        from_below = [(x, net) for net in pins for x, side, c in pins[net] if c == channel and side == "up"]
        from_above = [(x, net) for net in pins for x, side, c in pins[net] if c == channel and side == "down"]
        for xb, net_b in from_below:
            for xa, net_a in from_above:
                if abs(xa - xb) < TRACK_PITCH - 10 and not (xa == xb and net_a == net_b):
                    raise RuntimeError(f"channel {channel}: {net_b} and {net_a} meet at x {xb} / {xa}")

    # nets met in more than one slice, or in a slice and the shared rows, are global
    owners = {}
    for device in devices:
        for net in terminals(device):
            owners.setdefault(net, set()).add(slice_of(device["name"]) or "shared")
    global_nets = sorted(n for n in pins if len(owners.get(n, set()) - {"shared"}) > 1 or n in ("VDD", "VSS"))
    global_nets.sort(key=lambda n: leaf(n) in CRITICAL)
    zone = max(array_right, max(row.width for row in rows)) + 2000
    spine_x = {net: zone + index * SPINE_PITCH for index, net in enumerate(global_nets)}

    # local nets reaching two or more channels get a spine near their pins
    taken = {}
    for net in sorted(pins, key=lambda n: (min(p[0] for p in pins[n]), n)):
        used = {p[2] for p in pins[net]}
        if net in spine_x or len(used) < 2:
            continue
        span = (min(used), max(used))
        xs = sorted(p[0] for p in pins[net])
        want = xs[len(xs) // 2] // SPINE_PITCH
        choice = None
        for step in range(0, 5000):
            for candidate in (want + step, want - step):
                if candidate >= 0 and not any(not (span[1] < a or b < span[0])
                                              for a, b in taken.get(candidate, [])):
                    choice = candidate
                    break
            if choice is not None:
                break
        taken.setdefault(choice, []).append(span)
        spine_x[net] = choice * SPINE_PITCH + SPINE_PITCH // 2

    # tracks: global nets on their own, critical nets alone between empty tracks, the rest packed
    tracks, counts = {}, []
    for channel in range(channels):
        here = {}
        for net in pins:
            xs = [p[0] for p in pins[net] if p[2] == channel]
            if xs:
                here[net] = xs
        in_slices = any(row.slices and channel in (row.below, row.above) for row in rows)
        spans = {}
        for net, xs in here.items():
            left, right = min(xs), max(xs)
            if net in spine_x:
                left, right = min(left, spine_x[net]), max(right, spine_x[net])
            if net in global_nets and in_slices:
                left = 0
            if right - left < 700:
                right = left + 700
            spans[net] = (left - END, right + END)
        fixed = [net for net in global_nets if net in here and leaf(net) not in CRITICAL]
        critical = [net for net in global_nets if net in here and leaf(net) in CRITICAL]
        critical += sorted(net for net in here if net not in global_nets and leaf(net) in CRITICAL)
        assigned = {net: index for index, net in enumerate(fixed)}
        index = len(fixed)
        for net in critical:
            assigned[net] = index + 1
            index += 2
        if critical:
            index += 1
        packed, used = left_edge([(spans[n][0], spans[n][1], n) for n in here if n not in assigned],
                                 first_track=index)
        assigned.update(packed)
        for net, track in assigned.items():
            tracks[(channel, net)] = (track, spans[net])
        counts.append(index + used)

    # stacking from the bottom: a row's channel below, the row, its channel above
    channel_y, row_y = {}, []
    y = 0

    def stack_channel(channel, y):
        count = max(counts[channel], 1)
        channel_y[channel] = [y + k * TRACK_PITCH for k in range(count)]
        return y + (count - 1) * TRACK_PITCH

    for number, row in enumerate(rows):
        if row.below not in channel_y:
            y = stack_channel(row.below, y)
        low, high = row.extent()
        y += CHANNEL_MARGIN - low
        row_y.append(y)
        y += high + CHANNEL_MARGIN
        y = stack_channel(row.above, y)
        y += TRACK_PITCH + 300

    # draw
    def box(spec, x1, y1, x2, y2):
        top.shapes(maker.index(spec)).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def via(level, x, y):
        box(VIA[level], x - 95, y - 95, x + 95, y + 95)

    for number, row in enumerate(rows):
        y0 = row_y[number]
        hull = None
        for device, cell, x, item_flipped in row.items:
            if row.flipped(item_flipped):
                trans = db.Trans(db.Trans.M0, db.Vector(snap(x), snap(y0 + cell["height"])))
            else:
                trans = db.Trans(db.Vector(snap(x), snap(y0)))
            top.insert(db.CellInstArray(cell["cell"].cell_index(), trans))
            placed = cell["cell"].bbox().transformed(trans)
            hull = placed if hull is None else hull + placed
        if row.kind == "p":
            box(NWELL, hull.left, hull.bottom, hull.right, hull.top)
            run = None
            for device, cell, x, item_flipped in row.items + [(None, None, 0, False)]:
                if device is None:
                    if run is not None:
                        box(PSD, run.left, run.bottom, run.right, run.top)
                    run = None
                    continue
                if row.flipped(item_flipped):
                    trans = db.Trans(db.Trans.M0, db.Vector(snap(x), snap(y0 + cell["height"])))
                else:
                    trans = db.Trans(db.Vector(snap(x), snap(y0)))
                implant = cell["cell"].bbox_per_layer(maker.index(PSD)).transformed(trans)
                run = implant if run is None else run + implant
        for x, y, net, side in row.pins(y0):
            channel = row.above if side == "up" else row.below
            ty = channel_y[channel][tracks[(channel, net)][0]]
            if side == "up":
                box(METAL[2], x - 100, y - 145, x + 100, ty + END)
            else:
                box(METAL[2], x - 100, ty - END, x + 100, y + 145)
            via(2, x, ty)

    for (channel, net), (index, (left, right)) in tracks.items():
        ty = channel_y[channel][index]
        box(METAL[3], left, ty - 100, right, ty + 100)
        if net in spine_x:
            via(3, spine_x[net], ty)

    for net, x in spine_x.items():
        ys = [channel_y[c][tracks[(c, net)][0]] for c in range(channels) if (c, net) in tracks]
        box(METAL[4], x - 100, min(ys) - END, x + 100, max(ys) + END)

    # ports on Metal3, at the left end of each port's lowest track
    for port in ports:
        places = sorted((channel_y[c][tracks[(c, port)][0]], tracks[(c, port)][1][0])
                        for c in range(channels) if (c, port) in tracks)
        if not places:
            raise ValueError(f"port {port} has no wire")
        ty, left = places[0]
        box(PIN[3], left, ty - 100, left + 400, ty + 100)
        top.shapes(maker.index(LABEL[3])).insert(db.Text(port, db.Trans(db.Vector(snap(left + 200), snap(ty)))))

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    bbox = top.dbbox()
    count = sum(standard_cell_size(d["cell"]) if d["type"] == "std" else 1 for d in devices)
    print(f"tx_cij_clock: {count} transistors, {len(rows)} rows, {channels} channels, "
          f"{bbox.width():.2f} x {bbox.height():.2f} um = {bbox.width() * bbox.height():.0f} um2")
    print(f"wrote {GDS}")
    return layout, top


def picture():
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()

    # device names and tap labels of the PCells only clutter a picture of this size
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, 600, 1000)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    build()
    if globals().get("png"):
        picture()
