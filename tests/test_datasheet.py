from pathlib import Path

import pytest

from lvds_tx import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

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


def synthetic_run():
    values = datasheet.read_values(CASES / "characteristics_values.csv")
    return values, datasheet.configured_rows(CASES / "characteristics_rows.toml")


def cells(text, label, condition):
    for line in text.splitlines():
        if line.startswith(label) and condition in line:
            return line.split("  ")
    raise AssertionError(f"no line {label!r} at {condition!r}")


def columns(text, label, condition):
    return [cell.strip() for cell in cells(text, label, condition) if cell.strip()]


def test_switching_table_of_synthetic_run():
    values, configuration = synthetic_run()
    text = datasheet.configured_table(values, configuration, datasheet.SWITCHING)
    assert columns(text, "Transition time", "1 Gb/s")[2:] == ["259.4", "260.5", "288.1", "ps", "tt / ss_cold",
                                                              "prbs, extracted"]
    assert columns(text, "Transition time", "1.5 Gb/s")[2:6] == ["260.9", "261.2", "287.7", "ps"]
    assert columns(text, "Propagation delay", "t_PLH")[2:5] == ["541.8", "548.4", "633.0"]
    assert columns(text, "Change of VOS", "magnitude")[2:] == ["8.0e-03", "0.013", "0.013", "mV", "ss_cold / tt",
                                                               "dc, extracted"]


def test_fault_table_takes_bench_and_unit_from_the_configuration():
    values, configuration = synthetic_run()
    text = datasheet.configured_table(values, configuration, datasheet.FAULTS)
    assert columns(text, "Short-circuit supply current", "0 V")[2:] == ["9.10", "10.4", "10.4", "mA", "ss_cold / tt",
                                                                        "short, extracted"]
    assert columns(text, "Output current, disabled", "EN low")[5:] == ["µA", "ss_cold / tt", "disabled, extracted"]
    assert columns(text, "Current limit replica ratio", "replica")[-1] == "limit, extracted"


@pytest.mark.parametrize("row", ["disabled_output_current", "transition_time_1g5"])
def test_row_missing_from_the_run_fails(row):
    values, configuration = synthetic_run()
    del values[row]
    with pytest.raises(datasheet.DatasheetError, match=row):
        datasheet.configured_table(values, configuration, datasheet.SWITCHING + datasheet.FAULTS)


def test_row_missing_from_the_configuration_fails():
    values, configuration = synthetic_run()
    del configuration["short_recovery"]
    with pytest.raises(datasheet.DatasheetError, match="short_recovery"):
        datasheet.configured_table(values, configuration, datasheet.FAULTS)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no configuration"):
        datasheet.configured_rows(tmp_path / "absent.toml")


def test_project_configuration_holds_the_switching_rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    configuration = datasheet.configured_rows(datasheet.CONFIGURATION)
    values, _ = synthetic_run()
    text = datasheet.configured_table(values, configuration, datasheet.SWITCHING)
    assert columns(text, "Pulse skew", "t_PHL")[-1] == "prbs, extracted"
    assert columns(text, "Change of VOD", "magnitude")[-1] == "dc, extracted"
    # the locked rows come in through the include
    assert "eye_height" in configuration and "vdiff" in configuration
