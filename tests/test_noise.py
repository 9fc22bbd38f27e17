import pytest

import rfmeas
from rfmeas.noise import classify, device_noise

EXPECTED = {
    "source": 40.0, "m1": 20.0, "m2": 10.0, "lg": 7.0, "ls": 3.0, "ld": 2.0,
    "rl": 8.0, "bias": 2.0, "esd": 5.0, "rest": 3.0, "sum": 100.0,
}


@pytest.fixture
def netlist(cases):
    return rfmeas.read_netlist(cases / "noise_run.sp", cases / "noise_cells.spice")


def test_known_split(cases, netlist):
    shares = rfmeas.noise_shares(cases / "noise_split_raw.txt", netlist)
    assert shares.keys() == EXPECTED.keys()
    for name, value in EXPECTED.items():
        assert shares[name] == pytest.approx(value, abs=1e-6), name


def test_parts_left_out(cases):
    totals, total = device_noise(cases / "noise_split_raw.txt")
    assert total == pytest.approx(1e-9)
    assert "n.xdut.xcore.x0.nsg13_lv_nmos" in totals
    assert "rsource" in totals and "rsource_thermal" not in totals
    assert not [device for device in totals if "_rgate" in device or " " in device]
    assert len(totals) == 19


def test_extracted_core_by_nets(netlist):
    group = classify(netlist)
    assert group("n.xdut.xcore.x0.nsg13_lv_nmos") == "m1"
    assert group("n.xdut.xcore.x1.nsg13_lv_nmos") == "m1"
    assert group("n.xdut.xcore.x2.nsg13_lv_nmos") == "m2"
    assert group("n.xdut.xcore.x3.nsg13_lv_nmos") == "m2"
    assert group("n.xdut.xcore.x4.nr1") == "rl"
    assert group("n.xdut.xcore.x5.nr1") == "rest"
    assert group("r.xdut.xlg.rser") == "lg"
    assert group("r.xdut.xesd.xlt1.rser") == "esd"
    assert group("rsource") == "source"


def test_distributed_line_is_esd(cases):
    wide = rfmeas.read_netlist(cases / "noise_wide_run.sp", cases / "noise_cells.spice", cases / "noise_wide_cells.spice")
    group = classify(wide)
    assert group("r.xdut.xesd.xl1.rser") == "esd"
    assert group("n.xdut.xesd.xs0.xds1.nsg13_lv_nmos") == "esd"
    assert group("n.xdut.xesd.xs1.xds2.nsg13_lv_pmos") == "esd"
    assert group("r.xdut.xlg.rser") == "lg"
    assert group("n.xdut.xcore.x2.nsg13_lv_nmos") == "m2"


def test_device_in_no_group(netlist):
    group = classify(netlist)
    assert group("n.xdut.xclamp.xm1.nsg13_lv_nmos") == "rest"
    assert group("rsupply") == "rest"


def test_device_not_in_netlist(netlist):
    group = classify(netlist)
    with pytest.raises(rfmeas.MeasureError, match="no 'xnowhere' in lerret_tank"):
        group("n.xdut.xnowhere.xm1.nsg13_lv_nmos")
    with pytest.raises(rfmeas.MeasureError, match="no 'rsink' in the top level"):
        group("rsink")


def test_core_without_gate_transistor(cases, tmp_path):
    cells = (cases / "noise_cells.spice").read_text().replace(" GATE SRC VSS sg13", " G1 SRC VSS sg13")
    cells = cells.replace("SRC GATE a_120", "SRC G1 a_120")
    (tmp_path / "cells.spice").write_text(cells)
    netlist = rfmeas.read_netlist(cases / "noise_run.sp", tmp_path / "cells.spice")
    with pytest.raises(rfmeas.MeasureError, match="no transistor has its gate on GATE"):
        rfmeas.noise_shares(cases / "noise_split_raw.txt", netlist)


def test_shares_must_add_up(cases, netlist):
    with pytest.raises(rfmeas.MeasureError, match="add up to 204.08%"):
        rfmeas.noise_shares(cases / "noise_sum_off_raw.txt", netlist)


@pytest.mark.parametrize(
    "name, message",
    [
        ("noise_garbled_raw.txt", r"'onoise_n.xdut.xesd.xdiodes.xdp1.nsg13_lv_pmos': '5.000000000000001Z-11' is not a number"),
        ("noise_truncated_raw.txt", "26 numbers, 1 points of 29 variables need 30"),
        ("empty.txt", "empty file"),
        ("ac_good.txt", "no readable variable and point counts"),
        ("absent_raw.txt", "cannot read"),
    ],
)
def test_bad_noise_file(cases, netlist, name, message):
    with pytest.raises(rfmeas.MeasureError, match=message):
        rfmeas.noise_shares(cases / name, netlist)


def test_garbled_netlist(cases, tmp_path):
    cells = (cases / "noise_cells.spice").read_text().replace(".ends rail_clamp", "")
    (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(rfmeas.MeasureError, match="cells.spice: .subckt without .ends"):
        rfmeas.read_netlist(cases / "noise_run.sp", tmp_path / "cells.spice")
    with pytest.raises(rfmeas.MeasureError, match="cannot read"):
        rfmeas.read_netlist(cases / "noise_run.sp", tmp_path / "absent.spice")
