import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

TAU = 250e-9


def crrc(amplitude, start, baseline=0.4, step=2e-9, stop=4e-6, sign=1):
    times = [k * step for k in range(int(stop / step))]
    volts = []
    for t in times:
        x = (t - start) / TAU
        volts.append(baseline + (sign * amplitude * x * math.exp(1 - x) if x > 0 else 0.0))
    return times, volts


def write_waveform(path, times, volts):
    path.write_text("".join(f" {t:.9e}  {v:.9e} \n" for t, v in zip(times, volts)))


def test_pulse_amplitude_and_peaking_time():
    times, volts = crrc(0.032, 1e-6)
    amplitude, peaking = measure.pulse(times, volts, 1e-6)
    assert amplitude == pytest.approx(0.032, rel=1e-3)
    assert peaking == pytest.approx(TAU, abs=1e-9)
    assert measure.gain_mv_per_fc(amplitude, 4) == pytest.approx(8.0, rel=1e-3)


def test_pulse_of_wrong_sign_fails():
    times, volts = crrc(0.032, 1e-6, sign=-1)
    with pytest.raises(measure.MeasureError):
        measure.pulse(times, volts, 1e-6)


def test_pulse_outside_the_waveform_fails():
    times, volts = crrc(0.032, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.pulse(times, volts, 10e-6)


def test_inl_of_a_line_is_zero_and_a_bump_is_found():
    charges = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.inl_pct_fs(charges, [2 * q + 0.1 for q in charges]) == pytest.approx(0, abs=1e-9)
    bumped = [0.0, 1.0, 2.5, 3.0, 4.0]
    assert measure.inl_pct_fs(charges, bumped) == pytest.approx(0.4 / 4.1 * 100, rel=1e-6)


def test_inl_needs_three_points():
    with pytest.raises(measure.MeasureError):
        measure.inl_pct_fs([1.0, 2.0], [1.0, 2.0])


def test_compression_of_a_gain_that_falls_or_rises():
    charges = [0.5, 1.0, 4.0, 16.0]
    assert measure.compression_pct(charges, [4.0, 8.0, 32.0, 128.0]) == pytest.approx(0, abs=1e-9)
    assert measure.compression_pct(charges, [4.0, 8.0, 32.0, 124.8]) == pytest.approx(2.5, rel=1e-6)
    assert measure.compression_pct(charges, [4.0, 8.0, 32.0, 131.2]) == pytest.approx(-2.5, rel=1e-6)
    assert measure.compression_pct(charges[::-1], [124.8, 32.0, 8.0, 4.0]) == pytest.approx(2.5, rel=1e-6)


def test_compression_needs_both_charges():
    with pytest.raises(measure.MeasureError):
        measure.compression_pct([0.5, 2.0, 16.0], [4.0, 16.0, 128.0])
    with pytest.raises(measure.MeasureError):
        measure.compression_pct([0.5, 1.0, 8.0], [4.0, 8.0, 64.0])


def test_inl_command_prints_compression(tmp_path, capsys):
    charges = [0.5, 1, 2, 4, 8, 12, 16]
    for charge in charges:
        # 2 mV/fC, with the 16 fC pulse 3% short
        amplitude = 0.002 * charge * (0.97 if charge == 16 else 1.0)
        times, volts = crrc(amplitude, 1e-6, stop=3e-6)
        write_waveform(tmp_path / f"inl_{charge:g}.txt", times, volts)
    command = ["inl", str(tmp_path), "--start", "1e-6", "--charges", *map(str, charges)]
    assert measure.main(command) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["compression_pct"]) == pytest.approx(3.0, rel=1e-3)
    assert float(lines["compression_signed_pct"]) == pytest.approx(3.0, rel=1e-3)
    (tmp_path / "inl_1.txt").unlink()
    assert measure.main(command) == 1


def test_enc_known_answer():
    # 1 mV rms at 8 mV/fC is 0.125 fC, 780 electrons
    assert measure.enc_electrons(1e-3, 0.032, 4) == pytest.approx(780.19, rel=1e-4)


def test_enc_slope_in_both_orders():
    assert measure.enc_slope([0, 10, 20], [300, 400, 500]) == pytest.approx(10)
    assert measure.enc_slope([20, 10, 0], [500, 400, 300]) == pytest.approx(10)
    assert measure.enc_slope([0, 10, 20], [500, 400, 300]) == pytest.approx(-10)


def two_pole(frequency, dc=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def analytic_margin(dc=1000.0, first=1e3, second=1e6):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, dc, first, second)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(two_pole(low, dc, first, second)))


def test_phase_margin_of_a_two_pole_loop():
    frequencies = [10 ** (k / 40) for k in range(0, 401)]
    gains = [two_pole(f) for f in frequencies]
    assert measure.phase_margin(frequencies, gains) == pytest.approx(analytic_margin(), abs=0.5)
    # about 52 degrees; a factor of two in the second pole moves it by over 10
    assert analytic_margin() < analytic_margin(second=2e6) - 10


def test_middlebrook_recovers_the_loop_gain():
    for ratio in (0.01, 0.3, 3.0):
        for f in (1e3, 1e6, 1e8):
            loop = two_pole(f)
            tv = loop * (1 + ratio) + ratio
            ti = loop * (1 + 1 / ratio) + 1 / ratio
            assert measure.loop_gain(tv, ti) == pytest.approx(loop, rel=1e-9)


def write_ratios(folder, case, dc, second):
    tv_lines, ti_lines = [], []
    for k in range(0, 401):
        f = 10 ** (k / 40)
        loop = two_pole(f, dc=dc, second=second)
        tv, ti = loop * 1.5 + 0.5, loop * 3 + 2
        tv_lines.append(f"{f:e} {tv.real:e} {f:e} {tv.imag:e}\n")
        ti_lines.append(f"{f:e} {ti.real:e} {f:e} {ti.imag:e}\n")
    (folder / f"csa_open_tv_{case}").write_text("".join(tv_lines))
    (folder / f"csa_open_ti_{case}").write_text("".join(ti_lines))
    return [str(folder / f"csa_open_tv_{case}"), str(folder / f"csa_open_ti_{case}")]


def test_stability_reports_the_worst_loop_in_either_order(tmp_path, capsys):
    good_files = write_ratios(tmp_path, "0", 1000, 4e6)
    poor_files = write_ratios(tmp_path, "20", 1000, 1e6)
    good, poor = analytic_margin(second=4e6), analytic_margin(second=1e6)
    for files in (good_files + poor_files, poor_files + good_files):
        assert measure.main(["stability", *files]) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
        assert float(lines["csa_pm_deg"]) == pytest.approx(poor, abs=0.5)
        assert float(lines["pm_csa_open_0"]) == pytest.approx(good, abs=0.5)


def test_stability_files_must_pair(tmp_path):
    files = write_ratios(tmp_path, "0", 1000, 4e6)
    assert measure.main(["stability", files[0]]) == 1
    assert measure.main(["stability", files[1], files[0]]) == 1


def test_wake_error_and_gain(tmp_path, capsys):
    times, early = crrc(0.0291, 11e-6, stop=28e-6, step=5e-9)
    _, late = crrc(0.030, 26e-6, stop=28e-6, step=5e-9, baseline=0.0)
    write_waveform(tmp_path / "wake.txt", times, [a + b for a, b in zip(early, late)])
    assert measure.main(["wake", str(tmp_path / "wake.txt"), "--early", "11e-6", "--late", "26e-6", "--charge", "4"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["gain_mv_per_fc"]) == pytest.approx(7.5, rel=2e-3)
    assert float(lines["wake_error_pct"]) == pytest.approx(3.0, abs=0.05)


def test_enc_command_reads_its_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("noise_0pf = 5e-4\namp_0pf = 0.032\nnoise_10pf = 1e-3\namp_10pf = 0.032\nnoise_20pf = 1.5e-3\namp_20pf = 0.032\n")
    assert measure.main(["enc", str(log), "--capacitances", "0", "10", "20", "--charge", "4"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["enc_10pf_e"]) == pytest.approx(780.19, rel=1e-4)
    assert float(lines["enc_slope_e_per_pf"]) == pytest.approx(39.01, rel=1e-3)
    assert float(lines["gain_change_pct"]) == pytest.approx(0, abs=1e-9)
    log.write_text("noise_0pf = 5e-4\namp_0pf = 0.040\nnoise_10pf = 1e-3\namp_10pf = 0.036\nnoise_20pf = 1.5e-3\namp_20pf = 0.030\n")
    assert measure.main(["enc", str(log), "--capacitances", "0", "10", "20", "--charge", "4"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["gain_change_pct"]) == pytest.approx(25.0)


def test_missing_and_garbled_inputs_fail(tmp_path):
    pz = ["--pz", str(tmp_path / "pz.txt")]
    assert measure.main(["pulse", str(tmp_path / "absent.txt"), *pz, "--start", "1e-6", "--charge", "4"]) == 1
    (tmp_path / "garbled.txt").write_text("0 0.4\n1e-9 0.4\n2e-9 oops\n3e-9 0.4\n")
    assert measure.main(["pulse", str(tmp_path / "garbled.txt"), *pz, "--start", "1e-6", "--charge", "4"]) == 1
    (tmp_path / "short.log").write_text("noise_0pf = 5e-4\namp_0pf = 0.032\n")
    assert measure.main(["enc", str(tmp_path / "short.log"), "--capacitances", "0", "10", "--charge", "4"]) == 1
    (tmp_path / "twice.log").write_text("noise_0pf = 5e-4\nnoise_0pf = 6e-4\namp_0pf = 0.032\n")
    assert measure.main(["enc", str(tmp_path / "twice.log"), "--capacitances", "0", "--charge", "4"]) == 1


def exponential(start, tau, final, stop, step=1e-9):
    times = [k * step for k in range(int(stop / step))]
    return times, [final * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0 for t in times]


def test_settling_time_of_an_exponential():
    # within 2% after ln(50) time constants
    times, values = exponential(1e-6, 100e-9, 10e-6, 3e-6)
    assert measure.settling_time(times, values, 1e-6) == pytest.approx(100e-9 * math.log(50), abs=2e-9)
    times, values = exponential(1e-6, 200e-9, 10e-6, 4e-6)
    assert measure.settling_time(times, values, 1e-6) == pytest.approx(200e-9 * math.log(50), abs=2e-9)


def test_startup_reports_the_slower_case_in_either_order(tmp_path, capsys):
    fast = exponential(1e-6, 100e-9, 10e-6, 3e-6)
    slow = exponential(1e-6, 300e-9, 10e-6, 4e-6)
    write_waveform(tmp_path / "fast.txt", *fast)
    write_waveform(tmp_path / "slow.txt", *slow)
    for release, ramp in (("fast.txt", "slow.txt"), ("slow.txt", "fast.txt")):
        assert measure.main(["startup", "--release", str(tmp_path / release), "--release-start", "1e-6",
                             "--ramp", str(tmp_path / ramp), "--ramp-start", "1e-6"]) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
        assert float(lines["startup_us"]) == pytest.approx(0.3 * math.log(50), abs=0.003)


def test_startup_names_its_figures(tmp_path, capsys):
    write_waveform(tmp_path / "slow.txt", *exponential(1e-6, 300e-9, 10e-6, 4e-6))
    assert measure.main(["startup", "--name", "hold_startup", "--release", str(tmp_path / "slow.txt"),
                         "--release-start", "1e-6", "--ramp", str(tmp_path / "slow.txt"), "--ramp-start", "1e-6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert sorted(lines) == ["hold_startup_ramp_us", "hold_startup_release_us", "hold_startup_us"]
    assert float(lines["hold_startup_us"]) == pytest.approx(0.3 * math.log(50), abs=0.003)


def test_a_reference_that_never_starts_fails(tmp_path):
    times = [k * 1e-9 for k in range(3000)]
    write_waveform(tmp_path / "dead.txt", times, [0.0] * len(times))
    assert measure.main(["startup", "--release", str(tmp_path / "dead.txt"), "--release-start", "1e-6",
                         "--ramp", str(tmp_path / "dead.txt"), "--ramp-start", "1e-6"]) == 1


def test_strip_signal_to_noise_and_neighbour(tmp_path, capsys):
    (tmp_path / "run.log").write_text("amp_central = 0.03\namp_neighbour = 0.0024\nnoise_central = 0.001\n")
    assert measure.main(["strip", str(tmp_path / "run.log")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["snr"]) == pytest.approx(30)
    assert float(lines["neighbour_pct"]) == pytest.approx(8.0)


def test_strip_needs_its_neighbour(tmp_path):
    (tmp_path / "run.log").write_text("amp_central = 0.03\nnoise_central = 0.001\n")
    assert measure.main(["strip", str(tmp_path / "run.log")]) == 1
    (tmp_path / "run.log").write_text("amp_central = 0.03\namp_neighbour = 2.4e-3x\nnoise_central = 0.001\n")
    assert measure.main(["strip", str(tmp_path / "run.log")]) == 1


def test_gain_change_in_either_order():
    assert measure.gain_change_pct([0, 10, 20], [0.040, 0.036, 0.034]) == pytest.approx(15.0)
    assert measure.gain_change_pct([20, 10, 0], [0.034, 0.036, 0.040]) == pytest.approx(15.0)
    assert measure.gain_change_pct([0, 20], [0.034, 0.040]) == pytest.approx(-600 / 34)
    with pytest.raises(measure.MeasureError):
        measure.gain_change_pct([10, 10], [0.04, 0.03])
    with pytest.raises(measure.MeasureError):
        measure.gain_change_pct([0, 20], [0.0, 0.03])


def write_pair(path, times, first, second):
    path.write_text("".join(f" {t:.9e}  {a:.9e}  {t:.9e}  {b:.9e} \n" for t, a, b in zip(times, first, second)))


def crrc_with_step(share, start=1e-6, amplitude=0.032, stop=3.2e-6):
    """A CR-RC pulse plus a step of `share` of its amplitude from the charge on, which stands for a pole-zero error."""
    times, volts = crrc(amplitude, start, stop=stop)
    return times, [v + (share * amplitude if t > start else 0.0) for t, v in zip(times, volts)]


def test_tail_of_a_crrc_and_of_a_step_of_either_sign():
    own = 8 * math.exp(-7) * 100  # CR-RC at 8 time constants, 0.73%
    for share in (0.0, 0.01, -0.01):
        times, volts = crrc_with_step(share)
        amplitude, _ = measure.pulse(times, volts, 1e-6)
        assert measure.tail_pct(times, volts, 1e-6, amplitude) == pytest.approx(own + share * 100 * 0.032 / amplitude, abs=0.01)
    times, volts = crrc_with_step(0.0)
    assert measure.tail_pct(times, volts, 1e-6, 0.032, delay=1e-6) == pytest.approx(4 * math.exp(-3) * 100, abs=0.01)


def test_tail_needs_the_waveform_two_microseconds_on():
    times, volts = crrc_with_step(0.0, stop=2.9e-6)
    with pytest.raises(measure.MeasureError):
        measure.tail_pct(times, volts, 1e-6, 0.032)


def test_pz_voltage_is_read_before_the_charge_and_keeps_its_sign():
    times, pulse_volts = crrc(0.02, 1e-6, baseline=0.812, stop=3.2e-6)
    level = [0.807] * len(times)
    assert measure.pz_voltage_mv(times, pulse_volts, level, 1e-6) == pytest.approx(5.0, abs=1e-6)
    assert measure.pz_voltage_mv(times, level, pulse_volts, 1e-6) == pytest.approx(-5.0, abs=1e-6)


def test_pulse_command_prints_tail_and_pz_voltage(tmp_path, capsys):
    times, volts = crrc_with_step(-0.02)
    write_waveform(tmp_path / "pulse.txt", times, volts)
    write_pair(tmp_path / "pz.txt", times, [0.8] * len(times), [0.8035] * len(times))
    assert measure.main(["pulse", str(tmp_path / "pulse.txt"), "--pz", str(tmp_path / "pz.txt"), "--start", "1e-6", "--charge", "4"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    amplitude = 0.032 * 0.98
    signed = (8 * math.exp(-7) * 0.032 - 0.02 * 0.032) / amplitude * 100
    assert float(lines["tail_signed_pct"]) == pytest.approx(signed, abs=0.01)
    assert float(lines["tail_pct"]) == pytest.approx(abs(signed), abs=0.01)
    assert float(lines["pz_voltage_mv"]) == pytest.approx(-3.5, abs=1e-6)


def test_pulse_command_fails_without_a_readable_pz_file(tmp_path):
    times, volts = crrc_with_step(0.0)
    write_waveform(tmp_path / "pulse.txt", times, volts)
    command = ["pulse", str(tmp_path / "pulse.txt"), "--pz", str(tmp_path / "pz.txt"), "--start", "1e-6", "--charge", "4"]
    assert measure.main(command) == 1
    write_waveform(tmp_path / "pz.txt", times, volts)
    assert measure.main(command) == 1
    write_pair(tmp_path / "pz.txt", times, volts, volts)
    (tmp_path / "pz.txt").write_text((tmp_path / "pz.txt").read_text().replace("e-07", "e-0x", 1))
    assert measure.main(command) == 1


def sweep(peaks, start=1e3, stop=1e8, points_per_decade=40):
    """Frequencies and a ripple magnitude of 0.1 V/V with a bump of height h at f0 for each (f0, h) in peaks."""
    count = int(round(math.log10(stop / start) * points_per_decade)) + 1
    frequencies = [start * 10 ** (k / points_per_decade) for k in range(count)]
    ripple = []
    for f in frequencies:
        level = 0.1
        for centre, height in peaks:
            level += height * math.exp(-(math.log10(f / centre) / 0.1) ** 2)
        ripple.append(level)
    return frequencies, ripple


def test_supply_rejection_known_answer():
    # 1 V per V at 8 mV/fC: 1 mV of ripple looks like 0.125 fC, 780 electrons
    frequencies = [1e4, 1e5, 1e6, 1e7]
    electrons, _ = measure.supply_rejection(frequencies, [1.0] * 4, 8e-3 / 1e-15, 1e4, 1e7)
    assert electrons == pytest.approx(780.19, rel=1e-4)


def test_supply_rejection_picks_the_worst_in_either_order():
    gain = 8e-3 / 1e-15
    for peaks, worst_hz in ((((1e5, 2.0), (3e6, 1.0)), 1e5), (((1e5, 1.0), (3e6, 2.0)), 3e6)):
        frequencies, ripple = sweep(peaks)
        electrons, frequency = measure.supply_rejection(frequencies, ripple, gain, 1e4, 1e7)
        assert frequency == pytest.approx(worst_hz, rel=0.03)
        assert electrons == pytest.approx(2.1 * 780.19, rel=1e-3)


def test_supply_rejection_ignores_frequencies_outside_its_band():
    frequencies, ripple = sweep(((5e3, 9.0), (3e5, 1.0), (5e7, 9.0)))
    electrons, frequency = measure.supply_rejection(frequencies, ripple, 8e-3 / 1e-15, 1e4, 1e7)
    assert frequency == pytest.approx(3e5, rel=0.03)
    assert electrons == pytest.approx(1.1 * 780.19, rel=1e-3)


def write_psrr_inputs(folder, offset=0.004):
    times, volts = crrc(0.032, 1e-6, stop=3e-6)
    write_waveform(folder / "pulse.txt", times, volts)
    write_pair(folder / "rest.txt", times, volts, [v - offset for v in volts])
    frequencies, ripple = sweep(((1e6, 4.9),))
    write_waveform(folder / "ripple.txt", frequencies, ripple)
    frequencies, ripple = sweep(((5e4, 1.9),))
    write_waveform(folder / "ripple_ref.txt", frequencies, ripple)
    frequencies, ripple = sweep(((8e6, 0.15),))
    write_waveform(folder / "ripple_shaper.txt", frequencies, ripple)


def psrr_command(folder):
    return ["psrr", str(folder / "ripple.txt"), "--pulse", str(folder / "pulse.txt"), "--reference",
            str(folder / "ripple_ref.txt"), "--rest", str(folder / "rest.txt"), "--shaper", str(folder / "ripple_shaper.txt"),
            "--start", "1e-6", "--charge", "4"]


def test_psrr_command(tmp_path, capsys):
    write_psrr_inputs(tmp_path)
    assert measure.main(psrr_command(tmp_path)) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["psrr_e_per_mv"]) == pytest.approx(5.0 * 780.19, rel=2e-3)
    assert float(lines["psrr_worst_hz"]) == pytest.approx(1e6, rel=1e-6)
    assert float(lines["psrr_gain_mv_per_fc"]) == pytest.approx(8.0, rel=1e-3)
    assert float(lines["psrr_ref_e_per_mv"]) == pytest.approx(2.0 * 780.19, rel=2e-3)
    assert float(lines["psrr_ref_worst_hz"]) == pytest.approx(5e4, rel=0.03)
    assert float(lines["ref_offset_mv"]) == pytest.approx(4.0, rel=1e-6)
    assert float(lines["psrr_shaper_e_per_mv"]) == pytest.approx(0.25 * 780.19, rel=2e-3)
    assert float(lines["psrr_shaper_worst_hz"]) == pytest.approx(8e6, rel=0.03)


def test_psrr_reference_offset_keeps_its_sign(tmp_path, capsys):
    write_psrr_inputs(tmp_path, offset=-0.0025)
    assert measure.main(psrr_command(tmp_path)) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["ref_offset_mv"]) == pytest.approx(-2.5, rel=1e-6)


def test_psrr_command_fails_on_missing_or_garbled_input(tmp_path):
    write_psrr_inputs(tmp_path)
    (tmp_path / "ripple.txt").unlink()
    assert measure.main(psrr_command(tmp_path)) == 1
    write_psrr_inputs(tmp_path)
    frequencies, ripple = sweep(((7e5, 4.9),))
    write_pair(tmp_path / "ripple.txt", frequencies, ripple, ripple)
    assert measure.main(psrr_command(tmp_path)) == 1
    write_psrr_inputs(tmp_path)
    (tmp_path / "pulse.txt").write_text("0 0.4\n1e-9 nan?\n")
    assert measure.main(psrr_command(tmp_path)) == 1
    write_psrr_inputs(tmp_path)
    write_waveform(tmp_path / "ripple.txt", frequencies[:50], ripple[:50])
    assert measure.main(psrr_command(tmp_path)) == 1
    write_psrr_inputs(tmp_path)
    (tmp_path / "ripple_ref.txt").unlink()
    assert measure.main(psrr_command(tmp_path)) == 1
    write_psrr_inputs(tmp_path)
    (tmp_path / "ripple_shaper.txt").unlink()
    assert measure.main(psrr_command(tmp_path)) == 1
    write_psrr_inputs(tmp_path)
    (tmp_path / "rest.txt").write_text("0 0.4 0 0.4\n1e-9 0.4\n")
    assert measure.main(psrr_command(tmp_path)) == 1


def write_headroom(folder, device, vds, vdsat, step=5e-9, stop=1e-6):
    times = [k * step for k in range(int(stop / step) + 1)]
    write_pair(folder / f"headroom_{device}.txt", times, [vds] * len(times), [vdsat] * len(times))


def test_headroom_known_answers():
    assert measure.headroom_mv(0.30, 0.20) == pytest.approx(100.0)
    assert measure.headroom_mv(0.084, 0.143) == pytest.approx(-59.0)
    # a device with its Vds reversed is far out of saturation
    assert measure.headroom_mv(-0.30, 0.20) == pytest.approx(-500.0)
    with pytest.raises(measure.MeasureError):
        measure.headroom_mv(0.30, -0.20)


def test_headroom_reads_the_end_of_the_transient():
    times = [k * 5e-9 for k in range(201)]
    settling = [0.5 if t < 0.5e-6 else 0.3 for t in times]
    assert measure.final_mean(times, settling) == pytest.approx(0.3)


def test_headroom_command_names_the_smallest_in_either_order(tmp_path, capsys):
    devices = ["m1", "m5", "xmsf"]
    for order in (devices, devices[::-1]):
        (tmp_path / "run.log").write_text(f"Circuit: headroom\nheadroom devices: {' '.join(devices)}\n")
        write_headroom(tmp_path, order[0], 0.25, 0.20)
        write_headroom(tmp_path, order[1], 0.40, 0.20)
        write_headroom(tmp_path, order[2], 0.60, 0.10)
        assert measure.main(["headroom", str(tmp_path)]) == 0
        out = capsys.readouterr().out
        lines = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
        assert float(lines["headroom_mv"]) == pytest.approx(50.0)
        assert f"smallest headroom: {order[0]}" in out
        assert float(lines[f"headroom_{order[1]}_mv"]) == pytest.approx(200.0)


def test_headroom_command_fails_on_missing_or_garbled_input(tmp_path):
    command = ["headroom", str(tmp_path)]
    write_headroom(tmp_path, "m1", 0.25, 0.20)
    assert measure.main(command) == 1
    (tmp_path / "run.log").write_text("headroom devices:\n")
    assert measure.main(command) == 1
    (tmp_path / "run.log").write_text("headroom devices: m1 m2\n")
    assert measure.main(command) == 1
    write_headroom(tmp_path, "m2", 0.25, 0.20)
    assert measure.main(command) == 0
    text = (tmp_path / "headroom_m2.txt").read_text()
    (tmp_path / "headroom_m2.txt").write_text(text.replace("e-01", "e-0x", 1))
    assert measure.main(command) == 1
    write_headroom(tmp_path, "m2", 0.25, 0.0)
    assert measure.main(command) == 1
    write_headroom(tmp_path, "m2", 0.25, 0.20)
    (tmp_path / "run.log").write_text("headroom devices: m1 m2\nheadroom devices: m1\n")
    assert measure.main(command) == 1


def write_vectors(path, times, *vectors):
    path.write_text("".join(" ".join(f"{t:.9e} {v[k]:.9e}" for v in vectors) + "\n" for k, t in enumerate(times)))


def wake_strip_files(folder, early_amplitude, early_rest, woken_in=0.700):
    times, early = crrc(early_amplitude, 11e-6, baseline=early_rest, stop=13.5e-6, step=5e-9)
    _, settled = crrc(0.030, 11e-6, baseline=0.414, stop=13.5e-6, step=5e-9)
    write_vectors(folder / "wake_strip.txt", times, early, settled)
    flat = [[level] * len(times) for level in (woken_in, 0.710, 0.650, 0.690)]
    write_vectors(folder / "nodes.txt", times, *flat)
    return ["wake_strip", str(folder / "wake_strip.txt"), "--nodes", str(folder / "nodes.txt"),
            "--start", "11e-6", "--charge", "4"]


def test_wake_strip_against_the_settled_strip(tmp_path, capsys):
    assert measure.main(wake_strip_files(tmp_path, 0.0291, 0.400)) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["gain_mv_per_fc"]) == pytest.approx(7.5, rel=2e-3)
    assert float(lines["wake_error_pct"]) == pytest.approx(3.0, abs=0.05)
    assert float(lines["wake_error_signed_pct"]) == pytest.approx(-3.0, abs=0.05)
    assert float(lines["input_offset_mv"]) == pytest.approx(-10.0, abs=1e-6)
    assert float(lines["csa_out_offset_mv"]) == pytest.approx(-40.0, abs=1e-6)
    # 14 mV at 7.5 mV/fC
    assert float(lines["baseline_shift_fc"]) == pytest.approx(1.8667, rel=2e-3)
    assert float(lines["baseline_shift_signed_fc"]) == pytest.approx(1.8667, rel=2e-3)


def test_wake_strip_keeps_the_signs_the_other_way(tmp_path, capsys):
    assert measure.main(wake_strip_files(tmp_path, 0.0312, 0.420, woken_in=0.716)) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["wake_error_pct"]) == pytest.approx(4.0, abs=0.05)
    assert float(lines["wake_error_signed_pct"]) == pytest.approx(4.0, abs=0.05)
    assert float(lines["input_offset_mv"]) == pytest.approx(6.0, abs=1e-6)
    assert float(lines["baseline_shift_fc"]) == pytest.approx(0.8, rel=2e-3)
    assert float(lines["baseline_shift_signed_fc"]) == pytest.approx(-0.8, rel=2e-3)


def test_wake_strip_fails_on_missing_or_garbled_input(tmp_path):
    command = wake_strip_files(tmp_path, 0.0291, 0.400)
    (tmp_path / "nodes.txt").unlink()
    assert measure.main(command) == 1
    command = wake_strip_files(tmp_path, 0.0291, 0.400)
    text = (tmp_path / "nodes.txt").read_text().splitlines()
    (tmp_path / "nodes.txt").write_text("\n".join(line.rsplit(" ", 2)[0] for line in text) + "\n")
    assert measure.main(command) == 1
    command = wake_strip_files(tmp_path, 0.0291, 0.400)
    (tmp_path / "wake_strip.txt").write_text((tmp_path / "wake_strip.txt").read_text().replace("e-01", "e-0x", 1))
    assert measure.main(command) == 1
    # a waveform that ends before the pulse
    (tmp_path / "wake_strip.txt").write_text("0 0.4 0 0.4\n1e-6 0.4 1e-6 0.4\n2e-6 0.4 2e-6 0.4\n")
    assert measure.main(command) == 1


def first_pulse(t):
    """16 fC at 1 us with a slow tail."""
    x = (t - 1e-6) / TAU
    return 0.4 + (0.128 * x * math.exp(1 - x) + 0.002 * math.exp(-(t - 1e-6) / 3e-6) if x > 0 else 0.0)


def pileup_files(folder, memory_share):
    """Runs of a 16 fC pulse at 1 us, a 4 fC pulse at 3 us, and both, in which the second pulse reads memory_share
    larger. The lone 16 fC run is on a grid of its own, so the post must interpolate."""
    times, second = crrc(0.032, 3e-6, stop=5e-6, step=1e-9)
    _, boosted = crrc(0.032 * (1 + memory_share), 3e-6, stop=5e-6, step=1e-9)
    write_waveform(folder / "pileup_both.txt", times, [first_pulse(t) + b - 0.4 for t, b in zip(times, boosted)])
    other = [k * 0.7e-9 for k in range(int(5.01e-6 / 0.7e-9))]
    write_waveform(folder / "pileup_first.txt", other, [first_pulse(t) for t in other])
    write_waveform(folder / "pileup_second.txt", times, second)
    return ["pileup", str(folder), "--second-start", "3e-6", "--charge", "4"]


def test_pileup_memory_of_either_sign(tmp_path, capsys):
    for share in (0.045, -0.02):
        assert measure.main(pileup_files(tmp_path, share)) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
        assert float(lines["pileup_gain_mv_per_fc"]) == pytest.approx(8.0, rel=2e-3)
        assert float(lines["memory_signed_pct"]) == pytest.approx(share * 100, abs=0.05)
        assert float(lines["memory_pct"]) == pytest.approx(abs(share) * 100, abs=0.05)


def test_pileup_fails_on_a_missing_run(tmp_path):
    command = pileup_files(tmp_path, 0.01)
    (tmp_path / "pileup_first.txt").unlink()
    assert measure.main(command) == 1
    command = pileup_files(tmp_path, 0.01)
    (tmp_path / "pileup_second.txt").write_text("0 0.4\n1e-9 0.4\n2e-9 0.4x\n")
    assert measure.main(command) == 1


def test_resample_interpolates_and_refuses_to_extrapolate():
    assert measure.resample([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], [0.5, 1.0, 1.5]) == pytest.approx([1.0, 2.0, 4.0])
    with pytest.raises(measure.MeasureError):
        measure.resample([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], [0.5, 2.5])
