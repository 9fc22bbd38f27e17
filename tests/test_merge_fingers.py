import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parents[1] / "layout" / "merge_rf_fingers.py"

spec = importlib.util.spec_from_file_location("merge_rf_fingers", SCRIPT)
merge_rf_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_rf_fingers)


def read(name):
    return (CASES / name).read_text()


def merged_device(text):
    lines = [line for line in text.splitlines() if line.startswith("XM1")]
    assert len(lines) == 1
    fields = lines[0].split()
    return fields[1:5], dict(field.split("=") for field in fields[6:])


def test_two_fingers_become_one_device():
    text = merge_rf_fingers.merge(read("fingers_schematic.spice"), read("fingers_extracted.spice"))
    nodes, sizes = merged_device(text)
    assert nodes == ["out", "IN", "VSS", "VSS"]
    assert float(sizes["w"]) == pytest.approx(20e-6)
    assert sizes["ng"] == "2"
    # X1 has drain and source exchanged, so its source side counts as drain
    assert float(sizes["ad"]) == pytest.approx(3e-12)
    assert float(sizes["as"]) == pytest.approx(8e-12)
    assert float(sizes["pd"]) == pytest.approx(20e-6)
    assert float(sizes["ps"]) == pytest.approx(34e-6)
    assert "X0 " not in text and "X1 " not in text
    assert "X2 IN VSS cap_cmim" in text and "Cw0 IN out" in text
    assert text.index("XM1") < text.index(".ends")


def test_missing_finger_fails():
    extracted = "\n".join(line for line in read("fingers_extracted.spice").splitlines() if not line.startswith("X1"))
    with pytest.raises(merge_rf_fingers.NetlistError, match="1 fingers"):
        merge_rf_fingers.merge(read("fingers_schematic.spice"), extracted)


def test_stray_rf_device_fails():
    extracted = read("fingers_extracted.spice").replace(
        "X2 IN VSS cap_cmim", "X3 VDD IN VDD VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u rfmode=1\nX2 IN VSS cap_cmim")
    with pytest.raises(merge_rf_fingers.NetlistError, match="X3"):
        merge_rf_fingers.merge(read("fingers_schematic.spice"), extracted)


def test_garbled_size_fails():
    extracted = read("fingers_extracted.spice").replace("ad=2p", "ad=2q")
    with pytest.raises(merge_rf_fingers.NetlistError, match="2q"):
        merge_rf_fingers.merge(read("fingers_schematic.spice"), extracted)
