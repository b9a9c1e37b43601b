#!/usr/bin/env python3
"""Merges the fingers of Magic's netlist of a drawn cell into devices as the schematic carries them."""

import argparse
import os
import re
import sys
from pathlib import Path

MOS_MODELS = {
    "sg13_lv_nmos": ("sg13g2_moslv_parm.lib", "sg13g2_lv_nmos_psp"),
    "sg13_lv_pmos": ("sg13g2_moslv_parm.lib", "sg13g2_lv_pmos_psp"),
    "sg13_hv_nmos": ("sg13g2_moshv_parm.lib", "sg13g2_hv_nmos_psp"),
    "sg13_hv_pmos": ("sg13g2_moshv_parm.lib", "sg13g2_hv_pmos_psp"),
}
RESISTORS = ("rppd", "rsil", "rhigh")
CAPACITORS = ("cap_cmim",)
MOS_KEYS = {"w", "l", "ng", "m", "ad", "as", "pd", "ps", "pre_layout"}
FLOAT_TIE = 1e12          # signoff ties a capacitor-only node to ground through at least this
SIZE_TOLERANCE = 0.01

# GDS LAYERS OF IHP SG13G2
CONDUCTORS = [("poly", (5, 0)), ("cont", (6, 0)), ("metal1", (8, 0)), ("via1", (19, 0)),
              ("metal2", (10, 0)), ("via2", (29, 0)), ("metal3", (30, 0)), ("via3", (49, 0)),
              ("metal4", (50, 0)), ("via4", (66, 0)), ("metal5", (67, 0)),
              ("topvia1", (125, 0)), ("topmetal1", (126, 0))]
PIN_TEXTS = [(8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (126, 2)]
PIN_METALS = {(8, 2): "metal1", (10, 2): "metal2", (30, 2): "metal3", (50, 2): "metal4",
              (67, 2): "metal5", (126, 2): "topmetal1"}
POLYRES = (128, 0)
RES_MARK = (24, 0)
PSD = (14, 0)
NSD = (7, 0)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_value(value, unit=""):
    return f"{value:.6g}" if not unit else f"{value / SUFFIXES[unit]:.6g}{unit}"


# READING MAGIC'S NETLIST
def read_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {line_number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((line_number, line))

    cell = {"name": None, "ports": [], "mos": [], "resistors": [], "capacitors": [],
            "wires": [], "ties": []}
    ended = False
    for line_number, line in lines:
        fields = line.split()
        head = fields[0].lower()
        where = f"line {line_number}"
        if ended:
            raise NetlistError(f"{where}: text after .ends: {line}")
        if head == ".subckt":
            if cell["name"] is not None:
                raise NetlistError(f"{where}: a second .subckt; the netlist must be flat")
            if len(fields) < 3:
                raise NetlistError(f"{where}: .subckt with no ports")
            cell["name"], cell["ports"] = fields[1], fields[2:]
        elif head == ".ends":
            ended = True
        elif cell["name"] is None:
            raise NetlistError(f"{where}: a device before .subckt: {line}")
        elif head.startswith("x"):
            read_instance(cell, fields, where)
        elif head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nodes and a value: {line}")
            cell["wires"].append((fields[0], fields[1], fields[2], number(fields[3])))
        elif head.startswith("r"):
            if len(fields) != 4 or "0" not in fields[1:3] or number(fields[3]) < FLOAT_TIE:
                raise NetlistError(f"{where}: a resistor other than a tie of a floating node: {line}")
            cell["ties"].append(fields[2] if fields[1] == "0" else fields[1])
        else:
            raise NetlistError(f"{where}: unknown line: {line}")
    if cell["name"] is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        raise NetlistError(f"{path}: no .ends, the netlist is cut short")
    if not cell["mos"]:
        raise NetlistError(f"{path}: no transistor")
    return cell


def read_instance(cell, fields, where):
    nodes = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = number(value)
    model = nodes.pop() if nodes else ""
    if model in MOS_MODELS:
        if len(nodes) != 4:
            raise NetlistError(f"{where}: {fields[0]} needs drain, gate, source and bulk")
        unknown = set(params) - MOS_KEYS
        if unknown:
            raise NetlistError(f"{where}: {fields[0]} has unknown parameters {sorted(unknown)}")
        if params.get("m", 1) != 1:
            raise NetlistError(f"{where}: {fields[0]} has m={params['m']:g}, fingers are expected")
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{where}: {fields[0]} has no w or l")
        cell["mos"].append({"name": fields[0], "model": model, "nodes": nodes, "params": params})
    elif model in RESISTORS:
        if len(nodes) != 3 or "w" not in params or "l" not in params:
            raise NetlistError(f"{where}: {fields[0]} needs two terminals, a body and w and l")
        cell["resistors"].append({"name": fields[0], "model": model, "nodes": nodes,
                                  "params": params, "line": " ".join(fields)})
    elif model in CAPACITORS:
        if len(nodes) != 2:
            raise NetlistError(f"{where}: {fields[0]} needs two plates")
        cell["capacitors"].append(" ".join(fields))
    else:
        raise NetlistError(f"{where}: unknown device model '{model}' in {' '.join(fields)}")


# PARALLEL FINGERS
def merge_fingers(devices):
    groups = {}
    dropped = []
    for device in devices:
        drain, gate, source, bulk = device["nodes"]
        if drain == gate == source == bulk:
            dropped.append(device["name"])
            continue
        params = device["params"]
        key = (device["model"], gate, bulk, frozenset((drain, source)), round(params["l"] * 1e12),
               params.get("pre_layout", 1.0))
        groups.setdefault(key, []).append(device)

    merged = []
    for fingers in groups.values():
        first = fingers[0]
        drain, gate, source, bulk = first["nodes"]
        total = {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger in fingers:
            params = finger["params"]
            swapped = finger["nodes"][0] != drain
            total["w"] += params["w"]
            total["ng"] += int(round(params.get("ng", 1)))
            for key in ("ad", "pd"):
                opposite = {"ad": "as", "pd": "ps"}[key]
                total[key] += params.get(opposite if swapped else key, 0.0)
                total[opposite] += params.get(key if swapped else opposite, 0.0)
        merged.append({"model": first["model"], "nodes": [drain, gate, source, bulk],
                       "l": first["params"]["l"], "pre_layout": first["params"].get("pre_layout"),
                       "fingers": fingers, **total})
    merged.sort(key=lambda device: device["fingers"][0]["name"])
    return merged, dropped


# OUTER GATE FRINGE
def fringe_per_width(model, models_dir, pre_layout):
    library, card = MOS_MODELS[model]
    path = Path(models_dir) / library
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the model cards {path}: {error.strerror}")
    start = re.search(rf"^\.model\s+{card}\s", text, re.MULTILINE)
    if not start:
        raise NetlistError(f"{path}: no model card {card}")
    end = re.search(r"^\.model\s", text[start.end():], re.MULTILINE)
    body = text[start.end(): start.end() + end.start() if end else len(text)]
    found = re.search(r"\bcfrw\s*=\s*'([^']*)'", body) or re.search(r"\bcfrw\s*=\s*(\S+)", body)
    if not found:
        raise NetlistError(f"{path}: no cfrw in {card}")
    expression = found.group(1)
    if not re.fullmatch(r"[\s0-9.eE+\-*/()]*(?:(?:ng|pre_layout)[\s0-9.eE+\-*/()]*)*", expression):
        raise NetlistError(f"{path}: cfrw of {card} is '{expression}', which this tool cannot read")
    names = {"ng": 1.0, "pre_layout": 1.0 if pre_layout is None else pre_layout}
    # PSP takes cfrw for each micrometre of a finger's width, and the card divides it by ng.
    return eval(expression, {"__builtins__": {}}, names) / 1e-6


def fringe_capacitors(merged, models_dir):
    capacitors = []
    for device in merged:
        if len(device["fingers"]) < 2:
            continue
        per_width = fringe_per_width(device["model"], models_dir, device["pre_layout"])
        apart = sum(finger["params"]["w"] / finger["params"].get("ng", 1) for finger in device["fingers"])
        missing = per_width * (apart - device["w"] / device["ng"])
        if missing <= 0:
            continue
        drain, gate, source, _ = device["nodes"]
        capacitors.append((gate, drain, missing))
        capacitors.append((gate, source, missing))
    return capacitors


# FLOATING RESISTOR BODIES
def floating_nodes(cell):
    connected = set(cell["ports"])
    for device in cell["mos"] + cell["resistors"]:
        connected.update(device["nodes"])
    for line in cell["capacitors"]:
        connected.update(line.split()[1:3])
    floating = set()
    for _, first, second, _ in cell["wires"]:
        floating.update(node for node in (first, second) if node not in connected and node != "0")
    strays = set(cell["ties"]) - floating
    if strays:
        raise NetlistError(f"ties to ground on nodes that are not floating: {sorted(strays)}")
    return sorted(floating)


def node_points(name):
    # Magic names an unlabelled node after the lower-left corner of one of its tiles; signoff writes
    # that point in um with underscores, so 'net_0_2_106_12' is (0.2, 106.12).
    match = re.fullmatch(r"net_((?:n?\d+_?)+)", name)
    if not match:
        return []
    tokens = match.group(1).split("_")
    points = []

    def value(parts):
        sign = -1.0 if parts[0].startswith("n") else 1.0
        whole = parts[0].lstrip("n")
        return sign * float(whole + ("." + parts[1] if len(parts) > 1 else ""))

    for x_count in (1, 2):
        y_count = len(tokens) - x_count
        if y_count in (1, 2) and not any(token.startswith("n") for token in tokens[1:x_count]) \
                and not any(token.startswith("n") for token in tokens[x_count + 1:]):
            points.append((value(tokens[:x_count]), value(tokens[x_count:])))
    return points


class Layout:
    def __init__(self, path, cell_name):
        try:
            import klayout.db as db
        except ImportError:
            raise NetlistError("the klayout Python module is not installed")
        self.db = db
        if not os.path.isfile(path):
            raise NetlistError(f"no layout {path}")
        self.layout = db.Layout()
        self.layout.read(str(path))
        top = self.layout.cell(cell_name)
        if top is None:
            raise NetlistError(f"{path}: no cell {cell_name}")
        self.top = top
        self.dbu = self.layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        layers = {}
        for name, (layer, datatype) in CONDUCTORS:
            layers[name] = l2n.make_polygon_layer(self.layout.layer(layer, datatype), name)
        layers["poly"] = layers["poly"] - l2n.make_polygon_layer(self.layout.layer(*POLYRES), "polyres")
        l2n.register(layers["poly"], "poly_conductor")
        for index in range(0, len(CONDUCTORS) - 1, 2):
            lower, via, upper = CONDUCTORS[index][0], CONDUCTORS[index + 1][0], CONDUCTORS[index + 2][0]
            l2n.connect(layers[lower])
            l2n.connect(layers[via])
            l2n.connect(layers[lower], layers[via])
            l2n.connect(layers[via], layers[upper])
        l2n.connect(layers[CONDUCTORS[-1][0]])
        for pin in PIN_TEXTS:
            texts = l2n.make_text_layer(self.layout.layer(*pin), f"text_{pin[0]}_{pin[1]}")
            l2n.connect(layers[PIN_METALS[pin]], texts)
        l2n.extract_netlist()
        self.l2n = l2n
        self.layers = layers
        self.labels = {}
        for pin in PIN_TEXTS:
            shapes = self.top.begin_shapes_rec(self.layout.layer(*pin))
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    point = shapes.dtrans() * shape.dtext.position()
                    net = self.probe(PIN_METALS[pin], point)
                    if net is not None:
                        self.labels.setdefault(net, set()).add(shape.text_string)
                shapes.next()

    def region(self, layer):
        return self.db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def probe(self, layer_name, point):
        net = self.l2n.probe_net(self.layers[layer_name], point)
        return None if net is None else net.cluster_id

    def nets_at(self, point):
        found = set()
        for name, _ in CONDUCTORS:
            net = self.probe(name, point)
            if net is not None:
                found.add(net)
        return found

    def bodies(self):
        db = self.db
        poly = self.region((5, 0)) - self.region(POLYRES)
        rsil = self.region(RES_MARK)
        psd, nsd = self.region(PSD), self.region(NSD)
        found = []
        for polygon in self.region(POLYRES).each_merged():
            body = db.Region(polygon)
            ends = poly.interacting(body.sized(1))
            terminals = []
            for end in ends.each_merged():
                contact = (db.Region(end) & body.sized(1)).bbox()
                terminals.append(db.DPoint(contact.center().x * self.dbu, contact.center().y * self.dbu))
            box = polygon.bbox().to_dtype(self.dbu)
            if len(terminals) != 2:
                raise NetlistError(f"resistor body at {box} has {len(terminals)} poly terminals, not 2")
            if not rsil.interacting(body).is_empty():
                model = "rsil"
            elif not psd.interacting(body).is_empty() and not nsd.interacting(body).is_empty():
                model = "rhigh"
            elif not psd.interacting(body).is_empty():
                model = "rppd"
            else:
                raise NetlistError(f"resistor body at {box} is of no known kind")
            vertical = abs(terminals[0].y - terminals[1].y) > abs(terminals[0].x - terminals[1].x)
            length = box.height() if vertical else box.width()
            width = box.width() if vertical else box.height()
            nets = []
            for point in terminals:
                net = self.probe("poly", point)
                if net is None:
                    raise NetlistError(f"resistor body at {box}: no poly net at its terminal {point}")
                nets.append(net)
            found.append({"box": box, "model": model, "l": length, "w": width, "nets": nets})
        return found


def place_bodies(cell, layout, floating):
    bodies = layout.bodies()
    owner = {}
    for node in floating:
        hits = set()
        for x, y in node_points(node):
            for index, body in enumerate(bodies):
                box = body["box"]
                if box.left - 1e-4 <= x <= box.right + 1e-4 and box.bottom - 1e-4 <= y <= box.top + 1e-4:
                    hits.add(index)
        if len(hits) != 1:
            where = "no resistor body" if not hits else f"{len(hits)} resistor bodies"
            raise NetlistError(f"floating node {node} lies on {where} of the layout, so its "
                               "capacitance cannot be placed")
        owner[node] = hits.pop()

    # Geometric nets are tied to netlist names through the layout's labels and through the
    # corner that Magic's name of an unlabelled node gives.
    to_name, to_net = {}, {}

    def bind(net, name):
        if to_name.get(net, name) != name or to_net.get(name, net) != net:
            raise NetlistError(f"net {name} is drawn as more than one net, or shares one with "
                               f"{to_name.get(net)}")
        to_name[net], to_net[name] = name, net

    for net, names in layout.labels.items():
        if len(names) > 1:
            raise NetlistError(f"labels {sorted(names)} sit on one drawn net")
        bind(net, next(iter(names)))
    terminal_names = {node for resistor in cell["resistors"] for node in resistor["nodes"][:2]}
    for name in sorted(terminal_names):
        candidates = set()
        for point in node_points(name):
            candidates |= layout.nets_at(layout.db.DPoint(point[0] + layout.dbu, point[1] + layout.dbu))
        if len(candidates) == 1 and name not in to_net:
            bind(candidates.pop(), name)

    def fits(resistor, body):
        params = resistor["params"]
        return resistor["model"] == body["model"] \
            and abs(params["l"] * 1e6 - body["l"]) <= SIZE_TOLERANCE * body["l"] \
            and abs(params["w"] * 1e6 - body["w"]) <= SIZE_TOLERANCE * body["w"]

    def orientations(resistor, body):
        found = []
        for order in (resistor["nodes"][:2], resistor["nodes"][1::-1]):
            if all(to_name.get(net, name) == name and to_net.get(name, net) == net
                   for net, name in zip(body["nets"], order)):
                found.append(order)
        return found

    assigned = {}
    free = list(cell["resistors"])
    progress = True
    while progress and len(assigned) < len(bodies):
        progress = False
        for index, body in enumerate(bodies):
            if index in assigned:
                continue
            candidates = [(resistor, orientations(resistor, body)) for resistor in free
                          if fits(resistor, body)]
            candidates = [(resistor, ways) for resistor, ways in candidates if ways]
            if len(candidates) != 1:
                continue
            resistor, ways = candidates[0]
            assigned[index] = resistor
            free.remove(resistor)
            if len(ways) == 1:
                for net, name in zip(body["nets"], ways[0]):
                    bind(net, name)
            progress = True

    placed = {}
    for node, index in owner.items():
        if index not in assigned:
            raise NetlistError(f"floating node {node} lies on the resistor body at "
                               f"{bodies[index]['box']}, which matches no single resistor of the netlist")
        placed[node] = assigned[index]
    return placed


def spread_wires(wires, placed):
    # A body's capacitance goes half to each terminal of its resistor, so both ends of a wire
    # between two bodies split in four.
    spread = []
    dropped = 0.0
    for name, first, second, value in wires:
        firsts = [(node, 0.5) for node in placed[first]["nodes"][:2]] if first in placed else [(first, 1.0)]
        seconds = [(node, 0.5) for node in placed[second]["nodes"][:2]] if second in placed else [(second, 1.0)]
        pairs = [(a, b) for a in firsts for b in seconds]
        for index, ((node_a, share_a), (node_b, share_b)) in enumerate(pairs):
            if node_a == node_b:
                dropped += value * share_a * share_b
                continue
            suffix = f"_{index}" if len(pairs) > 1 else ""
            spread.append((name + suffix, node_a, node_b, value * share_a * share_b))
    return spread, dropped


# WRITING
def write_netlist(path, cell, merged, fringe, wires, source, notes):
    lines = [f"* {cell['name']}, Magic's extraction with its parallel fingers merged",
             f"* Generated by tools/merge_extracted.py from {source}; do not edit."]
    lines += [f"* {note}" for note in notes]
    lines.append(f".subckt {cell['name']} {' '.join(cell['ports'])}")
    for index, device in enumerate(merged):
        drain, gate, source_node, bulk = device["nodes"]
        fields = [f"XM{index}", drain, gate, source_node, bulk, device["model"],
                  f"w={spice_value(device['w'], 'u')}", f"l={spice_value(device['l'], 'u')}",
                  f"ng={device['ng']}",
                  f"ad={spice_value(device['ad'], 'p')}", f"as={spice_value(device['as'], 'p')}",
                  f"pd={spice_value(device['pd'], 'u')}", f"ps={spice_value(device['ps'], 'u')}"]
        if device["pre_layout"] is not None:
            fields.append(f"pre_layout={spice_value(device['pre_layout'])}")
        lines.append(" ".join(fields))
    lines += [resistor["line"] for resistor in cell["resistors"]]
    lines += cell["capacitors"]
    lines += [f"{name} {first} {second} {spice_value(value)}" for name, first, second, value in wires]
    lines += [f"Cfringe{index} {first} {second} {spice_value(value)}"
              for index, (first, second, value) in enumerate(fringe)]
    lines.append(f".ends {cell['name']}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def merge(netlist, layout_path, models_dir, out):
    cell = read_netlist(netlist)
    merged, dummies = merge_fingers(cell["mos"])
    fringe = fringe_capacitors(merged, models_dir)
    floating = floating_nodes(cell)
    placed = place_bodies(cell, Layout(layout_path, cell["name"]), floating) if floating else {}
    wires, shorted = spread_wires(cell["wires"], placed)
    magic_total = sum(value for *_, value in cell["wires"])
    own_total = sum(value for *_, value in wires)
    notes = [f"{len(cell['mos'])} fingers in {len(merged)} devices, {len(dummies)} dummies dropped",
             f"wiring {magic_total * 1e15:.2f} fF in Magic's netlist, {own_total * 1e15:.2f} fF here "
             f"({shorted * 1e15:.3f} fF from bodies to their own terminals)",
             f"{len(floating)} resistor bodies on their terminals, "
             f"{sum(value for *_, value in fringe) * 1e15:.2f} fF of outer gate fringe put back"]
    write_netlist(out, cell, merged, fringe, wires, netlist, notes)
    return notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Magic's netlist from signoff extract")
    parser.add_argument("--layout", required=True, help="the GDS that Magic extracted")
    parser.add_argument("--models", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "ihp-sg13g2", "libs.tech", "ngspice", "models"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        notes = merge(args.netlist, args.layout, args.models, args.out)
    except NetlistError as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"merge_extracted: {note}")
    print(f"merge_extracted: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
