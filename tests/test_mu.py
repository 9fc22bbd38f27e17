import numpy as np
import pytest

import rfmeas


def network(s11, s21, s12, s22, points=3):
    s = np.array([[s11, s12], [s21, s22]], dtype=complex)
    return rfmeas.two_port(
        np.linspace(2.40e9, 2.48e9, points),
        np.full(points, (s[0, 0] + 1) / 2),
        np.full(points, s[1, 0] / 2),
        np.full(points, s[0, 1] / 2),
        np.full(points, (s[1, 1] + 1) / 2),
    )


def test_matched_attenuator():
    # S11 = S22 = 0, so mu = 1 / |S12 S21|
    assert np.allclose(rfmeas.mu(network(0, 0.5, 0.5, 0)), 4.0, atol=1e-9)


def test_complex_case():
    # delta = -0.2 + 0.25j; S22 - conj(S11) delta = 0.375 - 0.1j
    expected = 0.75 / (np.sqrt(0.375**2 + 0.1**2) + 0.2)
    result = rfmeas.mu(network(0.5j, 2.0, 0.1, 0.5))
    assert np.allclose(result, expected, atol=1e-9)
    assert expected == pytest.approx(1.275284, abs=1e-6)


def test_active_case_below_one():
    # delta = -0.55; |0.5 + 0.275| = 0.775; mu = 0.75 / 1.575
    result = rfmeas.mu(network(0.5, 4.0, 0.2, 0.5))
    assert np.allclose(result, 10 / 21, atol=1e-9)
    assert np.all(result < 1)


def test_source_port_matters():
    # mu looks from port 1; swapping ports gives mu' = (1 - |S22|^2) / (...)
    forward = rfmeas.mu(network(0.2, 2.0, 0.1, 0.6))
    reverse = rfmeas.mu(network(0.6, 0.1, 2.0, 0.2))
    assert not np.allclose(forward, reverse)


def test_needs_two_port():
    import skrf

    one_port = skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="Hz"), s=[[[0.1]]], z0=50)
    with pytest.raises(rfmeas.MeasureError, match="two-port"):
        rfmeas.mu(one_port)
