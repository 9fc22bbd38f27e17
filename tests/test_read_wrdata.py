import numpy as np
import pytest

import rfmeas
from rfmeas import MeasureError


def test_ac_file(cases):
    table = rfmeas.read_wrdata(cases / "ac_good.txt")
    assert table.scale_name == "frequency"
    assert table.names == ["v(out)", "v(rfin)", "db(v(out))"]
    assert len(table) == 3
    assert np.allclose(table.scale, [2.40e9, 2.44e9, 2.48e9])
    assert np.allclose(table["v(out)"], [0.5, 0.5j, -0.5])
    assert np.allclose(table["V(RFIN)"], [0.25 - 0.25j, 0.25, 0.1 + 0.1j])
    assert np.iscomplexobj(table["v(out)"])
    assert not np.iscomplexobj(table["db(v(out))"])
    assert np.allclose(table["Frequency"], table.scale)
    assert "v(out)" in table and "v(in)" not in table


def test_transient_file(cases):
    table = rfmeas.read_wrdata(cases / "tran_good.txt")
    assert table.scale_name == "time"
    assert table.names == ["v(out)"]
    assert np.allclose(table["v(out)"], [0.0, 1.25e-3, -2.0e-3])
    assert not np.iscomplexobj(table["v(out)"])


def test_unknown_vector(cases):
    table = rfmeas.read_wrdata(cases / "ac_good.txt")
    with pytest.raises(MeasureError, match=r"no vector 'v\(in\)'"):
        table["v(in)"]


@pytest.mark.parametrize(
    "name, message",
    [
        ("truncated_number.txt", "truncated"),
        ("truncated_columns.txt", r"line 4 has 3 columns, the header names 5"),
        ("garbled.txt", r"line 3: '1.7897Z192e-09' is not a number"),
        ("empty.txt", "empty file"),
        ("header_mismatch.txt", r"line 2 has 2 columns, the header names 3"),
        ("no_header.txt", "no header line"),
        ("not_finite.txt", "non-finite"),
        ("not_increasing.txt", "does not increase at data row 3"),
        ("header_only.txt", "0 data rows"),
        ("repeated_scale.txt", "wr_singlescale"),
        ("split_sweep.txt", "blank line 3"),
    ],
)
def test_bad_file(cases, name, message):
    with pytest.raises(MeasureError, match=message) as caught:
        rfmeas.read_wrdata(cases / name)
    assert name in str(caught.value)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read .*absent.txt: No such file"):
        rfmeas.read_wrdata(tmp_path / "absent.txt")


def test_too_few_rows(cases):
    with pytest.raises(MeasureError, match="3 data rows, at least 5 needed"):
        rfmeas.read_wrdata(cases / "ac_good.txt", min_rows=5)
