import pytest

from lvds_tx import datasheet

ENTRIES = [("tt", "", 349.3), ("ss_cold", "", 348.3), ("ff_hot", "", 350.0), ("tt", "", 349.5)]


@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_both_ends_in_either_order(order):
    low, typical, high, low_place, high_place = datasheet.spread(ENTRIES[::order])
    assert (low, high) == (348.3, 350.0)
    assert (low_place, high_place) == ("ss_cold", "ff_hot")
    assert typical == pytest.approx(349.4)


def test_spread_leaves_samples_out_of_typical():
    low, typical, high, low_place, _ = datasheet.spread([("tt", "", 1.1991), ("tt", "sample 3", 1.1930)])
    assert typical == pytest.approx(1.1991)
    assert low == 1.1930 and low_place == "tt sample 3"


def test_spread_of_nothing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread([])


def test_values_file_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_values_file_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvdiff,tt,349.3,mV,extracted\nvdiff,ss_cold,n/a,mV,extracted\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_values_file_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nloop_phase_margin,tt ctrace=5e-12,74.6,deg,extracted\n")
    assert datasheet.read_values(path) == {"loop_phase_margin": [("tt", "ctrace=5e-12", 74.6)]}


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logged(tmp_path / "command.log")
