#!/usr/bin/env python3
"""Records of the Aarix channel that are too long for CI, from the model fitted at one corner."""

import argparse
import math
import os
import subprocess
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from model import ModelError, MeasureError, measure  # noqa: E402

LONE_START = 2e-6
TOLERANCE_PCT = 5.0
RATES_HZ = [50e3, 100e3, 200e3, 300e3, 500e3, 700e3, 1e6, 1.5e6, 2e6, 3e6]
DELAYS_US = [1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40]
ENC_PF = [0, 5, 10, 15, 20, 25, 30]
TRANSISTOR_PF = (0.0, 10.0, 20.0, 30.0)


# behavioural chain

def table(across, current, step=4):
    """Points of a sweep as pwl() arguments, every `step`-th point."""
    pairs = list(zip(across, current))[::step]
    return ", ".join(f"{v:.6g}, {i:.6g}" for v, i in pairs)


def chain_deck(setup, fit_values, sweeps, pulses, stop):
    """The channel as the model sees it: the charge amplifier as an amplifier of one pole with Cf and the measured
    feedback device, the input network with the measured Rpz device, an ideal shaper amplifier with R2 and C2,
    and the follower's gain. `pulses` is a list of (time, charge in fC)."""
    points = ["0 0"]
    for time, charge in sorted(pulses):
        current = charge * 1e-15 / 10e-9
        points += [f"{time:.9g} 0", f"{time + 1e-9:.9g} {current:.6g}", f"{time + 10e-9:.9g} {current:.6g}",
                   f"{time + 11e-9:.9g} 0"]
    pole_farad = 1 / (2 * math.pi * fit_values["open_loop_pole_khz"] * 1e3 * 1e3)
    lines = [setup.top("Aarix model: behavioural chain", channel=False),
             "iin 0 in pwl(" + " ".join(points) + ")",
             f"cdetector in 0 {model.DETECTOR_PF:g}p",
             f"cinput in 0 {fit_values['input_pf']:.6g}p",
             f"eamp raw 0 in 0 {-fit_values['open_loop_gain']:.6g}",
             "rpole raw pole 1k noisy=0",
             f"cpole pole 0 {pole_farad:.6g}",
             "efollow csa 0 pole 0 1",
             f"cf in csa {fit_values['cf_ff']:.6g}f",
             f"brf csa in i = pwl(v(csa, in), {table(*sweeps['rf'])})",
             f"rs csa a {fit_values['rs_kohm']:.6g}k noisy=0",
             f"c1 a b {fit_values['c1_pf']:.6g}p",
             f"brpz a b i = pwl(v(a, b), {table(*sweeps['rpz'])})",
             "eshaper sh 0 b 0 -1e5",
             f"r2 sh b {fit_values['r2_kohm']:.6g}k noisy=0",
             f"c2 sh b {fit_values['c2_pf']:.6g}p",
             f"eout out 0 sh 0 {fit_values['follower_gain']:.6g}",
             "", ".control", "save v(out) v(csa)",
             f"tran 2n {stop:.6g} 0 20n",
             "wrdata chain.txt v(out) v(csa)", ".endc", ".end", ""]
    return "\n".join(lines)


def run_chain(setup, fit_values, sweeps, pulses, stop):
    model.run_deck(setup.folder, "chain", chain_deck(setup, fit_values, sweeps, pulses, stop))
    times, out, csa = measure.read_pair(setup.folder / "chain.txt")
    return times, out, csa


def peak_after(times, volts, start, window=1.5e-6):
    values = [v for t, v in zip(times, volts) if start <= t <= start + window]
    if len(values) < 3:
        raise ModelError(f"the waveform does not cover {start:g} s")
    return max(values)


def quiet_level(times, volts, before=1e-6):
    values = [v for t, v in zip(times, volts) if 0.5 * before <= t < before]
    if len(values) < 2:
        raise ModelError("the waveform has no quiet baseline")
    return sum(values) / len(values)


def lone_amplitude(setup, fit_values, sweeps, charge):
    times, out, _ = run_chain(setup, fit_values, sweeps, [(LONE_START, charge)], LONE_START + 4e-6)
    amplitude = peak_after(times, out, LONE_START) - quiet_level(times, out)
    if amplitude <= 0:
        raise ModelError("the lone pulse has no positive amplitude")
    return amplitude


# records

def rate_point(setup, fit_values, sweeps, rate, count, lone, charge=4.0):
    """Of the last pulse of a train: its peak from the quiet baseline, its height above the level just before it,
    and the change of the peak over the last two pulses, each as a share of a lone pulse in %; then csa_out's
    offset from its rest just before the last pulse and its change over the last period, in V."""
    period = 1 / rate
    starts = [LONE_START + k * period for k in range(count)]
    times, out, csa = run_chain(setup, fit_values, sweeps, [(t, charge) for t in starts], starts[-1] + 2e-6)
    quiet = quiet_level(times, out)
    last = peak_after(times, out, starts[-1]) - quiet
    previous = peak_after(times, out, starts[-2]) - quiet
    local = last - (measure.value_at(times, out, starts[-1]) - quiet)
    rest = quiet_level(times, csa)
    offset = measure.value_at(times, csa, starts[-1]) - rest
    change = offset - (measure.value_at(times, csa, starts[-2]) - rest)
    return ((last - lone) / lone * 100, (local - lone) / lone * 100, (last - previous) / lone * 100, offset, change)


def pulses_for(rate):
    # enough pulses for 40 us of train, which is eight times Rf Cf, and never fewer than twelve
    return max(12, math.ceil(40e-6 * rate))


# csa_out may move 0.3 V from its rest, the reach of the Rf sweep and within its 0.5 V of headroom at tt
CSA_REACH = 0.3


def steady(point):
    peak, _, drift, offset, change = point
    return abs(peak) <= TOLERANCE_PCT and abs(drift) <= 0.5 and abs(offset) <= CSA_REACH and abs(change) <= 1e-3


def record_rate(setup, fit_values, sweeps):
    lone = lone_amplitude(setup, fit_values, sweeps, 4.0)
    rows, points = [], {}
    for rate in RATES_HZ:
        points[rate] = rate_point(setup, fit_values, sweeps, rate, pulses_for(rate), lone)
        peak, local, drift, offset, change = points[rate]
        rows.append(f"| {rate * 1e-3:g} | {pulses_for(rate)} | {peak:+.2f} | {local:+.2f} | {drift:+.2f} "
                    f"| {offset * 1e3:+.1f} | {change * 1e3:+.2f} | {'yes' if steady(points[rate]) else 'no'} |")
    if not steady(points[RATES_HZ[0]]):
        raise ModelError("even the lowest rate of the sweep is not steady within the tolerance")
    low = max(rate for rate in RATES_HZ if all(steady(points[r]) for r in RATES_HZ if r <= rate))
    above = [rate for rate in RATES_HZ if rate > low]
    if not above:
        raise ModelError("every rate of the sweep is steady, so the sweep must reach higher")
    high = above[0]

    # bisection in log rate, a fixed count of steps
    for _ in range(6):
        middle = math.sqrt(low * high)
        if steady(rate_point(setup, fit_values, sweeps, middle, pulses_for(middle), lone)):
            low = middle
        else:
            high = middle
    return lone, rows, low, high


def record_recovery(setup, fit_values, sweeps):
    lone = lone_amplitude(setup, fit_values, sweeps, 4.0)
    big = lone_amplitude(setup, fit_values, sweeps, 16.0)
    rows, errors = [], {}
    for delay in DELAYS_US:
        second = LONE_START + delay * 1e-6
        times, out, csa = run_chain(setup, fit_values, sweeps, [(LONE_START, 16.0), (second, 4.0)], second + 2.5e-6)
        quiet = quiet_level(times, out)
        errors[delay] = (peak_after(times, out, second) - quiet - lone) / lone * 100
        csa_offset = measure.value_at(times, csa, second) - quiet_level(times, csa)
        rows.append(f"| {delay:g} | {errors[delay]:+.2f} | {csa_offset * 1e3:+.2f} |")
    recovered = [d for d in DELAYS_US if all(abs(errors[later]) <= TOLERANCE_PCT for later in DELAYS_US if later >= d)]
    if not recovered:
        raise ModelError(f"a 4 fC pulse is not within {TOLERANCE_PCT:g}% of a lone one even {DELAYS_US[-1]} us after 16 fC")

    # csa_out's own return after a lone 16 fC pulse: time until it is within 1% of its step
    times, _, csa = run_chain(setup, fit_values, sweeps, [(LONE_START, 16.0)], LONE_START + 40e-6)
    rest = quiet_level(times, csa)
    step = max(abs(v - rest) for t, v in zip(times, csa) if t >= LONE_START)
    outside = [t for t, v in zip(times, csa) if t >= LONE_START and abs(v - rest) > 0.01 * step]
    if not outside or outside[-1] >= times[-1] - 1e-6:
        raise ModelError("csa_out does not return within 1% of its step in 40 us")
    return lone, big, rows, recovered[0], outside[-1] - LONE_START, step


def record_enc(setup, fit_values, charge=model.CHARGE_FC):
    log = model.run_deck(setup.folder, "channel_enc", model.channel_deck(setup, noise_pf=TRANSISTOR_PF,
                                                                           tran_pf=TRANSISTOR_PF))
    names = [f"{kind}_{c:g}pf" for c in TRANSISTOR_PF for kind in ("amp", "noise")]
    values = model.read_figures(log, names)
    transistor = {c: measure.enc_electrons(values[f"noise_{c:g}pf"], values[f"amp_{c:g}pf"], charge)
                  for c in TRANSISTOR_PF}
    rows = []
    for cd in ENC_PF:
        line = fit_values["alpha_e"] + fit_values["beta_e_per_pf"] * cd
        if float(cd) in transistor:
            measured = transistor[float(cd)]
            rows.append(f"| {cd} | {line:.1f} | {measured:.1f} | {(line - measured) / measured * 100:+.1f} |")
        else:
            rows.append(f"| {cd} | {line:.1f} | not run | |")
    return rows


# the record files

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=model.ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=model.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes" if dirty else "")


PARAMETERS = ["alpha_e", "beta_e_per_pf", "cin_pf", "rn_ohm", "tau_ns", "cf_ff", "open_loop_gain",
              "open_loop_pole_khz", "input_pf", "rs_kohm", "c1_pf", "r2_kohm", "c2_pf", "rpz_mohm", "rf_mohm",
              "rf_saturation_na", "rpz_saturation_na", "follower_gain", "gain_predicted_mv_per_fc",
              "peaking_predicted_ns"]


def header_lines(title, command, run, corner):
    return [f"# {title}", "",
            f"Generated by `{command}` at commit {commit()}, from the model fitted at {corner} in the run folder "
            f"`{run}` (`signoff sim signoff/aarix.toml model --corner {corner}`).", ""]


def parameter_table(fit_values):
    lines = ["| Model parameter | Value |", "|---|---|"]
    lines += [f"| {name} | {fit_values[name]:.4g} |" for name in PARAMETERS]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["enc", "rate", "recovery"])
    parser.add_argument("--run", required=True, help="run folder of the model testbench, for its header and cells")
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", help="folder for the decks (default: build/records/RECORD)")
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    work = Path(arguments.work or model.ROOT / "build" / "records" / arguments.record)
    work.mkdir(parents=True, exist_ok=True)
    corner = run.name
    command = "python3 tools/records.py " + " ".join(argv if argv is not None else sys.argv[1:])
    titles = {"enc": "ENC against detector capacitance", "rate": "Highest steady rate at 4 fC",
              "recovery": "Recovery after 16 fC"}
    lines = header_lines(titles[arguments.record], command, run, corner)
    status = 0
    try:
        init = (run.parent.parent.parent / "spice").resolve()
        if not (init / ".spiceinit").is_file():
            raise ModelError(f"{init}/.spiceinit: no such file, so the kit's models would not load")
        os.environ["SPICE_USERINIT_DIR"] = str(init)
        temp = None
        for line in (run / "header.spice").read_text().splitlines():
            if line.lower().startswith(".temp"):
                temp = float(line.split()[1])
        if temp is None:
            raise ModelError(f"{run}/header.spice has no .temp")
        setup = model.Setup(work, run / "header.spice", run / "cells.spice", temp + 273.15)
        fit_values, _, sweeps = model.fit(setup)
        if arguments.record == "enc":
            lines += record_enc_text(setup, fit_values)
        elif arguments.record == "rate":
            lines += record_rate_text(setup, fit_values, sweeps)
        else:
            lines += record_recovery_text(setup, fit_values, sweeps)
        lines += ["## Model parameters", ""] + parameter_table(fit_values)
    except (MeasureError, OSError, ValueError) as error:
        lines += ["## Failure", "", "The record could not be made:", "", "```",
                  "".join(traceback.format_exception_only(error)).strip(), "```", ""]
        print(f"records: {error}", file=sys.stderr)
        status = 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text("\n".join(lines))
    return status


def record_enc_text(setup, fit_values):
    rows = record_enc(setup, fit_values)
    return ["The model's line is alpha + beta*Cd, fitted from transistor .noise at 0 and 20 pF with the gain of a "
            "transient at each capacitance. The transistor column is .noise of the channel at each capacitance, "
            "referred to the input through the amplitude of a 4 fC pulse at the same capacitance.", "",
            "| Cd (pF) | Model line (e) | Transistor .noise (e) | Model against transistor (%) |",
            "|---|---|---|---|"] + rows + [""]


def record_rate_text(setup, fit_values, sweeps):
    lone, rows, low, high = record_rate(setup, fit_values, sweeps)
    return [f"Criterion: the highest rate of a steady 4 fC pulse train at 10 pF whose last pulse peaks within "
            f"{TOLERANCE_PCT:g}% of a lone 4 fC pulse, both measured from the quiet baseline before the train, and "
            f"whose peak moved by less than 0.5% of a lone pulse over its last two pulses, while csa_out stays within "
            f"{CSA_REACH * 1e3:.0f} mV of its rest and moves less than 1 mV over the last period. The train runs for "
            f"40 us or twelve pulses, whichever is longer. The model's chain carries the measured current of Rf and "
            f"Rpz against their voltage, so it saturates as the devices do, and a mean current above Rf's saturation "
            f"current walks csa_out away.", "",
            f"Highest steady rate: {low * 1e-3:.1f} kHz (the next step of the search, {high * 1e-3:.1f} kHz, fails). "
            f"A lone 4 fC pulse is {lone * 1e3:.2f} mV.", "",
            "| Rate (kHz) | Pulses | Last peak from the quiet baseline (%) | Last pulse above its own start (%) "
            "| Change over the last two pulses (%) | csa_out from rest (mV) | csa_out over the last period (mV) "
            "| Steady |", "|---|---|---|---|---|---|---|---|"] + rows + [""]


def record_recovery_text(setup, fit_values, sweeps):
    lone, big, rows, recovered, csa_time, step = record_recovery(setup, fit_values, sweeps)
    return [f"Criterion: the shortest delay after a 16 fC pulse at 10 pF from which a 4 fC pulse, and every later "
            f"one of the scan, peaks within {TOLERANCE_PCT:g}% of a lone 4 fC pulse, measured from the quiet "
            f"baseline. Rf and Rpz carry their measured currents, so csa_out returns as a ramp once Rf saturates.",
            "",
            f"Recovery after 16 fC: {recovered:g} us on the scan below. csa_out steps by {step * 1e3:.1f} mV and "
            f"returns within 1% of that step {csa_time * 1e6:.1f} us after the charge. A lone 4 fC pulse is "
            f"{lone * 1e3:.2f} mV and a lone 16 fC pulse {big * 1e3:.2f} mV at out.", "",
            "| Delay (us) | 4 fC pulse against a lone one (%) | csa_out from its rest at the 4 fC pulse (mV) |",
            "|---|---|---|"] + rows + [""]


if __name__ == "__main__":
    sys.exit(main())
