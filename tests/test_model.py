import dataclasses

import numpy as np
import pytest

from dewkay import loop, model, model_bench

RECORD = 16384
TONE_BIN = 21


def ideal_loop(**changes):
    """Ideal integrators with A = 1, B = 2, C = 0.875 and half a slot of delay, NTF = (1 - z^-1)^2."""
    circuit = loop.design(None)["ideal"]
    values = dict(vdd=1.2, gain1_db=160, ugb1_mhz=1e6, pm1_deg=89.9, gain2_db=160, ugb2_mhz=1e6, pm2_deg=89.9,
                  rin=circuit.rin, c1=circuit.c1, rfb1=(circuit.rfb1,) * 4, rin2=circuit.rin2, c2=circuit.c2,
                  rfb2=circuit.rfb2, rz=circuit.rz, cz=1e-18, one_ps=(2500.0,) * 4, zero_ps=(2500.0,) * 4,
                  lead_ps=(1250.0,) * 4, offset_mv=(0.0,) * 4, delay_ps=(0.0,) * 4, tau_ps=(0.0,) * 4,
                  residual_pct_fs=0.0, noise1_uv=0.0, noise2_uv=0.0)
    values.update(changes)
    return model.Parameters(**values)


def inband_noise(parameters):
    record = model.simulate(parameters, model.tone_input(RECORD, tone_bin=TONE_BIN))
    return loop.inband_noise_db(2.0 * record.bits[model.TONE_SETTLE:] - 1)


# KNOWN LOOP

def test_ideal_loop_matches_the_sampled_response_of_loop_py():
    parameters = ideal_loop()
    n, u = model.state_space(parameters)
    state, got = np.zeros(len(n)), []
    phi, gam = model.discrete(n, u, 0.5)
    for half in range(16):
        drive = 1.0 if half in (1, 2) else 0.0
        state = phi @ state + gam @ np.array([0, parameters.vr * drive / parameters.rfb1[0],
                                              parameters.vr * drive / parameters.rfb2, 0])
        if half % 2:
            got.append(-state[6])
    circuit = dataclasses.replace(loop.design(None)["ideal"], gain1=1e8, gain2=1e8, gbw1=1e15, gbw2=1e15)
    assert np.array(got) == pytest.approx(loop.pulse_response(circuit, 8), rel=1e-3)


def test_ideal_loop_gives_the_textbook_inband_noise():
    # (delta^2/12) pi^4/(5 OSR^5) with delta = 2, against a full-scale sine of power 1/2
    textbook = 10 * np.log10(4 / 12 * np.pi ** 4 / (5 * 64 ** 5) / 0.5)
    assert textbook == pytest.approx(-79.2, abs=0.05)
    assert inband_noise(ideal_loop()) == pytest.approx(textbook, abs=3.0)


def test_ideal_loop_tracks_dc():
    assert model.dc_mean(ideal_loop(), 0.5, decisions=4096) == pytest.approx(0.75, abs=0.002)
    assert model.dc_mean(ideal_loop(), -0.25, decisions=4096) == pytest.approx(0.375, abs=0.002)


# PLANTED ERRORS

def test_swapped_feedback_sign_fails():
    with pytest.raises(RuntimeError, match="diverged"):
        model.simulate(ideal_loop(sign=-1.0), model.tone_input(4096, tone_bin=5))


def test_path_weight_error_lowers_the_sndr():
    clean = dataclasses.replace(model.TYPICAL, noise1_uv=0.0, noise2_uv=0.0)
    wide = dataclasses.replace(clean, one_ps=tuple(w * (1.01 if k == 2 else 1) for k, w in enumerate(clean.one_ps)),
                               zero_ps=tuple(w * (1.01 if k == 2 else 1) for k, w in enumerate(clean.zero_ps)))
    good = model.tone_figures(clean, count=RECORD, tone_bin=TONE_BIN, phases=2)["sndr_db"]
    bad = model.tone_figures(wide, count=RECORD, tone_bin=TONE_BIN, phases=2)["sndr_db"]
    assert bad < good - 4


def test_late_decisions_leave_the_old_bit_and_cost_sndr():
    clean = dataclasses.replace(model.TYPICAL, noise1_uv=0.0, noise2_uv=0.0)
    slow = dataclasses.replace(clean, delay_ps=(1200.0,) * 4, tau_ps=(150.0,) * 4)
    good = model.tone_figures(clean, count=RECORD, tone_bin=TONE_BIN, phases=1)
    bad = model.tone_figures(slow, count=RECORD, tone_bin=TONE_BIN, phases=1)
    assert good["late_per_decision"] == 0
    assert bad["late_per_decision"] > 0.01
    assert bad["sndr_db"] < good["sndr_db"] - 3


def test_noise_estimate_sets_the_floor():
    # 200 uV rms at VIN in the band against a 106 mV rms tone is -54.5 dBc, far above the loop's own floor
    noisy = dataclasses.replace(model.TYPICAL, noise1_uv=200.0, noise2_uv=0.0)
    got = model.tone_figures(noisy, count=RECORD, tone_bin=TONE_BIN, phases=2)["sndr_db"]
    assert got == pytest.approx(54.5, abs=1.0)


def test_opamp_fit_refuses_a_margin_it_cannot_hold():
    with pytest.raises(ValueError):
        model.opamp_poles(40.0, 600.0, 95.0)
    gain, first, second = model.opamp_poles(40.0, 600.0, 60.0)
    unity = 2 * np.pi * 600e6
    response = gain / ((1 + 1j * unity / first) * (1 + 1j * unity / second))
    assert abs(response) == pytest.approx(1.0, rel=1e-3)
    assert 180 + np.degrees(np.angle(response)) == pytest.approx(60.0, abs=0.5)


# BLOCK FIGURES

def test_figures_are_read():
    text = "a_low = 77.5\ngain1_db = 77.52\nugb1_mhz = 561.6\n"
    assert model_bench.figures(text, ["gain1_db", "ugb1_mhz"]) == {"gain1_db": 77.52, "ugb1_mhz": 561.6}


@pytest.mark.parametrize("text", ["gain1_db = 77.5\n", "gain1_db = 77.5\nugb1_mhz = \n",
                                  "gain1_db = 77.5\nugb1_mhz = 5e8x\n", "gain1_db = 77.5\nugb1_mhz = nan\n",
                                  "gain1_db = 77.5\nugb1_mhz = inf\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(model_bench.BenchError, match="ugb1_mhz"):
        model_bench.figures(text, ["gain1_db", "ugb1_mhz"], "model_int1")


@pytest.mark.parametrize("line", ["Error: measure t_small failed", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_simulator_errors_fail(line):
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log(f"Circuit: model\n{line}\ngain1_db = 77.5\n", "model_int1")


def test_extracted_int1_is_recognised():
    schematic = ".subckt int1 VDD\nxota VDD ota1\n.ends int1\n.subckt ota1 A\nxm1 nul\n.ends\n"
    extracted = ".subckt int1 VDD\nXM4 xota_tn xota_nul\n.ends int1\n"
    assert not model_bench.is_extracted(schematic)
    assert model_bench.is_extracted(extracted)


def test_composed_deck_keeps_the_title_and_puts_parameters_last():
    text = model_bench.compose("title line\n.param od=5m\nv1 a 0 {od}\n.end\n", "/h.spice", "/n.spice", {"od": 0.001})
    lines = text.splitlines()
    assert lines[:3] == ["title line", '.include "/h.spice"', '.include "/n.spice"']
    assert lines[-2:] == [".param od=0.001", ".end"]


# BITSTREAM FILE

def test_frames_hold_four_bits_in_time_order():
    assert model.frames(np.array([1, 0, 0, 0, 1, 1, 0, 1])) == "1000\n1101\n"
    with pytest.raises(ValueError):
        model.frames(np.array([1, 0, 1]))


def test_bits_command_writes_frames(tmp_path):
    out = tmp_path / "dc.bits"
    assert model.main(["bits", "--kind", "dc", "--frames", "512", "--out", str(out), "--level", "0.5"]) == 0
    lines = out.read_text().splitlines()
    assert len(lines) == 512 and all(len(line) == 4 and set(line) <= {"0", "1"} for line in lines)
    ones = sum(line.count("1") for line in lines) / (4 * len(lines))
    assert ones == pytest.approx(0.75, abs=0.01)


def test_offset_template_from_int1_offset(monkeypatch, tmp_path):
    text = model_bench.offset_template()
    assert "model_offset.txt" in text and "int1_offset." not in text
    assert "option trtol=10\ntran 10p 1u 0 300p\n" in text
    (tmp_path / "int1_offset.sp").write_text("int1_offset: title\ntran 10p 2u 0 100p\nwrdata int1_offset.txt s1\n.end\n")
    monkeypatch.setattr(model_bench, "BENCHES", tmp_path)
    with pytest.raises(model_bench.BenchError, match="tran 10p 1u 0 100p"):
        model_bench.offset_template()
