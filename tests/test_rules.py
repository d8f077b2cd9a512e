import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "rules.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, cell="top"):
    library = gdstk.Library()
    top = library.new_cell(cell)
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def parse(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def figures(tmp_path, shapes):
    return parse(run(draw(tmp_path / "case.gds", shapes)))


# latch-up cases: a 1 um ptap at the origin, N+ strips 1 um tall
def tie(x=0.0, y=0.0):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.3, y - 0.3, x + 1.3, y + 1.3)]


def nplus(x0, x1, y=0.0):
    return [(ACTIV, x0, y, x1, y + 1)]


def test_nplus_within_reach_of_a_tie_passes(tmp_path):
    values = figures(tmp_path, tie() + nplus(15, 16))
    assert values["lu_b_nplus_areas"] == 1
    assert values["lu_b_violations"] == 0
    assert values["lu_b_worst_um"] == pytest.approx(15.0, abs=0.02)


def test_nplus_beyond_reach_fails(tmp_path):
    values = figures(tmp_path, tie() + nplus(25, 26))
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(25.0, abs=0.02)


def test_distance_is_euclidean(tmp_path):
    # the far corner is 16 um off in x and in y from the tie's corner, so 22.6 um away
    values = figures(tmp_path, tie() + [(ACTIV, 16, 16, 17, 17)])
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(16 * 2**0.5, abs=0.02)


def test_far_part_of_a_long_strip_counts(tmp_path):
    # the strip starts 4 um from the tie, so it touches the 20 um zone but reaches 30 um
    values = figures(tmp_path, tie() + nplus(5, 31))
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(30.0, abs=0.02)


@pytest.mark.parametrize("right, left", [(25, 30), (30, 25)])
def test_worst_of_two_nplus_areas(tmp_path, right, left):
    values = figures(tmp_path, nplus(right, right + 1) + tie() + nplus(-left, -left + 1))
    assert values["lu_b_violations"] == 2
    assert values["lu_b_worst_um"] == pytest.approx(30.0, abs=0.02)


def test_nplus_in_nwell_is_not_counted(tmp_path):
    shapes = tie() + nplus(15, 16) + nplus(40, 41) + [(NWELL, 38, -2, 43, 3)]
    values = figures(tmp_path, shapes)
    assert values["lu_b_nplus_areas"] == 1
    assert values["lu_b_violations"] == 0
    assert values["lu_b_worst_um"] == pytest.approx(15.0, abs=0.02)


def test_nsd_block_is_not_nplus(tmp_path):
    values = figures(tmp_path, tie() + nplus(40, 41) + [(NSD_BLOCK, 39, -1, 42, 2)])
    assert values["lu_b_nplus_areas"] == 0
    assert values["lu_b_violations"] == 0


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = tie() + [(NWELL, -2, -2, 3, 3)] + nplus(10, 11)
    values = figures(tmp_path, shapes)
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == float("inf")


def test_guard_ring_reaches_inwards_only_by_its_own_distance(tmp_path):
    # a 1 um ptap ring with a 70 um opening, and an N+ square whose centre is 35 um from the ring
    sides = [(0, 0, 72, 1), (0, 71, 72, 72), (0, 0, 1, 72), (71, 0, 72, 72)]
    ring = [(ACTIV, *side) for side in sides]
    ring += [(PSD, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3) for x0, y0, x1, y1 in sides]
    values = figures(tmp_path, ring + [(ACTIV, 35, 35, 37, 37)])
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(35.0, abs=0.02)


def test_no_nplus_or_no_tie(tmp_path):
    values = figures(tmp_path, tie())
    assert values["lu_b_nplus_areas"] == 0
    assert values["lu_b_violations"] == 0
    assert values["lu_b_worst_um"] == 0

    values = figures(tmp_path, nplus(0, 1))
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == float("inf")


# wide-metal cases: horizontal lines from x = 0, the second line above the first
def pair(layer, width, space, run=5.0, other_width=None):
    other_width = width if other_width is None else other_width
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other_width)]


def test_wide_metal1_space(tmp_path):
    assert figures(tmp_path, pair(METAL1, 0.5, 0.20))["wide_metal1_violations"] == 1
    assert figures(tmp_path, pair(METAL1, 0.5, 0.25))["wide_metal1_violations"] == 0
    assert figures(tmp_path, [(METAL1, 0, 0, 5, 0.5)])["wide_metal1_violations"] == 0


def test_narrow_metal1_keeps_the_base_space(tmp_path):
    # M1.b asks for 0.18 um between lines of 0.3 um or less
    assert figures(tmp_path, pair(METAL1, 0.25, 0.20))["wide_metal1_violations"] == 0
    assert figures(tmp_path, pair(METAL1, 0.30, 0.20))["wide_metal1_violations"] == 0
    assert figures(tmp_path, pair(METAL1, 0.32, 0.20))["wide_metal1_violations"] == 1


def test_one_wide_line_is_enough(tmp_path):
    values = figures(tmp_path, pair(METAL1, 0.5, 0.20, other_width=0.25))
    assert values["wide_metal1_violations"] == 1


def test_short_run_is_not_counted(tmp_path):
    assert figures(tmp_path, pair(METAL1, 0.5, 0.20, run=0.8))["wide_metal1_violations"] == 0
    assert figures(tmp_path, pair(METAL1, 0.5, 0.20, run=1.2))["wide_metal1_violations"] == 1


def test_each_gap_counts_once(tmp_path):
    shapes = pair(METAL1, 0.5, 0.20) + [(METAL1, 0, 1.4, 5, 1.9)]
    values = figures(tmp_path, shapes)
    assert values["wide_metal1_violations"] == 2
    assert values["wide_metal_violations"] == 2


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
def test_wide_metal2_to_5_space(tmp_path, layer):
    values = figures(tmp_path, pair(layer, 0.5, 0.22))
    assert values["wide_metal2_5_violations"] == 1
    assert values["wide_metal1_violations"] == 0
    assert figures(tmp_path, pair(layer, 0.5, 0.25))["wide_metal2_5_violations"] == 0
    # Mn.b asks for 0.21 um between lines of 0.39 um or less
    assert figures(tmp_path, pair(layer, 0.35, 0.22))["wide_metal2_5_violations"] == 0


def test_metal1_rule_is_looser_than_metal2(tmp_path):
    assert figures(tmp_path, pair(METAL1, 0.5, 0.22))["wide_metal1_violations"] == 0


@pytest.mark.parametrize("layer", [METAL1, METAL3])
def test_ten_micron_lines(tmp_path, layer):
    values = figures(tmp_path, pair(layer, 12, 0.5, run=12))
    assert values["wide_metal_10um_violations"] == 1
    assert values["wide_metal1_violations"] + values["wide_metal2_5_violations"] == 0
    assert values["wide_metal_violations"] == 1
    assert figures(tmp_path, pair(layer, 12, 0.7, run=12))["wide_metal_10um_violations"] == 0
    assert figures(tmp_path, pair(layer, 8, 0.5, run=12))["wide_metal_10um_violations"] == 0


def test_wide_topmetal2_space(tmp_path):
    assert figures(tmp_path, pair(TOPMETAL2, 6, 4, run=60))["wide_topmetal2_violations"] == 1
    assert figures(tmp_path, pair(TOPMETAL2, 6, 6, run=60))["wide_topmetal2_violations"] == 0
    assert figures(tmp_path, pair(TOPMETAL2, 6, 4, run=40))["wide_topmetal2_violations"] == 0
    assert figures(tmp_path, pair(TOPMETAL2, 4, 4, run=60))["wide_topmetal2_violations"] == 0


def test_inductor_topmetal2_is_not_wide(tmp_path):
    shapes = pair(TOPMETAL2, 6, 4, run=60) + [(IND, -1, -1, 61, 17)]
    assert figures(tmp_path, shapes)["wide_topmetal2_violations"] == 0


def test_sum_of_the_families(tmp_path):
    shapes = (pair(METAL1, 0.5, 0.20) + pair(METAL2, 0.5, 0.22) + pair(METAL4, 12, 0.5, run=12)
              + pair(TOPMETAL2, 6, 4, run=60))
    values = figures(tmp_path, shapes)
    assert values["wide_metal1_violations"] == 1
    assert values["wide_metal2_5_violations"] == 1
    assert values["wide_metal_10um_violations"] == 1
    assert values["wide_topmetal2_violations"] == 1
    assert values["wide_metal_violations"] == 4


# command line
def test_named_top_cell(tmp_path):
    path = draw(tmp_path / "named.gds", tie() + nplus(25, 26), cell="core")
    assert parse(run(path, "--cell", "core"))["lu_b_violations"] == 1


def test_placed_cells_are_flattened(tmp_path):
    library = gdstk.Library()
    device = library.new_cell("device")
    device.add(gdstk.rectangle((0, 0), (1, 1), layer=ACTIV[0], datatype=ACTIV[1]))
    top = library.new_cell("top")
    for (layer, datatype), x0, y0, x1, y1 in tie():
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    top.add(gdstk.Reference(device, (10, 0)), gdstk.Reference(device, (24, 0)))
    library.write_gds(str(tmp_path / "placed.gds"))
    values = parse(run(tmp_path / "placed.gds"))
    assert values["lu_b_nplus_areas"] == 2
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(24.0, abs=0.02)


@pytest.mark.parametrize("case", ["missing", "garbled", "truncated", "no_cell"])
def test_bad_input_fails_without_figures(tmp_path, case):
    path = tmp_path / "bad.gds"
    options = []
    if case == "garbled":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif case == "truncated":
        draw(path, tie() + nplus(25, 26))
        path.write_bytes(path.read_bytes()[:150] + random.Random(7).randbytes(400))
    elif case == "no_cell":
        draw(path, tie() + nplus(25, 26))
        options = ["--cell", "core"]
    result = run(path, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def labelled(path, names, cell="core"):
    library = gdstk.Library()
    top = library.new_cell(cell)
    top.add(*[gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d) for (l, d), x0, y0, x1, y1 in tie()])
    for k, name in enumerate(names):
        top.add(gdstk.Label(name, (k, 0), layer=METAL1[0], texttype=25))
    library.write_gds(str(path))
    return path


def test_every_port_of_the_netlist_is_labelled(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* extracted\n.subckt core in out\n+ vdd vss\nX0 out in vdd vdd sg13_lv_pmos w=1u l=1u\n.ends\n")
    values = parse(run(labelled(tmp_path / "core.gds", ["in", "out", "vdd", "vss"]), "--netlist", str(netlist)))
    assert values["ports_labelled"] == 4


@pytest.mark.parametrize("case", ["unlabelled", "no_subcircuit", "missing"])
def test_a_layout_that_is_not_the_netlist_fails(tmp_path, case):
    netlist = tmp_path / "core.spice"
    if case != "missing":
        name = "other" if case == "no_subcircuit" else "core"
        netlist.write_text(f".subckt {name} in out vdd vss\n.ends\n")
    result = run(labelled(tmp_path / "core.gds", ["in", "out", "vdd"]), "--netlist", str(netlist))
    assert result.returncode != 0
    assert result.stdout == ""
