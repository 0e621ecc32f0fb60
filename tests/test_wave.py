import numpy as np
import pytest

from braidmon import ExtractionError
from braidmon.wave import column, find_column, read_wrdata, stage_columns, supply_columns
from synth import write_wrdata


def small_record(path):
    time = np.array([0.0, 1e-12, 2.5e-12, 4e-12])
    return write_wrdata(path, {
        "time": time,
        "v(xdut.s0)": np.array([0.0, 0.6, 1.2, 0.3]),
        "v(en)": np.array([1.2, 1.2, 1.2, 1.2]),
        "i(vdd)": np.array([-1e-3, -2e-3, -3e-3, -4e-3]),
    })


def test_reads_columns_by_name(tmp_path):
    data = read_wrdata(small_record(tmp_path / "r.txt"))
    assert list(data) == ["time", "v(xdut.s0)", "v(en)", "i(vdd)"]
    assert data["time"][2] == pytest.approx(2.5e-12)
    assert data["v(xdut.s0)"][1] == pytest.approx(0.6)
    assert data["i(vdd)"][3] == pytest.approx(-4e-3)


def test_header_is_as_ngspice_writes_it(tmp_path):
    text = small_record(tmp_path / "r.txt").read_text().splitlines()
    assert text[0].split() == ["time", "v(xdut.s0)", "v(en)", "i(vdd)"]
    assert text[1].split()[0] == "0.00000000e+00"


def test_column_lookup():
    data = {"time": 0, "v(xdut.s3)": 1, "v(en)": 2, "v(xdut.open)": 3, "v(s4)": 4,
            "i(vdd)": 5, "i(vdd_ring)": 6, "v(xa.a7)": 7}
    assert find_column(data, "s3") == "v(xdut.s3)"
    assert find_column(data, "s4") == "v(s4)"
    assert find_column(data, "en") == "v(en)"
    assert find_column(data, "a7") == "v(xa.a7)"
    assert supply_columns(data) == ["i(vdd)", "i(vdd_ring)"]
    with pytest.raises(ExtractionError, match="no column"):
        find_column(data, "s5")


def test_ambiguous_column_fails():
    with pytest.raises(ExtractionError, match="several"):
        find_column({"time": 0, "v(xa.s3)": 1, "v(xb.s3)": 2}, "s3")


def test_missing_stage_fails(tmp_path):
    data = read_wrdata(small_record(tmp_path / "r.txt"))
    with pytest.raises(ExtractionError, match="s1"):
        stage_columns(data)
    assert column(data, "s0")[2] == pytest.approx(1.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read"):
        read_wrdata(tmp_path / "none.txt")


def broken(tmp_path, edit):
    path = small_record(tmp_path / "r.txt")
    path.write_text(edit(path.read_text()))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda t: t[:-20], "truncated"),
    (lambda t: t.rsplit("\n", 2)[0] + "\n 5.0e-12 0.1\n", "fields"),
    (lambda t: t.replace("6.00000000e-01", "6.0000x000e-01"), "non-numeric"),
    (lambda t: t.replace("6.00000000e-01", "nan"), "nan"),
    (lambda t: t.replace("2.50000000e-12", "1.00000000e-12"), "does not increase"),
    (lambda t: t.replace("time", "tim", 1), "header"),
    (lambda t: t.replace("v(en)", "i(vdd)"), "repeated"),
    (lambda t: t.split("\n")[0] + "\n", "fewer than two"),
    (lambda t: "", "empty"),
], ids=["truncated", "short_row", "garbled", "nan", "time_back", "header", "repeated",
        "header_only", "empty"])
def test_bad_record_fails(tmp_path, edit, message):
    with pytest.raises(ExtractionError, match=message):
        read_wrdata(broken(tmp_path, edit))
