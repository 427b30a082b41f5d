import cmath
import json
import math

import numpy as np
import pytest

from lvds import prbs
from lvds_tx import model, model_bench

PERIOD = 1e-9
TAU = PERIOD / 4
CURRENT = 3.5e-3
LOAD = 100.0
# the next edge's ramp starts on a point of the eye's T/96 phase grid
WIDTH = 2 * PERIOD / 96
DELAY = 30 * PERIOD / 96


def values(**changes):
    """A consistent parameter set: swing 350 mV, tau_O = T/4, no charge per edge."""
    base = {
        "bridge_current_high": CURRENT,
        "bridge_current_low": CURRENT,
        "switch_drop_p": 0.07,
        "switch_drop_n": 0.18,
        "divider_resistance": 1e15,
        "load_resistance": LOAD,
        "pad_capacitance": 1e-12,
        "trace_capacitance": 2e-12,
        "output_capacitance": 2 * TAU / LOAD - 3e-12,
        "gate_edge": WIDTH,
        "skew_rise": 0.0,
        "skew_fall": 0.0,
        "delay_rise": DELAY,
        "delay_fall": DELAY,
        "loop_gain": 600.0,
        "unity_gain_frequency": 14e6,
        "phase_margin": 78.0,
        "output_noise": 300e-6,
        "edge_slope": 2e9,
        "charge_step": 10e-12,
        "reference_voltage": 1.2,
        "control_voltage": 1.243,
        "balanced_voltage": 1.271,
        "amplifier_gain": 33.0,
        "charge_rise": [0.0] * 201,
        "charge_fall": [0.0] * 201,
    }
    base.update(changes)
    return base


def closed_form_eye(swing=CURRENT * LOAD, tau=TAU, width=WIDTH):
    """Inner eye of a single pole: the worst one follows a run of zeros, and is sampled just
    as the next edge's ramp begins."""
    phase = PERIOD + DELAY - width / 2
    spread = 2 * tau / width * math.sinh(width / (2 * tau))
    return 2 * swing * (1 - 2 * spread * math.exp(-(phase - DELAY) / tau))


def predicted(p, order=7):
    first, judged = prbs.measured(order)
    return model.predict(p, prbs.stream(order), first, judged, PERIOD)


def test_single_pole_eye_matches_closed_form():
    result = predicted(model.parameters(values()))
    assert result.eye_height == pytest.approx(closed_form_eye(), abs=0.5e-3)
    assert result.errors == 0


def test_double_time_constant_is_caught():
    p = model.parameters(values(output_capacitance=4 * TAU / LOAD - 3e-12))
    assert abs(predicted(p).eye_height - closed_form_eye()) > 20e-3
    assert predicted(p).eye_height == pytest.approx(closed_form_eye(tau=2 * TAU), abs=0.5e-3)


def test_double_swing_is_caught():
    p = model.parameters(values(bridge_current_high=2 * CURRENT, bridge_current_low=2 * CURRENT))
    assert predicted(p).eye_height == pytest.approx(2 * closed_form_eye(), abs=1e-3)


def test_swapped_polarity_is_caught():
    p = model.parameters(values())
    first, judged = prbs.measured()
    inverted = [not bit for bit in prbs.stream()]
    result = model.predict(p, inverted, first, judged, PERIOD)
    assert result.eye_height < 0
    assert result.errors > 0


def test_zero_charge_gives_zero_ripple():
    assert predicted(model.parameters(values())).ripple == 0.0


def edge_charge(peak, points=201, step=10e-12, tau=TAU):
    """An edge that puts peak / (2 C_O) volts on the common mode at once, decaying with tau."""
    load = 2 * (2 * TAU / LOAD)
    return [float(peak * load * math.exp(-index * step / tau)) for index in range(points)]


def test_ripple_of_a_known_charge_per_edge():
    p = model.parameters(values(charge_rise=edge_charge(0.02), charge_fall=edge_charge(0.02)))
    ripple = predicted(p).ripple
    # each edge lifts the common mode by 20 mV and the slow loop removes its mean, so the
    # excursion lies between one and two steps (1 ns edge spacing at most)
    assert 0.02 < ripple < 0.04
    doubled = model.parameters(values(charge_rise=edge_charge(0.04), charge_fall=edge_charge(0.04)))
    assert predicted(doubled).ripple == pytest.approx(2 * ripple, rel=1e-6)


def test_prbs15_runs_and_sees_the_same_single_pole_eye():
    result = predicted(model.parameters(values()), order=15)
    assert result.eye_height == pytest.approx(closed_form_eye(), abs=0.5e-3)


def test_loop_poles_reproduce_gain_crossover_and_margin():
    p = model.parameters(values())
    low, high = model.loop_poles(p)
    omega = 2 * math.pi * p.unity_gain_frequency
    loop = p.loop_gain / ((1 + 1j * omega / low) * (1 + 1j * omega / high))
    assert abs(loop) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(cmath.phase(loop)) == pytest.approx(p.phase_margin, abs=1e-6)
    assert low < high


def test_loop_with_too_little_gain_fails():
    with pytest.raises(model.ParameterError):
        model.loop_poles(model.parameters(values(loop_gain=1.2)))


def test_static_common_mode():
    p = model.parameters(values())
    assert model.static_common_mode(p) == pytest.approx(1.2 + (1.243 - 1.271) / 33.0)


def test_random_jitter_estimate():
    assert model.random_jitter(model.parameters(values())) == pytest.approx(150e-15)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    model.save(path, values())
    assert model.load(path) == model.parameters(values())


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "absent.json")


def test_truncated_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values())[:200])
    with pytest.raises(model.ParameterError):
        model.load(path)


@pytest.mark.parametrize("change", [
    {"output_capacitance": "1.6p"},
    {"loop_gain": float("nan")},
    {"bridge_current_high": -3.5e-3},
    {"charge_rise": []},
    {"charge_fall": [0.0, "x"]},
    {"unexpected": 1.0},
])
def test_garbled_parameter_fails(change):
    with pytest.raises(model.ParameterError):
        model.parameters(values(**change))


def test_missing_parameter_fails():
    broken = values()
    del broken["phase_margin"]
    with pytest.raises(model.ParameterError, match="phase_margin"):
        model.parameters(broken)


def test_prbs15_sequence():
    bits = prbs.sequence(15)
    assert len(bits) == 32767
    assert sum(bits) == 16384
    text = "".join(str(bit) for bit in bits + bits[:14])
    assert "1" * 15 in text and "1" * 16 not in text
    assert "0" * 14 in text and "0" * 15 not in text


def test_deck_expansion_places_the_cells():
    text = model_bench.expand(model_bench.BENCH / "prbs.sp", "/h.spice", "/n.spice", "1.71")
    lines = text.splitlines()
    assert lines[0].startswith("lvds_tx")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".subckt lvds_tx" in text and "vdatasrc datasrc 0 pwl(" in text
    assert "../netlist" not in text and "fixture.spice" not in text
    assert lines[-2:] == [".param vdd=1.71", ".end"]


def test_deck_expansion_with_the_extracted_macro(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt lvds_tx VDD VSS EN DATA VREF IBIAS OUTP OUTN\n.ends\n")
    text = model_bench.expand(model_bench.BENCH / "dc.sp", "/h.spice", str(netlist), "1.8")
    assert ".subckt lvds_tx" not in text
    assert "etop rtop 0 xdut.xbridge_top 0 1" in text
    assert "xdut.xbridge.top" not in text and "v(xdut.vctrl)" in text


def test_deck_expansion_keeps_the_block_probes_without_the_macro(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt lvds_bridge VDD VSS\n.ends\n")
    text = model_bench.expand(model_bench.BENCH / "dc.sp", "/h.spice", str(netlist), "1.8")
    assert ".subckt lvds_tx" in text and "xdut.xbridge.top" in text


def test_deck_with_an_unknown_include_fails(tmp_path, monkeypatch):
    deck = model_bench.BENCH.resolve() / "prbs.sp"
    odd = tmp_path / "odd.sp"
    odd.write_text(deck.read_text().replace("fixture.spice", "elsewhere.spice"))
    with pytest.raises(model_bench.BenchError):
        model_bench.expand(odd, "/h.spice", "/n.spice", "1.8")


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.environment()


def test_time_ratio_of_one_run(tmp_path, capsys):
    (tmp_path / "model_times.json").write_text(json.dumps({"transistor_prbs7_s": 80.0, "model_prbs15_s": 4.0}))
    assert model_bench.times(tmp_path) == 0
    assert "time ratio 20 for 223 times as many bits" in capsys.readouterr().out


def test_time_ratio_without_its_file_fails(tmp_path):
    assert model_bench.times(tmp_path) == 1
