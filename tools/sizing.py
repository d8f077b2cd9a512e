#!/usr/bin/env python3
"""Sizing table of the channel's MOS devices at their active operating point, written to doc/sizing.md."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TABLE_LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 10.0)

# process, temperature, supply and the passive sections, as in signoff/aarix.limits.toml
CORNERS = {
    "tt": ("tt", 27, 1.2, "typ"),
    "ss_cold": ("ss", -20, 1.08, "wcs"),
    "ff_hot": ("ff", 85, 1.32, "bcs"),
}

# included in this order, and channel.spice includes amplifier.spice itself
BLOCK_FILES = ("level_shift", "hold_reference", "bias", "core_bias", "csa", "inject", "core", "shaper", "channel")
TOP = "channel"
TITLES = {
    "bias": "Bias",
    "hold_reference": "Hold reference",
    "core_bias": "Core bias",
    "csa": "Charge amplifier",
    "inject": "Injection",
    "shaper": "Shaper",
}
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KIT_PARTS = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "sg13_hv_nmos", "sg13_hv_pmos"}
QUANTITIES = ("ids", "gm", "vgs", "vds", "vdss")

# gm/ID is left out for off devices and for devices used as switches or resistors, whose Vds is a small
# part of their saturation voltage. The units of a series stack fall in the second group. An off device
# is told by its gate tied to its source, because at ff_hot its leakage reaches several nanoamperes.
NO_CURRENT_A = 1e-9
OFF_VGS = 1e-3
TRIODE_VDS = 0.5

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SizingError(Exception):
    pass


# netlist

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise SizingError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined and comments dropped, following .include."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise SizingError(f"missing netlist file {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s\$", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SizingError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            lines.extend(logical_lines(path.parent / name, seen))
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Instance lines (name, cell, parameters) of every subcircuit in the files."""
    subcircuits = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword.startswith("x") and len(words) < 2:
                raise SizingError(f"{path}: instance {words[0]} names no cell")
            if keyword == ".subckt":
                current = subcircuits.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x") and current is not None:
                nodes = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current.append((words[0], nodes[-1].lower(), parameters))
    return subcircuits


def devices(subcircuits, top=TOP, instance="x" + TOP):
    """The MOS devices under one instance of top, each with its ngspice path, its block and its name in that block."""
    if top not in subcircuits:
        raise SizingError(f"no subcircuit {top} in the block files")
    found = []

    def walk(cell, path, block, names):
        for name, child, parameters in subcircuits[cell]:
            child_path = f"{path}.{name.lower()}"
            if child in MOS:
                try:
                    width, length = spice_number(parameters["w"]) * 1e6, spice_number(parameters["l"]) * 1e6
                    fingers = round(spice_number(parameters.get("ng", "1")))
                except KeyError as missing:
                    raise SizingError(f"{child_path}: no {missing.args[0]}=") from None
                found.append({"path": child_path, "block": block, "name": ".".join(names + [name]),
                              "type": MOS[child], "w_um": width, "l_um": length, "fingers": fingers})
            elif child in subcircuits:
                if child in TITLES:
                    walk(child, child_path, child, [])
                else:
                    walk(child, child_path, block, names + [name])
            elif child not in KIT_PARTS and not child.startswith("sg13g2_"):
                raise SizingError(f"{child_path}: no subcircuit {child}")

    walk(top, instance, top, [])
    return found


def standard_cells(subcircuits):
    return sorted({cell for instances in subcircuits.values() for _, cell, _ in instances if cell.startswith("sg13g2_")})


# simulation

def inner(device):
    return f"@n.{device['path']}.nsg13_lv_{device['type']}"


def deck(corner, block_paths, found, cells):
    process, temp, supply, passive = CORNERS[corner]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passive}", "CAP": f"cap_{passive}",
                "HBT": f"hbt_{passive}", "DIO": f"dio_{process}"}
    lines = [f"Aarix sizing: channel operating point at {corner}"]
    lines += [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", f".temp {temp}", f".param vdd={supply} vddd={supply}"]
    if cells:
        lines.append(f".include {CELLS}")
    lines += [f".include {path}" for path in block_paths]
    lines += [
        "",
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "venable bias_en 0 {vddd}",
        "vsettle settle 0 0",
        "vinject inject 0 0",
        "vcal vcal 0 0",
        "cdetector in 0 10p",
        "cload out 0 200f",
        "cload_ref out_ref 0 200f",
        "xchannel in out out_ref vcal bias_en settle inject vdd vddd 0 channel",
        "",
        ".control",
        "op",
    ]
    lines += [f"print {inner(device)}[{quantity}]" for device in found for quantity in QUANTITIES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sizing.sp").write_text(text)
        models = sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                              + "".join(f"osdi {path}\n" for path in models))
        done = subprocess.run(["ngspice", "-b", "sizing.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or re.search(r"^\s*(error|fatal)\b", done.stdout + done.stderr, re.I | re.M):
        raise SizingError(f"ngspice failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return done.stdout


def read_values(text):
    """Values of the printed device quantities, from ngspice's 'name = value' lines."""
    values = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("@"):
            continue
        match = re.fullmatch(r"\s*(@\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise SizingError(f"can't read the ngspice line: {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise SizingError(f"not a number in the ngspice line: {line.strip()}") from None
        if not math.isfinite(value):
            raise SizingError(f"not a finite value in the ngspice line: {line.strip()}")
        values[match[1].lower()] = value
    return values


def operating_points(found, values):
    rows = []
    for device in found:
        point = {}
        for quantity in QUANTITIES:
            name = f"{inner(device)}[{quantity}]"
            if name not in values:
                raise SizingError(f"ngspice printed no {name}")
            point[quantity] = values[name]
        current = abs(point["ids"])
        active = (current >= NO_CURRENT_A and abs(point["vgs"]) >= OFF_VGS
                  and abs(point["vds"]) >= TRIODE_VDS * abs(point["vdss"]))
        rows.append({**device, "current_a": current, "gm_id": abs(point["gm"]) / current if active else None})
    return rows


# document

def nearest_table(length_um, lengths=TABLE_LENGTHS_UM):
    """The table length closest to a device length on a log scale, since gm/ID moves with the ratio of lengths."""
    return min(lengths, key=lambda table: (abs(math.log(length_um / table)), table))


def document(rows, corner):
    _, temp, supply, _ = CORNERS[corner]
    paragraphs = [
        "The block netlists carry only short labels, so the operating point behind each size is kept here. "
        "Every MOS device of the channel is listed at its active operating point (bias_en high, settle and "
        "inject low, 10 pF on the input and 200 fF on the output), one table per block. A device is named by "
        "its instance in the block, with a dot for each level below it (Xshift_en.XMn1), and W is the total "
        "width over all fingers. The last column names the gm/ID table of tools/gmid/ and its length nearest "
        "to the device's L on a log scale, where fT, the noise factor and the 1/f corner can be read at the "
        "same gm/ID.",
        "gm/ID is left out for off devices and for devices whose Vds is under half their saturation voltage. "
        "These are the switches, the feedback and pole-zero resistors and the units of the series stacks in "
        "the bias block. Currents under 1 nA are shown as < 0.001 uA.",
        "The tables are regenerated with `make sizing` after a change of any block. The other corners come "
        "from tools/sizing.py with `--corner=ss_cold` or `--corner=ff_hot`, and an `--out` elsewhere keeps this "
        "file at tt.",
    ]
    lines = [f"Generated by tools/sizing.py from the schematic at {corner} ({temp} C, {supply:g} V).", "", "# Device sizing"]
    for paragraph in paragraphs:
        lines += ["", textwrap.fill(paragraph, 116, break_on_hyphens=False)]
    order = list(TITLES) + sorted({row["block"] for row in rows} - set(TITLES))
    for block in order:
        members = [row for row in rows if row["block"] == block]
        if not members:
            continue
        lines += ["", f"## {TITLES.get(block, block)}", "",
                  "| device | W (um) | L (um) | fingers | current (uA) | gm/ID (1/V) | current density (uA/um) | table |",
                  "|---|--:|--:|--:|--:|--:|--:|---|"]
        for row in members:
            microamperes = row["current_a"] * 1e6
            if row["current_a"] >= NO_CURRENT_A:
                current, density = f"{microamperes:.3g}", f"{microamperes / row['w_um']:.3g}"
            else:
                current, density = "< 0.001", "-"
            gm_id = "-" if row["gm_id"] is None else f"{row['gm_id']:.1f}"
            table = f"{row['type']}_{corner}, {nearest_table(row['l_um']):g} um"
            lines.append(f"| {row['name']} | {row['w_um']:g} | {row['l_um']:g} | {row['fingers']} | {current} "
                         f"| {gm_id} | {density} | {table} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--blocks", default=str(ROOT / "blocks"), help="folder of the block netlists")
    parser.add_argument("--out", default=str(ROOT / "doc/sizing.md"))
    parser.add_argument("--log", help="read ngspice's printed output from this file instead of running ngspice")
    parser.add_argument("--deck", help="also write the deck here")
    arguments = parser.parse_args(argv)

    try:
        block_paths = [Path(arguments.blocks, f"{name}.spice").resolve() for name in BLOCK_FILES]
        subcircuits = read_subcircuits(block_paths)
        found = devices(subcircuits)
        text = deck(arguments.corner, block_paths, found, standard_cells(subcircuits))
        if arguments.deck:
            Path(arguments.deck).write_text(text)
        if arguments.log:
            output = Path(arguments.log).read_text()
        else:
            output = simulate(text)
        rows = operating_points(found, read_values(output))
    except (SizingError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).write_text(document(rows, arguments.corner))
    print(f"{arguments.out}: {len(rows)} devices at {arguments.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
