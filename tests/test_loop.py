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


# OP-AMP FIGURES PER CORNER

TABLE = [["tt", "52.6", "365", "41.2", "315"],
         ["ss_cold", "53.6", "209", "42.3", "205"],
         ["ff_hot", "49.6", "336", "40.0", "429"]]


def test_opamp_table_gives_each_corner_its_own_figures():
    table = loop.parse_opamps(TABLE)
    assert table["ss_cold"] == loop.OpAmps(53.6, 209.0, 42.3, 205.0)
    circuit = loop.OpAmps(40.0, 300.0, 20.0, 600.0).circuit(loop.Circuit())
    assert (circuit.gain1, circuit.gain2) == pytest.approx((100.0, 10.0))
    assert (circuit.gbw1, circuit.gbw2) == pytest.approx((300e6, 600e6))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_missing_corner_fails(corner):
    with pytest.raises(ValueError, match=corner):
        loop.parse_opamps([entry for entry in TABLE if entry[0] != corner])


@pytest.mark.parametrize("figure", ["abc", "nan", "-41.2", "0", "3l5"])
def test_garbled_figure_fails(figure):
    table = [list(entry) for entry in TABLE]
    table[1][4] = figure
    with pytest.raises(ValueError, match="ss_cold"):
        loop.parse_opamps(table)


def test_repeated_or_unknown_corner_fails():
    with pytest.raises(ValueError, match="twice"):
        loop.parse_opamps(TABLE + [TABLE[0]])
    with pytest.raises(ValueError, match="ss_hot"):
        loop.parse_opamps(TABLE + [["ss_hot", "40", "300", "40", "600"]])


def test_command_line_without_a_corner_fails():
    with pytest.raises(SystemExit):
        loop.main(["--opamps", *TABLE[0], "--opamps", *TABLE[1]])


def test_worst_case_in_both_orders():
    low = dict(noise_dbfs=-75.0, swing1_v=0.10, swing2_v=0.25)
    high = dict(noise_dbfs=-68.0, swing1_v=0.28, swing2_v=0.05)
    off_corner = dict(noise_dbfs=-60.0, swing1_v=0.01, swing2_v=0.01)   # noise counts at a corner's own RC only
    checks = {("tt", 1.00): low, ("ff_hot", 0.82): high, ("ss_cold", 0.82): off_corner}
    assert loop.worst(checks) == pytest.approx((0.28, -68.0))
    assert loop.worst(dict(reversed(list(checks.items())))) == pytest.approx((0.28, -68.0))
    checks = {("tt", 1.00): high, ("ff_hot", 0.82): low}
    assert loop.worst(checks) == pytest.approx((0.28, -68.0))


def test_slow_second_opamp_costs_noise_at_its_corner():
    circuit = loop.design(2.5)["chosen"]
    fast = loop.OpAmps(60.0, 500.0, 40.0, 1000.0)
    slow = loop.OpAmps(60.0, 500.0, 40.0, 100.0)
    checks = loop.corners(circuit, {"tt": fast, "ss_cold": slow}, vr=0.54)
    assert checks[("ss_cold", 1.20)]["noise_dbfs"] > checks[("tt", 1.20)]["noise_dbfs"] + 3


def test_capacitor_across_rz_delays_the_direct_term():
    circuit = loop.Circuit(rfb2=118e3, rz=6.46e3, c2=0.25e-12, **IDEAL_OPAMPS)
    a, b, c = circuit.coefficients()
    tz = circuit.rz * circuit.c2 / loop.TS
    tau = circuit.rz * 100e-15 / loop.TS
    settled = 1 - np.exp(-0.5 / tau)

    # Rz || Cz low-passes both the step of the feedback current and the ramp from OUT1.
    expected = a / 8 + (b - a * tz) / 2 + a * tz * (0.5 - tau * settled) + c * settled
    with_cz = loop.pulse_response(dataclasses.replace(circuit, cz=100e-15), 4)
    assert with_cz[0] == pytest.approx(expected, rel=1e-4)
    assert loop.pulse_response(dataclasses.replace(circuit, cz=1e-20), 4) == pytest.approx(
        loop.pulse_response(circuit, 4), rel=1e-4)


def test_pick_prefers_the_lower_peak_within_the_tie():
    near = [dict(peak=2.5, swing=0.20, worst=-70.0), dict(peak=2.875, swing=0.22, worst=-70.8)]
    far = [dict(peak=2.5, swing=0.20, worst=-70.0), dict(peak=2.875, swing=0.22, worst=-71.5)]
    for results, peak in ((near, 2.5), (far, 2.875)):
        assert loop.pick(results)["peak"] == peak
        assert loop.pick(results[::-1])["peak"] == peak


def test_pick_skips_a_swing_out_of_range():
    results = [dict(peak=2.5, swing=0.31, worst=-72.0), dict(peak=2.75, swing=0.29, worst=-69.0)]
    assert loop.pick(results)["peak"] == 2.75
    assert loop.pick(results[::-1])["peak"] == 2.75
    with pytest.raises(RuntimeError):
        loop.pick([dict(peak=2.5, swing=0.31, worst=-72.0)])
