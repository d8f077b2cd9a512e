import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plots  # noqa: E402


def test_residuals_of_a_line_are_zero():
    charges = [0.5, 1, 2, 4, 8, 12, 16]
    residuals = plots.inl_residuals(charges, [0.01 + 0.008 * q for q in charges])
    assert max(abs(r) for r in residuals) < 1e-9


def test_residual_of_one_high_point_has_its_sign_and_size():
    # 1 mV high at 4 fC on a line of 8 mV/fC: the fit moves by 1/7 of it at the mean charge, so the point keeps
    # about 0.83 mV of 128 mV full scale, near +0.65 %, and every other point goes slightly negative
    charges = [0.5, 1, 2, 4, 8, 12, 16]
    amplitudes = [0.008 * q for q in charges]
    amplitudes[3] += 0.001
    residuals = plots.inl_residuals(charges, amplitudes)
    assert residuals[3] == pytest.approx(0.65, abs=0.03)
    assert all(r < 0 for k, r in enumerate(residuals) if k != 3)


def test_missing_run_folder_fails(tmp_path):
    assert plots.main([str(tmp_path), "--label", "none", "--out", str(tmp_path / "plots"), "--only", "wake"]) == 1


def test_garbled_waveform_fails(tmp_path):
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        path = run / "spec" / "wake" / corner
        path.mkdir(parents=True)
        (path / "wake.txt").write_text("0 0.4\n1e-9 volts\n2e-9 0.4\n")
    assert plots.main([str(run), "--label", "none", "--out", str(tmp_path / "plots"), "--only", "wake"]) == 1


def test_psrr_without_the_reference_ripple_fails(tmp_path):
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        path = run / "spec" / "psrr" / corner
        path.mkdir(parents=True)
        times = [k * 1e-8 for k in range(400)]
        (path / "pulse.txt").write_text("".join(f"{t:g} {0.01 if 1.1e-6 < t < 1.4e-6 else 0.0}\n" for t in times))
        (path / "ripple.txt").write_text("1e3 0.7\n1e4 0.7\n1e5 0.7\n")
    assert plots.main([str(run), "--label", "none", "--out", str(tmp_path / "plots"), "--only", "psrr"]) == 1
