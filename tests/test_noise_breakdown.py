import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import noise_breakdown as breakdown  # noqa: E402


def test_quadrature_share():
    assert breakdown.quadrature_share(500, 300) == pytest.approx(400)
    assert breakdown.quadrature_share(500, 400) == pytest.approx(300)


def test_a_change_that_raises_the_noise_removes_nothing():
    assert breakdown.quadrature_share(300, 500) == 0.0


def test_quadrature_share_needs_positive_figures():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.quadrature_share(0, 300)


@pytest.mark.parametrize("parallel, slope, cin", [(200, 20, 6), (120, 10, 3)])
def test_series_parallel_fit(parallel, slope, cin):
    encs = [math.hypot(parallel, slope * (c + cin)) for c in (0, 10, 20)]
    fitted = breakdown.series_parallel([0, 10, 20], encs)
    assert fitted == pytest.approx((parallel, slope, cin), rel=1e-9)


def test_series_parallel_refuses_a_bad_sweep():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.series_parallel([0, 10, 30], [200, 300, 400])
    with pytest.raises(breakdown.BreakdownError):
        breakdown.series_parallel([0, 10, 20], [300, 300, 300])


def test_read_enc():
    text = "enc ff_hot: amp_0pf=0.03, enc_0pf_e=257, enc_10pf_e=403.87, enc_20pf_e=587.4\nNot a sign-off.\n"
    values = breakdown.read_enc(text, "ff_hot")
    assert values["enc_10pf_e"] == 403.87
    assert values["enc_0pf_e"] == 257


@pytest.mark.parametrize("text", [
    "",
    "enc ff_hot: enc_0pf_e=257, enc_10pf_e=nan?, enc_20pf_e=587\n",
    "enc ff_hot: enc_0pf_e=257, enc_20pf_e=587\n",
    "enc ff_hot: enc_0pf_e=1, enc_10pf_e=2, enc_20pf_e=3\nenc ff_hot: enc_0pf_e=1, enc_10pf_e=2, enc_20pf_e=3\n",
    "enc tt: enc_0pf_e=1, enc_10pf_e=2, enc_20pf_e=3\n",
])
def test_read_enc_refuses_missing_or_garbled_output(text):
    with pytest.raises(breakdown.BreakdownError):
        breakdown.read_enc(text, "ff_hot")


def test_ideal_resistor_keeps_the_value():
    line = "XRs csa_out a vss rppd w=0.5u l=94.3u"
    assert breakdown.ideal_resistor(line, "ff_hot", True) == "Rs csa_out a 43660.9"
    assert breakdown.ideal_resistor(line, "ff_hot", False).endswith(" noisy=0")


def test_replace_instance_needs_exactly_one_match():
    text = "XRs a b vss rppd w=0.5u l=1u\nXR2 c d vss rppd w=0.5u l=2u\n"
    assert breakdown.replace_instance(text, "XR2", None) == "XRs a b vss rppd w=0.5u l=1u\n"
    with pytest.raises(breakdown.BreakdownError):
        breakdown.replace_instance(text, "XRb", None)
    with pytest.raises(breakdown.BreakdownError):
        breakdown.replace_instance(text + text, "XRs", None)


def test_variants_of_the_project_blocks():
    base, runs = breakdown.variants(Path(breakdown.ROOT) / "blocks", "ff_hot")
    assert set(runs) == {"base", "rs_noisy", "rs_quiet", "r2_noisy", "r2_quiet", "rb_noisy", "rb_quiet",
                         "bias_filters", "output_filter"}
    assert "XCo" not in runs["output_filter"]["shaper.spice"]
    assert "w=1000u l=1000u" in runs["bias_filters"]["core_bias.spice"]
