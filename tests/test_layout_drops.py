"""Top-source margin less the drawn supply and TOP drops, as the dc post script prints it."""

import pytest

from lvds_tx import eye, post
from conftest import CASES


def test_drops_read_from_the_layout_log():
    drops = post.layout_drops(CASES / "bridge_drops.log")
    assert drops == {"VDD": 0.62, "TOP": 1.24, "OUTP": 1.25}


def test_margin_takes_the_worse_state_less_every_drop():
    bridge, macro = {"VDD": 0.62, "TOP": 1.24}, {"VDD": 2.46, "VSS": 2.32}
    assert post.top_source_margin([80.0, 77.0], bridge, macro) == pytest.approx(77.0 - 4.32)
    assert post.top_source_margin([77.0, 80.0], bridge, macro) == pytest.approx(77.0 - 4.32)


def test_a_drop_ten_times_larger_is_seen():
    assert post.top_source_margin([77.0], {"VDD": 6.2, "TOP": 12.4}, {"VDD": 0.0}) == pytest.approx(58.4)
    assert post.top_source_margin([77.0], {"VDD": 0.0, "TOP": 0.0}, {"VDD": 24.6}) == pytest.approx(52.4)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        post.layout_drops(tmp_path / "lvds_bridge.log")


def test_garbled_drop_line_fails(tmp_path):
    log = tmp_path / "lvds_bridge.log"
    log.write_text("drop VDD     0.6x2 mV\n")
    with pytest.raises(eye.MeasureError):
        post.layout_drops(log)


def test_missing_net_fails():
    with pytest.raises(eye.MeasureError):
        post.top_source_margin([80.0], {"VDD": 0.62}, {"VDD": 2.46})
    with pytest.raises(eye.MeasureError):
        post.top_source_margin([80.0], {"VDD": 0.62, "TOP": 1.24}, {"VSS": 2.32})


def test_margins_must_be_logged(tmp_path):
    (tmp_path / "run.log").write_text("vdiff_mv = 350\n")
    with pytest.raises(eye.MeasureError):
        post.logged_all(tmp_path, "mpt_sat_margin_mv")
    (tmp_path / "run.log").write_text("mpt_sat_margin_mv = 80\nmpt_sat_margin_mv = 7x\n")
    with pytest.raises(eye.MeasureError):
        post.logged_all(tmp_path, "mpt_sat_margin_mv")
