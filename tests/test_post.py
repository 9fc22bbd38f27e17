import pytest

import rfmeas


def test_run_folder_needs_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(rfmeas.MeasureError, match="SIGNOFF_DIR"):
        rfmeas.run_folder()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(rfmeas.MeasureError, match="not a folder"):
        rfmeas.run_folder()


def test_run_post_prints_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rfmeas.run_post(lambda run: {"gain_db": 16.5, "nf_db": -0.25}, "post")
    assert capsys.readouterr().out.splitlines() == ["gain_db = 16.5", "nf_db = -0.25"]


def test_run_post_fails_on_missing_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        rfmeas.run_post(lambda run: {"x": rfmeas.read_wrdata(run / "rf_ac.txt").scale[0]}, "rf_post")
    assert "rf_post" in str(stop.value.code)
    assert stop.value.code != 0


def test_run_post_fails_on_unknown_vector(monkeypatch, cases, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases))
    with pytest.raises(SystemExit) as stop:
        rfmeas.run_post(lambda run: {"x": rfmeas.read_wrdata(run / "ac_good.txt")["v(nowhere)"][0]}, "post")
    assert "v(nowhere)" in str(stop.value.code)
    assert capsys.readouterr().out == ""
