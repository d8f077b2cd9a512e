#!/usr/bin/env python3
"""ENC contributions of the channel at one corner, found by changing one part at a time."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# rppd of 0.5 um width per square at each corner, read with a DC source on 94.3 and 600 um long resistors
RPPD_OHM_PER_SQUARE = {"tt": 254.3, "ss_cold": 277.8, "ff_hot": 231.5}

# resistors whose thermal noise is measured, and the filter capacitors of every bias gate
RESISTORS = [("rs", "shaper.spice", "XRs"), ("r2", "shaper.spice", "XR2"), ("rb", "shaper.spice", "XRb")]
FILTERS = [("core_bias.spice", "XCf"), ("shaper.spice", "XCfs")]
OUTPUT_FILTER = ("shaper.spice", "XCo")

CELLS = {
    "bias": ["bias.spice", "hold_reference.spice"],
    "level_shift": ["level_shift.spice"],
    "core_bias": ["core_bias.spice"],
    "core": ["core.spice", "csa.spice", "inject.spice"],
    "shaper": ["shaper.spice"],
}


class BreakdownError(Exception):
    pass


def quadrature_share(total, without):
    """The part of total that a change removed, when the parts add in quadrature."""
    if total <= 0 or without <= 0:
        raise BreakdownError("ENC figures must be positive")
    if without > total:
        return 0.0
    return math.sqrt(total * total - without * without)


def series_parallel(capacitances_pf, encs):
    """Fit ENC^2 = P^2 + (S (Cd + Cin))^2 through three detector capacitances at equal steps."""
    if len(capacitances_pf) != 3 or len(encs) != 3:
        raise BreakdownError("the fit needs exactly three capacitances")
    c0, c1, c2 = capacitances_pf
    step = c1 - c0
    if step <= 0 or not math.isclose(c2 - c1, step):
        raise BreakdownError("the capacitances must rise in equal steps")
    squares = [enc * enc for enc in encs]
    curvature = squares[2] - 2 * squares[1] + squares[0]
    if curvature <= 0:
        raise BreakdownError("the ENC does not grow faster than linearly with the detector capacitance")
    slope_squared = curvature / (2 * step * step)
    # first difference at c0: S^2 (2 (c0 + Cin) step + step^2)
    cin = (squares[1] - squares[0] - slope_squared * step * step) / (2 * slope_squared * step) - c0
    parallel_squared = squares[0] - slope_squared * (c0 + cin) ** 2
    if parallel_squared < 0:
        raise BreakdownError("the fit gives a negative parallel noise")
    return math.sqrt(parallel_squared), math.sqrt(slope_squared), cin


def read_enc(text, corner):
    """ENC figures of one `signoff sim` line 'enc CORNER: name=value, ...'."""
    lines = [line for line in text.splitlines() if line.startswith(f"enc {corner}:")]
    if len(lines) != 1:
        raise BreakdownError(f"expected one line of the enc testbench at {corner}, found {len(lines)}")
    values = {}
    for item in lines[0].split(":", 1)[1].split(","):
        match = re.fullmatch(rf"\s*(\w+)=({NUMBER})\s*", item)
        if not match:
            raise BreakdownError(f"cannot read {item.strip()!r}")
        values[match[1]] = float(match[2])
    for name in ("enc_0pf_e", "enc_10pf_e", "enc_20pf_e"):
        if name not in values:
            raise BreakdownError(f"{name} is missing")
    return values


def replace_instance(text, instance, replacement):
    """The netlist with the one line of instance replaced (or removed when replacement is None)."""
    lines = text.splitlines(keepends=True)
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise BreakdownError(f"expected one instance {instance}, found {len(found)}")
    lines[found[0]] = "" if replacement is None else replacement + "\n"
    return "".join(lines)


def ideal_resistor(line, corner, noisy):
    words = line.split()
    sizes = dict(word.split("=", 1) for word in words if "=" in word)
    length = float(sizes["l"].rstrip("u"))
    width = float(sizes["w"].rstrip("u"))
    ohms = RPPD_OHM_PER_SQUARE[corner] * length / width
    return f"R{words[0][2:]} {words[1]} {words[2]} {ohms:.6g}" + ("" if noisy else " noisy=0")


def instance_line(text, instance):
    for line in text.splitlines():
        if line.split()[:1] == [instance]:
            return line
    raise BreakdownError(f"no instance {instance}")


def variants(blocks, corner):
    """{name: {file: text}} of every run, each a copy of the blocks with one change."""
    base = {path.name: path.read_text() for path in blocks.glob("*.spice")}
    runs = {"base": {}}
    for name, file, instance in RESISTORS:
        line = instance_line(base[file], instance)
        for noisy in (True, False):
            runs[f"{name}_{'noisy' if noisy else 'quiet'}"] = {
                file: replace_instance(base[file], instance, ideal_resistor(line, corner, noisy))}
    changed = {}
    for file, prefix in FILTERS:
        text = changed.get(file, base[file])
        text, count = re.subn(rf"^({prefix}\w* \S+ \S+ cap_cmim) w=\S+ l=\S+", r"\1 w=1000u l=1000u", text, flags=re.M)
        if count == 0:
            raise BreakdownError(f"no filter capacitor {prefix} in {file}")
        changed[file] = text
    runs["bias_filters"] = changed
    file, instance = OUTPUT_FILTER
    runs["output_filter"] = {file: replace_instance(base[file], instance, None)}
    return base, runs


# the drawn core is simulated from its extraction, as in the sign-off; no variant changes it
DRAWN = {"core": 'layout = "build/layout/core.gds"\nparasitics = "c"\nextracted = "build/layout/core_extracted.spice"\n'}


def configuration(folder, name):
    cells = "".join(f'[[cell]]\nname = "{cell}"\nschematic = [{", ".join(chr(34) + str(folder / f) + chr(34) for f in files)}]\n'
                    f'{DRAWN.get(cell, "")}\n' for cell, files in CELLS.items())
    return (f'include = "signoff/aarix.limits.toml"\nname = "noise_{name}"\n\n{cells}'
            '[[bench]]\nname = "enc"\ndeck = "benches/enc.sp"\n'
            'post = "python3 benches/measure.py enc $SIGNOFF_DIR/run.log --capacitances 0 10 20 --charge 4"\n')


def run(work, name, base, changes, corner):
    folder = work / name
    blocks = folder / "blocks"
    if folder.exists():
        shutil.rmtree(folder)
    blocks.mkdir(parents=True)
    for file, text in base.items():
        (blocks / file).write_text(changes.get(file, text))
    (folder / "noise.toml").write_text(configuration(blocks.relative_to(ROOT), name))
    result = subprocess.run(["signoff", "sim", str((folder / "noise.toml").relative_to(ROOT)), "enc", "--corner", corner,
                             "--samples", "0", "-j", "1", "--out", str((folder / "run").relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BreakdownError(f"{name}: signoff sim failed\n{result.stdout}{result.stderr}")
    return read_enc(result.stdout, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff_hot", choices=sorted(RPPD_OHM_PER_SQUARE))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default="build/noise")
    arguments = parser.parse_args(argv)
    try:
        base, runs = variants(ROOT / "blocks", arguments.corner)
        work = (ROOT / arguments.work).resolve()
        with ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {name: pool.submit(run, work, name, base, changes, arguments.corner) for name, changes in runs.items()}
            figures = {name: future.result() for name, future in futures.items()}

        total = figures["base"]["enc_10pf_e"]
        print(f"enc_10pf_e = {total:.4g}")
        for name, _, _ in RESISTORS:
            noisy, quiet = figures[f"{name}_noisy"]["enc_10pf_e"], figures[f"{name}_quiet"]["enc_10pf_e"]
            print(f"{name}_e = {quadrature_share(noisy, quiet):.4g}")
        print(f"bias_filters_e = {quadrature_share(total, figures['bias_filters']['enc_10pf_e']):.4g}")
        print(f"output_filter_saves_e = {quadrature_share(figures['output_filter']['enc_10pf_e'], total):.4g}")
        parallel, slope, cin = series_parallel([0, 10, 20], [figures["base"][f"enc_{c}pf_e"] for c in (0, 10, 20)])
        print(f"parallel_e = {parallel:.4g}")
        print(f"series_e_per_pf = {slope:.4g}")
        print(f"series_10pf_e = {slope * (10 + cin):.4g}")
        print(f"cin_pf = {cin:.4g}")
    except (BreakdownError, KeyError, ValueError) as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
