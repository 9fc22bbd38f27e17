import numpy as np
import pytest

import rfmeas

PAD_DB = -20 * np.log10(2)  # K = 2


@pytest.fixture(scope="module")
def pad(simulate):
    folder = simulate("attenuator.sp")
    port1 = rfmeas.read_wrdata(folder / "port1_fed.txt")
    port2 = rfmeas.read_wrdata(folder / "port2_fed.txt")
    noise = rfmeas.read_wrdata(folder / "noise.txt")
    network = rfmeas.two_port(
        port1.scale, port1["v(p1)"], port1["v(p2)"], port2["v(p1)"], port2["v(p2)"]
    )
    return port1, noise, network


def test_pad_s_parameters(pad):
    port1, _, network = pad
    assert len(port1) == 9
    assert np.allclose(rfmeas.db20(network.s[:, 1, 0]), PAD_DB, atol=0.01)
    assert np.allclose(rfmeas.db20(network.s[:, 0, 1]), PAD_DB, atol=0.01)
    assert np.all(np.abs(network.s[:, 0, 0]) < 0.001)
    assert np.all(np.abs(network.s[:, 1, 1]) < 0.001)
    assert np.all(network.s[:, 1, 0].real > 0)


def test_pad_gain(pad):
    port1, _, _ = pad
    gain = rfmeas.gain_db(port1["V(P2)"], 1.0)
    assert np.allclose(gain, PAD_DB, atol=0.01)


def test_pad_noise_figure(pad):
    _, noise, _ = pad
    assert noise.scale_name == "frequency"
    nf = rfmeas.noise_figure_db(noise["inoise_spectrum"])
    assert np.allclose(nf, -PAD_DB, atol=0.01)


def test_pad_mu(pad):
    _, _, network = pad
    assert np.allclose(rfmeas.mu(network), 4.0, rtol=1e-4)


def test_pad_band_edges(pad):
    port1, _, _ = pad
    mask = rfmeas.in_band(port1.scale)
    assert mask.all()
    assert port1.scale[0] == pytest.approx(2.40e9)
    assert port1.scale[-1] == pytest.approx(2.48e9)


def test_instance_temp_is_offset_by_tnom(simulate):
    # ngspice-45 puts a resistor given temp=16.85 at 317 K in .noise; dtemp
    # relative to the circuit temperature gives 290 K. Benches rely on dtemp.
    folder = simulate("source_temp.sp")
    noise = rfmeas.read_wrdata(folder / "noise.txt")
    kelvin = noise["inoise_spectrum"] ** 2 / (4 * 1.380649e-23 * 50)
    assert kelvin[0] == pytest.approx(290.0, rel=1e-4)

    given_temp = rfmeas.read_wrdata(folder / "noise_given_temp.txt")
    kelvin = given_temp["inoise_spectrum"] ** 2 / (4 * 1.380649e-23 * 50)
    assert kelvin[0] == pytest.approx(317.0, rel=1e-4)
