import numpy as np
import pytest

from dewkay import tone

COUNT = 4096
PHASE = 2 * np.pi * tone.TONE_BIN * np.arange(COUNT) / COUNT + 0.3


def second_order_loop(u):
    """Ideal (1 - z^-1)^2 one-bit loop, decisions as 0/1."""
    x1 = x2 = 0.0
    bits = np.empty(len(u))
    for n, un in enumerate(u):
        v = 1.0 if x2 >= 0 else -1.0
        x1 += un - v
        x2 += x1 - 2 * v
        bits[n] = (v + 1) / 2
    return bits


def test_sine_with_known_noise():
    rng = np.random.default_rng(7)
    sigma = 1e-3
    samples = 0.5 * np.sin(PHASE) + rng.normal(0, sigma, COUNT)
    figures = tone.analyse(samples)
    band_bins = COUNT // (2 * tone.OSR) - 1 - 3        # bins 2..32 less the tone's three
    expected = 10 * np.log10(0.125 / (sigma ** 2 * band_bins / (COUNT / 2)))
    assert figures["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_harmonics_are_told_apart():
    samples = np.sin(PHASE) + 1e-3 * np.sin(2 * PHASE) + 1e-4 * np.sin(3 * PHASE)
    figures = tone.analyse(samples)
    assert figures["hd2_dbc"] == pytest.approx(-60, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-80, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(-10 * np.log10(1e-6 + 1e-8), abs=0.1)


def test_ideal_loop_and_swapped_path_order():
    bits = second_order_loop(0.5 * np.sin(PHASE))
    slot = np.arange(COUNT) * 2.5e-9
    times = [slot[k::4] for k in range(4)]
    paths = [bits[k::4] for k in range(4)]
    right = tone.analyse(tone.merge(times, paths))
    swapped = tone.analyse(tone.merge([times[1], times[0], times[2], times[3]], paths))
    assert right["sndr_db"] > 60
    assert swapped["sndr_db"] < right["sndr_db"] - 20


@pytest.mark.parametrize("record", [np.zeros(100), np.full(COUNT, np.nan), np.ones(COUNT)])
def test_short_garbled_or_empty_record_fails(record):
    with pytest.raises(tone.ToneError):
        tone.analyse(record)


def test_merge_without_paths_fails():
    with pytest.raises(tone.ToneError):
        tone.merge([], [])
