import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sizing  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "sizing.py"

TOP_NETLIST = """* two levels under the channel
.include amplifier.spice

.subckt channel in out vdd vss
xbias ib vdd vss bias
Xamplifier in out ib vdd vss amplifier
.ends channel
"""

AMPLIFIER_NETLIST = """.subckt amplifier in out ib vdd vss
Xcsa in out ib vdd vss csa
.ends amplifier

.subckt csa in out ib vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=2000u l=0.35u ng=160 as=300p ad=300p $ input device
XM2 out ib
+ vss vss sg13_lv_nmos
+ w=156.8u l=2.8u ng=14
XCf in out cap_cmim w=10.8u l=10.8u
XR1 out vss vss rppd w=0.5u l=40u
xbuffer out buffered vdd vss sg13g2_buf_1
.ends csa
"""

BIAS_NETLIST = """.subckt bias ib vdd vss
XMref ib ib vss vss sg13_lv_nmos w=2.25u l=2.8u
Xshift ib vdd vss level_shift
.ends bias

.subckt level_shift input vdd vss
XMn1 output input vss vss sg13_lv_nmos w=1u l=0.13u
.ends level_shift
"""


def write_blocks(folder):
    """A block folder with every file that the generator reads, most of them empty."""
    folder.mkdir(exist_ok=True)
    for name in sizing.BLOCK_FILES:
        (folder / f"{name}.spice").write_text(f"* {name}\n")
    (folder / "channel.spice").write_text(TOP_NETLIST)
    (folder / "amplifier.spice").write_text(AMPLIFIER_NETLIST)
    (folder / "bias.spice").write_text(BIAS_NETLIST)
    return folder


def found_devices(folder):
    paths = [folder / f"{name}.spice" for name in sizing.BLOCK_FILES]
    return {device["path"]: device for device in sizing.devices(sizing.read_subcircuits(paths))}


def run(*options):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, options)], capture_output=True, text=True)


# netlist parser

def test_spice_numbers_with_unit_suffixes():
    assert sizing.spice_number("2000u") == pytest.approx(2e-3)
    assert sizing.spice_number("0.35u") == pytest.approx(0.35e-6)
    assert sizing.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert sizing.spice_number("2meg") == pytest.approx(2e6)
    assert sizing.spice_number("3m") == pytest.approx(3e-3)
    assert sizing.spice_number("160") == 160
    with pytest.raises(sizing.SizingError):
        sizing.spice_number("{width}")


def test_instances_through_two_levels(tmp_path):
    found = found_devices(write_blocks(tmp_path / "blocks"))
    assert set(found) == {
        "xchannel.xbias.xmref",
        "xchannel.xbias.xshift.xmn1",
        "xchannel.xamplifier.xcsa.xm1",
        "xchannel.xamplifier.xcsa.xm2",
    }

    input_device = found["xchannel.xamplifier.xcsa.xm1"]
    assert input_device["type"] == "pmos"
    assert input_device["w_um"] == pytest.approx(2000)
    assert input_device["l_um"] == pytest.approx(0.35)
    assert input_device["fingers"] == 160
    assert input_device["block"] == "csa"
    assert input_device["name"] == "XM1"
    assert sizing.inner(input_device) == "@n.xchannel.xamplifier.xcsa.xm1.nsg13_lv_pmos"

    # continuation lines carry the cell and the sizes
    sink = found["xchannel.xamplifier.xcsa.xm2"]
    assert (sink["type"], sink["w_um"], sink["l_um"], sink["fingers"]) == ("nmos", pytest.approx(156.8), pytest.approx(2.8), 14)

    shifter = found["xchannel.xbias.xshift.xmn1"]
    assert (shifter["block"], shifter["name"], shifter["fingers"]) == ("bias", "Xshift.XMn1", 1)
    assert shifter["l_um"] == pytest.approx(0.13)


def test_undefined_cell_is_an_error(tmp_path):
    folder = write_blocks(tmp_path / "blocks")
    (folder / "bias.spice").write_text(".subckt bias ib vdd vss\nXmirror ib vdd vss mirror\n.ends bias\n")
    with pytest.raises(sizing.SizingError):
        found_devices(folder)


# ngspice output parser

def test_printed_values():
    text = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
@n.xchannel.xbias.xmn1.nsg13_lv_nmos[ids] = 3.886000e-06
@n.xchannel.xbias.xmn1.nsg13_lv_nmos[gm] = 8.976660e-05
@n.xchannel.xbias.xmp1.nsg13_lv_pmos[ids] = -1.943000e-06
@n.xchannel.xbias.xmp1.nsg13_lv_pmos[gm] = 1.748700e-05
input_active_v = 8.0893e-01
"""
    assert sizing.read_values(text) == {
        "@n.xchannel.xbias.xmn1.nsg13_lv_nmos[ids]": pytest.approx(3.886e-6, rel=1e-9),
        "@n.xchannel.xbias.xmn1.nsg13_lv_nmos[gm]": pytest.approx(8.97666e-5, rel=1e-9),
        "@n.xchannel.xbias.xmp1.nsg13_lv_pmos[ids]": pytest.approx(-1.943e-6, rel=1e-9),
        "@n.xchannel.xbias.xmp1.nsg13_lv_pmos[gm]": pytest.approx(1.7487e-5, rel=1e-9),
    }


def test_operating_points():
    nmos = {"path": "xchannel.xbias.xmn1", "type": "nmos", "w_um": 10.0}
    pmos = {"path": "xchannel.xbias.xmp1", "type": "pmos", "w_um": 4.0}
    values = {}
    for device, ids, gm, vds in ((nmos, 3.886e-6, 8.97666e-5, 0.23), (pmos, -1.943e-6, 1.7487e-5, 0.97)):
        for quantity, value in (("ids", ids), ("gm", gm), ("vgs", 0.5), ("vds", vds), ("vdss", 0.2)):
            values[f"{sizing.inner(device)}[{quantity}]"] = value
    first, second = sizing.operating_points([nmos, pmos], values)
    assert first["current_a"] == pytest.approx(3.886e-6, rel=1e-9)
    assert first["gm_id"] == pytest.approx(23.1, rel=1e-9)
    assert second["current_a"] == pytest.approx(1.943e-6, rel=1e-9)
    assert second["gm_id"] == pytest.approx(9.0, rel=1e-9)


def test_switches_and_off_devices_have_no_gm_id():
    device = {"path": "xchannel.xcsa.xmfoot", "type": "nmos", "w_um": 112.0}
    cases = {
        "triode": {"ids": 8e-4, "gm": 8.8e-4, "vgs": 1.2, "vds": 0.004, "vdss": 0.5},
        "gate tied": {"ids": 5e-9, "gm": 1.5e-7, "vgs": 0.0, "vds": 0.6, "vdss": 0.1},
        "leakage": {"ids": 1e-11, "gm": 3e-10, "vgs": -0.3, "vds": 0.6, "vdss": 0.1},
    }
    for case in cases.values():
        values = {f"{sizing.inner(device)}[{quantity}]": value for quantity, value in case.items()}
        assert sizing.operating_points([device], values)[0]["gm_id"] is None


# nearest table

@pytest.mark.parametrize("lengths", [sizing.TABLE_LENGTHS_UM, tuple(reversed(sizing.TABLE_LENGTHS_UM))])
def test_nearest_table(lengths):
    assert sizing.nearest_table(0.2, lengths) == 0.13
    assert sizing.nearest_table(0.4, lengths) == 0.5
    assert sizing.nearest_table(2.8, lengths) == 2.0
    assert sizing.nearest_table(7.0, lengths) == 10.0
    assert sizing.nearest_table(100.0, lengths) == 10.0
    assert sizing.nearest_table(0.13, lengths) == 0.13


# missing or garbled input

def devices_in(folder):
    return list(found_devices(folder).values())


def write_log(path, devices, values=None):
    lines = ["No. of Data Rows : 1"]
    for device in devices:
        for quantity, value in (values or {"ids": 2e-6, "gm": 4e-5, "vgs": 0.4, "vds": 0.6, "vdss": 0.1}).items():
            lines.append(f"{sizing.inner(device)}[{quantity}] = {value}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_complete_input_is_written(tmp_path):
    folder = write_blocks(tmp_path / "blocks")
    log = write_log(tmp_path / "ngspice.log", devices_in(folder))
    done = run("--blocks", folder, "--log", log, "--out", tmp_path / "sizing.md")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "sizing.md").read_text()
    assert text.startswith("Generated by tools/sizing.py from the schematic at tt")
    assert "| XM1 | 2000 | 0.35 | 160 | 2 | 20.0 | 0.001 | pmos_tt, 0.5 um |" in text
    assert "| Xshift.XMn1 | 1 | 0.13 | 1 | 2 | 20.0 | 2 | nmos_tt, 0.13 um |" in text


def test_missing_block_file(tmp_path):
    folder = write_blocks(tmp_path / "blocks")
    log = write_log(tmp_path / "ngspice.log", devices_in(folder))
    (folder / "amplifier.spice").unlink()
    done = run("--blocks", folder, "--log", log, "--out", tmp_path / "sizing.md")
    assert done.returncode != 0
    assert "amplifier.spice" in done.stderr
    assert not (tmp_path / "sizing.md").exists()


def test_unparsable_value(tmp_path):
    folder = write_blocks(tmp_path / "blocks")
    log = write_log(tmp_path / "ngspice.log", devices_in(folder))
    log.write_text(log.read_text().replace("= 4e-05", "= 4e-05x", 1))
    done = run("--blocks", folder, "--log", log, "--out", tmp_path / "sizing.md")
    assert done.returncode != 0
    assert "4e-05x" in done.stderr


def test_missing_device(tmp_path):
    folder = write_blocks(tmp_path / "blocks")
    devices = devices_in(folder)
    log = write_log(tmp_path / "ngspice.log", devices[1:])
    done = run("--blocks", folder, "--log", log, "--out", tmp_path / "sizing.md")
    assert done.returncode != 0
    assert sizing.inner(devices[0]) in done.stderr
