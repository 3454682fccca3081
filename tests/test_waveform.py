# ============================================================================
# test_waveform.py   wrdata reader, crossings and sampling
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from pirsh.waveform import crossings, read_raw_binary, read_wrdata, sample_at

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# reader
# ----------------------------------------------------------------------------

# ngspice-45 output of a 0 to 1.2 V ramp over 4 ns into an RC load.
def test_reads_ngspice_file():
    data = read_wrdata(CASES / "ramp_rc_wrdata.txt")
    assert list(data) == ["time", "v(outp)", "v(outn)"]
    assert len(data["time"]) == 9
    assert data["time"][-1] == pytest.approx(4e-9)
    assert data["v(outp)"][4] == pytest.approx(0.6)
    assert data["v(outn)"][8] == pytest.approx(0.905483283)


def test_selects_named_vectors():
    data = read_wrdata(CASES / "ramp_rc_wrdata.txt", ["v(outn)"])
    assert list(data) == ["time", "v(outn)"]
    assert list(read_wrdata(CASES / "ramp_rc_wrdata.txt", "v(outp)")) == ["time", "v(outp)"]


def write(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return path


GOOD = " time  v(outp)\n 0  0.0\n 1e-9  0.5\n 2e-9  1.0\n"

GARBLED = {
    "empty":          ("", "empty"),
    "blank":          ("\n  \n", "empty"),
    "no time":        (" v(outp)  v(outn)\n 0  1\n", "time"),
    "no header":      (" 0  0.0\n 1e-9  0.5\n", "time"),
    "no rows":        (" time  v(outp)\n", "no data rows"),
    "single scale":   (" time  v(outp)  time  v(outn)\n 0  0  0  0\n", "wr_singlescale"),
    "short row":      (" time  v(outp)\n 0  0.0\n 1e-9\n", "columns"),
    "long row":       (" time  v(outp)\n 0  0.0  7\n", "columns"),
    "non-numeric":    (" time  v(outp)\n 0  0.0\n 1e-9  abc\n", "non-numeric"),
    "nan":            (" time  v(outp)\n 0  0.0\n 1e-9  nan\n", "non-finite"),
    "time repeated":  (" time  v(outp)\n 0  0.0\n 1e-9  0.5\n 1e-9  0.6\n", "increase"),
    "time backwards": (" time  v(outp)\n 0  0.0\n 2e-9  0.5\n 1e-9  0.6\n", "increase"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_raises(tmp_path, name):
    text, message = GARBLED[name]
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_vector_raises(tmp_path):
    with pytest.raises(ValueError, match="v\\(outn\\)"):
        read_wrdata(write(tmp_path, GOOD), ["v(outp)", "v(outn)"])


def test_names_kept_as_written(tmp_path):
    data = read_wrdata(write(tmp_path, GOOD))
    assert "v(outp)" in data
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, GOOD), ["V(OUTP)"])


# ----------------------------------------------------------------------------
# binary raw reader
# ----------------------------------------------------------------------------

# ngspice-45's binary raw of a 1 V step into 1 kohm and 1 pF (tests/cases/rc_step.sp).
def test_reads_ngspice_binary_raw():
    data = read_raw_binary(CASES / "rc_step_binary.raw")
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert data["time"][-1] == pytest.approx(3e-9)
    assert np.interp(1e-9, data["time"], data["v(out)"]) == pytest.approx(1 - np.exp(-1), rel=0.01)
    assert np.interp(2e-9, data["time"], data["v(in)"]) == pytest.approx(1.0)


def raw(tmp_path, values, names=("time", "v(a)"), flags="real", points=None, tail=b""):
    values = np.asarray(values, dtype="<f8")
    lines = ["Title: test", "Flags: " + flags, f"No. Variables: {len(names)}",
             f"No. Points: {len(values) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path = tmp_path / "trace.raw"
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.tobytes() + tail)
    return path


def test_binary_values_in_place(tmp_path):
    data = read_raw_binary(raw(tmp_path, [[0, 1.5], [1e-9, -2.5], [2e-9, 3.0]]))
    assert list(data["v(a)"]) == [1.5, -2.5, 3.0]
    assert list(data["time"]) == [0, 1e-9, 2e-9]


BINARY = {
    "complex":        ({"flags": "complex"}, "real plot"),
    "count":          ({"points": 4}, "bytes"),
    "extra bytes":    ({"tail": b"\0" * 8}, "bytes"),
    "repeated name":  ({"names": ("time", "v(a)", "v(a)")}, "repeated"),
}


@pytest.mark.parametrize("name", BINARY)
def test_garbled_binary_raises(tmp_path, name):
    options, message = BINARY[name]
    columns = len(options.get("names", ("time", "v(a)")))
    values = [[k * 1e-9] + [0.5] * (columns - 1) for k in range(3)]
    with pytest.raises(ValueError, match=message):
        read_raw_binary(raw(tmp_path, values, **options))


def test_binary_nan_and_backwards_time_raise(tmp_path):
    with pytest.raises(ValueError, match="finite"):
        read_raw_binary(raw(tmp_path, [[0, 1], [1e-9, np.nan]]))
    with pytest.raises(ValueError, match="increase"):
        read_raw_binary(raw(tmp_path, [[0, 1], [2e-9, 1], [1e-9, 1]]))


def test_binary_without_sections_raises(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: test\nValues:\n 0 0\n")
    with pytest.raises(ValueError, match="Binary"):
        read_raw_binary(path)
    path.write_bytes(b"Title: test\nFlags: real\nBinary:\n")
    with pytest.raises(ValueError, match="Variables"):
        read_raw_binary(path)
    with pytest.raises(ValueError, match="no such file"):
        read_raw_binary(tmp_path / "absent.raw")


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

TIME     = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
TRIANGLE = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0])


def test_rise_crossings_interpolated():
    assert crossings(TIME, TRIANGLE, 0.25, "rise") == pytest.approx([0.25, 2.25, 4.25])


def test_fall_crossings_interpolated():
    assert crossings(TIME, TRIANGLE, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_crossing_on_ngspice_ramp():
    data = read_wrdata(CASES / "ramp_rc_wrdata.txt")
    assert crossings(data["time"], data["v(outp)"], 0.6, "rise") == pytest.approx([2e-9])
    assert len(crossings(data["time"], data["v(outp)"], 0.6, "fall")) == 0


def test_no_crossing_gives_empty():
    assert len(crossings(TIME, TRIANGLE, 2.0, "rise")) == 0


@pytest.mark.parametrize("edge", ["rising", "Rise", "both", None])
def test_wrong_edge_raises(edge):
    with pytest.raises(ValueError, match="edge"):
        crossings(TIME, TRIANGLE, 0.5, edge)


# ----------------------------------------------------------------------------
# sampling
# ----------------------------------------------------------------------------

def test_sample_interpolates():
    assert sample_at(TIME, TRIANGLE, [0.5, 1.25, 5.0]) == pytest.approx([0.5, 0.75, 1.0])
    assert sample_at(TIME, TRIANGLE, 2.5) == pytest.approx(0.5)


@pytest.mark.parametrize("times", [-0.1, 5.1, [1.0, 6.0]])
def test_sample_outside_record_raises(times):
    with pytest.raises(ValueError, match="outside the record"):
        sample_at(TIME, TRIANGLE, times)


def test_garbled_trace_raises():
    with pytest.raises(ValueError):
        sample_at(TIME, TRIANGLE[:-1], 1.0)
    with pytest.raises(ValueError):
        sample_at(TIME[::-1], TRIANGLE, 1.0)
    with pytest.raises(ValueError):
        sample_at([], [], 1.0)
