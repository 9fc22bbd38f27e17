import numpy as np
import pytest

import rfmeas

# L-pad (25 ohm series, 100 ohm shunt at port 2) with 10 mS from v(p1) into
# port 2. Nodal analysis with 50 ohm ports and a 1 V EMF gives:
S11 = 3 / 11
S21 = 10 / 11
S12 = 8 / 11
S22 = 1 / 11


@pytest.fixture(scope="module")
def runs(simulate):
    folder = simulate("active_two_port.sp")
    return rfmeas.read_wrdata(folder / "port1_fed.txt"), rfmeas.read_wrdata(folder / "port2_fed.txt")


def test_hand_values(runs):
    port1, port2 = runs
    network = rfmeas.two_port(
        port1.scale, port1["v(p1)"], port1["v(p2)"], port2["v(p1)"], port2["v(p2)"]
    )
    assert np.allclose(network.s[:, 0, 0], S11, atol=1e-6)
    assert np.allclose(network.s[:, 1, 0], S21, atol=1e-6)
    assert np.allclose(network.s[:, 0, 1], S12, atol=1e-6)
    assert np.allclose(network.s[:, 1, 1], S22, atol=1e-6)
    assert not np.allclose(network.s[:, 0, 0], network.s[:, 1, 1])
    assert network.z0[0, 0] == 50


def test_swapped_roles(runs):
    port1, port2 = runs
    swapped = rfmeas.two_port(
        port1.scale, port2["v(p2)"], port2["v(p1)"], port1["v(p2)"], port1["v(p1)"]
    )
    assert np.allclose(swapped.s[:, 0, 0], S22, atol=1e-6)
    assert np.allclose(swapped.s[:, 1, 1], S11, atol=1e-6)
    assert np.allclose(swapped.s[:, 1, 0], S12, atol=1e-6)
    assert np.allclose(swapped.s[:, 0, 1], S21, atol=1e-6)


def test_emf_scaling():
    freq = [1e9, 2e9]
    network = rfmeas.two_port(freq, [1.0, 1.0], [0.5, 0.5], [0.5, 0.5], [0.0, 0.0], emf=2.0)
    assert np.allclose(network.s[:, 0, 0], 0.0)
    assert np.allclose(network.s[:, 1, 0], 0.5)
    assert np.allclose(network.s[:, 1, 1], -1.0)
    assert np.allclose(network.f, freq)


def test_two_port_rejects_bad_input():
    with pytest.raises(rfmeas.MeasureError, match="length mismatch"):
        rfmeas.two_port([1e9, 2e9], [0.5], [0.5, 0.5], [0.5, 0.5], [0.5, 0.5])
    with pytest.raises(rfmeas.MeasureError, match="does not increase"):
        rfmeas.two_port([2e9, 1e9], [0.5] * 2, [0.5] * 2, [0.5] * 2, [0.5] * 2)
    with pytest.raises(rfmeas.MeasureError, match="NaN"):
        rfmeas.two_port([1e9, 2e9], [0.5, np.nan], [0.5] * 2, [0.5] * 2, [0.5] * 2)
