import numpy as np
import pytest
from test_measure import write_raw

from lvds import prbs, raw
from lvds_tx import eye, post, switching

PERIOD = 1e-9
SWING = 0.35
VDD = 1.8
STEP = 1e-12


def data_wave(bits, time, period=PERIOD, edge=100e-12):
    """DATA pin with edges centred on the bit grid, as the bench's PWL source plays it."""
    points_t, points_v = [0.0], [VDD * bits[0]]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            points_t += [index * period - edge / 2, index * period + edge / 2]
            points_v += [VDD * bits[index - 1], VDD * bits[index]]
    return np.interp(time, points_t, points_v)


def output_wave(bits, time, period=PERIOD, tau_rise=150e-12, tau_fall=120e-12, delay_rise=400e-12,
                delay_fall=450e-12, shift=None):
    """vdiff that starts toward its new level delay after each data edge and settles exponentially,
    so a settled edge has a 20 to 80 % time of tau ln 4 and crosses zero tau ln 2 after it starts.
    shift adds its value to the start of the edge at each bit index it names."""
    shift = shift or {}
    vdiff = np.full_like(time, SWING if bits[0] else -SWING)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        rising = bool(bits[index])
        start = index * period + (delay_rise if rising else delay_fall) + shift.get(index, 0.0)
        tau = tau_rise if rising else tau_fall
        target = SWING if rising else -SWING
        after = time >= start
        begin = np.interp(start, time, vdiff)
        vdiff[after] = target + (begin - target) * np.exp(-(time[after] - start) / tau)
    return vdiff


def run(bits=None, period=PERIOD, **options):
    bits = prbs.stream() if bits is None else bits
    time = np.arange(0, (len(bits) + 2) * period, STEP)
    return time, output_wave(bits, time, period, **options), data_wave(bits, time, period)


def measure(time, vdiff, data, period=PERIOD, bits=None):
    first, judged = prbs.measured()
    return switching.switching(time, vdiff, data, VDD / 2, prbs.stream() if bits is None else bits,
                               first, len(judged), period)


@pytest.mark.parametrize("tau_rise, tau_fall", [(150e-12, 120e-12), (120e-12, 150e-12)])
def test_transition_times_of_each_direction(tau_rise, tau_fall):
    result = measure(*run(tau_rise=tau_rise, tau_fall=tau_fall))
    assert result.low == pytest.approx(-SWING, abs=1e-4) and result.high == pytest.approx(SWING, abs=1e-4)
    assert max(result.rise) == pytest.approx(tau_rise * np.log(4), abs=1e-12)
    assert max(result.fall) == pytest.approx(tau_fall * np.log(4), abs=1e-12)
    # edges after a single bit start short of the settled level, so they are never slower
    assert min(result.rise) > 0.9 * tau_rise * np.log(4)


@pytest.mark.parametrize("delay_rise, delay_fall", [(400e-12, 450e-12), (450e-12, 400e-12)])
def test_delays_skew_and_jitter(delay_rise, delay_fall):
    tau_rise, tau_fall = 150e-12, 120e-12
    result = measure(*run(delay_rise=delay_rise, delay_fall=delay_fall))
    plh = delay_rise + tau_rise * np.log(2)
    phl = delay_fall + tau_fall * np.log(2)
    assert result.plh == pytest.approx(plh, abs=0.5e-12)
    assert result.phl == pytest.approx(phl, abs=0.5e-12)
    assert result.skew == pytest.approx(abs(phl - plh), abs=0.5e-12)
    # with no other error the spread of crossings is the pulse skew
    assert result.jitter == pytest.approx(abs(phl - plh), abs=0.5e-12)


def test_known_jitter_of_one_late_edge():
    first, judged = prbs.measured()
    bits = prbs.stream()
    falling = [index for index in range(first, first + len(judged)) if bits[index - 1] and not bits[index]]
    late = falling[len(falling) // 2]
    result = measure(*run(delay_rise=420e-12, delay_fall=450e-12, tau_rise=150e-12, tau_fall=150e-12,
                          shift={late: 23e-12}))
    # equal edges in both directions leave the 30 ps between the delays and the one late edge
    assert result.jitter == pytest.approx(30e-12 + 23e-12, abs=0.5e-12)
    assert result.phl == pytest.approx(450e-12 + 150e-12 * np.log(2) + 23e-12 / len(falling), abs=0.5e-12)
    assert result.plh == pytest.approx(420e-12 + 150e-12 * np.log(2), abs=0.5e-12)


def test_delay_longer_than_one_bit():
    result = measure(*run(delay_rise=1.3e-9, delay_fall=1.3e-9))
    assert result.plh == pytest.approx(1.3e-9 + 150e-12 * np.log(2), abs=0.5e-12)
    assert result.phl == pytest.approx(1.3e-9 + 120e-12 * np.log(2), abs=0.5e-12)


def test_faster_bits_keep_their_period():
    period = 1 / 1.5e9
    result = measure(*run(period=period, tau_rise=90e-12, tau_fall=80e-12), period=period)
    assert max(result.rise) == pytest.approx(90e-12 * np.log(4), abs=1e-12)
    assert max(result.fall) == pytest.approx(80e-12 * np.log(4), abs=1e-12)


def test_inverted_output_fails():
    time, vdiff, data = run()
    with pytest.raises(eye.MeasureError, match="wrong way"):
        measure(time, -vdiff, data)


def test_output_without_edges_fails():
    time, vdiff, data = run()
    with pytest.raises(eye.MeasureError):
        measure(time, np.full_like(vdiff, SWING), data)


def long_runs(minimum):
    """Middle bit of each judged run of at least minimum ones."""
    first, judged = prbs.measured()
    bits = prbs.stream()
    return [index for index in range(first + 2, first + len(judged) - 2)
            if all(bits[index - minimum // 2:index + minimum - minimum // 2])]


@pytest.mark.parametrize("where", [0, -1])
def test_extra_output_crossing_fails(where):
    time, vdiff, data = run()
    index = long_runs(5)[where]
    glitch = (time > index * PERIOD) & (time < index * PERIOD + 50e-12)
    vdiff = vdiff.copy()
    vdiff[glitch] = -SWING
    with pytest.raises(eye.MeasureError, match="extra or missing|after the last"):
        measure(time, vdiff, data)


def test_missing_output_pulse_fails():
    time, vdiff, data = run()
    first, judged = prbs.measured()
    bits = prbs.stream()
    single = next(index for index in range(first + 60, first + len(judged) - 1)
                  if not bits[index] and bits[index - 1] and bits[index + 1])
    held = (time > single * PERIOD) & (time < (single + 2) * PERIOD)
    vdiff = vdiff.copy()
    vdiff[held] = SWING
    with pytest.raises(eye.MeasureError, match="missing"):
        measure(time, vdiff, data)


def test_edge_short_of_the_level_fails():
    # single bits reach well under 80 % of the swing when the output is this slow
    with pytest.raises(eye.MeasureError, match="does not span"):
        measure(*run(tau_rise=600e-12, tau_fall=600e-12))


def test_missing_data_edge_fails():
    time, vdiff, data = run()
    first, _ = prbs.measured()
    data = data.copy()
    data[(time > (first + 20) * PERIOD) & (time < (first + 40) * PERIOD)] = 0.0
    with pytest.raises(eye.MeasureError, match="DATA"):
        measure(time, vdiff, data)


def test_run_shorter_than_the_judged_bits_fails():
    time, vdiff, data = run()
    keep = time < 100e-9
    with pytest.raises(eye.MeasureError):
        measure(time[keep], vdiff[keep], data[keep])


def write_prbs(folder, time, vdiff, data, period=PERIOD):
    vectors = {"time": time, "v(outp)": 1.2 + vdiff / 2, "v(outn)": 1.2 - vdiff / 2, "v(vdd)": np.full_like(time, VDD),
               "i(vsup)": np.full_like(time, -5e-3)}
    if data is not None:
        vectors["v(data)"] = data
    write_raw(folder / "prbs.raw", vectors)
    (folder / "run.log").write_text(f"bit_period          =  {period:e}\n")


def test_post_prints_both_directions(tmp_path, monkeypatch, capsys):
    write_prbs(tmp_path, *run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["prbs"]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed.setdefault(name, []).append(float(value))
    assert printed["transition_ps"] == pytest.approx([150 * np.log(4), 120 * np.log(4)], abs=1)
    assert printed["delay_ps"] == pytest.approx([400 + 150 * np.log(2), 450 + 120 * np.log(2)], abs=0.5)
    assert len(printed["pulse_skew_ps"]) == 1 and len(printed["jitter_ps"]) == 1
    assert printed["eye_mv"][0] > 600


def test_post_without_data_vector_fails(tmp_path, monkeypatch, capsys):
    time, vdiff, _ = run()
    write_prbs(tmp_path, time, vdiff, None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["prbs"]) == 1
    captured = capsys.readouterr()
    assert "v(data)" in captured.err
    assert "transition_ps" not in captured.out and "delay_ps" not in captured.out


def test_post_with_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    write_prbs(tmp_path, *run())
    data = (tmp_path / "prbs.raw").read_bytes()
    (tmp_path / "prbs.raw").write_bytes(data[:len(data) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["prbs"]) == 1
    assert "cut off" in capsys.readouterr().err
    with pytest.raises(raw.RawError):
        post.switching_figures(tmp_path)


DC_LOG = "vdiff_mv = {0}\nvcm_v = {1}\nvdiff_mv = {2}\nvcm_v = {3}\n"


@pytest.mark.parametrize("states", [((349.3, 1.1991), (361.8, 1.2147)), ((361.8, 1.2147), (349.3, 1.1991))])
def test_change_between_data_states_in_both_orders(tmp_path, states):
    (high, vcm_high), (low, vcm_low) = states
    (tmp_path / "run.log").write_text(DC_LOG.format(high, vcm_high, low, vcm_low))
    figures = post.change_figures(tmp_path)
    assert figures["vod_change_mv"] == pytest.approx(12.5, abs=1e-9)
    assert figures["vos_change_mv"] == pytest.approx(15.6, abs=1e-9)


def test_change_needs_both_data_states(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("vdiff_mv = 349.3\nvcm_v = 1.1991\n")
    with pytest.raises(eye.MeasureError, match="each data state"):
        post.change_figures(tmp_path)
    (tmp_path / "run.log").write_text("vcm_v = 1.1991\nvcm_v = 1.1990\n")
    with pytest.raises(eye.MeasureError, match="vdiff_mv"):
        post.change_figures(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dc"]) == 1
    assert "vod_change_mv" not in capsys.readouterr().out
