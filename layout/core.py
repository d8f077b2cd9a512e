#!/usr/bin/env python3
"""Layout of the drawn core (charge amplifier and injection), placed and wired by coordinates."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# layers
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.box(METALS[level], x0, y0, x1, y1)

    def hwire(self, level, x0, x1, y, width=0.4):
        self.metal(level, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, level, x, y0, y1, width=0.4):
        self.metal(level, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def via(self, x, y, low, high, size=None):
        """A stack of vias from metal low to metal high, with pads on every metal between."""
        for level in range(low, high):
            cut = 0.42 if level == 5 else 0.19
            self.box(VIAS[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        for level in range(low, high + 1):
            half = {1: 0.155, 5: 0.31, 6: 0.82}.get(level, 0.195)
            self.metal(level, x - half, y - half, x + half, y + half)

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METALS[level][0], texttype=LABEL))


# netlist

def read_devices(paths):
    """{name: (model, nodes, values)} of every kit device in the subcircuits of the given files."""
    devices = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if not words or words[0][0] not in "Xx" or "=" not in line:
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (plain[-1], plain[:-1], {key: number(value) for key, value in values.items()})
    return devices


def series_stack(devices, prefix, start, end):
    """(w, l, count) of the units PREFIX1 ... PREFIXn, which must run in series from start to end, all alike.
    A lone device named PREFIX is a stack of one."""
    units = sorted((name for name in devices if re.fullmatch(rf"{prefix}\d+", name)), key=lambda name: int(name[len(prefix):]))
    if prefix in devices:
        if units:
            raise ValueError(f"{prefix} stands beside {prefix}1 ... in the netlist")
        units = [prefix]
    if not units:
        raise ValueError(f"no {prefix}1 ... in the netlist")
    sizes = {(devices[name][2]["w"], devices[name][2]["l"], devices[name][2].get("ng", 1)) for name in units}
    gates = {devices[name][1][1] for name in units}
    if len(sizes) != 1 or len(gates) != 1:
        raise ValueError(f"the units of {prefix} differ in size or gate")
    node = start
    for name in units:
        drain, _, source, _ = devices[name][1]
        if node not in (drain, source):
            raise ValueError(f"{name} does not continue the stack from {node}")
        node = source if node == drain else drain
    if node != end:
        raise ValueError(f"the {prefix} stack ends on {node}, not {end}")
    w, l, ng = sizes.pop()
    if ng != 1:
        raise ValueError(f"the units of {prefix} must have one finger each")
    return w * 1e6, l * 1e6, len(units)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+.\d]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    return float(match[1]) * scale.get(match[2], 1) if match else text


# PCells

class Cells:
    """The kit's PCells, each made by KLayout in batch, one at a time, and read back as a gdstk cell."""

    def __init__(self, library, folder):
        self.library, self.folder, self.made = library, folder, {}
        self.python = os.environ.get("PYTHON_EXE") or sys.executable

    def get(self, kind, **params):
        key = (kind, *sorted(params.items()))
        if key not in self.made:
            name = f"{kind}_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
            path = self.folder / f"{name}.gds"
            arguments = [f"{k}={v}u" if k in "wl" else f"{k}={v}" for k, v in params.items()]
            subprocess.run([self.python, str(ROOT / "layout/pcell.py"), str(path), name, kind, *arguments], check=True)
            cell = gdstk.read_gds(str(path)).cells[0]
            self.library.add(cell)
            self.made[key] = cell
        return self.made[key]


def rects(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return sorted(boxes)


class Mos:
    """One PCell transistor placed at (x, y): its fingers, the metal strips over its diffusions, and its wiring."""

    def __init__(self, drawing, cells, kind, w, l, ng, x, y):
        self.d, self.kind, self.l, self.ng = drawing, kind, l, ng
        self.pcell = cells.get(kind, w=fmt(w), l=fmt(l), ng=ng)
        self.x, self.y = snap(x), snap(y)
        drawing.cell.add(gdstk.Reference(self.pcell, (self.x, self.y)))
        shift = lambda b: (b[0] + self.x, b[1] + self.y, b[2] + self.x, b[3] + self.y)
        self.fingers = [shift(b) for b in rects(self.pcell, POLY)]
        self.strips = [shift(b) for b in rects(self.pcell, METALS[1])]
        actives = [shift(b) for b in rects(self.pcell, ACTIV)]
        self.active = (min(b[0] for b in actives), min(b[1] for b in actives), max(b[2] for b in actives), max(b[3] for b in actives))
        self.top = self.active[3]

    def centre(self, j):
        return (self.strips[j][0] + self.strips[j][2]) / 2

    def gate_bar(self, y0=None, fingers=None):
        """Poly bar above the active joining the given fingers, with contacts and a Metal1 bar. Returns its centre y."""
        fingers = range(len(self.fingers)) if fingers is None else fingers
        y0 = snap(max(self.top + 0.15, y0 or 0))
        chosen = [self.fingers[k] for k in fingers]
        xs = []
        for finger in chosen:
            self.d.box(POLY, finger[0], finger[3] - 0.01, finger[2], y0 + 0.2)
            count = max(1, int((finger[2] - finger[0] - 0.14 + 0.18) // 0.34))
            start = (finger[0] + finger[2]) / 2 - (count * 0.34 - 0.18) / 2
            xs += [start + n * 0.34 for n in range(count)]
        left, right = min(chosen[0][0] - 0.05, xs[0] - 0.07), max(chosen[-1][2] + 0.05, xs[-1] + 0.23)
        self.d.box(POLY, left, y0, right, y0 + 0.40)
        for x in xs:
            self.d.box(CONT, x, y0 + 0.12, x + 0.16, y0 + 0.28)
        middle, span = (xs[0] + xs[-1] + 0.16) / 2, max(xs[-1] - xs[0] + 0.26, 0.4)
        self.d.metal(1, middle - span / 2, y0 + 0.07, middle + span / 2, y0 + 0.33)
        self.gate_x = middle
        return y0 + 0.20

    def strip_via(self, j, y, count=1):
        """Vias from the Metal1 strip j to Metal2, centred at y."""
        x = self.centre(j)
        first = y - (count - 1) * 0.205
        for n in range(count):
            self.d.box(VIAS[1], x - 0.095, first + n * 0.41 - 0.095, x + 0.095, first + n * 0.41 + 0.095)
        self.d.metal(1, x - 0.105, first - 0.155, x + 0.105, first + (count - 1) * 0.41 + 0.155)
        self.d.metal(2, x - 0.145, first - 0.145, x + 0.145, first + (count - 1) * 0.41 + 0.145)

    def bus(self, strips, y, height=0.8, left=0.0, right=0.0):
        """Metal2 bus over the active at y, tied to the given strips. Returns (x0, x1)."""
        x0 = min(self.strips[j][0] for j in strips) - 0.1 - left
        x1 = max(self.strips[j][2] for j in strips) + 0.1 + right
        self.d.metal(2, x0, y - height / 2, x1, y + height / 2)
        for j in strips:
            self.strip_via(j, y, max(1, int((height + 0.1) // 0.41)))
        return x0, x1

    def even(self):
        return list(range(0, len(self.strips), 2))

    def odd(self):
        return list(range(1, len(self.strips), 2))

    def extend_strip(self, j, y):
        s = self.strips[j]
        self.d.metal(1, s[0], min(s[1], y), s[2], max(s[3], y))


def fmt(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")



def after(device):
    """Where the next PCell goes so that the two share the last diffusion strip."""
    return device.x + device.ng * (device.l + 0.38)


def tie_strip(d, cells, kind, x0, y0, x1, y1):
    """A ptap1 or ntap1 strip filling the box."""
    cell = cells.get(kind, w=fmt(snap(x1 - x0)), l=fmt(snap(y1 - y0)))
    d.cell.add(gdstk.Reference(cell, (snap(x0), snap(y0))))
    return cell


def build(devices, folder):
    library = gdstk.Library("aarix", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("core")
    library.add(top)
    d = Drawing(top)
    cells = Cells(library, folder)

    def size(name):
        values = devices[name][2]
        return values["w"] * 1e6, values["l"] * 1e6, int(values.get("ng", 1))

    def mos(name, x, y, fingers=None):
        model, _, _ = devices[name]
        w, l, ng = size(name)
        fingers = fingers or ng
        return Mos(d, cells, "pmos" if "pmos" in model else "nmos", w / ng * fingers, l, fingers, x, y)

    def cap(name, x, y):
        values = devices[name][2]
        w, l = values["w"] * 1e6, values["l"] * 1e6
        cell = cells.get("cmim", w=fmt(w), l=fmt(l))
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))
        return (snap(x), snap(y), snap(x + w), snap(y + l))

    # folding sink, replica sink and their footers, cascode (substrate, guard ring of ptap)
    base = 4.0
    m2 = size("XM2")
    half = m2[2] // 2
    dummy_left = Mos(d, cells, "nmos", m2[0] / m2[2], m2[1], 1, 34.85, base)
    sink_left = mos("XM2", after(dummy_left), base, half)
    replica = mos("XM2r", sink_left.active[2] + 0.6, base + (m2[0] / m2[2] - size("XM2r")[0]) / 2)
    sink_right = mos("XM2", replica.active[2] + 0.6, base, m2[2] - half)
    dummy_right = Mos(d, cells, "nmos", m2[0] / m2[2], m2[1], 1, after(sink_right), base)
    foot = mos("XMfoot", 94.0, base)
    foot_replica = mos("XMfootr", foot.active[2] + 1.0, base)
    cascode = mos("XM3", foot_replica.active[2] + 3.0, base)

    sink_source = [(dummy_left, 0), *((sink_left, j) for j in sink_left.even()), *((sink_right, j) for j in sink_right.odd()),
                   (dummy_right, 1), *((foot, j) for j in foot.odd())]
    d.metal(2, dummy_left.strips[0][0] - 0.1, 5.1, foot.strips[-2][2] + 0.1, 5.9)
    for device, j in sink_source:
        device.strip_via(j, 5.5, 2)
    fold_drain = [*((sink_left, j) for j in sink_left.odd()), *((sink_right, j) for j in sink_right.even())]
    d.metal(2, sink_left.strips[1][0] - 0.1, 10.6, sink_right.strips[-2][2] + 0.1, 11.4)
    for device, j in fold_drain:
        device.strip_via(j, 11.0, 2)
    replica.bus([0], 7.5)
    replica.bus([1], 9.5)
    # The dummies share a diffusion with the sources of M2, so gate and outer strip go to sink_foot as well.
    # LVS drops them as shorted devices.
    for device in (dummy_left, dummy_right):
        finger = device.fingers[0]
        d.box(POLY, finger[0], base - 0.62, finger[2], finger[1] + 0.01)
        x = (finger[0] + finger[2]) / 2
        d.box(CONT, x - 0.08, base - 0.52, x + 0.08, base - 0.36)
        j = 0 if device is dummy_left else 1
        d.metal(1, min(x - 0.13, device.strips[j][0]), base - 0.57, max(x + 0.13, device.strips[j][2]), base - 0.31)
        device.extend_strip(j, base - 0.57)

    sink_gate = base + m2[0] / m2[2] + 0.15
    for device in (sink_left, replica, sink_right, foot, foot_replica):
        device.gate_bar(sink_gate)
    d.metal(1, sink_left.fingers[0][0], sink_gate + 0.07, sink_right.fingers[-1][2], sink_gate + 0.33)
    d.metal(1, foot.fingers[0][0], sink_gate + 0.07, foot_replica.fingers[-1][2], sink_gate + 0.33)
    cascode_gate = cascode.gate_bar()

    # footers' sources to the ring
    for j in foot.even():
        foot.extend_strip(j, 2.0)
    foot_replica.extend_strip(0, 2.0)
    d.metal(1, foot.strips[0][0], 1.3, foot_replica.strips[0][2], 3.2)
    # replica foot
    foot_replica.extend_strip(1, 7.5)
    d.via(foot_replica.centre(1), 7.5, 1, 3)
    d.via(replica.centre(0), 7.5, 2, 3)
    d.hwire(3, replica.centre(0), foot_replica.centre(1), 7.5)
    # fold to the cascode
    d.hwire(3, 78.0, cascode.centre(4), 11.0)
    d.via(sink_right.strips[-2][2] - 0.3, 11.0, 2, 3)
    for j in cascode.even():
        d.via(cascode.centre(j), 11.0, 1, 3)
    # cascode drain
    for j in cascode.odd():
        d.via(cascode.centre(j), 6.0, 1, 3)
    d.hwire(3, cascode.centre(1), 125.0, 6.0)

    ring = (31.0, 1.0, 113.0, 17.3)
    tie_strip(d, cells, "ptap1", ring[0], ring[1], ring[2], ring[1] + 1.0)
    tie_strip(d, cells, "ptap1", ring[0], ring[3] - 1.0, ring[2], ring[3])
    tie_strip(d, cells, "ptap1", ring[0], ring[1] + 1.3, ring[0] + 1.0, ring[3] - 1.3)
    tie_strip(d, cells, "ptap1", ring[2] - 1.0, ring[1] + 1.3, ring[2], ring[3] - 1.3)
    for x in (ring[0], ring[2] - 1.0):
        d.metal(1, x + 0.08, ring[1] + 0.2, x + 0.92, ring[3] - 0.2)
        d.box(PSD, x - 0.03, ring[1], x + 1.03, ring[3])

    # output capacitor, bottom plate on the ring
    c_out = cap("XCout", 117.0, 0.0)
    d.via(ring[2] - 0.5, 3.0, 1, 5)
    d.metal(5, ring[2] - 0.8, 2.7, c_out[0], 3.3)
    d.metal(6, 124.18, c_out[3] - 1.0, 125.82, 21.0)
    d.via(125.0, 20.0, 4, 6)

    # PMOS: load
    row = 25.0
    load = mos("XM4", 96.0, row)
    for j in load.even():
        load.extend_strip(j, row - 0.8)
    d.metal(1, load.strips[0][0], row - 3.0, load.strips[-1][2], row - 0.8)
    tie_strip(d, cells, "ntap1", load.strips[0][0] - 0.08, row - 3.2, load.strips[-1][2] + 0.08, row - 2.2)
    load.bus(load.odd(), 28.5)
    load_gate = load.gate_bar()

    # input device and its replica, common centroid in one diffusion, a dummy at each end
    row = 40.0
    w1, l1, ng1 = size("XM1")
    finger = w1 / ng1
    dummy_start = Mos(d, cells, "pmos", finger, l1, 1, 0.0, row)
    input_left = mos("XM1", after(dummy_start), row, ng1 // 2)
    input_replica = mos("XM1r", after(input_left), row)
    input_right = mos("XM1", after(input_replica), row, ng1 - ng1 // 2)
    dummy_end = Mos(d, cells, "pmos", finger, l1, 1, after(input_right), row)
    pieces = (dummy_start, input_left, input_replica, input_right, dummy_end)
    for device in pieces:
        for j in (device.even() if device.ng > 1 else (0, 1)):
            device.extend_strip(j, row - 0.4)
    for device in (dummy_start, dummy_end):
        finger_box = device.fingers[0]
        x = (finger_box[0] + finger_box[2]) / 2
        d.box(POLY, finger_box[0], row - 0.72, finger_box[2], finger_box[1] + 0.01)
        d.box(CONT, x - 0.08, row - 0.65, x + 0.08, row - 0.49)
    d.metal(1, 0.0, row - 2.4, dummy_end.active[2], row - 0.4)

    d.metal(2, input_left.strips[1][0] - 0.1, 48.5, input_right.strips[-2][2] + 0.1, 49.5)
    for device in (input_left, input_right):
        for j in device.odd():
            device.strip_via(j, 49.0, 2)
    input_replica.bus(input_replica.odd(), 46.0)
    gate_y = input_left.top + 0.15
    for device in (input_left, input_replica, input_right):
        device.gate_bar(gate_y)
    for j in input_replica.odd():
        input_replica.extend_strip(j, gate_y + 0.2)
    strap = gate_y + 0.2
    d.metal(2, input_left.fingers[0][0], strap - 0.2, 128.0, strap + 0.2)
    for device in (input_left, input_right):
        for x in frange(device.fingers[0][0] + 0.3, device.fingers[-1][2] - 0.3, 2.0):
            d.box(VIAS[1], x - 0.095, strap - 0.095, x + 0.095, strap + 0.095)

    # vertical trunks on Metal4
    for x in (48.0, 78.0):
        d.via(x, 49.0, 2, 4)
        d.via(x, 11.0, 2, 4)
        d.vwire(4, x, 11.0, 49.0, 0.6)
    vrep_x = replica.centre(1)
    d.via(vrep_x, 46.0, 2, 4)
    d.via(vrep_x, 9.5, 2, 4)
    d.vwire(4, vrep_x, 9.5, 46.0, 0.6)
    d.via(125.0, 6.0, 3, 4)
    d.via(125.0, 28.5, 2, 4)
    d.vwire(4, 125.0, 6.0, 28.5, 0.6)

    # small PMOS beside the input device: feedback resistor, settle switch, hold branch
    small = 47.0
    width, length, units = series_stack(devices, "XMrf", "in", "fb")
    feedback = Mos(d, cells, "pmos", width * units, length, units, 128.5, small)
    settle_p = mos("XMs2", feedback.active[2] + 1.2, small)
    hold_p = mos("XMhold_p", settle_p.active[2] + 1.2, small)
    hold = mos("XMhold", hold_p.active[2] + 1.2, small)
    lines = {"in": 46.2, "fb": 45.4, "ib_hold": 44.6}
    taps = {"in": [(feedback, 0), (settle_p, 0), (hold_p, 0)], "fb": [(feedback, units), (settle_p, 1)],
            "ib_hold": [(hold_p, 1), (hold, 1)]}
    for net, ends in taps.items():
        xs = [device.centre(j) for device, j in ends]
        xs.append({"in": 127.2, "fb": 137.0, "ib_hold": 146.5}[net])
        d.hwire(2, min(xs), max(xs), lines[net])
        for device, j in ends:
            device.extend_strip(j, lines[net])
            device.strip_via(j, lines[net])
    d.vwire(2, 127.2, lines["in"], strap)
    # The ties run under the hold device, whose place follows the length of the Rf stack.
    right = max(147.0, hold.active[2] + 0.6)
    tie_strip(d, cells, "ntap1", 0.0, row - 2.6, right, row - 1.6)
    hold.extend_strip(0, row - 1.8)
    gates = {name: device.gate_bar() for name, device in
             (("vgf", feedback), ("settle_hv_b", settle_p), ("en_hv", hold_p), ("ib_hold", hold))}
    hold.extend_strip(1, gates["ib_hold"])
    d.metal(1, hold.gate_x, gates["ib_hold"] - 0.13, hold.strips[1][2], gates["ib_hold"] + 0.13)
    d.box(NWELL, -0.5, 21.0, right + 1.5, 54.2)

    # en_hv from the footers to the hold gate
    en_x = hold_p.gate_x
    d.via(en_x, gates["en_hv"], 1, 4)
    d.vwire(4, en_x, 15.0, gates["en_hv"], 0.4)
    d.via(en_x, 15.0, 3, 4)
    d.hwire(3, foot.gate_x, en_x, 15.0)
    d.via(foot.gate_x, 15.0, 1, 3)
    d.metal(1, foot.gate_x - 0.155, sink_gate + 0.2, foot.gate_x + 0.155, 15.0)

    # supplies: the load's ties to the input row's, the top ring to the lower one
    d.metal(1, 95.2, 22.0, load.strips[0][2], 24.2)
    d.via(95.5, 23.1, 1, 2)
    d.via(95.5, 38.6, 1, 2)
    d.vwire(2, 95.5, 23.1, 38.6)

    # feedback and injection capacitors, switches on the input (substrate, own ptap ring)
    plates = 57.0
    c_f = cap("XCf", 96.0, plates)
    c_inj = cap("XCinj", 109.0, plates)
    for plate in (c_f, c_inj):
        x = plate[0] + 1.82
        d.metal(6, x - 0.82, 54.0, x + 0.82, plate[1] + 0.6)
        d.via(x, 54.8, 2, 6)
        d.vwire(2, x, strap, 54.8)

    low = 60.0
    settle_n = mos("XMs1", 119.0, low)
    hold_n = mos("XMhold_n", settle_n.active[2] + 0.9, low)
    calibrate = mos("XMcal", hold_n.active[2] + 1.6, low)
    ground = mos("XMgnd", calibrate.active[2] + 1.1, low)
    for device, net in ((settle_n, "settle"), (hold_n, "en_hv_b"), (calibrate, "inject"), (ground, "inject_b")):
        gates[net] = device.gate_bar()
    for device in (settle_n, hold_n):
        device.extend_strip(0, 59.2)
        device.strip_via(0, 59.2)
    d.hwire(2, 118.6, hold_n.centre(0), 59.2)
    d.vwire(2, 118.6, strap, 59.2)
    # feedback node: capacitor plate, both settle switches, the feedback resistor
    settle_n.extend_strip(1, 58.4)
    d.via(settle_n.centre(1), 58.4, 1, 4)
    d.vwire(4, settle_n.centre(1), 51.0, 58.4)
    d.via(c_f[0] + 5.0, 56.7, 4, 5)
    d.vwire(4, c_f[0] + 5.0, 51.0, 56.7)
    d.hwire(4, c_f[0] + 5.0, 137.0, 51.0)
    d.vwire(4, 137.0, lines["fb"], 51.0)
    d.via(137.0, lines["fb"], 2, 4)
    # switched plate of the injection capacitor
    for device, j in ((calibrate, 1), (ground, 0)):
        device.extend_strip(j, 59.2)
    d.metal(1, calibrate.strips[1][0], 59.2, ground.strips[0][2], 59.5)
    plate_x = (calibrate.centre(1) + ground.centre(0)) / 2
    d.via(plate_x, 59.4, 1, 4)
    d.via(c_inj[2] + 0.3, 59.4, 4, 5)
    d.hwire(4, c_inj[2] + 0.3, plate_x, 59.4)
    # calibration line, led upwards away from the input
    calibrate.extend_strip(0, 58.6)
    d.via(calibrate.centre(0), 58.6, 1, 3)
    d.vwire(3, calibrate.centre(0), 58.6, 66.0)
    ground.extend_strip(1, 56.4)
    # hold current to the NMOS hold switch
    hold_n.extend_strip(1, 57.6)
    d.via(hold_n.centre(1), 57.6, 1, 3)
    d.hwire(3, hold_n.centre(1), 146.5, 57.6)
    d.vwire(3, 146.5, lines["ib_hold"], 57.6)
    d.via(146.5, lines["ib_hold"], 2, 3)

    upper = (117.0, 55.6, 133.0, 64.6)
    tie_strip(d, cells, "ptap1", upper[0], upper[1], upper[2], upper[1] + 1.0)
    tie_strip(d, cells, "ptap1", upper[0], upper[3] - 1.0, upper[2], upper[3])
    tie_strip(d, cells, "ptap1", upper[0], upper[1] + 1.3, upper[0] + 1.0, upper[3] - 1.3)
    tie_strip(d, cells, "ptap1", upper[2] - 1.0, upper[1] + 1.3, upper[2], upper[3] - 1.3)
    for x in (upper[0], upper[2] - 1.0):
        d.metal(1, x + 0.08, upper[1] + 0.2, x + 0.92, upper[3] - 0.2)
        d.box(PSD, x - 0.03, upper[1], x + 1.03, upper[3])
    d.via(117.5, 56.1, 1, 3)
    d.hwire(3, 115.8, 117.5, 56.1)
    d.vwire(3, 115.8, 16.8, 56.1)
    d.hwire(3, 112.5, 115.8, 16.8)
    d.via(112.5, 16.8, 1, 3)

    # port labels
    labels = {
        "in": (2, 3.0, strap), "csa_out": (3, 120.0, 6.0), "fb": (4, 110.0, 51.0), "vcal": (3, calibrate.centre(0), 65.8),
        "vrep": (4, vrep_x, 30.0), "vgf": (1, feedback.gate_x, gates["vgf"]), "nbias_f": (1, 50.0, sink_gate + 0.2),
        "ncas_f": (1, cascode.gate_x, cascode_gate), "pbias_f": (1, load.gate_x, load_gate),
        "ib_hold": (3, 140.0, 57.6), "en_hv": (4, en_x, 30.0),
        "en_hv_b": (1, hold_n.gate_x, gates["en_hv_b"]), "settle": (1, settle_n.gate_x, gates["settle"]),
        "settle_hv_b": (1, settle_p.gate_x, gates["settle_hv_b"]), "inject": (1, calibrate.gate_x, gates["inject"]),
        "inject_b": (1, ground.gate_x, gates["inject_b"]), "vdd": (1, 10.0, 38.6), "vss": (1, 50.0, 1.5),
    }
    for net, (level, x, y) in labels.items():
        d.label(level, net, x, y)
    return library


def frange(start, stop, step):
    values = []
    while start <= stop + 1e-9:
        values.append(start)
        start += step
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/layout/core.gds"))
    args = parser.parse_args()
    out = Path(args.out)
    folder = out.parent / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    devices = read_devices([ROOT / "blocks/csa.spice", ROOT / "blocks/inject.spice"])
    library = build(devices, folder)
    library.write_gds(str(out))


if __name__ == "__main__":
    main()
