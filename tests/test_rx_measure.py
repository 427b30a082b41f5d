import numpy as np
import pytest
from test_measure import write_raw

from lvds import edges, prbs, raw, threshold
from lvds.waves import MeasureError
from lvds_rx import post

PERIOD = 1e-9
VDD = 1.8
SWING = 0.2
STEP = 2e-12

# threshold ramp as bench/rx_threshold.sp plays it
TOP, BOTTOM = 0.05, -0.15
HOLD, RAMP = 100e-9, 800e-9
CYCLE = HOLD + 2 * RAMP
SLOPE = (TOP - BOTTOM) / RAMP


def source_wave(bits, time, edge=100e-12):
    """VID with linear edges centred on the bit grid."""
    points_t, points_v = [0.0], [SWING if bits[0] else -SWING]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            points_t += [index * PERIOD - edge / 2, index * PERIOD + edge / 2]
            points_v += [SWING if bits[index - 1] else -SWING, SWING if bits[index] else -SWING]
    return np.interp(time, points_t, points_v)


def cmos_wave(bits, time, rise, fall, edge=40e-12, shift=None):
    """DOUT that crosses VDD/2 rise or fall after each edge of the bit grid, with linear edges.
    shift adds its value to the delay of the edge at each bit index that it names."""
    shift = shift or {}
    points_t, points_v = [0.0], [VDD * bits[0]]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            middle = index * PERIOD + (rise if bits[index] else fall) + shift.get(index, 0.0)
            points_t += [middle - edge / 2, middle + edge / 2]
            points_v += [VDD * bits[index - 1], VDD * bits[index]]
    return np.interp(time, points_t, points_v)


def stream_run(rise=450e-12, fall=420e-12, shift=None):
    bits = prbs.stream()
    time = np.arange(0, (len(bits) + 2) * PERIOD, STEP)
    return time, source_wave(bits, time), cmos_wave(bits, time, rise, fall, shift=shift)


def timing(time, vid, dout):
    first, judged = prbs.measured()
    return edges.edge_timing(time, vid, 0.0, dout, VDD / 2, prbs.stream(), first, len(judged), PERIOD)


@pytest.mark.parametrize("rise, fall", [(450e-12, 420e-12), (420e-12, 450e-12)])
def test_delays_skew_and_distortion_of_each_direction(rise, fall):
    result = timing(*stream_run(rise, fall))
    assert result.plh == pytest.approx(rise, abs=0.2e-12)
    assert result.phl == pytest.approx(fall, abs=0.2e-12)
    assert result.worst_delay == pytest.approx((rise, fall), abs=0.2e-12)
    assert result.skew == pytest.approx(30e-12, abs=0.2e-12)
    # every pulse is off its whole bits by the difference of the two delays
    assert result.distortion == pytest.approx(30e-12, abs=0.2e-12)
    assert result.latency == pytest.approx((rise + fall) / 2, abs=1e-12)


def test_one_late_edge_sets_the_worst_delay_and_distortion():
    first, judged = prbs.measured()
    bits = prbs.stream()
    rising = [index for index in range(first, first + len(judged)) if bits[index] and not bits[index - 1]]
    late = rising[len(rising) // 2]
    result = timing(*stream_run(440e-12, 440e-12, shift={late: 35e-12}))
    assert result.worst_delay == pytest.approx((475e-12, 440e-12), abs=0.2e-12)
    assert result.distortion == pytest.approx(35e-12, abs=0.2e-12)
    assert result.plh == pytest.approx(440e-12 + 35e-12 / len(rising), abs=0.2e-12)


def test_delay_longer_than_one_bit():
    result = timing(*stream_run(1.4e-9, 1.35e-9))
    assert result.worst_delay == pytest.approx((1.4e-9, 1.35e-9), abs=0.2e-12)


def test_inverted_output_fails():
    time, vid, dout = stream_run()
    with pytest.raises(MeasureError, match="wrong way"):
        timing(time, vid, VDD - dout)


def test_missing_output_pulse_fails():
    time, vid, dout = stream_run()
    first, judged = prbs.measured()
    bits = prbs.stream()
    single = next(index for index in range(first + 60, first + len(judged) - 1)
                  if not bits[index] and bits[index - 1] and bits[index + 1])
    dout = dout.copy()
    dout[(time > single * PERIOD) & (time < (single + 2) * PERIOD)] = VDD
    with pytest.raises(MeasureError, match="missing"):
        timing(time, vid, dout)


def test_stuck_input_fails():
    time, vid, dout = stream_run()
    with pytest.raises(MeasureError, match="the input"):
        timing(time, np.full_like(vid, SWING), dout)


def errors_of(dout, time):
    first, judged = prbs.measured()
    return edges.stream_errors(time, dout, VDD / 2, judged, first, PERIOD)


def test_clean_stream_has_no_errors_and_samples_after_the_delay():
    time, _, dout = stream_run(700e-12, 650e-12)
    errors, phase = errors_of(dout, time)
    assert errors == 0
    assert 700e-12 < phase < 650e-12 + PERIOD


@pytest.mark.parametrize("count", [1, 2])
def test_wrong_bits_are_counted(count):
    first, judged = prbs.measured()
    bits = list(prbs.stream())
    for offset in range(count):
        bits[first + 30 + 40 * offset] ^= 1
    time = np.arange(0, (len(bits) + 2) * PERIOD, STEP)
    errors, _ = errors_of(cmos_wave(bits, time, 450e-12, 420e-12), time)
    assert errors == count


def test_inverted_and_stuck_streams_are_mostly_wrong():
    time, _, dout = stream_run()
    assert errors_of(VDD - dout, time)[0] > 127 // 4
    assert errors_of(np.zeros_like(dout), time)[0] == sum(prbs.measured()[1])


def test_stream_shorter_than_the_judged_bits_fails():
    time, _, dout = stream_run()
    keep = time < 120e-9
    with pytest.raises(MeasureError, match="outside the run"):
        errors_of(dout[keep], time[keep])


def ramp_run(plus, minus, delay=0.0, common=(1.2,)):
    """The threshold bench's ramps at each common mode in turn, with an output that switches
    delay after VID passes each threshold. Each common-mode step comes 1 ns into its cycle."""
    time = np.linspace(0, len(common) * CYCLE, len(common) * 17001)
    vid = np.interp(time % CYCLE, [0, HOLD, HOLD + RAMP, CYCLE], [TOP, TOP, BOTTOM, TOP])
    low = np.zeros_like(time, dtype=bool)
    for cycle in range(len(common)):
        start = cycle * CYCLE + HOLD
        fall = start + (TOP - minus) / SLOPE + delay
        rise = start + RAMP + (plus - BOTTOM) / SLOPE + delay
        low |= (time > fall) & (time < rise)
    dout = np.where(low, 0.0, VDD)
    level = np.asarray(common)[np.clip(np.floor((time - 1e-9) / CYCLE).astype(int), 0, None)]
    return time, vid, dout, level + vid / 2, level - vid / 2


@pytest.mark.parametrize("plus, minus", [(-0.015, -0.065), (-0.040, -0.050)])
def test_thresholds_of_known_ramp(plus, minus):
    time, vid, dout, _, _ = ramp_run(plus, minus)
    found = threshold.thresholds(time, vid, dout, VDD / 2, HOLD, CYCLE)
    assert found.plus == pytest.approx(plus, abs=0.1e-3)
    assert found.minus == pytest.approx(minus, abs=0.1e-3)
    assert found.hysteresis == pytest.approx(plus - minus, abs=0.2e-3)
    assert found.centre == pytest.approx((plus + minus) / 2, abs=0.1e-3)


def test_delay_moves_each_threshold_along_its_ramp():
    time, vid, dout, _, _ = ramp_run(-0.02, -0.06, delay=2e-9)
    found = threshold.thresholds(time, vid, dout, VDD / 2, HOLD, CYCLE)
    assert found.plus == pytest.approx(-0.02 + SLOPE * 2e-9, abs=0.1e-3)
    assert found.minus == pytest.approx(-0.06 - SLOPE * 2e-9, abs=0.1e-3)
    assert SLOPE * 2e-9 < 1e-3


def test_threshold_below_the_ramp_fails():
    time, vid, dout, _, _ = ramp_run(-0.02, -0.06)
    with pytest.raises(MeasureError, match="never falls"):
        threshold.thresholds(time, vid, np.full_like(dout, VDD), VDD / 2, HOLD, CYCLE)


def test_inverted_output_of_the_ramp_fails():
    time, vid, dout, _, _ = ramp_run(-0.02, -0.06)
    with pytest.raises(MeasureError, match="low at the start"):
        threshold.thresholds(time, vid, VDD - dout, VDD / 2, HOLD, CYCLE)


def test_chattering_output_fails():
    time, vid, dout, _, _ = ramp_run(-0.02, -0.06)
    dout = dout.copy()
    dout[(time > HOLD + 100e-9) & (time < HOLD + 101e-9)] = 0.0
    with pytest.raises(MeasureError, match="chatters"):
        threshold.thresholds(time, vid, dout, VDD / 2, HOLD, CYCLE)


def test_output_switching_against_the_ramp_fails():
    # a fall that comes only after the turn of the ramp
    time, vid, dout, _, _ = ramp_run(-0.02, -0.149, delay=30e-9)
    with pytest.raises(MeasureError, match="against the ramp"):
        threshold.thresholds(time, vid, dout, VDD / 2, HOLD, CYCLE)


def threshold_folder(folder, plus, minus, common, log=None):
    time, _, dout, inp, inn = ramp_run(plus, minus, common=common)
    write_raw(folder / "rx_threshold.raw", {"time": time, "v(inp)": inp, "v(inn)": inn, "v(dout)": dout,
                                            "v(vdd)": np.full_like(time, VDD)})
    (folder / "run.log").write_text(log or (f"step_period = {CYCLE:e}\nramp_start = {HOLD:e}\n"
                                            f"cm_first = {common[0]}\ncm_step = 0.1\ncm_steps = {len(common)}\n"))


def printed(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def test_threshold_post_prints_every_common_mode(tmp_path, monkeypatch, capsys):
    threshold_folder(tmp_path, -0.025, -0.055, [0.3, 0.4, 0.5])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["threshold"]) == 0
    values = printed(capsys)
    assert values["vcm_v"] == pytest.approx([0.3, 0.4, 0.5], abs=1e-6)
    assert values["vit_plus_mv"] == pytest.approx([-25] * 3, abs=0.1)
    assert values["vit_minus_mv"] == pytest.approx([-55] * 3, abs=0.1)
    assert values["hysteresis_mv"] == pytest.approx([30] * 3, abs=0.2)
    assert values["vit_centre_mv"] == pytest.approx([-40], abs=0.1)


def test_threshold_post_with_a_wrong_common_mode_fails(tmp_path, monkeypatch, capsys):
    threshold_folder(tmp_path, -0.025, -0.055, [0.3, 0.5, 0.5])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["threshold"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "intended" in captured.err


def test_threshold_post_without_its_schedule_fails(tmp_path, monkeypatch, capsys):
    threshold_folder(tmp_path, -0.025, -0.055, [0.3], log="step_period = 1.7e-06\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["threshold"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ramp_start" in captured.err


def prbs_folder(folder, rise=450e-12, fall=420e-12, current=-1.5e-3, vectors=None):
    time, vid, dout = stream_run(rise, fall)
    waves = {"time": time, "v(inp)": 1.2 + vid / 2, "v(inn)": 1.2 - vid / 2, "v(dout)": dout,
             "v(vdd)": np.full_like(time, VDD), "i(vsup)": np.full_like(time, current)}
    for name in vectors or ():
        del waves[name]
    write_raw(folder / "rx_prbs.raw", waves)
    (folder / "run.log").write_text("bit_period          =  1.000000e-09\n")


@pytest.mark.parametrize("rise, fall", [(450e-12, 420e-12), (420e-12, 450e-12)])
def test_prbs_post_of_known_run(tmp_path, monkeypatch, capsys, rise, fall):
    prbs_folder(tmp_path, rise, fall)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["prbs"]) == 0
    values = printed(capsys)
    assert values["bit_errors"] == [0]
    assert values["delay_ps"] == pytest.approx([1e12 * rise, 1e12 * fall], abs=0.5)
    assert values["pulse_skew_ps"] == pytest.approx([30], abs=0.5)
    # 1.5 mA from 1.8 V, less the bench's 50 uA into IBIAS
    assert values["power_mw"] == pytest.approx([1.8 * (1.5 - 0.05)], rel=1e-6)
    assert values["vid_pins_mv"] == pytest.approx([200], abs=0.5)


def test_prbs_post_without_dout_prints_only_power(tmp_path, monkeypatch, capsys):
    prbs_folder(tmp_path, vectors=["v(dout)"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["prbs"]) == 1
    captured = capsys.readouterr()
    assert "v(dout)" in captured.err
    assert "bit_errors" not in captured.out and "delay_ps" not in captured.out
    assert "power_mw" in captured.out


def test_prbs_post_with_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    prbs_folder(tmp_path)
    path = tmp_path / "rx_prbs.raw"
    path.write_bytes(path.read_bytes()[:-5000])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["prbs"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "cut off" in captured.err
    with pytest.raises(raw.RawError):
        post.prbs_errors(tmp_path)


def link_folder(folder, rise=1.45e-9, fall=1.5e-9, margin=(0.090, 0.070)):
    """DATA at the transmitter, its swing of 350 mV (high) and 330 mV (low) at the receiver
    half a bit later, DOUT rise or fall after the DATA edge, and a top-source margin of
    margin[0] while data is high and margin[1] while it is low."""
    bits = prbs.stream()
    time = np.arange(0, (len(bits) + 3) * PERIOD, STEP)
    data = cmos_wave(bits, time, 0.0, 0.0, edge=100e-12)
    vid = np.interp(time - PERIOD / 2, time, source_wave(bits, time))
    vid = np.where(vid > 0, vid * 0.35 / SWING, vid * 0.33 / SWING)
    state = vid > 0
    waves = {"time": time, "v(data)": data, "v(outp)": 1.2 + vid / 2, "v(outn)": 1.2 - vid / 2,
             "v(dout)": cmos_wave(bits, time, rise, fall), "v(vdd)": np.full_like(time, VDD),
             "mpt_sat": np.where(state, margin[0], margin[1])}
    write_raw(folder / "link.raw", waves)
    (folder / "run.log").write_text("bit_period = 1e-09\n")


@pytest.mark.parametrize("rise, fall", [(1.45e-9, 1.5e-9), (1.5e-9, 1.45e-9)])
def test_link_post_of_known_run(tmp_path, monkeypatch, capsys, rise, fall):
    link_folder(tmp_path, rise, fall)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["link"]) == 0
    values = printed(capsys)
    assert values["bit_errors"] == [0]
    assert values["pulse_distortion_ps"] == pytest.approx([50], abs=0.5)
    assert values["latency_ps"] == pytest.approx([1e12 * (rise + fall) / 2], abs=2)
    assert values["vdiff_mv"] == pytest.approx([350, 330], abs=0.5)
    assert values["mpt_sat_margin_mv"] == pytest.approx([90, 70], abs=0.5)


def test_link_margin_in_each_state(tmp_path, monkeypatch, capsys):
    link_folder(tmp_path, margin=(0.040, 0.120))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["link"]) == 0
    assert printed(capsys)["mpt_sat_margin_mv"] == pytest.approx([40, 120], abs=0.5)


def test_link_post_without_data_fails(tmp_path, monkeypatch, capsys):
    link_folder(tmp_path)
    waves = raw.read(tmp_path / "link.raw")
    del waves["v(data)"]
    write_raw(tmp_path / "link.raw", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["link"]) == 1
    captured = capsys.readouterr()
    assert "v(data)" in captured.err
    assert "pulse_distortion_ps" not in captured.out and "vdiff_mv" not in captured.out
    assert "bit_errors = 0" in captured.out


def failsafe_folder(folder, settle=200e-9, before=0.0, short_level=VDD):
    """Three receivers: open inputs released at 300 ns, whose common mode settles with time
    constant settle, shorted inputs, and the idle transmitter's inputs."""
    time = np.arange(0, 3e-6, 1e-9)
    release = 300e-9
    after = time > release
    open_common = np.where(after, 1.44 - 0.24 * np.exp(-(time - release) / settle), 1.2)
    vid = np.where(after, 0.0, -0.2)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD),
             "v(openp)": open_common + vid / 2, "v(openn)": open_common - vid / 2,
             "v(doutopen)": np.where(after, VDD, before),
             "v(short)": np.full_like(time, 1.44), "v(doutshort)": np.full_like(time, short_level),
             "v(txp)": np.full_like(time, 1.3), "v(txn)": np.full_like(time, 1.3),
             "v(doutidle)": np.full_like(time, 0.95 * VDD)}
    write_raw(folder / "rx_failsafe.raw", waves)
    (folder / "run.log").write_text("release_time = 3e-07\n")


def test_failsafe_post_of_known_run(tmp_path, monkeypatch, capsys):
    failsafe_folder(tmp_path, short_level=0.5 * VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["failsafe"]) == 0
    values = printed(capsys)
    assert sorted(values) == ["dout_open_frac", "dout_shorted_frac", "dout_tx_disabled_frac"]
    assert values["dout_open_frac"] == pytest.approx([1.0], abs=1e-6)
    assert values["dout_shorted_frac"] == pytest.approx([0.5], abs=1e-6)
    assert values["dout_tx_disabled_frac"] == pytest.approx([0.95], abs=1e-6)


def test_failsafe_post_with_inputs_still_moving_fails(tmp_path, monkeypatch, capsys):
    failsafe_folder(tmp_path, settle=1.5e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["failsafe"]) == 1
    captured = capsys.readouterr()
    assert "dout_open_frac" not in captured.out and "still moves" in captured.err
    assert "dout_shorted_frac" in captured.out


def test_failsafe_post_without_a_low_output_before_release_fails(tmp_path, monkeypatch, capsys):
    failsafe_folder(tmp_path, before=VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["failsafe"]) == 1
    assert "not tested" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert post.main(["eye"]) == 2
    assert "usage" in capsys.readouterr().err
