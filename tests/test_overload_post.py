import numpy as np
import pytest

from dewkay import mod_dc_post, overload_post


def test_settled_stream_recovers_at_once():
    assert overload_post.recovery_frames(np.full(100, 2)) == 0


def test_recovery_counts_the_frames_before_the_last_bad_mean():
    sums = np.concatenate([np.full(10, 4), np.full(100, 2)])
    # The 32-frame mean starting at frame n holds 10 - n frames of all ones until n = 10.
    assert overload_post.recovery_frames(sums) == 10


def test_low_and_high_overshoot_count_alike():
    high = np.concatenate([np.full(20, 4), np.full(100, 2)])
    low = np.concatenate([np.full(20, 0), np.full(100, 2)])
    assert overload_post.recovery_frames(high) == overload_post.recovery_frames(low) == 20


def test_one_bit_off_in_a_mean_is_within_tolerance():
    sums = np.full(100, 2)
    sums[50] = 3
    assert overload_post.recovery_frames(sums) == 0


def test_stream_that_never_recovers_fails():
    with pytest.raises(mod_dc_post.ReadError):
        overload_post.recovery_frames(np.concatenate([np.full(50, 2), np.full(50, 4)]))


def test_short_record_fails():
    with pytest.raises(mod_dc_post.ReadError):
        overload_post.recovery_frames(np.full(20, 2))


def test_missing_column_fails():
    table = {"time": np.linspace(0, 4e-6, 10), "vcm": np.zeros(10)}
    with pytest.raises(mod_dc_post.ReadError):
        overload_post.analyse(table, {"vdd": 1.2})
