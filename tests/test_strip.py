import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import strip  # noqa: E402


def elements(lines, prefix):
    return [line.split() for line in lines if re.match(prefix, line)]


def test_leakage_resistor_of_equation_one():
    # 2kT/(qI) at 300 K and 10 nA is about 5.17 MOhm
    assert strip.leakage_resistance(10e-9, 300.0) == pytest.approx(5.170e6, rel=1e-3)
    assert strip.leakage_resistance(20e-9, 300.0) == pytest.approx(2.585e6, rel=1e-3)


def test_totals_per_strip_match_table_one():
    lines = strip.network(kelvin=300.0)
    coupling = sum(float(words[3]) for words in elements(lines, r"cc5_"))
    backplane = sum(float(words[3]) for words in elements(lines, r"cb5_"))
    metal = sum(float(words[3]) for words in elements(lines, r"rm5_"))
    diffusion = sum(float(words[3]) for words in elements(lines, r"rd5_"))
    leakage = 1 / sum(1 / float(words[3]) for words in elements(lines, r"rlk5_"))
    assert coupling == pytest.approx(100e-12)
    assert backplane == pytest.approx(1e-12)
    assert metal == pytest.approx(300.0)
    assert diffusion == pytest.approx(190e3)
    assert leakage == pytest.approx(5.170e6, rel=1e-3)


def test_neighbours_and_second_neighbours():
    lines = strip.network()
    first = sum(float(words[3]) for words in elements(lines, r"cid4_5_"))
    second = sum(float(words[3]) for words in elements(lines, r"ci2d3_5_"))
    assert first == pytest.approx(7.6e-12)
    assert second == pytest.approx(1.52e-12)
    # the outer strips have one neighbour on one side only
    assert not elements(lines, r"cid9_10_")
    assert len(elements(lines, r"cid\d_\d+_")) == 8 * 20


def test_charge_node_is_the_centre_of_strip_five():
    lines = strip.network()
    assert lines[0].split() == [".subckt", "strip_network", *[f"s{k}" for k in range(1, 10)], "q", "bias"]
    assert any(words[2] == "q" for words in elements(lines, r"rd5_10 "))
    assert not any(" q " in line for line in lines if line.startswith(("rd4_", "rd6_")))


def test_every_node_is_reached_twice_or_is_a_port():
    lines = strip.network(strips=3, sections=4)
    counts = {}
    for line in lines[1:-1]:
        if line.startswith("*"):
            continue
        for node in line.split()[1:3]:
            counts[node] = counts.get(node, 0) + 1
    dangling = [node for node, count in counts.items() if count < 2 and node not in ("s1", "s2", "s3", "q", "bias")]
    assert dangling == []


def test_bad_shapes_fail():
    with pytest.raises(ValueError):
        strip.network(strips=8)
    with pytest.raises(ValueError):
        strip.network(sections=0)
