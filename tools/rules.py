#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing (M1.e, Mn.e, M1.f, Mn.f, TM2.bR) of an SG13G2 layout."""

import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

TIE_REACH_UM = 20.0

# wide-line rules: least space, width and parallel run that must both be exceeded (um)
METAL1_WIDE = (0.22, 0.3, 1.0)
METALN_WIDE = (0.24, 0.39, 1.0)
METAL_10UM = (0.6, 10.0, 10.0)
TOPMETAL2_WIDE = (5.0, 5.0, 50.0)


def load(path, cell_name):
    if not Path(path).is_file():
        sys.exit(f"rules: no such file: {path}")
    # KLayout prints reader warnings on stdout, which must carry figures only, so they are sent to stderr
    layout = db.Layout()
    sys.stdout.flush()
    stdout = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(path)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"rules: cannot read {path}: {error}")
    finally:
        os.dup2(stdout, 1)
        os.close(stdout)

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            sys.exit(f"rules: {path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"rules: {path} has {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grown(shapes, reach):
    # A 128-gon with its corners on the circle keeps the growth Euclidean, at most 0.03% short of the reach
    points = [db.Point(round(reach * math.cos(2 * math.pi * k / 128)), round(reach * math.sin(2 * math.pi * k / 128)))
              for k in range(128)]
    return shapes.minkowski_sum(db.Polygon(points)).merged()


def worst_distance(nplus, ties, dbu):
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    # bisection on the reach that covers every N+ point, to one database unit
    extent = nplus.bbox() + ties.bbox()
    near, far = 0, 2 * round(math.hypot(extent.width(), extent.height())) + 1
    while far - near > 1:
        middle = (near + far) // 2
        if (nplus - grown(ties, middle)).is_empty():
            far = middle
        else:
            near = middle
    return far * dbu


def wide_space_violations(metal, wide_source, rule, dbu):
    space, width, run = (round(value / dbu) for value in rule)
    wide = wide_source.sized(-(width // 2)).sized(width // 2)

    # Shielding must be off because the wide part lies on its own metal, whose edges would hide every neighbour.
    # The kit's deck leaves it on and so reports none of these spaces.
    pairs = metal.separation_check(wide, space, min_projection=run + 1, shielded=False)
    return pairs.polygons().merged().count()


def subcircuit_ports(path, name):
    if not Path(path).is_file():
        sys.exit(f"rules: no such netlist: {path}")
    lines = Path(path).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    sys.exit(f"rules: {path} has no subcircuit {name}")


def labels(layout, cell):
    texts = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    return texts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist whose subcircuit of the top cell's name must have every port labelled")
    arguments = parser.parse_args()

    layout, cell = load(arguments.gds, arguments.cell)
    dbu = layout.dbu

    # The layout measured must be the one the netlist was extracted from, so every port is a label of the top cell
    if arguments.netlist:
        ports = subcircuit_ports(arguments.netlist, cell.name)
        missing = sorted(set(ports) - labels(layout, cell))
        if missing:
            sys.exit(f"rules: ports of {cell.name} without a label in {arguments.gds}: {' '.join(missing)}")

    # latch-up: N+ and ptap in the substrate
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    far = (nplus - grown(ties, round(TIE_REACH_UM / dbu))).merged()
    worst = worst_distance(nplus, ties, dbu)

    # wide metal
    metals = {number: region(layout, cell, layer) for number, layer in METALS.items()}
    metal1 = wide_space_violations(metals[1], metals[1], METAL1_WIDE, dbu)
    metal2_5 = sum(wide_space_violations(metals[n], metals[n], METALN_WIDE, dbu) for n in range(2, 6))
    metal_10um = sum(wide_space_violations(metal, metal, METAL_10UM, dbu) for metal in metals.values())
    topmetal2 = region(layout, cell, TOPMETAL2)
    topmetal2_wide = wide_space_violations(topmetal2, topmetal2 - region(layout, cell, IND), TOPMETAL2_WIDE, dbu)

    if arguments.netlist:
        print(f"ports_labelled = {len(ports)}")
    print(f"lu_b_nplus_areas = {nplus.count()}")
    print(f"lu_b_violations = {far.count()}")
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"wide_metal1_violations = {metal1}")
    print(f"wide_metal2_5_violations = {metal2_5}")
    print(f"wide_metal_10um_violations = {metal_10um}")
    print(f"wide_topmetal2_violations = {topmetal2_wide}")
    print(f"wide_metal_violations = {metal1 + metal2_5 + metal_10um + topmetal2_wide}")


if __name__ == "__main__":
    main()
