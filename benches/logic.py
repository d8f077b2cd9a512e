#!/usr/bin/env python3
"""Sequencer logic checks in Icarus: the self-checking testbench and the reset test of the gate-level netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_MODELS = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
TESTBENCH = ROOT / "benches/sequencer_tb.sv"
RESET_TEST = ROOT / "benches/sequencer_reset_tb.sv"
RTL = ROOT / "rtl/sequencer.sv"


class LogicError(Exception):
    pass


def read_count(text, name):
    """The count printed exactly once as 'name = N' on a line of its own."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(values)}")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"'{name} = {value}' is not a count")
    return int(value)


def read_testbench(text):
    """Failures of the self-checking testbench, which must have run cases and checks."""
    cases = read_count(text, "cases")
    checks = read_count(text, "checks")
    if cases == 0 or checks == 0:
        raise LogicError(f"the testbench ran {cases} cases and {checks} checks")
    return read_count(text, "failures")


def read_reset_test(text):
    """Unknown outputs of the reset test, which must have taken samples."""
    if read_count(text, "samples") == 0:
        raise LogicError("the reset test took no samples")
    return read_count(text, "unknowns")


def run(command, log):
    """Runs a tool with its output in a log. A non-zero exit is an error."""
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise LogicError(f"{Path(str(command[0])).name} exited with {result.returncode} (log {log})\n{tail}")
    return result.stdout


def simulate(out, name, top, sources):
    """Compiles one testbench with Icarus and runs it; returns what it printed."""
    image = out / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, "-s", top, *sources, *CELL_MODELS], out / f"{name}_build.log")
    return run(["vvp", "-n", image], out / f"{name}.log")


def netlist(out):
    """Gate-level netlist from the Makefile's own synthesis rule, with the timescale of the kit's models."""
    seq = out / "seq"
    run(["make", "--no-print-directory", f"SEQ={seq}", f"{seq}/sequencer.v"], out / "synthesis.log")
    gates = seq / "sequencer_gl.v"
    gates.write_text("`timescale 1ns/10ps\n" + (seq / "sequencer.v").read_text())
    return gates


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")))
    parser.add_argument("--check", action="store_true", help="exit 1 when any count is not zero")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        failures = read_testbench(simulate(out, "sequencer_tb", "sequencer_tb", [TESTBENCH, RTL]))
        gates = netlist(out)
        netlist_failures = read_testbench(simulate(out, "sequencer_tb_gates", "sequencer_tb", [TESTBENCH, gates]))
        unknowns = read_reset_test(simulate(out, "sequencer_reset", "sequencer_reset_tb", [RESET_TEST, gates]))
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"netlist_failures = {netlist_failures}")
    print(f"unknowns = {unknowns}")
    if args.check and (failures or netlist_failures or unknowns):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
