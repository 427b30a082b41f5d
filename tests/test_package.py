import numpy as np
import pytest

from lvds import prbs, raw
from lvds_tx import eye, post
from test_measure import DROOP, RIPPLE, SWING, synthetic, write_raw

BOUNCE = 0.050


def package_run(folder, rails=True):
    """A package run whose die VDD moves by 2 * BOUNCE and whose die VSS moves by 0.8 * BOUNCE
    against board ground, in opposite phase, so that VDD - VSS moves by 2.8 * BOUNCE."""
    bits = prbs.stream()
    time, vdiff, vcm = synthetic(bits)
    swing = np.sin(2 * np.pi * time / 1.7e-9)
    vectors = {"time": time, "v(outp)": vcm + vdiff / 2, "v(outn)": vcm - vdiff / 2,
               "v(vdd)": 1.8 + BOUNCE * swing, "i(vsup)": np.full_like(time, -5e-3)}
    if rails:
        vectors["v(vss)"] = -0.4 * BOUNCE * swing
    write_raw(folder / "package.raw", vectors)
    (folder / "run.log").write_text("bit_period          =  1.000000e-09\n")


def test_package_figures_of_known_run(tmp_path):
    package_run(tmp_path)
    figures = post.package_figures(tmp_path)
    assert figures["eye_mv"] == pytest.approx(2000 * (SWING - DROOP), rel=0.01)
    assert figures["vcm_ripple_mv"] == pytest.approx(1000 * RIPPLE, rel=0.02)
    assert figures["bit_errors"] == 0
    assert figures["vdd_pp_mv"] == pytest.approx(2000 * BOUNCE, rel=0.01)
    assert figures["vss_pp_mv"] == pytest.approx(800 * BOUNCE, rel=0.01)
    assert figures["die_supply_pp_mv"] == pytest.approx(2800 * BOUNCE, rel=0.01)
    # the synthetic ripple sits near 140 MHz, well inside the 1 GHz band
    assert figures["vcm_ripple_1g_mv"] == pytest.approx(1000 * RIPPLE, rel=0.03)


@pytest.mark.parametrize("frequency, gain", [(1e8, 1.0), (1e9, 2 ** -0.5), (5e9, 1 / np.sqrt(1 + 5 ** 4))])
def test_lowpass_gain(frequency, gain):
    time = np.linspace(0, 60e-9, 12001)
    grid, out = post.lowpass(time, 1.2 + 0.1 * np.sin(2 * np.pi * frequency * time), 1e9)
    settled = grid > 20e-9
    assert np.ptp(out[settled]) == pytest.approx(0.2 * gain, rel=0.02)
    assert np.mean(out[settled]) == pytest.approx(1.2, abs=2e-3)


def test_package_run_without_vss_fails(tmp_path):
    package_run(tmp_path, rails=False)
    with pytest.raises(eye.MeasureError, match="v\\(vss\\)"):
        post.package_figures(tmp_path)


def test_package_run_truncated_fails(tmp_path):
    package_run(tmp_path)
    path = tmp_path / "package.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(raw.RawError):
        post.package_figures(tmp_path)


def test_package_post_exits_non_zero_without_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["package"]) == 1
    assert "error:" in capsys.readouterr().err
