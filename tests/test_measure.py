import numpy as np
import pytest

from lvds import prbs
from lvds_tx import corners, eye, post

PERIOD = 1e-9
SWING = 0.35
DROOP = 0.05
RIPPLE = 0.040


def synthetic(bits, period=PERIOD, swing=SWING, droop=DROOP, delay=180e-12, edge=100e-12, step=5e-12):
    """vdiff settles to +-swing in a bit that repeats the last one, and to +-(swing - droop)
    in a bit that follows a change, so the inner eye is 2 * (swing - droop). The common mode
    carries a ripple of RIPPLE peak-to-peak."""
    time = np.arange(0, (len(bits) + 1) * period, step)
    levels = np.array([(swing - droop * (index and bits[index] != bits[index - 1])) * (1 if bit else -1)
                       for index, bit in enumerate(bits)])
    points_t = [0.0]
    points_v = [levels[0]]
    for index in range(1, len(bits)):
        start = index * period + delay
        points_t += [start, start + edge]
        points_v += [levels[index - 1], levels[index]]
    vdiff = np.interp(time, points_t, points_v)
    vcm = 1.2 + RIPPLE / 2 * np.sin(2 * np.pi * time / (7.3 * period))
    return time, vdiff, vcm


def test_eye_height_of_known_waveform():
    bits = prbs.stream()
    time, vdiff, _ = synthetic(bits)
    first, judged = prbs.measured()
    result = eye.eye(time, vdiff, judged, first, PERIOD)
    assert result.height == pytest.approx(2 * (SWING - DROOP), rel=0.01)
    assert result.errors == 0
    # the eye centre lies after the edge, inside the settled part of the bit
    assert 180e-12 + 100e-12 < result.centre < 180e-12 + PERIOD


def test_eye_catches_half_swing():
    bits = prbs.stream()
    time, vdiff, _ = synthetic(bits)
    first, judged = prbs.measured()
    half = eye.eye(time, vdiff / 2, judged, first, PERIOD)
    assert half.height == pytest.approx(SWING - DROOP, rel=0.01)
    assert half.height < 0.75 * 2 * (SWING - DROOP)


def test_swapped_polarity_closes_the_eye():
    bits = prbs.stream()
    time, vdiff, _ = synthetic(bits)
    first, judged = prbs.measured()
    swapped = eye.eye(time, -vdiff, judged, first, PERIOD)
    assert swapped.height < 0
    assert swapped.errors > len(judged) // 4


def test_one_wrong_bit_is_one_error():
    bits = prbs.stream()
    first, judged = prbs.measured()
    wrong = list(bits)
    wrong[first + 40] ^= 1
    time, vdiff, _ = synthetic(wrong)
    result = eye.eye(time, vdiff, judged, first, PERIOD)
    assert result.errors == 1
    assert result.height <= 0


def test_ripple_of_known_waveform():
    bits = prbs.stream()
    time, _, vcm = synthetic(bits)
    first, judged = prbs.measured()
    value = eye.ripple(time, vcm, first * PERIOD, (first + len(judged)) * PERIOD)
    assert value == pytest.approx(RIPPLE, rel=0.02)
    assert eye.ripple(time, 2 * vcm, first * PERIOD, (first + len(judged)) * PERIOD) == pytest.approx(2 * RIPPLE, rel=0.02)


def test_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(eye.MeasureError):
        eye.ripple(time, np.zeros_like(time), 0, 20e-9)


def test_settle_time_of_exponential():
    time = np.linspace(0, 2e-6, 20001)
    event, tau, step = 100e-9, 80e-9, 0.6
    value = 1.2 + np.where(time < event, -step, -step * np.exp(-(time - event) / tau))
    settle, final = eye.settle_time(time, value, event, 25e-3)
    assert final == pytest.approx(1.2, abs=1e-3)
    assert settle == pytest.approx(tau * np.log(step / 25e-3), rel=0.01)


def test_settle_time_undecided_when_still_moving():
    time = np.linspace(0, 1e-6, 10001)
    value = 1.2 * time / 1e-6
    with pytest.raises(eye.MeasureError, match="undecided"):
        eye.settle_time(time, value, 50e-9, 25e-3)


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_worst_corner_in_both_orders(order):
    eye_heights = {"tt": 520.0, "ss_cold": 431.0, "ff_hot": 498.0}
    ripples = {"tt": 31.0, "ss_cold": 44.0, "ff_hot": 62.0}
    ordered = {name: eye_heights[name] for name in order}
    assert corners.worst(ordered, "min") == ("ss_cold", 431.0)
    ordered = {name: ripples[name] for name in order}
    assert corners.worst(ordered, "max") == ("ff_hot", 62.0)


def test_worst_refuses_a_missing_value():
    with pytest.raises(ValueError):
        corners.worst({"tt": 500.0, "ss_cold": float("nan")}, "min")
    with pytest.raises(ValueError):
        corners.worst({}, "min")


def test_prbs7_sequence():
    bits = prbs.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    text = "".join(map(str, bits * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def write_raw(path, vectors):
    """A binary raw file laid out as ngspice writes one."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data)


def test_prbs_post_end_to_end(tmp_path):
    bits = prbs.stream()
    time, vdiff, vcm = synthetic(bits)
    write_raw(tmp_path / "prbs.raw", {"time": time, "v(outp)": vcm + vdiff / 2, "v(outn)": vcm - vdiff / 2,
                                       "v(vdd)": np.full_like(time, 1.8), "i(vsup)": np.full_like(time, -5e-3)})
    (tmp_path / "run.log").write_text("bit_period          =  1.000000e-09\n")
    figures = post.prbs_figures(tmp_path)
    assert figures["eye_mv"] == pytest.approx(2000 * (SWING - DROOP), rel=0.01)
    assert figures["vcm_ripple_mv"] == pytest.approx(1000 * RIPPLE, rel=0.02)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-6)
    assert figures["bit_errors"] == 0


def test_prbs_post_swapped_outputs(tmp_path):
    bits = prbs.stream()
    time, vdiff, vcm = synthetic(bits)
    write_raw(tmp_path / "prbs.raw", {"time": time, "v(outp)": vcm - vdiff / 2, "v(outn)": vcm + vdiff / 2,
                                       "v(vdd)": np.full_like(time, 1.8), "i(vsup)": np.full_like(time, -5e-3)})
    (tmp_path / "run.log").write_text("bit_period = 1e-09\n")
    figures = post.prbs_figures(tmp_path)
    assert figures["eye_mv"] < 0 and figures["bit_errors"] > 127 // 4


def test_prbs_post_without_period_fails(tmp_path):
    bits = prbs.stream()
    time, vdiff, vcm = synthetic(bits)
    write_raw(tmp_path / "prbs.raw", {"time": time, "v(outp)": vcm, "v(outn)": vcm,
                                       "v(vdd)": np.full_like(time, 1.8), "i(vsup)": np.zeros_like(time)})
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(eye.MeasureError):
        post.prbs_figures(tmp_path)


def test_committed_prbs_source_is_current():
    import importlib.util
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("prbs7_script", root / "bench" / "prbs7.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (root / "bench" / "prbs7_source.spice").read_text() == module.source()
