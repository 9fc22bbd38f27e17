import numpy as np
import pytest

import rfmeas
from rfmeas import MeasureError
from rfmeas.rf import skrf

# L-pad, 25 ohm series from port 1 and 100 ohm shunt at port 2, between 50 ohm ports. With a 1 V EMF
# the port voltages are 7/13 and 4/13 fed from port 1, 4/13 and 6/13 fed from port 2, so:
S11 = 1 / 13
S21 = 8 / 13
S12 = 8 / 13
S22 = -1 / 13
FREQ = [0.1e9, 2.45e9, 10e9]

# touchstone_one_way.s2p, magnitude and degrees
ONE_WAY_FREQ = [1e9, 2.45e9, 10e9]
ONE_WAY = {
    (0, 0): (0.25, [30, 30, 30]),
    (1, 0): (0.5, [-90, -100, -110]),
    (0, 1): (0.125, [45, 45, 45]),
    (1, 1): (0.75, [180, 180, 180]),
}


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


@pytest.fixture
def pad():
    count = len(FREQ)
    return rfmeas.two_port(FREQ, [7 / 13] * count, [4 / 13] * count, [4 / 13] * count, [6 / 13] * count)


@pytest.fixture
def written(pad, tmp_path):
    return rfmeas.write_touchstone(pad, tmp_path / "pad.s2p", ["L-pad, 25 ohm series and 100 ohm shunt", "corner tt"])


# ROUND TRIP

@pytest.mark.parametrize("form", ["ri", "ma"])
def test_pad_round_trip(pad, tmp_path, form):
    path = rfmeas.write_touchstone(pad, tmp_path / "pad.s2p", "L-pad", form=form)
    network = rfmeas.read_touchstone(path)
    assert network.nports == 2
    assert np.array_equal(network.f, FREQ)
    assert np.allclose(network.s[:, 0, 0], S11, rtol=0, atol=1e-12)
    assert np.allclose(network.s[:, 1, 0], S21, rtol=0, atol=1e-12)
    assert np.allclose(network.s[:, 0, 1], S12, rtol=0, atol=1e-12)
    assert np.allclose(network.s[:, 1, 1], S22, rtol=0, atol=1e-12)
    assert np.all(network.z0 == 50)


def test_file_text(written):
    lines = written.read_text().splitlines()
    assert lines[:3] == [
        "! L-pad, 25 ohm series and 100 ohm shunt",
        "! corner tt",
        "! 3 points from 100000000.0 Hz to 10000000000.0 Hz",
    ]
    assert lines[3].split() == ["#", "Hz", "S", "RI", "R", "50.0"]
    assert len([line for line in lines if not line.startswith(("!", "#"))]) == 3


def test_hand_file(cases, tmp_path):
    network = rfmeas.read_touchstone(cases / "touchstone_one_way.s2p")
    assert np.allclose(network.f, ONE_WAY_FREQ, rtol=1e-12)
    for (row, column), (magnitude, degrees) in ONE_WAY.items():
        assert np.allclose(network.s[:, row, column], polar(magnitude, degrees), rtol=0, atol=1e-12)

    again = rfmeas.read_touchstone(rfmeas.write_touchstone(network, tmp_path / "again.s2p", "copy"))
    assert np.allclose(again.s, network.s, rtol=0, atol=1e-12)


# CUT FILES

def test_cut_at_line_boundary(written):
    text = written.read_text()
    written.write_text(text[: text.rstrip("\n").rfind("\n") + 1])
    with pytest.raises(MeasureError, match="2 points, its comment says 3; the file looks truncated"):
        rfmeas.read_touchstone(written)


def test_cut_mid_line(written):
    text = written.read_text()
    written.write_text(text[:-5])
    with pytest.raises(MeasureError, match="last line has no newline"):
        rfmeas.read_touchstone(written)


@pytest.mark.parametrize(
    "name, message",
    [
        ("touchstone_cut.s2p", "2 points, its comment says 3; the file looks truncated"),
        ("touchstone_cut_mid.s2p", "last line has no newline"),
        ("touchstone_garbled.s2p", r"line 6: '-1O0' is not a number"),
        ("touchstone_empty.s2p", "empty file"),
        ("touchstone_no_count.s2p", "0 comments give the point count"),
        ("touchstone_range.s2p", "data from 1e\\+09 to 9e\\+09 Hz, its comment says 1e\\+09 to 1e\\+10 Hz"),
        ("touchstone_ghz.s2p", r"line 3: option line '# GHz S MA R 50'"),
        ("touchstone_one_port.s2p", "line 4: 3 values, a two-port line holds 9"),
        ("touchstone_one_port.s1p", "not a two-port file"),
    ],
)
def test_bad_file(cases, name, message):
    with pytest.raises(MeasureError, match=message) as caught:
        rfmeas.read_touchstone(cases / name)
    assert name in str(caught.value)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read .*absent.s2p: No such file"):
        rfmeas.read_touchstone(tmp_path / "absent.s2p")


# REFUSED NETWORKS

def network_of(s, z0=50.0, freq=FREQ):
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=z0)


@pytest.mark.parametrize(
    "ports, message", [(1, "1 ports, a two-port is written"), (3, "3 ports, a two-port is written")]
)
def test_refuses_other_port_counts(tmp_path, ports, message):
    network = network_of(np.zeros((len(FREQ), ports, ports)))
    with pytest.raises(MeasureError, match=message):
        rfmeas.write_touchstone(network, tmp_path / "other.s2p", "")


@pytest.mark.parametrize("z0", [[50.0, 75.0], 50.0 + 1.0j, 0.0])
def test_refuses_z0(pad, tmp_path, z0):
    network = network_of(pad.s, z0=z0)
    with pytest.raises(MeasureError, match="z0 must be one real, positive value"):
        rfmeas.write_touchstone(network, tmp_path / "z0.s2p", "")
    assert not (tmp_path / "z0.s2p").exists()


def test_refuses_z0_over_frequency(pad, tmp_path):
    network = network_of(pad.s, z0=np.array([[50.0, 50.0], [50.0, 50.0], [50.0, 25.0]]))
    with pytest.raises(MeasureError, match="z0 must be one real, positive value"):
        rfmeas.write_touchstone(network, tmp_path / "z0.s2p", "")


def test_refuses_bad_data(pad, tmp_path):
    s = pad.s.copy()
    s[1, 1, 0] = np.nan
    with pytest.raises(MeasureError, match="S-parameters: holds NaN or inf"):
        rfmeas.write_touchstone(network_of(s), tmp_path / "nan.s2p", "")
    with pytest.raises(MeasureError, match="must end in .s2p"):
        rfmeas.write_touchstone(pad, tmp_path / "pad.txt", "")
    with pytest.raises(MeasureError, match="form 'db'"):
        rfmeas.write_touchstone(pad, tmp_path / "pad.s2p", "", form="db")
    with pytest.raises(MeasureError, match="would read as the point count"):
        rfmeas.write_touchstone(pad, tmp_path / "pad.s2p", "4 points from 1.0 Hz to 4.0 Hz")
    with pytest.raises(MeasureError, match="is not an skrf.Network"):
        rfmeas.write_touchstone(pad.s, tmp_path / "pad.s2p", "")
