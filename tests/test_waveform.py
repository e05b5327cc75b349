# ============================================================================
# test_waveform.py  Record reader and edge finder
# ============================================================================
import numpy as np
import pytest

from ermo.waveform import RecordError, crossings, period, read_figures, read_record


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_crossings_of_a_sine():
    time = np.linspace(0.01e-6, 0.99e-6, 19601)
    signal = 0.6 + 0.6 * np.sin(2 * np.pi * 5e6 * time)
    rises = crossings(time, signal, 0.6, "rise")
    falls = crossings(time, signal, 0.6, "fall")
    assert np.allclose(rises, [0.2e-6, 0.4e-6, 0.6e-6, 0.8e-6], atol=1e-13)
    assert np.allclose(falls, [0.1e-6, 0.3e-6, 0.5e-6, 0.7e-6, 0.9e-6], atol=1e-13)
    assert period(rises) == pytest.approx(0.2e-6)


def test_period_of_two_edges():
    # A tune window at the slowest allowed ring holds two edges of a phase
    assert period([1.0e-6, 1.5e-6]) == pytest.approx(0.5e-6)
    with pytest.raises(RecordError, match="too few"):
        period([1.0e-6])


def test_crossings_need_an_edge_name():
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.arange(3.0), 1.0, "up")


def test_read_record(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a) v(b)", [[0, 1, 2], [1e-9, 3, 4]])
    record = read_record(path, ["v(b)"], until=1e-9)
    assert list(record["v(b)"]) == [2, 4]


def test_cut_record_fails(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a)", [[0, 1], [1e-9, 1]])
    with pytest.raises(RecordError, match="before"):
        read_record(path, ["v(a)"], until=2e-9)


def test_short_last_line_fails(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a)", [[0, 1], [1e-9, 1]])
    path.write_text(path.read_text() + "2e-9\n")
    with pytest.raises(RecordError, match="fields"):
        read_record(path, ["v(a)"])


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("time v(a)\n0 1\n1e-9 1.2.3\n")
    with pytest.raises(RecordError, match="unreadable"):
        read_record(path, ["v(a)"])


@pytest.mark.parametrize("text", ["", "v(a) time\n0 1\n1 2\n", "time v(a)\n0 1\n"])
def test_bad_headers_and_empty_records_fail(tmp_path, text):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_record(path, ["v(a)"])


def test_missing_column_and_file_fail(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a)", [[0, 1], [1e-9, 1]])
    with pytest.raises(RecordError, match="no column"):
        read_record(path, ["v(b)"])
    with pytest.raises(RecordError, match="no such record"):
        read_record(tmp_path / "none.dat", ["v(a)"])


def test_time_must_increase(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a)", [[0, 1], [0, 1]])
    with pytest.raises(RecordError, match="increase"):
        read_record(path, ["v(a)"])


def test_read_figures_drops_failed_measures():
    text = "\n".join([
        "power_uw            =  2.500000e+02",
        "rise3_4             =  1.100000e-06 at=  1.100000e-06",
        "Error: measure  rise3_5  (WHEN) : out of interval",
        " meas tran rise3_5 when v(xdut.ph5)=0.6 rise=3 failed!",
        "rise3_5             =  1.000000e-06",
        "title = text",
    ])
    figures = read_figures(text)
    assert figures == {"power_uw": 250.0, "rise3_4": 1.1e-6}
