# ------------------------------------------------------------------
# test_raw.py  Reading good and damaged ngspice raw files
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

import make_cases
from tatune import measure
from tatune.raw import RawFileError, read_traces

CORNER_HZ = 1 / (2 * math.pi * make_cases.RESISTANCE * make_cases.CAPACITANCE)


def rc_response(f):
    return 1 / (1 + 1j * f / CORNER_HZ)


def test_deck_matches_generator():
    assert make_cases.DECK.read_text() == make_cases.DECK_TEXT


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_ac_traces(raw_files, name):
    traces = read_traces(raw_files[name], ["v(out)", "v(in)"])
    assert list(traces) == ["frequency", "v(out)", "v(in)"]
    f = traces["frequency"]
    assert f.dtype == float and f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e8)
    assert np.iscomplexobj(traces["v(out)"])
    assert np.allclose(traces["v(out)"], rc_response(f), rtol=1e-6, atol=1e-9)
    assert measure.edge_3db(f, traces["v(out)"]) == pytest.approx(CORNER_HZ, rel=2e-3)


def test_trace_names_ignore_case(raw_files):
    traces = read_traces(raw_files["rc_ac.raw"], ["V(OUT)"])
    assert np.allclose(traces["V(OUT)"], rc_response(traces["frequency"]), rtol=1e-6)


def test_transient_traces(raw_files):
    traces = read_traces(raw_files["rc_tran.raw"], ["v(in)", "v(out)"])
    t = traces["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(100e-6)
    assert not np.iscomplexobj(traces["v(out)"])
    gain = measure.tone_gain_db(t, traces["v(in)"], traces["v(out)"], make_cases.TONE_HZ, 20e-6)
    assert gain == pytest.approx(20 * math.log10(abs(rc_response(make_cases.TONE_HZ))), abs=2e-3)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_traces(tmp_path / "absent.raw", ["v(out)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_traces(path, ["v(out)"])


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_tran.raw", "rc_ac_ascii.raw"])
def test_truncated_file(raw_files, tmp_path, name):
    content = raw_files[name].read_bytes()
    path = tmp_path / name
    path.write_bytes(content[: len(content) * 2 // 3])
    with pytest.raises(RawFileError, match=str(path.name)):
        read_traces(path, ["v(out)"])


@pytest.mark.parametrize("original, damaged", [
    (b"No. Variables: 3", b"No. Varxables: 3"),
    (b"No. Points: ", b"No. Points: x"),
    (b"Title:", b"\x00\x81\x92\xa3\xb4\xc5"),
    (b"Plotname: AC Analysis", b"Plotnxme: AC Analysis"),
    (b"Binary:", b"Bxnary:"),
])
def test_garbled_header(raw_files, tmp_path, original, damaged):
    content = raw_files["rc_ac.raw"].read_bytes()
    assert original in content
    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(original, damaged, 1))
    with pytest.raises(RawFileError, match="garbled.raw"):
        read_traces(path, ["v(out)"])


def test_point_count_too_small(raw_files, tmp_path):
    content = raw_files["rc_ac.raw"].read_bytes()
    header = content[: content.index(b"Binary:")].decode()
    points = int(header.split("No. Points:")[1].split()[0])
    path = tmp_path / "short_count.raw"
    path.write_bytes(content.replace(f"No. Points: {points}".encode(), f"No. Points: {points - 1}".encode(), 1))
    with pytest.raises(RawFileError, match="short_count.raw"):
        read_traces(path, ["v(out)"])


def test_missing_trace(raw_files):
    with pytest.raises(RawFileError, match=r"trace 'v\(nowhere\)' not found"):
        read_traces(raw_files["rc_ac.raw"], ["v(nowhere)"])


def test_nan_values(raw_files, tmp_path):
    text = raw_files["rc_ac_ascii.raw"].read_text()
    head, values = text.split("Values:\n", 1)
    lines = values.splitlines(keepends=True)
    lines[1] = "\tnan,nan\n"
    path = tmp_path / "nan.raw"
    path.write_text(head + "Values:\n" + "".join(lines))
    with pytest.raises(RawFileError, match="NaN"):
        read_traces(path, ["v(out)"])
