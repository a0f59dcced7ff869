import pytest

from dewkay import tone_compare


def rows(*values):
    return [dict(sndr_db=s, hd2_dbc=h2, hd3_dbc=h3) for s, h2, h3 in values]


# SPREAD AND HARMONICS

def test_transistor_inside_the_spread_and_harmonics_within_3_db():
    result = tone_compare.compare(dict(sndr_db=58.0, hd2_dbc=-70.0, hd3_dbc=-66.0),
                                  rows((57.0, -71.0, -67.0), (59.0, -71.0, -67.0)))
    assert result["sndr_in_spread"] == 1.0
    assert result["harmonics_agree"] == 1.0
    assert result["model_hd2_dbc"] == pytest.approx(-71.0)
    assert result["hd3_dbc_gap"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_is_min_to_max_in_either_order(order):
    records = rows((55.0, -80.0, -80.0), (60.0, -80.0, -80.0))
    result = tone_compare.compare(dict(sndr_db=60.5, hd2_dbc=-80.0, hd3_dbc=-80.0), [records[i] for i in order])
    assert result["model_sndr_min"] == 55.0 and result["model_sndr_max"] == 60.0
    assert result["sndr_in_spread"] == 0.0


def test_harmonic_gap_of_4_db_disagrees_either_sign():
    model = rows((58.0, -70.0, -70.0))
    assert tone_compare.compare(dict(sndr_db=58.0, hd2_dbc=-70.0, hd3_dbc=-66.0), model)["harmonics_agree"] == 0.0
    assert tone_compare.compare(dict(sndr_db=58.0, hd2_dbc=-74.0, hd3_dbc=-70.0), model)["harmonics_agree"] == 0.0


def test_harmonics_are_power_means():
    result = tone_compare.compare(dict(sndr_db=58.0, hd2_dbc=-70.0, hd3_dbc=-70.0),
                                  rows((58.0, -60.0, -70.0), (58.0, -80.0, -70.0)))
    assert result["model_hd2_dbc"] == pytest.approx(-62.97, abs=0.01)


# INPUTS

def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(tone_compare.CompareError):
        tone_compare.read_log(tmp_path / "none.log")
    log = tmp_path / "command.log"
    log.write_text("param_vdd = 1.2\ngain1_db = 7x\n")
    with pytest.raises(tone_compare.CompareError):
        tone_compare.read_log(log)
    log.write_text("gain1_db = 70\n")
    with pytest.raises(tone_compare.CompareError):
        tone_compare.read_log(log)
    with pytest.raises(tone_compare.CompareError):
        tone_compare.compare(dict(sndr_db=58.0, hd2_dbc=-70.0, hd3_dbc=-70.0), [])


def test_transistor_line_must_hold_every_figure(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("schematic, -6 dBFS\ntt sndr_db = 58.6 sfdr_db = 67.1 hd2_dbc = -67.7 hd3_dbc = -69.3\n"
                    "ss_cold sndr_db = 53.1 sfdr_db = 60.8\n")
    assert tone_compare.read_transistor(path, "tt")["hd3_dbc"] == -69.3
    with pytest.raises(tone_compare.CompareError):
        tone_compare.read_transistor(path, "ss_cold")
    with pytest.raises(tone_compare.CompareError):
        tone_compare.read_transistor(path, "ff_hot")
