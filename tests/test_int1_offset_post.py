import numpy as np
import pytest

from dewkay import int1_offset_post as post
from dewkay.mod_dc_post import ReadError

VDD = 1.2
VCM = VDD / 2
RIN = 10e3
RFB1 = 20.64e3
RF = 100e3
C1 = 1e-12
PERIOD = 40e-9


def record(offset=0.0, current=0.0, end=0.565e-6, ripple=10e-3, nul_drift=0.0, step=20e-12, tail=0.0):
    """S1 and OUT1 of the integrator with Rf across C1, VIN at VCM and all four Rfb1 at VCM on average.

    KCL at S1 gives v(S1) - v(OUT1) = Rf*(current - offset*(1/Rin + 4/Rfb1)). A square ripple locked to
    the chopper and 100 MHz window pulses ride on both nodes.
    """
    time = np.arange(0.0, end, step)
    phase = (time % PERIOD) / PERIOD
    chopper = np.where(phase < 0.5, VDD, 0.0)
    locked = np.where(phase < 0.5, ripple, -ripple / 3)          # not zero-mean over a half period
    windows = 20e-3 * np.sin(2 * np.pi * 100e6 * time)
    s1 = VCM + offset + windows
    out1 = s1 - RF * (current - offset * (1 / RIN + 4 / RFB1)) - locked + ripple / 3 + tail * np.exp(-time / (RF * C1))
    nul = 0.7 + 3e-3 * np.abs(phase - 0.5) + nul_drift * time / PERIOD
    table = dict(time=time, s1=s1, out1=out1, vcm=np.full_like(time, VCM), ch=chopper, nul=nul)
    values = dict(vdd=VDD, rin_ohm=RIN, rf_ohm=RF, c1_farad=C1)
    return table, values


@pytest.mark.parametrize("sign", [1, -1])
def test_planted_current(sign):
    table, values = record(current=sign * 10e-9)
    result = post.analyse(table, values)
    assert result["offset_pct_fs"] == pytest.approx(sign * 0.0333, abs=0.0005)


@pytest.mark.parametrize("sign", [1, -1])
def test_planted_offset(sign):
    table, values = record(offset=sign * 1e-3)
    result = post.analyse(table, values)
    # a positive offset at S1 draws current through Rin and the four Rfb1, so OUT1 rises above S1
    assert result["offset_pct_fs"] == pytest.approx(-sign * 0.979, abs=0.002)
    assert result["s1_offset_mv"] == pytest.approx(sign * 1.0, abs=0.01)


def test_partial_period_is_left_out():
    whole, values = record(offset=1e-3, end=0.565e-6)
    partial, _ = record(offset=1e-3, end=0.565e-6 + 0.3 * PERIOD)
    first = post.analyse(whole, values)["offset_pct_fs"]
    second = post.analyse(partial, values)["offset_pct_fs"]
    assert second == pytest.approx(first, abs=1e-4)
    # the locked ripple would move a mean over the partial period by far more than that
    edges = post.whole_periods(partial["time"], partial["ch"], VDD, post.AVERAGE_START)
    difference = partial["s1"] - partial["out1"]
    naive = post.interval_mean(partial["time"], difference, edges[0], partial["time"][-1])
    assert abs(100 * RIN * naive / RF / (VDD / 4) - first) > 0.01


@pytest.mark.parametrize("tail", [0.1, -0.1])
def test_rf_c1_tail_is_removed(tail):
    # OUT1 still relaxing from 100 mV with the Rf C1 time constant: the current through Rf and the
    # current into C1 cancel, so the figure is the settled one
    settled = post.analyse(*record(current=10e-9))["offset_pct_fs"]
    relaxing, values = record(current=10e-9, tail=tail)
    assert post.analyse(relaxing, values)["offset_pct_fs"] == pytest.approx(settled, abs=0.002)
    values["c1_farad"] = 0.0
    assert abs(post.analyse(relaxing, values)["offset_pct_fs"] - settled) > 0.02


def test_interval_mean_known_answer():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 2.0, 2.0])
    assert post.interval_mean(time, wave, 0.0, 2.0) == pytest.approx(1.5)
    assert post.interval_mean(time, wave, 0.5, 1.5) == pytest.approx(1.75)


def test_unsettled_nul_fails():
    table, values = record(nul_drift=1e-3)
    with pytest.raises(ReadError, match="NUL"):
        post.analyse(table, values)


@pytest.mark.parametrize("at", [0.41e-6, 0.53e-6])
def test_one_unsettled_period_fails_first_or_last(at):
    table, values = record()
    table["nul"] = table["nul"] + 1e-3 * (table["time"] > at)
    with pytest.raises(ReadError, match="NUL"):
        post.analyse(table, values)


def test_short_record_fails():
    table, values = record(end=0.5e-6)
    with pytest.raises(ReadError, match="periods"):
        post.analyse(table, values)


def test_wrong_chopper_period_fails():
    table, values = record()
    table["ch"] = np.where((table["time"] % 20e-9) < 10e-9, VDD, 0.0)
    with pytest.raises(ReadError, match="period"):
        post.analyse(table, values)


def test_missing_column_and_value_fail():
    table, values = record()
    del table["nul"]
    with pytest.raises(ReadError, match="nul"):
        post.analyse(table, values)
    table, values = record()
    del values["rf_ohm"]
    with pytest.raises(ReadError, match="rf_ohm"):
        post.analyse(table, values)


def test_main_fails_on_missing_and_garbled_files(tmp_path, capsys):
    assert post.main(tmp_path) == 1
    (tmp_path / "int1_offset.txt").write_text("time s1 out1 vcm ch nul\n0 0.6 0.6 0.6 0 0.7\n1e-9 0.6 nan\n")
    (tmp_path / "int1_offset.values").write_text("vdd = 1.2\nrin_ohm = 1e4\nrf_ohm = 1e5\nc1_farad = 1e-12\n")
    assert post.main(tmp_path) == 1
    (tmp_path / "int1_offset.txt").write_text("time s1 out1 vcm ch nul\n0 0.6 0.6 0.6 0 0.7\n1e-9 0.6 x 0.6 0 0.7\n")
    assert post.main(tmp_path) == 1
    assert "figure" not in capsys.readouterr().out
    assert "offset_pct_fs" not in capsys.readouterr().out


def test_main_prints_the_figure(tmp_path, capsys):
    table, values = record(current=10e-9, step=100e-12)
    names = ["time", "s1", "out1", "vcm", "ch", "nul"]
    rows = np.column_stack([table[n] for n in names])
    np.savetxt(tmp_path / "int1_offset.txt", rows, header=" ".join(names), comments="")
    (tmp_path / "int1_offset.values").write_text(f"vdd = {VDD}\nrin_ohm = {RIN}\nrf_ohm = {RF}\nc1_farad = {C1}\n")
    assert post.main(tmp_path) == 0
    out = capsys.readouterr().out
    figure = float(out.split("offset_pct_fs = ")[1].split()[0])
    assert figure == pytest.approx(0.0333, abs=0.0005)
