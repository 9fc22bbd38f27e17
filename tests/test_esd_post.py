import importlib.util
from pathlib import Path

import pytest

import rfmeas

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parents[1] / "benches" / "esd_post.py"

spec = importlib.util.spec_from_file_location("esd_post", SCRIPT)
esd_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(esd_post)

Z0 = 50.0


def pad_voltage(admittance):
    """Pad of a shunt admittance on a 50 ohm line, port 2 loaded with 50 ohm, EMF 1 V."""
    load = 1 / (admittance + 1 / Z0)
    return load / (Z0 + load)


def write_junctions(folder, rows):
    lines = [" frequency         lcd_junction_ff   section_junction_ff"]
    lines += [f" {freq:.10e}  {lcd:.10e}  {section:.10e} " for freq, lcd, section in rows]
    (folder / "junctions.txt").write_text("\n".join(lines) + "\n")


def wide_run(folder):
    (folder / "run.sp").write_text((CASES / "noise_wide_run.sp").read_text())
    cells = (CASES / "noise_cells.spice").read_text() + (CASES / "noise_wide_cells.spice").read_text()
    (folder / "cells.spice").write_text(cells)


def test_susceptance_of_a_shunt():
    capacitive = esd_post.added_susceptance_ms(pad_voltage(10e-3j))
    inductive = esd_post.added_susceptance_ms(pad_voltage(-4e-3j))
    lossy = esd_post.added_susceptance_ms(pad_voltage(2e-3 + 6e-3j))
    assert capacitive == pytest.approx(10.0, rel=1e-9)
    assert inductive == pytest.approx(4.0, rel=1e-9)
    assert lossy == pytest.approx(6.0, rel=1e-9)
    assert esd_post.added_susceptance_ms(pad_voltage(0.0)) == pytest.approx(0.0, abs=1e-9)


def test_line_junctions_are_sections_times_one(tmp_path):
    wide_run(tmp_path)
    write_junctions(tmp_path, [(2.40e9, 700.0, 90.0), (2.44e9, 770.0, 112.0), (2.48e9, 800.0, 130.0)])
    assert esd_post.section_count(tmp_path) == 2
    caps = esd_post.junctions(tmp_path)
    assert caps["lcd"] == pytest.approx(770.0)
    assert caps["dist"] == pytest.approx(224.0)


def test_junctions_need_the_point_at_2_44_ghz(tmp_path):
    wide_run(tmp_path)
    write_junctions(tmp_path, [(2.40e9, 700.0, 90.0), (2.45e9, 770.0, 112.0)])
    with pytest.raises(rfmeas.MeasureError, match="no single point"):
        esd_post.junctions(tmp_path)


def test_junctions_file_missing(tmp_path):
    wide_run(tmp_path)
    with pytest.raises(rfmeas.MeasureError, match="cannot read"):
        esd_post.junctions(tmp_path)


def test_netlist_without_the_line(tmp_path):
    (tmp_path / "run.sp").write_text((CASES / "noise_run.sp").read_text())
    (tmp_path / "cells.spice").write_text((CASES / "noise_cells.spice").read_text())
    with pytest.raises(rfmeas.MeasureError, match="no esd_dist"):
        esd_post.section_count(tmp_path)


def test_unknown_top(tmp_path):
    with pytest.raises(rfmeas.MeasureError, match="unknown top 'narrow'"):
        esd_post.measure(tmp_path, "narrow")
