import numpy as np
import pytest

from dewkay import mod_dc_post as post

VDD = 1.2
SLOT = 2.5e-9


def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert post.crossings(time, wave, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert post.crossings(time, wave, 0.25, rising=False) == pytest.approx([1.75])


def frame_record(pattern, dcin=0.0, late=0.0, far_drop=0.01, ib_end=0.7, start=0.38e-6, end=2.66e-6, s1_slope=0.0,
                 capture_delay=(0.2e-9,) * 4):
    """Synthetic record: windows in slot k of each 10 ns frame, bits settled half a slot early."""
    time = np.arange(start, end, 5e-12)
    frame = np.floor(time / (4 * SLOT)).astype(int)
    slot = np.floor(time / SLOT).astype(int) % 4
    table = {"time": time, "s1": 0.6 + s1_slope * (time - start), "vcm": np.full_like(time, 0.6)}
    table["ch"] = np.where(np.floor(time / (8 * SLOT)) % 2 == 0, VDD, 0.0)
    for k in range(4):
        table[f"w{k}"] = np.where(slot == k, VDD, 0.0)
        decided = time - (k * SLOT - SLOT / 2 + late)
        frame_of_bit = np.floor(decided / (4 * SLOT)).astype(int)
        bit = pattern[frame_of_bit % len(pattern), k]
        table[f"bit{k}"] = bit * VDD
        table[f"d{k}"] = (1 - bit) * VDD
        edge = (decided % (4 * SLOT)) < SLOT / 4
        table[f"sap{k}"] = np.where(edge, VDD, 0.0)
        table[f"san{k}"] = np.zeros_like(time)
        table[f"far{k}"] = np.where(bit == 1, far_drop, VDD - far_drop)
        captured = time - ((k + 0.5) * SLOT + capture_delay[k])
        table[f"word{k}"] = pattern[np.floor(captured / (4 * SLOT)).astype(int) % len(pattern), k] * VDD
    table["dclk"] = np.where(slot < 2, VDD, 0.0)
    values = dict(vdd=VDD, dcin=dcin, rfb1_ohm=20e3, ib_start=0.7, ib_end=ib_end, vrefn=0.0, vrefp=VDD)
    return table, values


def pattern_with_mean(mean, frames=192):
    ones = int(round(mean * frames * 4))
    flat = np.zeros(frames * 4, dtype=int)
    flat[:ones] = 1
    return np.random.default_rng(1).permutation(flat).reshape(frames, 4)


def test_window_middles_use_rising_then_falling_edge():
    table, _ = frame_record(pattern_with_mean(0.5))
    middles = post.window_middles(table["time"], table["w1"], VDD, post.COUNT_START, post.COUNT_END)
    assert len(middles) == 192
    # window 1 opens 2.5 ns into each frame, so its middle is 3.75 ns in
    assert np.allclose(middles % (4 * SLOT), 3.75e-9, atol=10e-12)


def test_error_known_answers():
    assert post.error_pct_fs(np.array([1, 1, 1, 0]), 0.5) == pytest.approx(0.0)
    assert post.error_pct_fs(np.array([1] * 19 + [0]), 0.5) == pytest.approx(40.0)
    assert post.error_pct_fs(np.array([1] * 19 + [0]), -0.5) == pytest.approx(140.0)
    with pytest.raises(post.ReadError):
        post.error_pct_fs(np.array([]), 0.0)


def test_decision_margin_takes_the_worst_in_both_orders():
    opens = [10.0, 20.0]
    assert post.decision_margin(opens, [[9.0, 9.5], [19.0]]) == pytest.approx(0.5)
    assert post.decision_margin(opens, [[9.0], [19.0, 19.5]]) == pytest.approx(0.5)
    assert post.decision_margin(opens, [[9.0], []]) == pytest.approx(-SLOT)


def test_gate_resistance_known_and_worst_in_both_orders():
    r = post.gate_resistance([0.01], [0.0], [0.6], 20e3)
    assert r == pytest.approx(20e3 * 0.01 / 0.59)
    high = post.gate_resistance([0.01, 0.02], [0.0, 0.0], [0.6, 0.6], 20e3)
    assert high == pytest.approx(post.gate_resistance([0.02, 0.01], [0.0, 0.0], [0.6, 0.6], 20e3))
    assert high == pytest.approx(20e3 * 0.02 / 0.58)
    # bit 0 drives the far end towards VREFP, so the drop is measured from above
    assert post.gate_resistance([1.19], [1.2], [0.6], 20e3) == pytest.approx(20e3 * 0.01 / 0.59)


def test_unsettled_nulling_loop_fails_and_settled_passes():
    pattern = pattern_with_mean(0.5)
    # S1 moving 0.15 mV per us: the halves of the 1.92 us counted record are 0.96 us apart
    assert post.analyse(*frame_record(pattern, s1_slope=150.0))["s1_drift_mv"] == pytest.approx(0.144, rel=0.03)
    assert post.analyse(*frame_record(pattern, s1_slope=-150.0))["s1_drift_mv"] == pytest.approx(-0.144, rel=0.03)
    for slope in (250.0, -250.0):
        with pytest.raises(post.ReadError, match="nulling"):
            post.analyse(*frame_record(pattern, s1_slope=slope))
    table, values = frame_record(pattern)
    del table["ch"]
    with pytest.raises(post.ReadError):
        post.analyse(table, values)


def test_analyse_synthetic_record():
    table, values = frame_record(pattern_with_mean(0.75), dcin=0.5)
    result = post.analyse(table, values)
    assert result["err_pct_fs"] == pytest.approx(0.0, abs=0.2)
    assert result["bit_mean"] == pytest.approx(0.75, abs=0.002)
    assert result["decision_margin_ns"] == pytest.approx(1.25, abs=0.02)
    assert result["gate_ohm"] == pytest.approx(20e3 * 0.01 / 0.59, rel=1e-3)
    assert result["s1_offset_mv"] == pytest.approx(0.0)

    table, values = frame_record(pattern_with_mean(0.76), dcin=0.5)
    assert post.analyse(table, values)["err_pct_fs"] == pytest.approx(2.0, abs=0.2)


def test_late_decision_is_negative():
    table, values = frame_record(pattern_with_mean(0.5), late=1.5e-9)
    assert post.analyse(table, values)["decision_margin_ns"] < 0


def test_unsettled_bias_fails():
    table, values = frame_record(pattern_with_mean(0.5), ib_end=0.71)
    with pytest.raises(post.ReadError, match="bias"):
        post.analyse(table, values)


def test_short_record_missing_column_and_garbled_read_fail():
    table, values = frame_record(pattern_with_mean(0.5), end=2.0e-6)
    with pytest.raises(post.ReadError):
        post.analyse(table, values)

    table, values = frame_record(pattern_with_mean(0.5))
    del table["far2"]
    with pytest.raises(post.ReadError, match="far2"):
        post.analyse(table, values)

    table, values = frame_record(pattern_with_mean(0.5))
    table["bit3"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(post.ReadError, match="between logic levels"):
        post.analyse(table, values)


def test_main_fails_on_missing_or_garbled_files(tmp_path, capsys):
    assert post.main(tmp_path) == 1
    (tmp_path / "mod_dc.txt").write_text("time w0\n0 1\n1 x\n2 3\n")
    (tmp_path / "mod_dc.values").write_text("vdd = 1.2\n")
    assert post.main(tmp_path) == 1
    (tmp_path / "mod_dc.txt").write_text("time w0\n0 1\n1 2\n2 3\n")
    (tmp_path / "mod_dc.values").write_text("vdd = \n")
    assert post.main(tmp_path) == 1
    assert "mod_dc post" in capsys.readouterr().err


def test_decision_more_than_half_a_slot_early_is_found():
    # the comparator clock leads its window by about 1.4 ns at tt
    table, values = frame_record(pattern_with_mean(0.5), late=-0.3e-9)
    assert post.analyse(table, values)["decision_margin_ns"] == pytest.approx(1.55, abs=0.02)


def test_captured_word_matches_and_gives_its_margins():
    table, values = frame_record(pattern_with_mean(0.75), dcin=0.5)
    result = post.analyse(table, values)
    assert result["capture_errors"] == 0
    assert result["capture_setup_ns"] == pytest.approx(1.05, abs=0.01)
    assert result["capture_hold_ns"] == pytest.approx(1.45, abs=0.01)


def test_word_captured_after_dclk_is_counted_as_errors():
    # path 3 captured 1.5 ns late changes just after DCLK, so the edge still sees the previous frame
    table, values = frame_record(pattern_with_mean(0.5), capture_delay=(0.2e-9, 0.2e-9, 0.2e-9, 1.5e-9))
    result = post.analyse(table, values)
    assert result["capture_errors"] > 50
    assert result["capture_hold_ns"] < 0.3
