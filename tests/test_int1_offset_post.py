import numpy as np
import pytest

from dewkay import int1_offset_post as post
from dewkay.mod_dc_post import ReadError

VDD = 1.2
VCM = VDD / 2
RIN = 10e3
RF = 100e3
C1 = 1e-12
CNUL = 8e-12
PERIOD = 40e-9
SETTLED = 0.611          # V of NUL where the loop current is zero
SLOPE = 100e-6           # A/V, loop current against NUL
GAIN = 0.14              # S1 offset against NUL


def record(figure=-0.3, first=-2e-3, second=2e-3, move=110.5e-9, end=211e-9, step=20e-12, edge=10.81e-9,
           settling=0.0, tau=20e-9, nul_drift=0.0, tail=0.0):
    """A held-NUL record with the loop current and the DC error both linear in NUL.

    NUL sits first and then second away from SETTLED, where the error is figure. The
    probe current carries a square ripple locked to the chopper and, after the move, a settling tail
    of the given fraction of the current step. S1 carries 100 MHz window pulses.
    """
    time = np.arange(0.0, end, step)
    phase = ((time - edge) % PERIOD) / PERIOD
    chopper = np.where(phase < 0.5, 0.0, VDD)
    chopper[time < edge] = VDD
    after = time >= move
    nul = SETTLED + np.where(after, second, first) + nul_drift * time / PERIOD
    current = SLOPE * (SETTLED - nul) + np.where(phase < 0.5, 1e-6, -1e-6)
    current = current + after * settling * SLOPE * (first - second) * np.exp(-(time - move) / tau)
    error = figure - 140 * (nul - SETTLED)         # 0.14% FS per mV of NUL
    feedback = error / 100 * (VDD / 4) / RIN
    windows = 20e-3 * np.sin(2 * np.pi * 100e6 * time)
    s1 = VCM + GAIN * (nul - SETTLED) + 0.35e-3 + windows
    out1 = s1 - across_c1(time, feedback) + tail * np.exp(-time / (RF * C1))
    table = dict(time=time, s1=s1, out1=out1, vcm=np.full_like(time, VCM), ch=chopper, nul=nul, inul=current)
    values = dict(vdd=VDD, rin_ohm=RIN, rf_ohm=RF, c1_farad=C1, cnul_farad=CNUL, move_s=move)
    return table, values


def across_c1(time, feedback):
    """v(S1) - v(OUT1) that carries the given feedback current through Rf and C1 in parallel."""
    decay = np.exp(-np.diff(time) / (RF * C1))
    difference = np.empty_like(time)
    difference[0] = RF * feedback[0]
    for k, factor in enumerate(decay):
        difference[k + 1] = difference[k] * factor + RF * feedback[k + 1] * (1 - factor)
    return difference


# KNOWN ANSWERS

@pytest.mark.parametrize("figure", [-0.3, 0.25])
def test_planted_settled_point(figure):
    result = post.analyse(*record(figure=figure))
    assert result["offset_pct_fs"] == pytest.approx(figure, abs=0.002)
    assert result["nul_settled_mv"] == pytest.approx(1e3 * SETTLED, abs=0.01)
    assert result["s1_offset_mv"] == pytest.approx(0.35, abs=0.002)
    assert result["current_first_na"] == pytest.approx(200, abs=1)
    assert result["current_second_na"] == pytest.approx(-200, abs=1)


@pytest.mark.parametrize("first, second", [(-3e-3, 1e-3), (1e-3, -3e-3)])
def test_settled_point_off_centre_in_both_orders(first, second):
    # the settled point lies 1 mV from one hold and 3 mV from the other
    result = post.analyse(*record(figure=-0.3, first=first, second=second))
    assert result["offset_pct_fs"] == pytest.approx(-0.3, abs=0.002)
    assert result["nul_settled_mv"] == pytest.approx(1e3 * SETTLED, abs=0.01)
    assert result["span_mv"] == pytest.approx(4.0, abs=0.01)


def test_current_into_the_nul_capacitor_is_counted():
    # NUL creeping up by 0.05 mV a period takes 10 nA into 8 pF, which the probe does not carry
    table, values = record(nul_drift=0.05e-3)
    table["inul"] = table["inul"] - CNUL * 0.05e-3 / PERIOD
    counted = post.analyse(table, values)
    values["cnul_farad"] = 0.0
    missed = post.analyse(table, values)
    assert counted["current_first_na"] - missed["current_first_na"] == pytest.approx(10, abs=0.1)
    assert counted["nul_step_mv"] == pytest.approx(0.05, abs=0.001)
    assert counted["offset_pct_fs"] == pytest.approx(-0.3, abs=0.002)


@pytest.mark.parametrize("tail", [0.1, -0.1])
def test_rf_c1_tail_is_removed(tail):
    # OUT1 still relaxing from 100 mV with the Rf C1 time constant: the currents through Rf and into C1
    # cancel, so the figure is the settled one
    settled = post.analyse(*record())["offset_pct_fs"]
    relaxing, values = record(tail=tail)
    assert post.analyse(relaxing, values)["offset_pct_fs"] == pytest.approx(settled, abs=0.002)
    values["c1_farad"] = 0.0
    assert abs(post.analyse(relaxing, values)["offset_pct_fs"] - settled) > 0.02


def test_partial_last_period_is_left_out():
    whole = post.analyse(*record(end=211e-9))["offset_pct_fs"]
    partial = post.analyse(*record(end=211e-9 + 0.3 * PERIOD))["offset_pct_fs"]
    assert partial == pytest.approx(whole, abs=1e-4)


def test_interval_mean_known_answer():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 2.0, 2.0])
    assert post.interval_mean(time, wave, 0.0, 2.0) == pytest.approx(1.5)
    assert post.interval_mean(time, wave, 0.5, 1.5) == pytest.approx(1.75)


def test_periods_start_at_either_edge():
    table, _ = record()
    periods = post.chopper_periods(table["time"], table["ch"], VDD)
    assert periods[0] == pytest.approx([10.81e-9, 30.81e-9, 50.81e-9], abs=0.02e-9)
    assert periods[1] == pytest.approx([30.81e-9, 50.81e-9, 70.81e-9], abs=0.02e-9)
    before, last = post.hold_periods(periods, 0.0, 111e-9)
    assert before == pytest.approx([50.81e-9, 90.81e-9], abs=0.02e-9)
    assert last == pytest.approx([70.81e-9, 110.81e-9], abs=0.02e-9)


# INVALID MEASUREMENTS

@pytest.mark.parametrize("first, second", [(-3e-3, -1e-3), (1e-3, 3e-3)])
def test_holds_on_one_side_fail(first, second):
    with pytest.raises(ReadError, match="bracket"):
        post.analyse(*record(first=first, second=second))


def test_settling_current_fails():
    # a 60 ns tail of the whole current step still moves the current by 40 nA over the last half period
    with pytest.raises(ReadError, match="steady"):
        post.analyse(*record(settling=1.0, tau=60e-9))
    nearly = post.analyse(*record(settling=0.2, tau=20e-9))
    assert nearly["drift_pct_fs"] < post.DRIFT_TOLERANCE
    assert nearly["offset_pct_fs"] == pytest.approx(-0.3, abs=0.005)


@pytest.mark.parametrize("hold", [0, 1])
def test_moving_nul_in_either_hold_fails(hold):
    table, values = record()
    inside = (table["time"] >= values["move_s"]) == bool(hold)
    table["nul"] = table["nul"] + inside * 0.2e-3 * table["time"] / PERIOD
    with pytest.raises(ReadError, match="NUL"):
        post.analyse(table, values)


@pytest.mark.parametrize("hold", [0, 1])
def test_drifting_current_in_either_hold_fails(hold):
    # 40 nA over half a period is about 0.05% FS through the slope of this record
    table, values = record()
    start = values["move_s"] if hold else 0.0
    inside = (table["time"] >= values["move_s"]) == bool(hold)
    table["inul"] = table["inul"] + inside * 2e-9 * (table["time"] - start) / 1e-9
    with pytest.raises(ReadError, match="steady"):
        post.analyse(table, values)


def test_close_holds_fail():
    with pytest.raises(ReadError, match="apart"):
        post.analyse(*record(first=-0.2e-3, second=0.1e-3))


@pytest.mark.parametrize("move", [40e-9, 180e-9])
def test_short_hold_fails(move):
    with pytest.raises(ReadError, match="whole chopper periods"):
        post.analyse(*record(move=move))


def test_move_outside_the_record_fails():
    table, values = record()
    values["move_s"] = 300e-9
    with pytest.raises(ReadError, match="outside"):
        post.analyse(table, values)


def test_wrong_chopper_period_fails():
    table, values = record()
    table["ch"] = np.where((table["time"] % 20e-9) < 10e-9, VDD, 0.0)
    with pytest.raises(ReadError, match="period"):
        post.analyse(table, values)


def test_start_up_glitch_on_the_chopper_is_ignored():
    # the chopper latch may settle once in the first nanoseconds, before any period that is used
    table, values = record()
    glitch = (table["time"] > 1e-9) & (table["time"] < 3e-9)
    table["ch"] = np.where(glitch, 0.0, table["ch"])
    assert post.analyse(table, values)["offset_pct_fs"] == pytest.approx(-0.3, abs=0.002)


@pytest.mark.parametrize("column", ["inul", "nul", "s1"])
def test_missing_column_fails(column):
    table, values = record()
    del table[column]
    with pytest.raises(ReadError, match=column):
        post.analyse(table, values)


@pytest.mark.parametrize("key", ["move_s", "cnul_farad", "rf_ohm"])
def test_missing_value_fails(key):
    table, values = record()
    del values[key]
    with pytest.raises(ReadError, match=key):
        post.analyse(table, values)


# POST SCRIPT

NAMES = ["time", "s1", "out1", "vcm", "ch", "nul", "inul"]


def write(folder, table, values):
    np.savetxt(folder / "int1_offset.txt", np.column_stack([table[n] for n in NAMES]), header=" ".join(NAMES),
               comments="")
    (folder / "int1_offset.values").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))


def test_main_fails_on_missing_and_garbled_files(tmp_path, capsys):
    assert post.main(tmp_path) == 1
    table, values = record(step=100e-12)
    write(tmp_path, table, values)
    text = (tmp_path / "int1_offset.txt").read_text().splitlines()
    (tmp_path / "int1_offset.txt").write_text("\n".join(text[:500] + ["1e-7 0.6 nan 0.6 0 0.6 0"] + text[500:]))
    assert post.main(tmp_path) == 1
    (tmp_path / "int1_offset.txt").write_text("\n".join(text[:500] + ["1e-7 0.6 x 0.6 0 0.6 0"] + text[500:]))
    assert post.main(tmp_path) == 1
    write(tmp_path, table, values)
    (tmp_path / "int1_offset.values").write_text("vdd = 1.2\nmove_s = soon\n")
    assert post.main(tmp_path) == 1
    assert "offset_pct_fs" not in capsys.readouterr().out


def test_main_prints_the_figure(tmp_path, capsys):
    write(tmp_path, *record(figure=0.25, step=100e-12))
    assert post.main(tmp_path) == 0
    out = capsys.readouterr().out
    figure = float(out.split("offset_pct_fs = ")[1].split()[0])
    assert figure == pytest.approx(0.25, abs=0.003)
