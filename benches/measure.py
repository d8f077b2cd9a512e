#!/usr/bin/env python3
"""Figures of the Aarix testbenches from the files and lines that their decks write."""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

Q_ELECTRON = 1.602176634e-19
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


# input files

def read_columns(path, columns):
    """Rows of floats from an ngspice wrdata file, which has `columns` numbers on every line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} numbers, got {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few rows ({len(rows)})")
    return rows


def read_waveform(path):
    rows = read_columns(path, 2)
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return times, [row[1] for row in rows]


def read_values(path, names):
    """{name: value} of lines 'name = number' in a log; every name must be there exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{path}: {match[1]} is printed twice")
            found[match[1]] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


# pulse response

def read_vectors(path, count):
    """Times and `count` waveforms from a wrdata file of that many vectors (time, value, time, value, ...)."""
    rows = read_columns(path, 2 * count)
    if any(row[2 * k] != row[0] for row in rows for k in range(1, count)):
        raise MeasureError(f"{path}: the vectors have different times")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return times, *([row[2 * k + 1] for row in rows] for k in range(count))


def read_pair(path):
    """Times and two waveforms from a wrdata file of two vectors (time, first, time, second)."""
    return read_vectors(path, 2)


def baseline(times, volts, start, span=200e-9):
    """Mean of the waveform over span before start."""
    before = [v for t, v in zip(times, volts) if start - span <= t < start]
    if len(before) < 2:
        raise MeasureError(f"the waveform has no baseline in the {span:g} s before {start:g} s")
    return sum(before) / len(before)


def value_at(times, volts, when):
    """The waveform linearly interpolated at `when`, which must lie inside it."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"the waveform runs from {times[0]:g} to {times[-1]:g} s, without {when:g} s")
    for k in range(1, len(times)):
        if times[k] >= when:
            t0, t1, v0, v1 = times[k - 1], times[k], volts[k - 1], volts[k]
            return v1 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return volts[-1]


def pulse(times, volts, start, window=2e-6, baseline_span=200e-9):
    """(amplitude, peaking time) of a positive pulse whose charge arrives at `start`.
    The baseline is the mean over baseline_span before start; the peak is interpolated by a parabola."""
    after = [(t, v) for t, v in zip(times, volts) if start <= t <= start + window]
    if len(after) < 3:
        raise MeasureError(f"the waveform does not cover {start:g} s with its baseline and {window:g} s after it")
    baseline_level = baseline(times, volts, start, baseline_span)
    index = max(range(len(after)), key=lambda k: after[k][1])
    if index in (0, len(after) - 1):
        raise MeasureError(f"no pulse peaks inside the window after {start:g} s")
    peak_time, peak = after[index]
    (t0, v0), (t1, v1), (t2, v2) = after[index - 1:index + 2]
    if t0 < t1 < t2:
        # parabola through the three samples around the largest
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
        b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
        if a < 0 and t0 <= -b / (2 * a) <= t2:
            peak_time = -b / (2 * a)
            peak = v1 + a * (peak_time * peak_time - t1 * t1) + b * (peak_time - t1)
    amplitude = peak - baseline_level
    if amplitude <= 0:
        raise MeasureError(f"no positive pulse after {start:g} s")
    return amplitude, peak_time - start


def tail_pct(times, volts, start, amplitude, delay=2e-6, baseline_span=200e-9):
    """What is left of a pulse `delay` after its charge, as a signed share of its amplitude."""
    if amplitude <= 0:
        raise MeasureError("the tail needs a positive pulse amplitude")
    level = value_at(times, volts, start + delay) - baseline(times, volts, start, baseline_span)
    return level / amplitude * 100


def pz_voltage_mv(times, a_volts, b_volts, start, baseline_span=200e-9):
    """Mean voltage across Rpz, v(a) - v(b), before the charge arrives."""
    difference = [a - b for a, b in zip(a_volts, b_volts)]
    return baseline(times, difference, start, baseline_span) * 1e3


def resample(times, volts, grid):
    """The waveform linearly interpolated at every time of grid, which must lie inside it and run forwards."""
    if grid and not times[0] <= grid[0] <= grid[-1] <= times[-1]:
        raise MeasureError(f"the waveform runs from {times[0]:g} to {times[-1]:g} s and does not cover the grid")
    values, k = [], 1
    for when in grid:
        while k < len(times) - 1 and times[k] < when:
            k += 1
        t0, t1, v0, v1 = times[k - 1], times[k], volts[k - 1], volts[k]
        values.append(v1 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0))
    return values


def gain_mv_per_fc(amplitude, charge_fc):
    return amplitude * 1e3 / charge_fc


def error_pct(value, reference):
    if reference == 0:
        raise MeasureError("the reference amplitude is zero")
    return abs(value - reference) / abs(reference) * 100


def settling_time(times, values, start, tolerance=0.02, final_span=200e-9):
    """Time from start until the value stays within tolerance of its final value (the mean of the last final_span)."""
    if times[-1] - final_span <= start:
        raise MeasureError(f"the waveform ends too soon after {start:g} s to find its final value")
    tail = [v for t, v in zip(times, values) if t >= times[-1] - final_span]
    final = sum(tail) / len(tail)
    if final == 0:
        raise MeasureError("the final value is zero, so the circuit never started")
    last_outside = start
    for t, v in zip(times, values):
        if t >= start and abs(v - final) > tolerance * abs(final):
            last_outside = t
    return last_outside - start


# linearity

def inl_pct_fs(charges, amplitudes):
    """Largest deviation from the least-squares line, as a share of the full-scale amplitude (the largest charge's)."""
    if len(charges) != len(amplitudes) or len(charges) < 3:
        raise MeasureError("INL needs three or more charges, each with its amplitude")
    n = len(charges)
    mean_q, mean_a = sum(charges) / n, sum(amplitudes) / n
    spread = sum((q - mean_q) ** 2 for q in charges)
    if spread == 0:
        raise MeasureError("INL needs different charges")
    slope = sum((q - mean_q) * (a - mean_a) for q, a in zip(charges, amplitudes)) / spread
    offset = mean_a - slope * mean_q
    full_scale = slope * max(charges) + offset
    if full_scale <= 0:
        raise MeasureError("the best-fit line has no positive full scale")
    return max(abs(a - (slope * q + offset)) for q, a in zip(charges, amplitudes)) / full_scale * 100


def compression_pct(charges, amplitudes, small=1.0, large=16.0):
    """Fall of the gain at the large charge below the gain at the small one, share of the latter (signed)."""
    gains = {q: a / q for q, a in zip(charges, amplitudes) if q in (small, large)}
    if len(gains) != 2:
        raise MeasureError(f"compression needs the amplitudes at {small:g} and {large:g} fC")
    if gains[small] <= 0:
        raise MeasureError(f"no positive gain at {small:g} fC")
    return (gains[small] - gains[large]) / gains[small] * 100


# noise

def enc_electrons(noise_rms_volts, amplitude_volts, charge_fc):
    """Equivalent noise charge: output rms noise over the charge gain, in electrons."""
    if amplitude_volts <= 0 or noise_rms_volts <= 0:
        raise MeasureError("ENC needs a positive noise and a positive pulse")
    gain = amplitude_volts / (charge_fc * 1e-15)
    return noise_rms_volts / gain / Q_ELECTRON


def gain_change_pct(capacitances_pf, amplitudes):
    """Fall of the amplitude from the smallest to the largest detector capacitance, share of the former."""
    if len(capacitances_pf) != len(amplitudes) or len(set(capacitances_pf)) < 2:
        raise MeasureError("the gain change needs two or more capacitances, each with its amplitude")
    pairs = sorted(zip(capacitances_pf, amplitudes))
    (_, first), (_, last) = pairs[0], pairs[-1]
    if first <= 0 or last <= 0:
        raise MeasureError("the gain change needs positive amplitudes")
    return (first - last) / first * 100


def enc_slope(capacitances_pf, encs):
    """Least-squares slope of ENC against detector capacitance, e/pF."""
    n = len(capacitances_pf)
    if n < 2 or n != len(encs):
        raise MeasureError("the ENC slope needs two or more capacitances")
    mean_c, mean_e = sum(capacitances_pf) / n, sum(encs) / n
    spread = sum((c - mean_c) ** 2 for c in capacitances_pf)
    if spread == 0:
        raise MeasureError("the ENC slope needs different capacitances")
    return sum((c - mean_c) * (e - mean_e) for c, e in zip(capacitances_pf, encs)) / spread


# supply rejection

def supply_rejection(frequencies, ripple, gain_v_per_c, low, high):
    """(electrons at the input for each mV of supply ripple, frequency) at the worst frequency from low to high.
    ripple is the output's magnitude for 1 V of ripple; gain_v_per_c is the charge gain."""
    if len(frequencies) != len(ripple):
        raise MeasureError("the ripple needs one magnitude for each frequency")
    if gain_v_per_c <= 0:
        raise MeasureError("the supply rejection needs a positive charge gain")
    if min(frequencies) > low or max(frequencies) < high:
        raise MeasureError(f"the ripple sweep does not cover {low:g} to {high:g} Hz")
    band = [(f, r) for f, r in zip(frequencies, ripple) if low <= f <= high]
    if len(band) < 3:
        raise MeasureError(f"the ripple sweep has fewer than three frequencies from {low:g} to {high:g} Hz")
    frequency, worst = max(band, key=lambda pair: pair[1])
    return worst * 1e-3 / gain_v_per_c / Q_ELECTRON, frequency


# headroom

def headroom_mv(vds, vdsat):
    """Vds beyond the saturation voltage in mV, positive in saturation. Both are counted in the device's
    forward direction (source to drain for PMOS), so a device with its Vds reversed reads far negative."""
    if vdsat <= 0:
        raise MeasureError(f"a saturation voltage of {vdsat:g} V is not a device's")
    return (vds - vdsat) * 1e3


def final_mean(times, values, span=200e-9):
    """Mean of the waveform over its last span."""
    last = [v for t, v in zip(times, values) if t >= times[-1] - span]
    if len(last) < 2:
        raise MeasureError(f"the waveform has fewer than two points in its last {span:g} s")
    return sum(last) / len(last)


def smallest_headroom(margins):
    """(device, headroom) of the smallest headroom in {device: headroom}."""
    if not margins:
        raise MeasureError("no device to judge")
    return min(margins.items(), key=lambda item: item[1])


# stability

def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current return ratios into the loop gain."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequencies, gains):
    """Phase margin in degrees at the first fall of |T| through 1, with the phase unwrapped from the lowest frequency."""
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise MeasureError("the loop gain needs three or more frequencies")
    if abs(gains[0]) <= 1:
        raise MeasureError("the loop gain is not above 1 at the lowest frequency")
    phases, last = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if last is not None:
            phase -= 360 * round((phase - last) / 360)
        phases.append(phase)
        last = phase
    for k in range(1, len(gains)):
        m0, m1 = abs(gains[k - 1]), abs(gains[k])
        if m0 > 1 >= m1:
            share = math.log(m0) / (math.log(m0) - math.log(m1))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return 180 + phase - 360 * round(phases[0] / 360)
    raise MeasureError("the loop gain never falls through 1")


def read_ratio(path):
    """Frequencies and a complex return ratio from a wrdata file of two vectors, its real and imaginary parts."""
    rows = read_columns(path, 4)
    return [row[0] for row in rows], [complex(row[1], row[3]) for row in rows]


def loop_margin(tv_path, ti_path):
    frequencies, tv = read_ratio(tv_path)
    other, ti = read_ratio(ti_path)
    if other != frequencies:
        raise MeasureError(f"{tv_path} and {ti_path} have different frequencies")
    return phase_margin(frequencies, [loop_gain(v, i) for v, i in zip(tv, ti)])


# commands

def run_pulse(arguments):
    times, volts = read_waveform(arguments.file)
    amplitude, peaking = pulse(times, volts, arguments.start)
    print(f"gain_mv_per_fc = {gain_mv_per_fc(amplitude, arguments.charge):.6g}")
    print(f"peaking_ns = {peaking * 1e9:.6g}")

    # The row bounds the size of the residual, so tail_pct is unsigned and its sign is printed apart.
    tail = tail_pct(times, volts, arguments.start, amplitude)
    print(f"tail_pct = {abs(tail):.6g}")
    print(f"tail_signed_pct = {tail:.6g}")

    pz_times, a_volts, b_volts = read_pair(arguments.pz)
    print(f"pz_voltage_mv = {pz_voltage_mv(pz_times, a_volts, b_volts, arguments.start):.6g}")


def pulse_pair(path, reference_start, other_start):
    """Amplitudes of the reference pulse and of the other pulse in one waveform."""
    times, volts = read_waveform(path)
    reference, _ = pulse(times, volts, reference_start)
    other, _ = pulse(times, volts, other_start)
    return reference, other


def run_inject(arguments):
    reference, injected = pulse_pair(arguments.file, arguments.start, arguments.inject_start)
    print(f"inj_gain_mv_per_fc = {gain_mv_per_fc(injected, arguments.charge):.6g}")
    print(f"inj_error_pct = {error_pct(injected, reference):.6g}")


def run_wake(arguments):
    settled, early = pulse_pair(arguments.file, arguments.late, arguments.early)
    print(f"gain_mv_per_fc = {gain_mv_per_fc(settled, arguments.charge):.6g}")
    print(f"wake_error_pct = {error_pct(early, settled):.6g}")


def run_wake_strip(arguments):
    times, early, settled = read_pair(arguments.file)
    early_amplitude, _ = pulse(times, early, arguments.start)
    settled_amplitude, _ = pulse(times, settled, arguments.start)
    print(f"gain_mv_per_fc = {gain_mv_per_fc(settled_amplitude, arguments.charge):.6g}")
    signed = (early_amplitude - settled_amplitude) / settled_amplitude * 100
    print(f"wake_error_pct = {abs(signed):.6g}")
    print(f"wake_error_signed_pct = {signed:.6g}")

    # rest levels just before the pulse, the waking channel against the settled one
    node_times, woken_in, settled_in, woken_csa, settled_csa = read_vectors(arguments.nodes, 4)
    input_offset = baseline(node_times, woken_in, arguments.start) - baseline(node_times, settled_in, arguments.start)
    csa_offset = baseline(node_times, woken_csa, arguments.start) - baseline(node_times, settled_csa, arguments.start)
    print(f"input_offset_mv = {input_offset * 1e3:.6g}")
    print(f"csa_out_offset_mv = {csa_offset * 1e3:.6g}")

    # The shift is out's settled rest level less its level before the pulse, as charge at the settled gain.
    shift = baseline(times, settled, arguments.start) - baseline(times, early, arguments.start)
    shift_fc = shift / settled_amplitude * arguments.charge
    print(f"baseline_shift_fc = {abs(shift_fc):.6g}")
    print(f"baseline_shift_signed_fc = {shift_fc:.6g}")


def run_pileup(arguments):
    folder = Path(arguments.folder)
    times, both = read_waveform(folder / "pileup_both.txt")
    first_times, first = read_waveform(folder / "pileup_first.txt")
    second_times, second = read_waveform(folder / "pileup_second.txt")
    first = resample(first_times, first, times)
    second = resample(second_times, second, times)
    remainder = [b - f for b, f in zip(both, first)]

    alone, _ = pulse(times, second, arguments.second_start)
    after, _ = pulse(times, remainder, arguments.second_start)
    signed = (after - alone) / alone * 100
    print(f"pileup_gain_mv_per_fc = {gain_mv_per_fc(alone, arguments.charge):.6g}")
    print(f"memory_pct = {abs(signed):.6g}")
    print(f"memory_signed_pct = {signed:.6g}")


def run_startup(arguments):
    worst = 0.0
    for path, start, name in ((arguments.release, arguments.release_start, "release"), (arguments.ramp, arguments.ramp_start, "ramp")):
        times, values = read_waveform(path)
        time = settling_time(times, values, start, arguments.tolerance)
        print(f"{arguments.name}_{name}_us = {time * 1e6:.6g}")
        worst = max(worst, time)
    print(f"{arguments.name}_us = {worst * 1e6:.6g}")


def run_strip(arguments):
    values = read_values(arguments.log, ["amp_central", "amp_neighbour", "noise_central"])
    if values["amp_central"] <= 0 or values["noise_central"] <= 0:
        raise MeasureError("the signal-to-noise ratio needs a positive pulse and a positive noise")
    print(f"snr = {values['amp_central'] / values['noise_central']:.6g}")
    print(f"neighbour_pct = {values['amp_neighbour'] / values['amp_central'] * 100:.6g}")


def run_inl(arguments):
    charges, amplitudes = [], []
    for charge in arguments.charges:
        times, volts = read_waveform(Path(arguments.folder) / f"inl_{charge:g}.txt")
        amplitude, _ = pulse(times, volts, arguments.start)
        charges.append(charge)
        amplitudes.append(amplitude)
    print(f"inl_pct_fs = {inl_pct_fs(charges, amplitudes):.6g}")
    print(f"full_scale_mv = {max(amplitudes) * 1e3:.6g}")

    # The row bounds the size of the gain change; its sign (positive for a gain that falls) is printed apart.
    compression = compression_pct(charges, amplitudes)
    print(f"compression_pct = {abs(compression):.6g}")
    print(f"compression_signed_pct = {compression:.6g}")


def run_enc(arguments):
    names = [f"{kind}_{c:g}pf" for c in arguments.capacitances for kind in ("noise", "amp")]
    values = read_values(arguments.log, names)
    encs = [enc_electrons(values[f"noise_{c:g}pf"], values[f"amp_{c:g}pf"], arguments.charge) for c in arguments.capacitances]
    for c, enc in zip(arguments.capacitances, encs):
        print(f"enc_{c:g}pf_e = {enc:.6g}")
    print(f"enc_slope_e_per_pf = {enc_slope(arguments.capacitances, encs):.6g}")
    amplitudes = [values[f"amp_{c:g}pf"] for c in arguments.capacitances]
    print(f"gain_change_pct = {gain_change_pct(arguments.capacitances, amplitudes):.6g}")


def run_psrr(arguments):
    times, volts = read_waveform(arguments.pulse)
    amplitude, _ = pulse(times, volts, arguments.start)
    frequencies, ripple = read_waveform(arguments.ripple)
    electrons, frequency = supply_rejection(frequencies, ripple, amplitude / (arguments.charge * 1e-15),
                                            arguments.low, arguments.high)
    print(f"psrr_gain_mv_per_fc = {gain_mv_per_fc(amplitude, arguments.charge):.6g}")
    print(f"psrr_e_per_mv = {electrons:.6g}")
    print(f"psrr_worst_hz = {frequency:.6g}")

    # out against the rest-level reference, as a discriminator sees it
    frequencies, ripple = read_waveform(arguments.reference)
    electrons, frequency = supply_rejection(frequencies, ripple, amplitude / (arguments.charge * 1e-15),
                                            arguments.low, arguments.high)
    print(f"psrr_ref_e_per_mv = {electrons:.6g}")
    print(f"psrr_ref_worst_hz = {frequency:.6g}")

    # the same behind a charge amplifier that rejects the ripple completely
    frequencies, ripple = read_waveform(arguments.shaper)
    electrons, frequency = supply_rejection(frequencies, ripple, amplitude / (arguments.charge * 1e-15),
                                            arguments.low, arguments.high)
    print(f"psrr_shaper_e_per_mv = {electrons:.6g}")
    print(f"psrr_shaper_worst_hz = {frequency:.6g}")

    rest_times, out_volts, reference_volts = read_pair(arguments.rest)
    offset = [out - reference for out, reference in zip(out_volts, reference_volts)]
    print(f"ref_offset_mv = {baseline(rest_times, offset, arguments.start) * 1e3:.6g}")


def headroom_devices(path):
    """Device names from the one line 'headroom devices: NAME ...' that the deck prints."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.startswith("headroom devices:")]
    if len(lines) != 1:
        raise MeasureError(f"{path}: expected one line 'headroom devices: ...', found {len(lines)}")
    devices = lines[0].split(":", 1)[1].split()
    if not devices or len(set(devices)) != len(devices):
        raise MeasureError(f"{path}: the device list is empty or names a device twice")
    return devices


def run_headroom(arguments):
    margins = {}
    for device in headroom_devices(Path(arguments.folder) / "run.log"):
        times, vds, vdsat = read_pair(Path(arguments.folder) / f"headroom_{device}.txt")
        margins[device] = headroom_mv(final_mean(times, vds), final_mean(times, vdsat))
        print(f"headroom_{device}_mv = {margins[device]:.6g}")
    device, worst = smallest_headroom(margins)
    print(f"headroom_mv = {worst:.6g}")
    print(f"smallest headroom: {device}")


def run_stability(arguments):
    """Files come in pairs, NAME_tv_CASE and NAME_ti_CASE; the worst margin of each loop NAME is its figure."""
    if len(arguments.files) % 2:
        raise MeasureError("return ratios come in pairs of files, Tv then Ti")
    worst = {}
    for tv_path, ti_path in zip(arguments.files[::2], arguments.files[1::2]):
        stem = Path(tv_path).name
        if "_tv_" not in stem or Path(ti_path).name != stem.replace("_tv_", "_ti_"):
            raise MeasureError(f"{tv_path} and {ti_path} are not a pair NAME_tv_CASE, NAME_ti_CASE")
        margin = loop_margin(tv_path, ti_path)
        print(f"pm_{stem.replace('_tv_', '_')} = {margin:.6g}")
        loop = stem.split("_")[0]
        worst[loop] = min(worst.get(loop, math.inf), margin)
    for loop, margin in worst.items():
        print(f"{loop}_pm_deg = {margin:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("pulse")
    one.add_argument("file")
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--charge", type=float, required=True)
    one.add_argument("--pz", required=True, help="wrdata file of v(a) and v(b), the two ends of Rpz")
    one.set_defaults(run=run_pulse)
    one = commands.add_parser("inject")
    one.add_argument("file")
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--inject-start", type=float, required=True)
    one.add_argument("--charge", type=float, required=True)
    one.set_defaults(run=run_inject)
    one = commands.add_parser("wake")
    one.add_argument("file")
    one.add_argument("--early", type=float, required=True)
    one.add_argument("--late", type=float, required=True)
    one.add_argument("--charge", type=float, required=True)
    one.set_defaults(run=run_wake)
    one = commands.add_parser("wake_strip")
    one.add_argument("file", help="wrdata file of out on the waking strip and on the settled one")
    one.add_argument("--nodes", required=True,
                     help="wrdata file of in and csa_out, each on the waking strip and then on the settled one")
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--charge", type=float, required=True)
    one.set_defaults(run=run_wake_strip)
    one = commands.add_parser("pileup")
    one.add_argument("folder", help="folder of pileup_both.txt, pileup_first.txt and pileup_second.txt")
    one.add_argument("--second-start", type=float, required=True)
    one.add_argument("--charge", type=float, required=True, help="charge of the second pulse, fC")
    one.set_defaults(run=run_pileup)
    one = commands.add_parser("startup")
    one.add_argument("--release", required=True)
    one.add_argument("--release-start", type=float, required=True)
    one.add_argument("--ramp", required=True)
    one.add_argument("--ramp-start", type=float, required=True)
    one.add_argument("--tolerance", type=float, default=0.02)
    one.add_argument("--name", default="startup")
    one.set_defaults(run=run_startup)
    one = commands.add_parser("strip")
    one.add_argument("log")
    one.set_defaults(run=run_strip)
    one = commands.add_parser("inl")
    one.add_argument("folder")
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--charges", type=float, nargs="+", required=True)
    one.set_defaults(run=run_inl)
    one = commands.add_parser("enc")
    one.add_argument("log")
    one.add_argument("--capacitances", type=float, nargs="+", required=True)
    one.add_argument("--charge", type=float, required=True)
    one.set_defaults(run=run_enc)
    one = commands.add_parser("psrr")
    one.add_argument("ripple", help="wrdata file of the output's magnitude for 1 V of supply ripple")
    one.add_argument("--pulse", required=True, help="wrdata file of the output with a charge pulse, same run")
    one.add_argument("--reference", required=True, help="wrdata file of the magnitude of out - out_ref, same sweep")
    one.add_argument("--rest", required=True, help="wrdata file of out and out_ref, same transient")
    one.add_argument("--shaper", required=True,
                     help="wrdata file of the magnitude of out - out_ref behind a ripple-free charge amplifier")
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--charge", type=float, required=True)
    one.add_argument("--low", type=float, default=1e4)
    one.add_argument("--high", type=float, default=1e7)
    one.set_defaults(run=run_psrr)
    one = commands.add_parser("headroom")
    one.add_argument("folder", help="run folder: run.log with the device list, headroom_DEVICE.txt of Vds and Vdsat")
    one.set_defaults(run=run_headroom)
    one = commands.add_parser("stability")
    one.add_argument("files", nargs="+")
    one.set_defaults(run=run_stability)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
