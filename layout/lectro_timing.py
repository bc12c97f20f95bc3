#!/usr/bin/env python3
"""Draws lectro_timing from circuits/lectro_timing.spice with Magic and the kit's device generators.

Usage: python3 layout/lectro_timing.py [OUTDIR]    (default build/layout)
"""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "lectro_timing.spice"
RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
CELL = "lectro_timing"
GRID = 200  # Magic internal units per um (magscale 1 2)

# resistor field
PITCH = 2.0
TRACK = 1.0

# trim block, in um from the cell's side edge
U_YA, U_SHIELD = 1.0, 2.6
BUS_W = 0.6
# capacitor-top buses: each block has its corner's side outer, so the two sides' stubs balance
BUS = {"left": {"a": 1.0, "b": 3.9}, "right": {"b": 1.0, "a": 3.9}}
U_SWITCH, U_HOLD = 6.2, 7.5
U_VSS = 9.0
U_STACK = 10.6
U_UNITS = 16.0
SPINE = 1.0

# spines of the middle band, which carry the buses of the range and base units
OUTER, INNER = 3.4, 6.8
PAIR = 4.6
ROW_CHANNEL = 5.0
GAP = 0.4


def um(value):
    return int(round(value * GRID))


# netlist

def parse_netlist(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports, devices = [], {}
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0].lower().startswith("x"):
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            nodes = [field for field in fields[1:] if "=" not in field]
            devices[fields[0][1:]] = {"model": nodes[-1].replace("sky130_fd_pr__", ""), "nodes": nodes[:-1],
                                      "w": float(params["w"]), "l": float(params["l"])}
    return ports, devices


# Magic's generated cells

def generator_call(device):
    model, w, l = device["model"], device["w"], device["l"]
    if model == "res_generic_po":
        return f"sky130::sky130_fd_pr__res_generic_po w {w} l {l} guard 0"
    if model == "res_high_po":
        # The generator of the 0.69 um device draws any width; Magic extracts others as res_high_po.
        return f"sky130::sky130_fd_pr__res_high_po_0p69 w {w} l {l} guard 0"
    if model == "cap_mim_m3_1":
        return f"sky130::sky130_fd_pr__cap_mim_m3_1 w {w} l {l}"
    if model == "nfet_01v8":
        contacts = "topc 0 botc 1" if w >= 5 else "topc 1 botc 0"
        return f"sky130::sky130_fd_pr__nfet_01v8 w {w} l {l} guard 0 {contacts}"
    raise ValueError(f"no generator for {model}")


def run_magic(script, folder):
    path = folder / f"{script[0]}.tcl"
    path.write_text(script[1])
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), path.name],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=1800)
    (folder / f"{script[0]}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        sys.exit(f"magic failed on {path}, see {script[0]}.log")
    return result.stdout


def read_mag(path):
    layers, layer = defaultdict(list), None
    for line in path.read_text().splitlines():
        if line.startswith("<<"):
            layer = line.strip("<> ")
        elif line.startswith("rect ") and layer:
            layers[layer].append([int(value) / GRID for value in line.split()[1:5]])
    return layers


def bbox(rects):
    return [min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects)]


def geometry(model, layers):
    """Pads and outlines of a generated cell, in um about its origin."""
    metal1 = layers.get("metal1", [])
    if model == "nfet_01v8":
        gate = bbox(layers["nmos"])
        top = [r for r in metal1 if r[1] >= gate[3]]
        bottom = [r for r in metal1 if r[3] <= gate[1]]
        sides = [r for r in metal1 if r not in top and r not in bottom]
        return {"gate": bbox(top or bottom), "left": bbox([r for r in sides if r[2] <= 0]),
                "right": bbox([r for r in sides if r[0] >= 0]), "body": gate}
    if model.startswith("res_"):
        return {"top": bbox([r for r in metal1 if r[1] > 0]), "bottom": bbox([r for r in metal1 if r[3] < 0]),
                "body": bbox(metal1)}
    return {"plate": bbox(layers["metal3"]), "capm": bbox(layers["mimcap"]),
            "top": bbox(layers["mimcapcontact"])}


# drawing

class Drawing:
    def __init__(self):
        self.lines = []
        self.labels = {}

    def box(self, x1, y1, x2, y2):
        self.lines.append(f"box values {um(min(x1, x2))} {um(min(y1, y2))} {um(max(x1, x2))} {um(max(y1, y2))}")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.lines.append(f"paint {layer}")

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight wire of the given width between two points on one axis."""
        half = width / 2
        self.paint(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, lower, upper):
        """Contacts from metal `lower` up to metal `upper` (1 to 5) centred at x, y."""
        sizes = {1: (0.30, 0.56), 2: (0.32, 0.60), 3: (0.36, 0.64), 4: (1.20, 1.80)}
        for level in range(lower, upper):
            cut, pad = sizes[level]
            self.paint(f"metal{level}", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            self.paint(f"metal{level + 1}", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            self.paint(f"via{level}", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)

    def tap(self, x, y):
        self.paint("psd", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.paint("psc", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.paint("li", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.paint("metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.paint("viali", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def place(self, cell, name, x, y):
        self.lines.append(f"getcell {cell} child 0 0 parent {um(x)} {um(y)}")
        self.lines.append(f"identify {name}")

    def label(self, name, layer, x1, y1, x2, y2):
        self.labels[name] = (layer, x1, y1, x2, y2)

    def ports(self, order):
        """Labels made ports in the schematic's order."""
        for name in order:
            layer, *corners = self.labels.pop(name)
            self.box(*corners)
            self.lines += [f"label {name} center {layer}", "port make"]
        if self.labels:
            raise ValueError(f"labels that are no port: {sorted(self.labels)}")


class Timing:
    def __init__(self, ports, devices, cells, shapes):
        self.ports, self.devices, self.cells, self.shapes = ports, devices, cells, shapes
        self.draw = Drawing()

    def shape(self, name):
        device = self.devices[name]
        return self.shapes[generator_call(device)]

    def place(self, name, x, y):
        self.draw.place(self.cells[generator_call(self.devices[name])], name, x, y)
        return {key: [box[0] + x, box[1] + y, box[2] + x, box[3] + y] for key, box in self.shape(name).items()}


    def chain(self, prefix):
        names = sorted((n for n in self.devices if re.fullmatch(prefix + r"\d+", n)), key=lambda n: int(n[len(prefix):]))
        return names


def build(ports, devices, cells, shapes):
    t = Timing(ports, devices, cells, shapes)
    d = t.draw
    r1 = t.chain("r1")
    r2 = {side: t.chain(f"r2{side}") for side in "ab"}
    extra = {side: t.chain(f"r2{side}range") for side in "ab"}
    segments = len(r2["a"])

    # resistor strips: R1 in the middle, the two R2 chains interdigitated ABBA around it
    left = ["a" if i % 4 in (0, 3) else "b" for i in range(segments)]
    right = ["b" if i % 4 in (0, 3) else "a" for i in range(segments)]
    # Chain A runs from the right to its range segments at the far left, chain B the mirror image,
    # so the two chains' jumpers are equal and each sense end sits on its own side. The first range
    # segment is the outermost strip, because the bypass reaches it from the corner along its track.
    outer = len(extra["a"])
    slots = ["ra"] * outer + left + ["r1"] * len(r1) + right + ["rb"] * outer
    order = extra["a"] + [None] * (len(slots) - 2 * outer) + list(reversed(extra["b"]))
    r1_slots = [i for i, slot in enumerate(slots) if slot == "r1"]
    for name, i in zip(r1, r1_slots):
        order[i] = name
    for k, i in enumerate(sorted((i for i, slot in enumerate(slots) if slot == "a"), reverse=True)):
        order[i] = r2["a"][k]
    for k, i in enumerate(sorted(i for i, slot in enumerate(slots) if slot == "b")):
        order[i] = r2["b"][k]

    # sizes of the arrays
    fast = {side: t.chain(f"cf{side}") for side in "ab"}
    slow = {side: t.chain(f"cs{side}") for side in "ab"}
    words = len(fast["a"])
    plate = lambda n: t.shape(n)["plate"]
    width = lambda n: plate(n)[2] - plate(n)[0]
    height = lambda n: plate(n)[3] - plate(n)[1]
    fast_slot = max(width(n) for n in fast["a"] + fast["b"])
    slow_slot = max(width(n) for n in slow["a"] + slow["b"])
    unit_height = max(height(n) for n in fast["a"] + fast["b"] + slow["a"] + slow["b"])
    row = max(ROW_CHANNEL + unit_height + 1.2, 4 * PAIR + 3.0)
    block = U_UNITS + 2 * fast_slot + 2 * slow_slot + 3 * GAP + SPINE
    base = {side: t.chain(f"cbase{side}") for side in "ab"}
    ranges = {side: t.chain(f"crange{side}") for side in "ab"}
    range_w = max(width(n) for n in ranges["a"])
    base_w = max(width(n) for n in base["a"])
    band = 2 * range_w + base_w + 2 * OUTER + 2 * INNER
    total_w = 2 * block + band
    cx = total_w / 2

    # bottom channel
    y_vss, y_on, y_off = 0.8, 1.8, 2.8
    x_of = {name: cx + (i - (len(order) - 1) / 2) * PITCH for i, name in enumerate(order)}

    # chains: where each segment is entered and left
    def route(chain_names):
        ends, at_bottom = [], True
        for name in chain_names:
            ends.append((name, "bottom" if at_bottom else "top", "top" if at_bottom else "bottom"))
            at_bottom = not at_bottom
        return ends

    links = {"bottom": [], "top": []}
    pins = {}
    for names, first in ((r1, "vdd"), (r2["a"] + extra["a"], "xa"), (r2["b"] + extra["b"], "xb")):
        ends = route(names)
        pins[first] = (ends[0][0], ends[0][1])
        for (name, _, out), (following, entry, _) in zip(ends, ends[1:]):
            assert out == entry
            links[out].append((name, following))
        pins[names[-1]] = (ends[-1][0], ends[-1][2])
    pins["x"] = pins.pop(r1[-1])
    pins["ya"] = pins.pop(extra["a"][-1])
    pins["yb"] = pins.pop(extra["b"][-1])

    # bottom jumper tracks
    def tracks(pairs):
        taken, result = [], {}
        for pair in sorted(pairs, key=lambda p: -abs(x_of[p[0]] - x_of[p[1]])):
            lo, hi = sorted((x_of[pair[0]], x_of[pair[1]]))
            k = 0
            while any(k == kk and not (hi + 0.8 < a or lo - 0.8 > b) for kk, a, b in taken):
                k += 1
            taken.append((k, lo, hi))
            result[pair] = k
        return result

    bottom_tracks = tracks(links["bottom"])
    n_bottom = max(bottom_tracks.values()) + 1
    y_track0 = 3.8
    y_strip = y_track0 + n_bottom * TRACK + 1.0

    pads = {}
    for name in order:
        shape = t.shape(name)
        pads[name] = t.place(name, x_of[name], y_strip - shape["body"][1])
    field_top = max(p["top"][3] for p in pads.values())

    for (a, b), k in bottom_tracks.items():
        y = y_track0 + k * TRACK
        for name in (a, b):
            x, y_pad = x_of[name], pads[name]["bottom"][1] + 0.03
            d.wire("metal1", x, y_pad, x, y, 0.5)
            d.via(x, y, 1, 2)
        d.wire("metal2", x_of[a], y, x_of[b], y, 0.4)
    top_links = links["top"]
    for group in (r2["a"] + r2["b"] + extra["a"] + extra["b"], r1):
        pairs = [p for p in top_links if p[0] in group]
        if not pairs:
            continue
        assignment = tracks(pairs)
        y_top = max(pads[n]["top"][3] for n in group)
        for (a, b), k in assignment.items():
            y = y_top + 1.0 + k * TRACK
            for name in (a, b):
                x, y_pad = x_of[name], pads[name]["top"][3] - 0.03
                d.wire("metal1", x, y_pad, x, y, 0.5)
                d.via(x, y, 1, 2)
            d.wire("metal2", x_of[a], y, x_of[b], y, 0.4)

    # sense, x and vdd pins at the bottom edge, with a vss shield between the sense routes
    for pin in ("xa", "xb", "x", "vdd"):
        name, end = pins[pin]
        x, y_pad = x_of[name], pads[name][end][1] + 0.03
        d.wire("metal1", x, y_pad, x, 0.25, 0.5)
        d.label(pin, "metal1", x - 0.25, 0, x + 0.25, 0.5)
    for pin in ("xa", "xb"):
        x_sense = x_of[pins[pin][0]]
        for shield_x in (x_sense - PITCH / 2, x_sense + PITCH / 2):
            d.wire("metal1", shield_x, y_vss, shield_x, y_strip - 0.3, 0.3)
            d.via(shield_x, y_vss, 1, 2)

    # bottom rails
    d.wire("metal2", U_SHIELD + 0.15, y_vss, total_w - U_SHIELD - 0.15, y_vss, 0.4)
    d.label("vss", "metal2", U_VSS, y_vss - 0.2, U_VSS + 0.8, y_vss + 0.2)
    d.wire("metal2", 0.2, y_on, total_w - 0.2, y_on, 0.4)
    d.wire("metal2", 0.2, y_off, total_w - 0.2, y_off, 0.4)
    d.label("rng_on", "metal2", 0, y_on - 0.2, 0.4, y_on + 0.2)
    d.label("rng_n", "metal2", 0, y_off - 0.2, 0.4, y_off + 0.2)

    # middle band over the resistor field: range columns either side of the base column, each unit
    # tabbed to a bus of its own side in the spine beside it, so that no bus crosses the other side's plates
    x0 = block
    x_cols = {"left": x0 + OUTER, "base": x0 + OUTER + range_w + INNER, "right": x0 + OUTER + range_w + INNER + base_w + INNER}
    bus_x = {("left", "a"): x0 + OUTER / 2, ("left", "b"): x_cols["left"] + range_w + 1.7,
             ("base", "a"): x_cols["left"] + range_w + 5.1, ("base", "b"): x_cols["base"] + base_w + 1.7,
             ("right", "a"): x_cols["base"] + base_w + 5.1, ("right", "b"): x_cols["right"] + range_w + OUTER / 2}
    range_pitch = max(height(n) for n in ranges["a"]) + 3.0
    range_rows = len(ranges["a"])
    band_h = range_rows * range_pitch
    y_band = max(y_strip + (field_top - y_strip - band_h) / 2, 10.0)
    d.paint("metal3", x0 - SPINE, y_band, x0 + band + SPINE, y_band + band_h)

    def tab(box, x_bus):
        """Top plate to its bus through a metal4 tab in the gap above the unit: Magic refuses a via4
        on the generator's MIM contact."""
        y = box["plate"][3] + 1.5
        x = box["top"][0] + 0.5 if x_bus < box["top"][0] else box["top"][2] - 0.5
        d.wire("metal4", x, box["top"][3] - 0.5, x, y, 0.8)
        d.wire("metal4", x, y, x_bus, y, 0.8)
        d.via(x_bus, y, 4, 5)
        return y

    queue = {side: list(ranges[side]) for side in "ab"}
    y_low_bus = {"a": 4.0, "b": 6.2}
    for column, first in (("left", "a"), ("right", "b")):
        reach = {"a": 0, "b": 0}
        for i in range(range_rows):
            side = first if i % 2 == 0 else ("b" if first == "a" else "a")
            name = queue[side].pop(0)
            shape = t.shape(name)
            box = t.place(name, x_cols[column] - shape["plate"][0], y_band + i * range_pitch - shape["plate"][1])
            reach[side] = tab(box, bus_x[(column, side)])
        for side in "ab":
            x = bus_x[(column, side)]
            d.wire("metal5", x, y_low_bus[side], x, reach[side], 1.6)
            d.via(x, y_low_bus[side], 4, 5)

    # base column: A B B A B A A B, centred
    pattern = ["a", "b", "b", "a", "b", "a", "a", "b"]
    base_units = len(base["a"]) + len(base["b"])
    sequence = [pattern[i % 8] for i in range(base_units)]
    base_pitch = max(height(n) for n in base["a"]) + 3.0
    y_base = y_band + (band_h - base_units * base_pitch) / 2
    queue = {side: list(base[side]) for side in "ab"}
    lowest = {}
    for i, side in enumerate(sequence):
        name = queue[side].pop(0)
        shape = t.shape(name)
        box = t.place(name, x_cols["base"] - shape["plate"][0], y_base + i * base_pitch - shape["plate"][1])
        lowest.setdefault(side, tab(box, bus_x[("base", side)]))

    # top channel: ya and yb on metal4 across the cell
    y_ya = max(field_top, y_band + band_h) + 3.0
    y_yb = y_ya + 6.0
    for side, y in (("a", y_ya), ("b", y_yb)):
        x = bus_x[("base", side)]
        d.wire("metal5", x, lowest[side], x, y, 1.6)
        d.via(x, y, 4, 5)
        d.wire("metal4", U_YA, y, total_w - U_YA, y, 1.0)
    for pin, y in (("ya", y_ya), ("yb", y_yb)):
        name, end = pins[pin]
        d.wire("metal1", x_of[name], pads[name][end][3] - 0.03, x_of[name], y, 0.5)
        d.via(x_of[name], y, 1, 4)
    total_h = y_yb + 1.5
    d.label("ya", "metal4", U_YA, y_ya - 0.5, U_YA + 1.0, y_ya + 0.5)
    d.label("yb", "metal4", U_YA, y_yb - 0.5, U_YA + 1.0, y_yb + 0.5)

    # trim blocks, one word a row, words alternating between the two blocks from the middle out
    corner = 26.0
    rows_per_block = (words + 1) // 2
    y_rows = corner
    middle_out = sorted(range(rows_per_block), key=lambda r: (abs(r - (rows_per_block - 1) / 2), r))
    slots = {"left": list(middle_out), "right": list(middle_out)}
    placement = {}
    for k in range(words):
        block_side = "left" if k % 2 == 0 else "right"
        placement[k] = (block_side, slots[block_side].pop(0))

    def X(side, u):
        return u if side == "left" else total_w - u

    def upaint(side, layer, u1, y1, u2, y2):
        d.paint(layer, X(side, u1), y1, X(side, u2), y2)

    def uwire(side, layer, u1, y1, u2, y2, w):
        d.wire(layer, X(side, u1), y1, X(side, u2), y2, w)

    rows_top = y_rows + rows_per_block * row
    for side in ("left", "right"):
        for letter, y in (("a", y_ya), ("b", y_yb)):
            upaint(side, "metal3", BUS[side][letter], 5.0, BUS[side][letter] + BUS_W, y + 0.5)
            d.via(X(side, BUS[side][letter] + BUS_W / 2), y, 3, 4)
        upaint(side, "metal3", U_SHIELD, y_vss - 0.3, U_SHIELD + 0.3, y_ya - 1.0)
        d.via(X(side, U_SHIELD + 0.15), y_vss, 2, 3)
        upaint(side, "metal1", U_VSS, y_vss - 0.3, U_VSS + 0.8, rows_top)
        d.via(X(side, U_VSS + 0.4), y_vss, 1, 2)
        upaint(side, "metal3", block - SPINE, y_rows, block, rows_top)

    def pair(side, y0, word, plate_name, on_gate, off_gate, y_bus_u, track_y, track_u):
        """Switch from the capacitor top to a plate and hold from the plate to vss, at height y0."""
        sw_name = "m" + plate_name[1:]
        hold_name = "h" + plate_name[1:]
        shape = t.shape(sw_name)
        y_dev = y0 + 1.0 - shape["left"][1]
        sw = t.place(sw_name, X(side, U_SWITCH), y_dev)
        hold = t.place(hold_name, X(side, U_HOLD), y_dev - t.shape(hold_name)["left"][1] + shape["left"][1])
        outer = "left" if side == "left" else "right"
        inner = "right" if side == "left" else "left"
        # switch to the capacitor top bus
        pad = sw[outer]
        x_pad = (pad[0] + pad[2]) / 2
        d.paint("metal1", pad[0], y0 + 0.2, pad[2], pad[1] + 0.03)
        d.paint("metal1", min(pad[0], x_pad - 0.28), y0 + 0.2, max(pad[2], x_pad + 0.28), y0 + 0.76)
        d.via(x_pad, y0 + 0.48, 1, 2)
        uwire(side, "metal2", y_bus_u, y0 + 0.48, abs(x_pad - X(side, 0)), y0 + 0.48, 0.4)
        d.via(X(side, y_bus_u), y0 + 0.48, 2, 3)
        # plate node: bridge, then out on metal2 past the hold and the vss bus
        a, b = sw[inner], hold[outer]
        lo, hi = (a[2] - 0.03, b[0] + 0.03) if side == "left" else (b[2] - 0.03, a[0] + 0.03)
        y_mid = (max(a[1], b[1]) + min(a[3], b[3])) / 2
        d.paint("metal1", lo, y_mid - 0.15, hi, y_mid + 0.15)
        d.paint("metal1", lo, y_mid - 0.28, hi, y_mid + 0.28)
        x_mid = (lo + hi) / 2
        d.via(x_mid, y_mid, 1, 2)
        uwire(side, "metal2", abs(x_mid - X(side, 0)), y_mid, track_u, y_mid, 0.4)
        d.via(X(side, track_u), y_mid, 2, 3)
        uwire(side, "metal3", track_u, y_mid, track_u, track_y, 0.4)
        d.via(X(side, track_u), track_y, 3, 4)
        # hold to vss
        pad = hold[inner]
        edge = pad[2] - 0.03 if side == "left" else pad[0] + 0.03
        lo, hi = sorted((edge, X(side, U_VSS + 0.4)))
        d.paint("metal1", lo, pad[1], hi, min(pad[3], pad[1] + 0.4))
        d.tap(X(side, U_VSS + 0.4), y0 + 2.6)
        # gates out to the edge on metal2
        for gate_box, y_gate, gate_name in ((sw["gate"], y0 + 3.3, on_gate), (hold["gate"], y0 + 4.1, off_gate)):
            x_gate = (gate_box[0] + gate_box[2]) / 2
            d.paint("metal1", gate_box[0], gate_box[3] - 0.03, gate_box[2], y_gate)
            d.via(x_gate, y_gate, 1, 2)
            uwire(side, "metal2", 0.2, y_gate, abs(x_gate - X(side, 0)), y_gate, 0.4)
            d.label(gate_name, "metal2", X(side, 0), y_gate - 0.2, X(side, 0.4), y_gate + 0.2)

    for k in range(words):
        side, r = placement[k]
        y_r = y_rows + r * row
        # A nearer the edge on even rows, B on odd rows
        near, far = ("a", "b") if r % 2 == 0 else ("b", "a")
        units = [(fast[near][k], "tf"), (fast[far][k], "tf"), (slow[near][k], "ts"), (slow[far][k], "ts")]
        u_slot = [U_UNITS, U_UNITS + fast_slot + GAP, U_UNITS + 2 * (fast_slot + GAP),
                  U_UNITS + 2 * (fast_slot + GAP) + slow_slot + GAP]
        u_plate_end = block - SPINE
        upaint(side, "metal3", U_UNITS, y_r + ROW_CHANNEL, u_plate_end, y_r + ROW_CHANNEL + unit_height)
        # tracks: the farthest unit lowest
        for j, ((name, word), u0) in enumerate(zip(units, u_slot)):
            shape = t.shape(name)
            w_plate = shape["plate"][2] - shape["plate"][0]
            x_left = X(side, u0) if side == "left" else X(side, u0) - w_plate
            box = t.place(name, x_left - shape["plate"][0], y_r + ROW_CHANNEL - shape["plate"][1])
            track_y = y_r + 0.8 + (3 - j) * 1.0
            track_u = U_STACK + j * 1.2
            x_top = (box["capm"][0] + box["capm"][2]) / 2
            d.wire("metal4", X(side, track_u), track_y, x_top, track_y, 0.5)
            d.wire("metal4", x_top, track_y, x_top, box["top"][1] + 1.0, 0.6)
            side_letter = name[2]
            bus_u = BUS[side][side_letter] + BUS_W / 2
            pair(side, y_r + 0.2 + j * PAIR, k, name, f"{word}{k}_on", f"{word}{k}_n", bus_u, track_y, track_u)
        # one gate net per word and polarity: join the A and B switches at the edge
        for first in (0, 2):
            for dy, u_join in ((3.3, 0.45), (4.1, 1.25)):
                y1 = y_r + 0.2 + first * PAIR + dy
                y2 = y1 + PAIR
                d.via(X(side, u_join), y1, 1, 2)
                d.via(X(side, u_join), y2, 1, 2)
                uwire(side, "metal1", u_join, y1, u_join, y2, 0.3)
        # plates to the vss bus, above the switches
        y_v = y_r + 0.2 + 4 * PAIR + 0.6
        upaint(side, "metal3", U_VSS, y_v - 0.3, U_UNITS + 1.0, y_v + 0.3)
        upaint(side, "metal3", U_UNITS, y_v - 0.3, U_UNITS + 1.0, y_r + ROW_CHANNEL + 0.5)
        d.via(X(side, U_VSS + 0.4), y_v, 1, 3)
        d.tap(X(side, U_VSS + 0.4), y_v + 1.2)

    # corners: range switch, its hold and the R2 bypass of each side
    corner_y = 4.2

    def land(pad, direction, y):
        """A 0.56 um metal1 landing that abuts a device pad on one side, for a via; returns its centre."""
        x = pad[0] + 0.03 - 0.28 if direction < 0 else pad[2] - 0.03 + 0.28
        d.paint("metal1", x - 0.28, y - 0.28, x + 0.28, y + 0.28)
        return x

    for side, letter in (("left", "a"), ("right", "b")):
        out_dir = -1 if side == "left" else 1
        sw = t.place(f"mrange{letter}", X(side, 6.0), corner_y - t.shape(f"mrange{letter}")["gate"][1])
        hold = t.place(f"hrange{letter}", X(side, 7.8), corner_y + 1.0 - t.shape(f"hrange{letter}")["left"][1])
        bypass = t.place(f"mbypass{letter}", X(side, 12.0), corner_y - t.shape(f"mbypass{letter}")["gate"][1])
        outer = "left" if side == "left" else "right"
        inner = "right" if side == "left" else "left"
        # gates to the rails
        for device in (sw, bypass):
            g = device["gate"]
            d.paint("metal1", g[0], y_on - 0.28, g[2], g[1] + 0.03)
            d.via((g[0] + g[2]) / 2, y_on, 1, 2)
        g = hold["gate"]
        xg = (g[0] + g[2]) / 2
        d.paint("metal1", g[0], g[3] - 0.03, g[2], g[3] + 0.6)
        d.via(xg, g[3] + 0.6, 1, 2)
        d.wire("metal2", xg, y_off, xg, g[3] + 0.6, 0.4)
        # range switch to ya on the bus
        bus_u = BUS[side][letter] + BUS_W / 2
        pad = sw[outer]
        y_c = pad[1] + 2.0
        edge = pad[0] + 0.03 if side == "left" else pad[2] - 0.03
        uwire(side, "metal1", bus_u, y_c, abs(edge - X(side, 0)), y_c, 0.5)
        d.via(X(side, bus_u), y_c, 1, 3)
        # range capacitor's plate node: bridge, stack to metal4, along to its bus
        a, b = sw[inner], hold[outer]
        y_b = (b[1] + b[3]) / 2
        lo, hi = (a[2] - 0.03, b[0] + 0.03) if side == "left" else (b[2] - 0.03, a[0] + 0.03)
        d.paint("metal1", lo, y_b - 0.15, hi, y_b + 0.15)
        x_mid = (lo + hi) / 2
        d.via(x_mid, y_b, 1, 4)
        y_bus = y_low_bus[letter]
        d.wire("metal4", x_mid, y_b, x_mid, y_bus, 0.8)
        far = bus_x[("right", letter)] if side == "left" else bus_x[("left", letter)]
        d.wire("metal4", x_mid, y_bus, far, y_bus, 0.8)
        # hold to vss
        pad = hold[inner]
        edge = pad[2] - 0.03 if side == "left" else pad[0] + 0.03
        lo, hi = sorted((edge, X(side, U_VSS + 0.4)))
        d.paint("metal1", lo, pad[1], hi, pad[3])
        # bypass: ya from the bus on metal2, ma out to its track
        y_c = bypass[outer][1] + 5.0
        xp = land(bypass[outer], out_dir, y_c)
        d.via(xp, y_c, 1, 2)
        uwire(side, "metal2", bus_u, y_c, abs(xp - X(side, 0)), y_c, 0.4)
        d.via(X(side, bus_u), y_c, 2, 3)
        y_m = bypass[inner][1] + 3.0
        xm = land(bypass[inner], -out_dir, y_m)
        u_m = 14.0
        d.wire("metal1", xm, y_m, X(side, u_m), y_m, 0.5)
        tail = [p for p in links["bottom"] if p[1] == f"r2{letter}range0"][0]
        y_track = y_track0 + bottom_tracks[tail] * TRACK
        uwire(side, "metal1", u_m, y_m, u_m, y_track, 0.5)
        d.via(X(side, u_m), y_track, 1, 2)
        d.wire("metal2", X(side, u_m), y_track, x_of[f"r2{letter}range0"], y_track, 0.4)
        d.tap(X(side, U_VSS + 0.4), corner_y + 3.0)
        d.tap(X(side, U_VSS + 0.4), corner_y + 15.0)

    d.ports(ports)
    return d, total_w, total_h


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout").resolve()
    out.mkdir(parents=True, exist_ok=True)
    ports, devices = parse_netlist(NETLIST)

    # device cells
    calls = sorted({generator_call(device) for device in devices.values()})
    script = ["snap internal"]
    for i, call in enumerate(calls):
        script += [f"set c [magic::gencell_makecell {call}]", f"puts \"CELL {i} $c\"", "load $c", "save $c"]
    script.append("quit -noprompt")
    log = run_magic(("devices", "\n".join(script) + "\n"), out)
    cells = {}
    for line in log.splitlines():
        if line.startswith("CELL "):
            _, index, name = line.split()
            cells[calls[int(index)]] = name
    shapes = {call: geometry(call.split()[0].split("__")[1].replace("_0p69", ""), read_mag(out / f"{name}.mag"))
              for call, name in cells.items()}

    drawing, width, height = build(ports, devices, cells, shapes)
    script = ["snap internal", "drc off", f"cellname create {CELL}", f"load {CELL}"] + drawing.lines
    script += [f"save {CELL}", f"gds write {CELL}.gds",
               f"puts \"SIZE {width:.3f} {height:.3f}\"", "quit -noprompt"]
    log = run_magic(("draw", "\n".join(script) + "\n"), out)
    print(next(line for line in log.splitlines() if line.startswith("SIZE")))


if __name__ == "__main__":
    main()
