import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model  # noqa: E402

Q = 1.602176634e-19
K = 1.380649e-23


# TRIPLEX of the paper's Figure 5: alpha 283 e, beta 17 e/pF, tau 500 ns
#   beta = 17 e/pF = 17 * 1.602e-19 C / 1e-12 F = 2.7237e-6 C/F, so beta^2 = 7.4186e-12
#   2 beta^2 tau = 2 * 7.4186e-12 * 500e-9 = 7.4186e-18
#   e^2 k T at 300 K = 7.38906 * 1.380649e-23 * 300 = 3.0605e-20
#   R_N = 7.4186e-18 / 3.0605e-20 = 242.4 Ohm, the "near 240 Ohm" that the specification gives. The source
#   paper states alpha, beta and tau for TRIPLEX (Figure 5) and equation (11), but no figure for R_N.
#   Cin = 283 / 17 - Cf = 16.647 pF - Cf, 15.647 pF with Cf of 1 pF

def test_triplex_series_resistance():
    assert model.series_resistance(17, 500e-9, 300) == pytest.approx(242.4, rel=2e-3)


def test_triplex_input_capacitance():
    assert model.input_capacitance_pf(283, 17, 1.0) == pytest.approx(15.647, rel=1e-4)


def test_triplex_line_in_both_orders():
    for capacitances, encs in (([0, 20], [283, 623]), ([20, 0], [623, 283])):
        alpha, beta = model.enc_line(capacitances, encs)
        assert alpha == pytest.approx(283)
        assert beta == pytest.approx(17)


def test_triplex_resistor_gives_back_the_line():
    # R_N's density 4kTR_N across Cd + Cin + Cf in equation (8) is beta (Cd + Cin + Cf) = alpha + beta Cd
    rn = model.series_resistance(17, 500e-9, 300)
    cf = 1e-12
    cin = model.input_capacitance_pf(283, 17, 1.0) * 1e-12
    for cd_pf in (0, 10, 50):
        enc = model.crrc_enc(500e-9, series_density=4 * K * 300 * rn, capacitance=cd_pf * 1e-12 + cin + cf)
        assert enc == pytest.approx(283 + 17 * cd_pf, rel=1e-9)


def test_rn_scales_with_the_slope_squared_and_tau():
    base = model.series_resistance(20, 250e-9, 300.15)
    # the specification's stretch slope of 20 e/pF at 250 ns and 27 C
    assert base == pytest.approx(167.6, rel=2e-3)
    assert model.series_resistance(40, 250e-9, 300.15) == pytest.approx(4 * base)
    assert model.series_resistance(20, 500e-9, 300.15) == pytest.approx(2 * base)


def test_model_refuses_a_slope_of_zero_or_less():
    with pytest.raises(model.ModelError):
        model.input_capacitance_pf(283, 0, 1.0)
    with pytest.raises(model.ModelError):
        model.input_capacitance_pf(283, -17, 1.0)


# CR-RC with a known answer

def test_crrc_series_noise_known_answer():
    # 1 nV/rtHz across 10 pF, tau 1 us: ENC = e C v / sqrt(8 tau) / q
    #   = 2.71828 * 10e-12 * 1e-9 / 2.8284e-3 / 1.602e-19 = 59.98 e
    assert model.crrc_enc(1e-6, series_density=1e-18, capacitance=10e-12) == pytest.approx(59.98, rel=1e-3)


def test_crrc_series_noise_against_the_integral():
    # equations (4) and (5) with k infinite, integrated numerically: the peak gain of the CR-RC is 1/Cf
    tau, density, capacitance, cf = 300e-9, 2e-18, 15e-12, 0.2e-12
    frequency = np.logspace(0, 12, 200001)
    omega = 2 * np.pi * frequency
    filter_gain = math.e * omega * tau / (1 + (omega * tau) ** 2)
    output = density * (capacitance / cf) ** 2 * filter_gain ** 2
    rms = math.sqrt(np.trapezoid(output, frequency))
    assert model.crrc_enc(tau, series_density=density, capacitance=capacitance) == pytest.approx(
        rms * cf / Q, rel=1e-3)


def test_leakage_and_bias_terms():
    # 10 nA: sqrt(e^2 * 250e-9 * 2 q 10e-9 / 8) / q = 169.8 e
    assert model.leakage_enc(10e-9, 250e-9) == pytest.approx(169.8, rel=1e-3)
    # 10 MOhm at 27 C: sqrt(e^2 * 250e-9 * 4kT/10e6 / 8) / q = 122.1 e
    assert model.bias_enc(10e6, 300.15, 250e-9) == pytest.approx(122.1, rel=1e-3)
    # the resistor of the paper's equation (1) makes the same noise as the current
    resistance = 2 * K * 300.15 / (Q * 10e-9)
    assert model.bias_enc(resistance, 300.15, 250e-9) == pytest.approx(model.leakage_enc(10e-9, 250e-9))


def test_crrc_enc_refuses_negative_densities():
    with pytest.raises(model.ModelError):
        model.crrc_enc(250e-9, series_density=-1e-18, capacitance=1e-12)
    with pytest.raises(model.ModelError):
        model.crrc_enc(0, series_density=1e-18, capacitance=1e-12)


# pulse shape and charge gain

def test_equal_poles_peak_at_tau():
    time, height = model.crrc_peak(250e-9, 250e-9)
    assert time == pytest.approx(250e-9)
    assert height == pytest.approx(1 / (math.e * 250e-9))


def test_unequal_poles_in_both_orders():
    times = np.linspace(1e-9, 3e-6, 300001)
    response = (np.exp(-times / 300e-9) - np.exp(-times / 200e-9)) / (300e-9 - 200e-9)
    for pair in ((300e-9, 200e-9), (200e-9, 300e-9)):
        time, height = model.crrc_peak(*pair)
        assert time == pytest.approx(times[np.argmax(response)], abs=2e-11)
        assert height == pytest.approx(response.max(), rel=1e-6)


def test_three_equal_poles_peak_at_twice_tau():
    # t^2 exp(-t/tau) / (2 tau^3) peaks at 2 tau with 2 / (e^2 tau)
    for taus in ([100e-9] * 3, [100e-9, 100.05e-9, 99.95e-9]):
        time, height = model.peak(taus)
        assert time == pytest.approx(200e-9, rel=3e-3)
        assert height == pytest.approx(2 / (math.e ** 2 * 100e-9), rel=3e-3)


def test_third_pole_in_any_order_delays_the_peak():
    orders = ([210e-9, 200e-9, 30e-9], [30e-9, 210e-9, 200e-9], [200e-9, 30e-9, 210e-9])
    results = [model.peak(taus) for taus in orders]
    for time, height in results:
        assert time == pytest.approx(results[0][0], rel=1e-4)
        assert height == pytest.approx(results[0][1], rel=1e-6)
    two_time, two_height = model.crrc_peak(210e-9, 200e-9)
    assert results[0][0] > two_time + 20e-9
    assert results[0][1] < two_height


def test_chain_gain_of_the_plan():
    # Cf 200 fF, C1/C2 = 5 pF / 1 pF, R2 C2 = Rs C1 = 235 ns: 5 mV/fC * 5 / e = 9.197 mV/fC, and 0.85 of it
    # after the follower. Rpz of 1e15 Ohm takes no share of Rs.
    gain, time = model.predicted_pulse(200e-15, 5e-12, 1e-12, 47e3, 235e3, 1e15, 1.0)
    assert gain * 1e-12 == pytest.approx(9.197, rel=1e-3)
    assert time == pytest.approx(235e-9, rel=1e-3)
    followed, _ = model.predicted_pulse(200e-15, 5e-12, 1e-12, 47e3, 235e3, 1e15, 0.85)
    assert followed * 1e-12 == pytest.approx(7.82, rel=1e-3)


def test_rpz_shortens_the_input_pole_and_takes_a_share():
    gain, time = model.predicted_pulse(200e-15, 5e-12, 1e-12, 47e3, 235e3, 47e3 * 19, 1.0)
    tau2 = 5e-12 * 47e3 * 0.95
    expected_time, expected_height = model.crrc_peak(235e-9, tau2)
    assert time == pytest.approx(expected_time)
    assert gain == pytest.approx(5e-12 * 235e3 * 0.95 * expected_height / 200e-15)


def test_loop_factor_and_rise():
    assert model.loop_factor(100, 1e-12, 9e-12, 0) == pytest.approx(1 / 1.1)
    # an integrator of 1 GHz unity gain around 20 pF with Cf 0.2 pF: 100 / (2 pi 1 GHz) = 15.9 ns
    assert model.rise_time_constant(1e6, 1e3, 0.2e-12, 20e-12) == pytest.approx(15.92e-9, rel=1e-3)
    # a DC gain of 100 adds C_T / A0 = 0.2 pF beside Cf, which halves it
    assert model.rise_time_constant(100, 1e7, 0.2e-12, 20e-12) == pytest.approx(7.96e-9, rel=1e-3)


def test_single_pole_from_one_point():
    frequency = 650e3
    gain = 600 / (1 + 1j * frequency / 1e6)
    dc, pole = model.single_pole(gain, frequency)
    assert dc == pytest.approx(600)
    assert pole == pytest.approx(1e6)


def test_single_pole_refuses_a_non_inverting_or_leading_gain():
    with pytest.raises(model.ModelError):
        model.single_pole(-600 / (1 + 0.65j), 650e3)
    with pytest.raises(model.ModelError):
        model.single_pole(600 / (1 - 0.65j), 650e3)


def test_pz_resistance_from_the_input_network():
    rs, c1, rpz, frequency = 48e3, 4.4e-12, 1.5e6, 30e3
    a, b = 0.3 + 0.1j, 0.01j
    current = (a - b) * (1 / rpz + 2j * math.pi * frequency * c1)
    csa_out = a + current * rs
    values = {"pz_csa_out_re": csa_out.real, "pz_csa_out_im": csa_out.imag, "pz_a_re": a.real, "pz_a_im": a.imag,
              "pz_b_re": b.real, "pz_b_im": b.imag}
    assert model.pz_resistance(values, rs, c1, frequency) == pytest.approx(rpz, rel=1e-9)
    values.update(pz_b_re=a.real, pz_b_im=a.imag)
    with pytest.raises(model.ModelError):
        model.pz_resistance(values, rs, c1, frequency)


def test_feedback_device_resistance_and_saturation_on_each_side():
    # I = Is tanh(V / 2Ut) has 2 Ut / Is at zero and plateaus at Is, 1.2 nA below zero and 3 nA above it
    ut = 0.02585
    across = [k * 0.002 for k in range(-150, 151)]
    current = [(1.2e-9 if v < 0 else 3e-9) * math.tanh(v / (2 * ut)) for v in across]
    assert model.small_signal_resistance(across, current) == pytest.approx(2 * ut / 2.1e-9, rel=0.05)
    assert model.saturation_current(across, current, side=-1) == pytest.approx(1.2e-9, rel=1e-3)
    assert model.saturation_current(across, current, side=1) == pytest.approx(3e-9, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.small_signal_resistance([0.1, 0.2], [1e-9, 2e-9])


# netlists

NETLIST = """* cells
.subckt core in csa_out fb vgf vdd vss
XM1 fold in vdd vdd sg13_lv_pmos w=2000u l=0.35u
X5 fb in cap_cmim l=10.8u w=10.8u
X6 csa_out vss cap_cmim l=18u w=18u
XM15 fb vgf in vdd sg13_lv_pmos w=1u l=10u
+ as=0.34p
.ends core
"""


def test_feedback_devices_are_found_whatever_their_order():
    lines = model.subcircuit(NETLIST, "core")
    name, nodes, parameters = model.find_device(lines, "cap_cmim", ["in", "fb"])
    assert name == "X5" and parameters == {"l": "10.8u", "w": "10.8u"}
    name, _, parameters = model.find_device(lines, "sg13_lv_pmos", ["in", "fb"], gate="vgf")
    assert name == "XM15" and parameters["as"] == "0.34p"


def test_two_feedback_capacitors_fail():
    text = NETLIST.replace("X6 csa_out vss", "X6 in fb")
    with pytest.raises(model.ModelError):
        model.find_device(model.subcircuit(text, "core"), "cap_cmim", ["in", "fb"])


STACK = """* cells
.subckt core in csa_out fb vgf vdd vss
XM1 fold in vdd vdd sg13_lv_pmos w=2000u l=0.35u
XM7 fb vgf n3 vdd sg13_lv_pmos w=1u l=2u
XM4 n1 vgf in vdd sg13_lv_pmos w=1u l=2.5u
XM9 n1 en fb vdd sg13_lv_pmos w=1u l=0.13u
XM5 n3 vgf n1 vdd sg13_lv_pmos w=1u l=3u
.ends core
"""


def test_stack_is_followed_from_start_to_end_in_any_line_order():
    chain = model.find_stack(model.subcircuit(STACK, "core"), "sg13_lv_pmos", "in", "fb", "vgf")
    assert [parameters["l"] for _, parameters in chain] == ["2.5u", "3u", "2u"]
    assert [nodes[0] for nodes, _ in chain] == ["in", "n1", "n3"]
    assert [nodes[2] for nodes, _ in chain] == ["n1", "n3", "fb"]
    backwards = model.find_stack(model.subcircuit(STACK, "core"), "sg13_lv_pmos", "fb", "in", "vgf")
    assert [parameters["l"] for _, parameters in backwards] == ["2u", "3u", "2.5u"]


def test_single_feedback_device_is_a_stack_of_one():
    chain = model.find_stack(model.subcircuit(NETLIST, "core"), "sg13_lv_pmos", "in", "fb", "vgf")
    assert len(chain) == 1 and chain[0][1]["as"] == "0.34p"


def test_stack_lines_chain_their_inner_nodes():
    chain = model.find_stack(model.subcircuit(STACK, "core"), "sg13_lv_pmos", "in", "fb", "vgf")
    lines = model.stack_lines("rf", chain, "rf_source", "rf_drain", "gate")
    assert [line.split()[1:4] for line in lines] == [["rf_source", "gate", "rf_1"], ["rf_1", "gate", "rf_2"],
                                                    ["rf_2", "gate", "rf_drain"]]


def test_broken_or_forked_stack_fails():
    broken = STACK.replace("XM5 n3 vgf n1", "XM5 n3 vgf n2")
    with pytest.raises(model.ModelError):
        model.find_stack(model.subcircuit(broken, "core"), "sg13_lv_pmos", "in", "fb", "vgf")
    forked = STACK.replace(".ends core", "XM6 n1 vgf n8 vdd sg13_lv_pmos w=1u l=2u\n.ends core")
    with pytest.raises(model.ModelError):
        model.find_stack(model.subcircuit(forked, "core"), "sg13_lv_pmos", "in", "fb", "vgf")


def test_missing_or_doubled_subcircuit_fails():
    with pytest.raises(model.ModelError):
        model.subcircuit(NETLIST, "shaper")
    with pytest.raises(model.ModelError):
        model.subcircuit(NETLIST + NETLIST, "core")


def test_spice_numbers():
    assert model.spice_number("10.8u") == pytest.approx(10.8e-6)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("200fF") == pytest.approx(200e-15)
    with pytest.raises(model.ModelError):
        model.spice_number("ten")


def test_open_channel_splits_fb_from_csa_out():
    text = (Path(__file__).resolve().parents[1] / "blocks" / "channel.spice").read_text()
    opened = model.open_channel(text)
    assert opened.startswith(".subckt channel_open in out out_ref vcal bias_en settle inject vdd vddd vss csa_out fb\n")
    assert "xamplifier in csa_out fb " in opened
    with pytest.raises(model.ModelError):
        model.open_channel(text.replace("xamplifier in csa_out csa_out", "xamplifier in csa_out fb"))


# simulator output

def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("amp_central = 3.1e-02\nnoise_central = 1.0e-03\n")
    with pytest.raises(model.MeasureError):
        model.strip_enc(log)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("amp_central = 3.1e-02\namp_neighbour = nan\nnoise_central = 1.0e-03\n")
    with pytest.raises(model.MeasureError):
        model.strip_enc(log)


def test_strip_enc_known_answer(tmp_path):
    # 1 mV rms against 31.25 mV for 4 fC is 0.128 fC, 798.9 e
    log = tmp_path / "run.log"
    log.write_text("amp_central = 3.125e-02\namp_neighbour = 4e-03\nnoise_central = 1.0e-03\n")
    enc, _ = model.strip_enc(log)
    assert enc == pytest.approx(798.9, rel=1e-3)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "rf_sweep.txt"
    path.write_text(" 0.5 1e-9\n 0.6 oops\n 0.7 1e-9\n")
    with pytest.raises(model.MeasureError):
        model.read_sweep(path, 0.6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is a required tool; CI fails without it")
def test_simulator_error_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_deck(tmp_path, "unknown", "unknown model\nr1 a 0 1k\nq1 a 0 0 nomodel\n.control\nop\n.endc\n.end\n")
    with pytest.raises(model.ModelError):
        model.run_deck(tmp_path, "missing", "missing vector\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is a required tool; CI fails without it")
def test_simulator_figures_are_read(tmp_path):
    log = model.run_deck(tmp_path, "divider", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
                         "let half = v(b)\nprint half\n.endc\n.end\n")
    assert model.read_figures(log, ["half"])["half"] == pytest.approx(0.75)
