import dataclasses

import numpy as np
import pytest
from scipy import signal

from dewkay import loop

IDEAL_OPAMPS = dict(gain1=1e7, gain2=1e7, gbw1=1e14, gbw2=1e14)


def test_double_zero_ntf_gives_the_textbook_coefficients():
    assert loop.ideal_coefficients(np.array([1.0, 0.0, 0.0])) == pytest.approx((1.0, 2.0, 0.875))


def test_realisation_of_the_double_zero_ntf():
    k2, tz = loop.realisation(1.0, 2.0, 0.875, k1=0.075, g=0.5)
    assert tz == pytest.approx((2 - np.sqrt(0.5)) / 2)
    assert k2 == pytest.approx(0.0375 * (2 - tz))


def test_ntf_peak_gain():
    den = loop.ntf_denominator(2.75)
    _, h = signal.freqz([1, -2, 1], den, worN=4096)
    assert np.max(np.abs(h)) == pytest.approx(2.75, rel=1e-3)


def test_sampled_pulse_response_with_half_slot_delay():
    circuit = loop.Circuit(rfb2=118e3, rz=6.46e3, c2=0.25e-12, **IDEAL_OPAMPS)
    a, b, c = circuit.coefficients()
    assert loop.pulse_response(circuit, 8) == pytest.approx(loop.ideal_pulse_response(a, b, c, 8), rel=1e-4)


def test_stable_loop_tracks_dc():
    design = loop.design(2.5)
    bits, _, _ = loop.simulate(design["chosen"], np.full(4000, 0.5))
    assert np.mean(bits[200:]) == pytest.approx(0.5, abs=0.01)


def test_swapped_comparator_sign_fails():
    circuit = dataclasses.replace(loop.design(2.5)["chosen"], sign=-1.0)
    with pytest.raises(RuntimeError):
        loop.simulate(circuit, np.full(4000, 0.25))


def test_inband_noise_of_a_known_spectrum():
    n = 8192
    x = loop.tone(n, amplitude_dbfs=0.0)
    noise = 1e-3 * np.random.default_rng(0).standard_normal(n)
    got = loop.inband_noise_db(x + noise)
    expected = 10 * np.log10(1e-6 / 64 / 0.5)   # white noise power in band against a full-scale sine
    assert got == pytest.approx(expected, abs=1.0)
