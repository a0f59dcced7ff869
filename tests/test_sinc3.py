import numpy as np
import pytest

from dewkay import sinc3

FULL_SCALE = sinc3.LENGTH ** sinc3.ORDER


def registers(stream, width=sinc3.WIDTH):
    """Integrators and combs in wrap-around arithmetic, as the RTL holds them."""
    mask = (1 << width) - 1
    integ = [0, 0, 0]
    last = [0, 0, 0]
    out = []
    for n, bit in enumerate(stream):
        integ[0] = (integ[0] + int(bit)) & mask
        integ[1] = (integ[1] + integ[0]) & mask
        integ[2] = (integ[2] + integ[1]) & mask
        if n % sinc3.LENGTH == sinc3.PHASE:
            value = integ[2]
            for stage in range(3):
                value, last[stage] = (value - last[stage]) & mask, value
            out.append(value)
    return np.array(out)


def test_impulse_gives_the_coefficients():
    stream = np.zeros(400, dtype=np.int64)
    stream[0] = 1
    taps = sinc3.filtered(stream)
    assert taps[:190].tolist() == sinc3.coefficients().tolist()
    assert taps[190:].sum() == 0
    assert taps.sum() == FULL_SCALE
    assert taps[94] == taps[95] == taps.max()


def test_ones_give_full_scale_once_filled():
    out = sinc3.decimate(np.ones(16 * sinc3.LENGTH, dtype=np.int64))
    assert out[2:].tolist() == [FULL_SCALE] * (len(out) - 2)
    assert out[:2].tolist() == [sinc3.filtered(np.ones(64))[63], sinc3.filtered(np.ones(128))[127]]


def test_dc_pattern_gives_its_density():
    stream = np.tile([1, 1, 0, 1, 0, 0, 1, 0], 128)
    out = sinc3.decimate(stream)
    assert out[3:].tolist() == [FULL_SCALE // 2] * (len(out) - 3)


def test_wrap_around_registers_are_exact():
    rng = np.random.default_rng(11)
    for density in (0.02, 0.5, 0.98):
        stream = (rng.random(64 * 40) < density).astype(np.int64)
        assert registers(stream).tolist() == sinc3.decimate(stream).tolist()


def test_one_bit_less_is_not_enough():
    stream = np.ones(64 * 8, dtype=np.int64)
    assert registers(stream, sinc3.WIDTH - 1).tolist() != sinc3.decimate(stream).tolist()


def test_sndr_of_a_sine_in_known_noise():
    rng = np.random.default_rng(5)
    count, sigma = 8192, 1e-3
    samples = 0.5 * np.sin(2 * np.pi * 0.0371 * np.arange(count)) + rng.normal(0, sigma, count)
    expected = 10 * np.log10(0.125 / sigma ** 2)
    assert sinc3.sndr_db(samples, 1) == pytest.approx(expected, abs=0.5)
    assert sinc3.sndr_db(samples, 8) == pytest.approx(expected + 10 * np.log10(8), abs=0.7)


def test_frames_round_trip(tmp_path):
    stream = np.array([0, 1, 1, 0, 1, 0, 0, 0], dtype=np.int64)
    path = tmp_path / "bits.txt"
    sinc3.write_frames(path, stream)
    assert path.read_text() == "0110\n1000\n"
    assert sinc3.read_frames(path).reshape(-1).tolist() == stream.tolist()


def test_a_malformed_frame_is_refused(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0110\n102\n")
    with pytest.raises(sinc3.BenchError, match=":2:"):
        sinc3.read_frames(path)
