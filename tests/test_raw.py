import numpy as np
import pytest

from lvds import raw


def test_reads_binary_and_ascii_alike(rc_raw):
    binary, ascii_ = (raw.read(path) for path in rc_raw)
    assert set(binary) == {"time", "v(in)", "v(out)"}
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-5, atol=1e-12)


def test_rc_step_has_its_time_constant(rc_raw):
    waves = raw.read(rc_raw[0])
    time, out = waves["time"], waves["v(out)"]
    # 1 ns after the step (one time constant) the output is 1 - 1/e
    assert np.interp(2.05e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=0.02)


def test_truncated_file_fails(rc_raw, tmp_path):
    data = rc_raw[0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 1000])
    with pytest.raises(raw.RawError, match="cut off"):
        raw.read(cut)


def test_truncated_header_fails(rc_raw, tmp_path):
    data = rc_raw[0].read_bytes()
    cut = tmp_path / "header.raw"
    cut.write_bytes(data[: data.find(b"Variables")])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_garbled_binary_data_fails(rc_raw, tmp_path):
    data = bytearray(rc_raw[0].read_bytes())
    start = data.find(b"Binary:\n") + len(b"Binary:\n")
    data[start + 24 * 40:start + 24 * 41] = b"\xff" * 24
    bad = tmp_path / "garbled.raw"
    bad.write_bytes(bytes(data))
    with pytest.raises(raw.RawError, match="NaN|garbled|backwards"):
        raw.read(bad)


def test_garbled_ascii_value_fails(rc_raw, tmp_path):
    lines = rc_raw[1].read_text().split("\n")
    index = lines.index("Values:") + 5
    lines[index] = lines[index].replace("e", "#")
    bad = tmp_path / "garbled_ascii.raw"
    bad.write_text("\n".join(lines))
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(bad)


def test_not_a_raw_file_fails(tmp_path):
    bad = tmp_path / "log.raw"
    bad.write_text("Circuit: not a raw file\nsomething else\n")
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")
