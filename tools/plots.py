#!/usr/bin/env python3
"""Datasheet curves from the run folders of one sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CHARGE_START = 1.0055e-6
INL_CHARGES = (0.5, 1, 2, 4, 8, 12, 16)
ENABLE_TIME = 1e-6


class PlotError(Exception):
    pass


def folder(run, bench, corner):
    path = Path(run) / "spec" / bench / corner
    if not path.is_dir():
        raise PlotError(f"{path}: no run folder")
    return path


def figure(label, title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    return fig, axes


def save(fig, out, name):
    path = Path(out) / name
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    return path


# pulse at 4 and 16 fC

def plot_pulse(run, label, out):
    fig, axes = figure(label, "Pulse at out for 4 and 16 fC, 10 pF", "time after the charge (ns)", "out - baseline (mV)")
    for corner in CORNERS:
        for charge, style in ((4, "-"), (16, "--")):
            times, volts = measure.read_waveform(folder(run, "inl", corner) / f"inl_{charge:g}.txt")
            level = measure.baseline(times, volts, CHARGE_START)
            points = [((t - CHARGE_START) * 1e9, (v - level) * 1e3) for t, v in zip(times, volts)
                      if CHARGE_START - 0.2e-6 <= t <= CHARGE_START + 1.8e-6]
            axes.plot(*zip(*points), style, color=COLOURS[corner], linewidth=1, label=f"{corner}, {charge} fC")
    axes.legend(fontsize=7, ncol=2)
    return save(fig, out, "pulse.png")


# ENC against detector capacitance

def transistor_enc(run, corner):
    values = measure.read_values(folder(run, "enc", corner) / "post.log", ["enc_0pf_e", "enc_10pf_e", "enc_20pf_e"])
    return [0, 10, 20], [values["enc_0pf_e"], values["enc_10pf_e"], values["enc_20pf_e"]]


def model_line(run, corner="tt"):
    values = measure.read_values(folder(run, "model", corner) / "command.log", ["alpha_e", "beta_e_per_pf"])
    capacitances = [c * 0.5 for c in range(61)]
    return capacitances, [values["alpha_e"] + values["beta_e_per_pf"] * c for c in capacitances]


def plot_enc(run, label, out):
    fig, axes = figure(label, "ENC against detector capacitance", "detector capacitance (pF)", "ENC (e rms)")
    for corner in CORNERS:
        capacitances, encs = transistor_enc(run, corner)
        axes.plot(capacitances, encs, "o-", color=COLOURS[corner], label=f"transistors, extracted core, {corner}")
    axes.plot(*model_line(run), "k--", linewidth=1, label="model alpha + beta Cd, tt")
    axes.axhline(450, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 30)
    axes.legend(fontsize=7)
    return save(fig, out, "enc.png")


# INL residuals

def inl_residuals(charges, amplitudes):
    """Deviation of each amplitude from the least-squares line, as a share of the line's full scale."""
    if len(charges) != len(amplitudes) or len(charges) < 3:
        raise PlotError("the residuals need three or more charges, each with its amplitude")
    n = len(charges)
    mean_q, mean_a = sum(charges) / n, sum(amplitudes) / n
    slope = (sum((q - mean_q) * (a - mean_a) for q, a in zip(charges, amplitudes))
             / sum((q - mean_q) ** 2 for q in charges))
    offset = mean_a - slope * mean_q
    full_scale = slope * max(charges) + offset
    return [(a - (slope * q + offset)) / full_scale * 100 for q, a in zip(charges, amplitudes)]


def plot_inl(run, label, out):
    fig, axes = figure(label, "Residuals against the best-fit line, 0.5 to 16 fC", "charge (fC)", "residual (% of full scale)")
    for corner in CORNERS:
        amplitudes = []
        for charge in INL_CHARGES:
            times, volts = measure.read_waveform(folder(run, "inl", corner) / f"inl_{charge:g}.txt")
            amplitudes.append(measure.pulse(times, volts, CHARGE_START)[0])
        axes.plot(INL_CHARGES, inl_residuals(INL_CHARGES, amplitudes), "o-", color=COLOURS[corner], label=corner)
    for limit in (-3, 3):
        axes.axhline(limit, color="0.5", linewidth=0.8, linestyle=":")
    axes.legend(fontsize=7)
    return save(fig, out, "inl.png")


# wake-up after enable

def plot_wake(run, label, out):
    fig, axes = figure(label, "out after enable, 4 fC at 10 us and 25 us", "time after enable (us)", "out (V)")
    for corner in CORNERS:
        times, volts = measure.read_waveform(folder(run, "wake", corner) / "wake.txt")
        axes.plot([(t - ENABLE_TIME) * 1e6 for t in times], volts, color=COLOURS[corner], linewidth=0.8, label=corner)
    axes.legend(fontsize=7)
    return save(fig, out, "wake.png")


# supply rejection

def plot_psrr(run, label, out):
    fig, axes = figure(label, "Supply rejection, detector returned to vdd", "ripple frequency (Hz)", "charge at the input (e per mV of ripple)")
    for corner in CORNERS:
        path = folder(run, "psrr", corner)
        times, volts = measure.read_waveform(path / "pulse.txt")
        amplitude, _ = measure.pulse(times, volts, CHARGE_START)
        gain = amplitude / 4e-15
        for name, style, text in (("ripple_ref.txt", "-", "out - out_ref"), ("ripple.txt", "--", "out alone")):
            frequencies, ripple = measure.read_waveform(path / name)
            axes.loglog(frequencies, [r * 1e-3 / gain / measure.Q_ELECTRON for r in ripple], color=COLOURS[corner],
                        linestyle=style, linewidth=1.2 if style == "-" else 0.8, label=f"{corner}, {text}")
    axes.axhline(400, color="0.5", linewidth=0.8, linestyle=":")
    axes.legend(fontsize=7)
    return save(fig, out, "psrr.png")


PLOTS = {"pulse": plot_pulse, "enc": plot_enc, "inl": plot_inl, "wake": plot_wake, "psrr": plot_psrr}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one sign-off run, e.g. build/signoff/aarix")
    parser.add_argument("--label", required=True, help="the run, printed on every plot")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS))
    arguments = parser.parse_args(argv)
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    try:
        for name in arguments.only or PLOTS:
            print(PLOTS[name](arguments.run, arguments.label, arguments.out))
    except (PlotError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
