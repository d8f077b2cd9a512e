import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import fingers  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "fingers.py"

NETLIST = """* cell, extracted by Magic
.subckt cell d g s b out
X0 d g s b sg13_lv_pmos ad=2p pd=10u as=1p ps=6u w=4u l=0.35u pre_layout=0
X1 s g d b sg13_lv_pmos ad=3p pd=12u as=5p ps=14u w=4u l=0.35u pre_layout=0
X2 d g s b sg13_lv_pmos ad=2p pd=10u as=1p ps=6u w=4u l=0.35u pre_layout=0
X3 out g s b sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=1u l=2.5u pre_layout=0
X4 out g s b sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=2.5u pre_layout=0
C0 d g 1.5f
.ends
"""


def words(line):
    parts = line.split()
    return parts[1:6], dict(part.split("=", 1) for part in parts[6:])


def test_parallel_fingers_become_one_instance_with_m():
    merged = fingers.merge(NETLIST.splitlines())
    devices = [line for line in merged if "sg13_lv_pmos" in line]
    assert len(devices) == 3
    nodes, values = words(devices[0])
    assert nodes == ["d", "g", "s", "b", "sg13_lv_pmos"]
    assert (values["w"], values["ng"], values["m"]) == ("4u", "1", "3")
    # X1 is flipped, so its as counts as drain area: (2 + 5 + 2) / 3 and (1 + 3 + 1) / 3
    assert float(values["ad"][:-1]) == pytest.approx(3.0)
    assert float(values["as"][:-1]) == pytest.approx(5 / 3, rel=1e-4)
    assert float(values["pd"][:-1]) == pytest.approx(34 / 3, rel=1e-4)
    assert float(values["ps"][:-1]) == pytest.approx(24 / 3, rel=1e-4)
    assert "C0 d g 1.5f" in merged


def test_fingers_of_other_widths_stay_apart():
    merged = fingers.merge(NETLIST.splitlines())
    widths = sorted(words(line)[1]["w"] for line in merged if " out " in line and "sg13" in line)
    assert widths == ["1u", "2u"]


def test_script_writes_the_count(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), "--out", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "(5 transistors to 3)" in out.read_text().splitlines()[0]


@pytest.mark.parametrize("text", ["", "* nothing here\n", NETLIST.replace("w=4u", "w=four"),
                                  NETLIST.replace(" w=1u", "")])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), "--out", str(tmp_path / "merged.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_absent_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert done.returncode != 0
