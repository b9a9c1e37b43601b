#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import gdstk

CELL = "linsd_integ1"
GRID = 0.005

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# RULES USED BY THE DRAWING
VIA = 0.19               # Via1 to Via4
TRACK_WIDTH = 0.28
TRACK_PITCH = 1.0
TRUNK_PITCH = 0.8
PAD = 0.4                # metal pad around a via, large enough for the minimum area
DEVICE_GAP = 1.0
CHANNEL_MARGIN = 1.2

# FLOORPLAN
# Rows from the bottom. The right half of each row is drawn mirrored, so each P-side device and
# its N-side twin sit at the same distance from the axis and see the same wiring. The input
# pair is six fingers a side in ABBA order, split in two mirrored halves around a substrate tie
# with a dummy at each end of each half.
PAIR = ["XM1", "XM2", "XM2", "XM1"] * 3
ROWS = [
    ["tap", "XMSP", "XMXSP", "tap", "XMXT", "XMT", "XMNB", "XMCT", "XMXC", "tap",
     "XMXSN", "XMSN", "tap"],
    ["XMIN", "XMKN", "XMSLP", "tap", "XMC1", "XMC2", "tap", "dummy"] + PAIR[:6]
    + ["dummy", "tap", "dummy"] + PAIR[6:]
    + ["dummy", "tap", "XMRG", "XMRA", "XMRX", "XMSLN", "XMRIN", "tap"],
    ["tap", "XMOP", "XML2P", "XML1P", "XMKP", "tap", "XMPB", "XMPN", "XMC3", "XMC4", "XMKC",
     "XMKD", "XMKB", "tap", "XMIP", "XMRIP", "XMRGP", "XMRAP", "XMRXP", "tap", "XMKM", "XML1N",
     "XML2N", "XMON", "tap"],
    ["XRSP", "XRDP", "XRCP", "XRIP", "XCCP", "XC1P", "XC1N", "XCCN", "XRIN", "XRCN", "XRDN",
     "XRSN"],
]
PMOS_ROWS = {2}
SPLIT_RESISTORS = {"XRSP", "XRSN", "XRDP", "XRDN"}    # drawn as two series halves to keep the row low

# SUBSTRATE TIES
# The kit's latch-up rule LU.b puts every part of N+ Activ outside NWell within 20 um of a
# substrate tie. Each tap in an NMOS row is drawn as tall as the row's tallest active, so the
# 30 um fingers of the input pair have a tie column beside them along their whole length, within
# 12 um of their farthest point. XMSP and XMSN are 62 um wide, so taps beside them alone would
# leave their middle 35 um from a tie: the output row also gets a tie rail along its top, above
# the gate bars, joined to every tap of the row. The rail lies under the Metal3 gate stubs of NB
# and EN only, which are bias and enable nets; the input pair's virtual grounds get no rail.
# The rail fits in the margin between the row and the channel above it, so no row moves for it.
RAIL_ROWS = {0}
RAIL_GAP = 0.2           # gate bar to the rail's active; the Metal1s then lie 0.31 um apart
RAIL_HEIGHT = 0.78       # the kit's default ptap1 width
METAL1_SPACE = 0.18      # M1.b

# The CMFB's sense node and its output node each keep a free track on both sides. Neighbouring
# tracks coupled them by 12 fF to each other and 13 fF to VDUM, which raised the common-mode
# closed-loop peaking at ss_cold from 5 dB to 12 dB.
GUARDED = {"VCMS", "VCTRL"}


def slots(nets):
    position = 0
    places = {}
    for index, net in enumerate(nets):
        if net in GUARDED and index > 0:
            position += 1
        places[net] = position
        position += 2 if net in GUARDED else 1
    return places


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# NETLIST
def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2).lower()]


def read_netlist(path):
    lines = []
    inside = False
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    ports = None
    devices = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports = words[2:]
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        params = {}
        nodes = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = spice_number(value)
            else:
                nodes.append(word)
        devices[words[0]] = {"model": nodes[-1], "nodes": nodes[:-1], "params": params}
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {CELL}")
    return ports, devices


# KIT DEVICES
class Kit:
    def __init__(self):
        root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api", "source", "python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.layout = pya.Layout()
        self.cells = {}

    def cell(self, library, name, params, kind):
        key = (kind, tuple(sorted(params.items())))
        if key in self.cells:
            return self.cells[key]
        pcell = self.layout.create_cell(kind, "SG13_dev", params)
        cell = gdstk.Cell(name)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            iterator = pcell.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.dpolygon.transformed(iterator.dtrans())
                    points = [(snap(point.x), snap(point.y)) for point in polygon.each_point_hull()]
                    cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                iterator.next()
        library.add(cell)
        self.cells[key] = cell
        return cell


def layer_boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# PLACED ITEMS
# Each item has a local drawing, a width and height from its origin, and terminals. A terminal
# reached from below is an M1 point that a stub extends downward; one reached from above is a
# via stack to an M3 stub going upward.
class Item:
    def __init__(self, name):
        self.name = name
        self.cell = None
        self.extra = []          # (layer, x0, y0, x1, y1) drawn in the top cell, local
        self.down = []           # (net, x, y) on Metal1
        self.up = []             # (net, x, y) via stack from Metal1 to Metal3
        self.up_plates = []      # (net, x, y) Metal5 stub from a capacitor plate
        self.x0 = self.y0 = self.x1 = self.y1 = 0.0
        self.origin = (0.0, 0.0)
        self.mirrored = False
        self.active_top = None   # top of a MOS device's Activ, local
        self.tie = False         # a substrate tap

    def mirror(self):
        def flip(x):
            return self.x0 + self.x1 - x
        self.extra = [(layer, flip(x1), y0, flip(x0), y1) for layer, x0, y0, x1, y1 in self.extra]
        self.down = [(net, flip(x), y) for net, x, y in self.down]
        self.up = [(net, flip(x), y) for net, x, y in self.up]
        self.up_plates = [(net, flip(x), y) for net, x, y in self.up_plates]
        self.mirrored = True


def mos_item(kit, library, name, device, width, length, fingers, nets):
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    finger = width / fingers
    # The kit's PCell leaves out the contacts of a finger under 0.3 um that is off the 10 nm grid.
    if finger < 0.3e-6 and abs(finger * 1e8 - round(finger * 1e8)) > 1e-6:
        raise SystemExit(f"{name}: a finger of {finger * 1e6:g} um would be drawn without contacts")
    params = {"w": width, "l": length, "ng": fingers}
    cell = kit.cell(library, f"{kind}_w{width * 1e6:g}_l{length * 1e6:g}_ng{fingers}".replace(".", "p"),
                    params, kind)
    item = Item(name)
    item.cell = cell
    drain, gate, source = nets
    strips = sorted({box for box in layer_boxes(cell, METAL1)}, key=lambda box: box[0])
    strips = [box for box in strips if box[3] - box[1] > 0.3]
    fingers_poly = [box for box in layer_boxes(cell, GATPOLY)]
    top = max(box[3] for box in fingers_poly)
    left = min(box[0] for box in fingers_poly)
    right = max(box[2] for box in fingers_poly)
    for index, strip in enumerate(strips):
        x = (strip[0] + strip[2]) / 2
        item.down.append((source if index % 2 == 0 else drain, x, strip[1]))

    # gate bar across the finger ends, one contact a finger
    middle = (left + right) / 2
    xs = [(box[0] + box[2]) / 2 for box in fingers_poly]
    if len(xs) == 1:
        xs = [middle]
    bar_left = min(left, xs[0] - 0.15, middle - 0.22)
    bar_right = max(right, xs[-1] + 0.15, middle + 0.22)
    item.extra.append((GATPOLY, bar_left, top, bar_right, top + 0.30))
    contact_y = top + 0.07
    for x in xs:
        item.extra.append((CONT, x - 0.08, contact_y, x + 0.08, contact_y + 0.16))
    item.extra.append((METAL1, min(xs[0] - 0.13, middle - 0.22), contact_y - 0.05,
                       max(xs[-1] + 0.13, middle + 0.22), contact_y + 0.21))
    item.up.append((gate, middle, contact_y + 0.08))
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    item.x0, item.y0, item.x1, item.y1 = bx0, by0, bx1, top + 0.30
    item.active_top = max(box[3] for box in layer_boxes(cell, ACTIV))
    return item


def tap_item(kit, library, name, pmos, height=0.78):
    item = Item(name)
    if pmos:
        cell = library_cell(library, "ntap")
        if not cell.polygons:
            rect(cell, ACTIV, 0, 0, 0.8, 0.8)
            for x in (0.15, 0.49):
                for y in (0.15, 0.49):
                    rect(cell, CONT, x, y, x + 0.16, y + 0.16)
            rect(cell, METAL1, 0.1, 0.1, 0.7, 0.7)
        item.down.append(("VDD", 0.4, 0.1))
        item.x0, item.y0, item.x1, item.y1 = 0, 0, 0.8, 0.8
    else:
        # a column of the kit's ptap1, 0.78 um wide and as tall as the row's tallest active
        height = max(snap(height), 0.78)
        params = {} if height == 0.78 else {"w": 0.78e-6, "l": height * 1e-6}
        cell = kit.cell(library, "ptap" if height == 0.78 else f"ptap_l{height:g}".replace(".", "p"),
                        params, "ptap1")
        # the PCell centres its contacts, so the Metal1's foot moves with the column's height
        item.down.append(("VSS", 0.39, min(box[1] for box in layer_boxes(cell, METAL1))))
        item.x0, item.y0, item.x1, item.y1 = -0.03, -0.03, 0.81, height + 0.03
        item.tie = True
    item.cell = cell
    return item


def library_cell(library, name):
    for cell in library.cells:
        if cell.name == name:
            return cell
    cell = gdstk.Cell(name)
    library.add(cell)
    return cell


def resistor_item(kit, library, name, device, nets):
    kind = device["model"]
    width, length = device["params"]["w"], device["params"]["l"]
    item = Item(name)
    first, second = nets
    if name in SPLIT_RESISTORS:
        half = snap(length / 2 * 1e6) * 1e-6
        cell = kit.cell(library, f"{kind}_w{width * 1e6:g}_l{half * 1e6:g}".replace(".", "p"),
                        {"w": width, "l": half}, kind)
        pitch = 2.0
        item.cell = [(cell, 0.0), (cell, pitch)]
        terminals = sorted(layer_boxes(cell, METAL1), key=lambda box: box[1])
        low, high = terminals[0], terminals[-1]
        item.down.append((first, (low[0] + low[2]) / 2, low[1]))
        item.down.append((second, pitch + (low[0] + low[2]) / 2, low[1]))
        item.extra.append((METAL1, high[0], high[1], pitch + high[2], high[3]))
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        item.x0, item.y0, item.x1, item.y1 = bx0, by0, pitch + bx1, by1
        return item
    cell = kit.cell(library, f"{kind}_w{width * 1e6:g}_l{length * 1e6:g}".replace(".", "p"),
                    {"w": width, "l": length}, kind)
    item.cell = cell
    terminals = sorted(layer_boxes(cell, METAL1), key=lambda box: box[1])
    low, high = terminals[0], terminals[-1]
    item.down.append((first, (low[0] + low[2]) / 2, low[1]))
    item.up.append((second, (high[0] + high[2]) / 2, (high[1] + high[3]) / 2))
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    item.x0, item.y0, item.x1, item.y1 = bx0, by0, bx1, by1
    return item


def capacitor_item(kit, library, name, device, nets):
    width, length = device["params"]["w"], device["params"]["l"]
    cell = kit.cell(library, f"cmim_w{width * 1e6:g}_l{length * 1e6:g}".replace(".", "p"),
                    {"w": width, "l": length}, "cmim")
    item = Item(name)
    item.cell = cell
    top_plate, bottom_plate = nets
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    mim = layer_boxes(cell, (36, 0))[0]
    # Top plate leaves on TopMetal1 and drops to a Metal5 island through TopVia1.
    tab_x = mim[2] - 3.0
    island_y = by1 + 1.5
    item.extra.append((TOPMETAL1, tab_x - 1.0, mim[3] - 3.0, tab_x + 1.0, island_y + 1.0))
    item.extra.append((TOPVIA1, tab_x - 0.21, island_y - 0.21, tab_x + 0.21, island_y + 0.21))
    item.extra.append((METAL5, tab_x - 0.5, island_y - 0.5, tab_x + 0.5, island_y + 0.5))
    item.up_plates.append((top_plate, tab_x, island_y))
    bottom_x = mim[0] + 3.0
    item.extra.append((METAL5, bottom_x - 0.5, by1 - 0.5, bottom_x + 0.5, by1 + 0.3))
    item.up_plates.append((bottom_plate, bottom_x, by1))
    item.x0, item.y0, item.x1, item.y1 = bx0, by0, bx1, by1
    return item


def build_items(kit, library, devices):
    wanted = set(name for row in ROWS for name in row if name not in ("tap", "dummy"))
    drawn = set(name for name, device in devices.items() if device["model"] != "cparasitic")
    if wanted != drawn:
        raise SystemExit(f"floorplan and netlist differ: not drawn {sorted(drawn - wanted)}, "
                         f"not in the netlist {sorted(wanted - drawn)}")
    rows = []
    for row_index, row in enumerate(ROWS):
        items = []
        for position, name in enumerate(row):
            label = f"{name}_{row_index}_{position}"
            if name == "tap":
                items.append(label)      # drawn below, once the row's tallest active is known
                continue
            if name == "dummy":
                pair = devices["XM1"]
                params = pair["params"]
                fingers = int(params.get("ng", 1))
                items.append(mos_item(kit, library, label, pair, params["w"] / fingers,
                                      params["l"], 1, ("VSS", "VSS", "VSS")))
                continue
            device = devices[name]
            model = device["model"]
            nodes = device["nodes"]
            if model.startswith("sg13_lv_"):
                bulk = "VDD" if model.endswith("pmos") else "VSS"
                if nodes[3] != bulk:
                    raise SystemExit(f"{name}: bulk {nodes[3]}, the layout ties it to {bulk}")
                params = device["params"]
                fingers = int(params.get("ng", 1))
                if name in ("XM1", "XM2"):
                    items.append(mos_item(kit, library, label, device, params["w"] / fingers,
                                          params["l"], 1, nodes[:3]))
                else:
                    items.append(mos_item(kit, library, name, device, params["w"], params["l"],
                                          fingers, nodes[:3]))
            elif model in ("rppd", "rsil"):
                if nodes[2] != "VSS":
                    raise SystemExit(f"{name}: body {nodes[2]}, the layout ties it to VSS")
                items.append(resistor_item(kit, library, name, device, nodes[:2]))
            elif model == "cap_cmim":
                items.append(capacitor_item(kit, library, name, device, nodes[:2]))
            else:
                raise SystemExit(f"{name}: no drawing for model {model}")
        height = max((item.active_top for item in items
                      if not isinstance(item, str) and item.active_top is not None), default=0.78)
        items = [tap_item(kit, library, item, row_index in PMOS_ROWS, height)
                 if isinstance(item, str) else item for item in items]
        for item in items[(len(items) + 1) // 2:]:
            item.mirror()
        rows.append(items)
    pair_count = sum(1 for name in ROWS[1] if name in ("XM1", "XM2"))
    if pair_count != 2 * int(devices["XM1"]["params"].get("ng", 1)) \
            or devices["XM1"]["params"] != devices["XM2"]["params"]:
        raise SystemExit("the input pair's fingers no longer fit the ABBA pattern")
    return rows


# PLACEMENT AND WIRING
def place(rows):
    widths = [sum(item.x1 - item.x0 for item in row) + DEVICE_GAP * (len(row) - 1) for row in rows]
    centre = max(widths) / 2
    channels = []
    for index in range(len(rows) + 1):
        nets = []
        if index < len(rows):
            nets += [net for item in rows[index] for net, _, _ in item.down]
        if index > 0:
            below = rows[index - 1]
            nets += [net for item in below for net, _, _ in item.up]
            nets += [plate[0] for item in below for plate in item.up_plates]
        channels.append(sorted(set(nets), key=lambda net: (net.rstrip("PN"), net)))

    y = 0.0
    channel_y = []
    places = [slots(order) for order in channels]
    for index, row in enumerate(rows + [None]):
        channel_y.append(y + CHANNEL_MARGIN)
        y += 2 * CHANNEL_MARGIN + TRACK_PITCH * max(places[index].values(), default=0)
        if row is None:
            break
        base = y - min(item.y0 for item in row)
        x = centre - widths[index] / 2
        for item in row:
            item.origin = (snap(x - item.x0), snap(base))
            x += item.x1 - item.x0 + DEVICE_GAP
        y = base + max(item.y1 for item in row) + 0.6
        if any(item.up_plates for item in row):
            y += 3.0
    tracks = {}
    for index, order in enumerate(places):
        for net, position in order.items():
            tracks[(index, net)] = snap(channel_y[index] + TRACK_PITCH * position)
    return tracks


def via_stack(cell, x, y, bottom, top):
    layers = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(bottom, top):
        square(cell, vias[level], x, y, VIA)
    for level in range(bottom, top + 1):
        if level == 0:
            rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        else:
            square(cell, layers[level], x, y, PAD)


def draw(library, rows, tracks, ports):
    top = gdstk.Cell(CELL)
    library.add(top)
    spans = {}

    def reach(channel, net, x):
        low, high = spans.get((channel, net), (x, x))
        spans[(channel, net)] = (min(low, x), max(high, x))

    for row_index, row in enumerate(rows):
        for item in row:
            ox, oy = item.origin
            cells = item.cell if isinstance(item.cell, list) else [(item.cell, 0.0)]
            for cell, dx in cells:
                if item.mirrored:
                    top.add(gdstk.Reference(cell, (snap(ox + item.x0 + item.x1 - dx), oy),
                                            rotation=math.pi, x_reflection=True))
                else:
                    top.add(gdstk.Reference(cell, (snap(ox + dx), oy)))
            for layer, x0, y0, x1, y1 in item.extra:
                rect(top, layer, ox + x0, oy + y0, ox + x1, oy + y1)
            for net, x, y in item.down:
                track = tracks[(row_index, net)]
                x, y = ox + x, oy + y
                rect(top, METAL1, x - 0.08, track, x + 0.08, y + 0.05)
                via_stack(top, x, track, 0, 1)
                reach(row_index, net, x)
            for net, x, y in item.up:
                track = tracks[(row_index + 1, net)]
                x, y = ox + x, oy + y
                via_stack(top, x, y, 1, 2)
                square(top, VIA1, x, y, VIA)
                rect(top, METAL3, x - 0.14, y - 0.145, x + 0.14, track + 0.145)
                square(top, VIA2, x, track, VIA)
                reach(row_index + 1, net, x)
            for net, x, y in item.up_plates:
                track = tracks[(row_index + 1, net)]
                x, y = ox + x, oy + y
                rect(top, METAL5, x - 0.2, y, x + 0.2, track + 0.2)
                via_stack(top, x, track, 1, 4)
                reach(row_index + 1, net, x)

    # TRUNKS
    # A net in more than one channel gets a Metal4 trunk beside the rows, on the side nearer to its
    # devices. Twin nets take the innermost trunks, at equal distances on both sides.
    channels_of = {}
    for channel, net in spans:
        channels_of.setdefault(net, []).append(channel)
    left = min(low for low, _ in spans.values())
    right = max(high for _, high in spans.values())
    middle = (left + right) / 2
    trunk_x = {}
    sides = {"left": [], "right": []}
    for net, channels in channels_of.items():
        if len(channels) > 1:
            centre = sum(sum(spans[(channel, net)]) / 2 for channel in channels) / len(channels)
            sides["left" if centre < middle else "right"].append(net)
    twins = {net.rstrip("PN") for net in sides["left"]} & {net.rstrip("PN") for net in sides["right"]}
    for side, nets in sides.items():
        nets = sorted(nets, key=lambda net: (net.rstrip("PN") not in twins, net.rstrip("PN"), net))
        for net, index in slots(nets).items():
            offset = 1.5 + TRUNK_PITCH * index
            trunk_x[net] = snap(left - offset if side == "left" else right + offset)
    for net, x in trunk_x.items():
        ys = [tracks[(channel, net)] for channel in channels_of[net]]
        rect(top, METAL4, x - 0.14, min(ys) - 0.2, x + 0.14, max(ys) + 0.2)
        for channel in channels_of[net]:
            via_stack(top, x, tracks[(channel, net)], 1, 3)
            reach(channel, net, x)

    for (channel, net), (low, high) in spans.items():
        y = tracks[(channel, net)]
        rect(top, METAL2, low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)

    # PORT LABELS
    for port in ports:
        found = sorted((tracks[(channel, net)], channel) for channel, net in spans if net == port)
        if not found:
            raise SystemExit(f"port {port} has no wire")
        y, channel = found[0]
        x = spans[(channel, port)][0]
        rect(top, METAL2_PIN, x - 0.2, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)
        top.add(gdstk.Label(port, (snap(x), y), layer=METAL2_PIN[0], texttype=METAL2_PIN[1]))

    # NWELL OVER THE PMOS ROW
    for row_index in PMOS_ROWS:
        row = rows[row_index]
        x0 = min(item.origin[0] + item.x0 for item in row) - 0.6
        x1 = max(item.origin[0] + item.x1 for item in row) + 0.6
        y0 = min(item.origin[1] + item.y0 for item in row) - 0.6
        y1 = max(item.origin[1] + item.y1 for item in row) + 0.3
        rect(top, NWELL, x0, y0, x1, y1)
    return top


def tie_rails(kit, library, top, rows, tracks):
    """A ptap1 rail above each row of RAIL_ROWS, from its first tap to its last, with a Metal1
    bridge from every tap column of the row up to the rail's Metal1."""
    for row_index in RAIL_ROWS:
        row = rows[row_index]
        taps = [item for item in row if item.tie]
        if len(taps) < 2:
            raise SystemExit(f"row {row_index}: a tie rail needs a tap at each end")
        base = row[0].origin[1]
        x0 = min(item.origin[0] for item in taps)
        x1 = max(item.origin[0] for item in taps) + 0.78
        y0 = snap(base + max(item.y1 for item in row) + RAIL_GAP)
        if any(item.origin[0] + item.x0 < x0 or item.origin[0] + item.x1 > x1
               for item in row if not item.tie):
            raise SystemExit(f"row {row_index}: a device lies beyond the tie rail's taps")
        width = snap(x1 - x0)
        cell = kit.cell(library, f"ptap_w{width:g}".replace(".", "p"),
                        {"w": width * 1e-6, "l": RAIL_HEIGHT * 1e-6}, "ptap1")
        # The lowest track of the channel above ends its Metal1 stubs in pads 0.145 um high.
        rail_metal = y0 + max(box[3] for box in layer_boxes(cell, METAL1))
        lowest = min(y for (channel, _), y in tracks.items() if channel == row_index + 1)
        if rail_metal + METAL1_SPACE > lowest - 0.145:
            raise SystemExit(f"row {row_index}: the tie rail reaches the tracks of the channel above")
        top.add(gdstk.Reference(cell, (x0, y0)))
        for item in taps:
            x = item.origin[0] + item.down[0][1]
            rect(top, METAL1, x - 0.15, base + item.y1 - 0.3, x + 0.15, y0 + 0.4)


def plot(top, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    colours = {ACTIV: "#3a9e3a", GATPOLY: "#c03030", NWELL: "#d8d0a0", PSD: "#e8c8e8",
               METAL1: "#4060d0", METAL2: "#b070d0", METAL3: "#40b0b0", METAL4: "#d0a040",
               METAL5: "#909090", TOPMETAL1: "#303030", (36, 0): "#f0a0a0", (128, 0): "#e07020"}
    order = [NWELL, PSD, ACTIV, (128, 0), GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5,
             (36, 0), TOPMETAL1]
    flat = top.copy(CELL + "_flat").flatten()
    figure, axes = plt.subplots(figsize=(7, 5.5), dpi=110)
    for layer in order:
        shapes = [polygon.points for polygon in flat.polygons
                  if (polygon.layer, polygon.datatype) == layer]
        if shapes:
            alpha = 0.25 if layer in (TOPMETAL1, (36, 0), METAL5) else 0.6
            axes.add_collection(PolyCollection(shapes, facecolors=colours[layer], alpha=alpha,
                                               linewidths=0))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{CELL}, {x1 - x0:.1f} um x {y1 - y0:.1f} um (drawn by layout/integ1.py)")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="spice/linsd_integ1.spice")
    parser.add_argument("--gds", default=f"build/layout/{CELL}.gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    ports, devices = read_netlist(args.netlist)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit()
    rows = build_items(kit, library, devices)
    tracks = place(rows)
    top = draw(library, rows, tracks, ports)
    tie_rails(kit, library, top, rows, tracks)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    library.write_gds(args.gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{CELL}: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {args.gds}")
    if args.png:
        plot(top, args.png)


if __name__ == "__main__":
    main()
