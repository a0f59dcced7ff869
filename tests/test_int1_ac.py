from pathlib import Path

import pytest

from dewkay.int1_ac import open_int1
from dewkay.model_bench import BenchError

CASES = Path(__file__).parent / "cases"


def lines(text):
    return [line.split() for line in text.splitlines()]


def test_schematic_moves_the_ota1_input_alone():
    got = lines(open_int1((CASES / "int1_open_schematic.spice").read_text()))
    assert got[0][:2] == [".subckt", "int1_open"] and got[0][-1] == "SG"
    devices = {words[0]: words for words in got[1:]}
    assert devices["xota"][1:9] == ["VDD", "VSS", "IB", "VCM", "SG", "OUT1", "CH", "CHB"]
    assert devices["xrin"][1:3] == ["VIN", "S1"]
    assert devices["xc1"][1:3] == ["S1", "OUT1"]
    assert devices["xgn0"][2] == "S1"


def test_extracted_moves_the_pair_gate_and_the_sense_resistor():
    got = lines(open_int1((CASES / "int1_open_extracted.spice").read_text()))
    devices = {words[0]: words for words in got[1:]}
    assert devices["XM39"][1:5] == ["xota_tail", "SG", "xota_d2", "VSS"]
    assert "pre_layout=0" in devices["XM39"]
    assert devices["XM40"][2] == "VCM"
    assert devices["X373"][1:3] == ["xota_sf", "SG"]
    for name in ("X8", "X53", "X406", "Cw158"):
        assert "S1" in devices[name] and "SG" not in devices[name]


def test_no_ota1_input_on_s1_fails():
    text = (CASES / "int1_open_extracted.spice").read_text().replace("X373 xota_sf S1", "X373 xota_sf VCM")
    with pytest.raises(BenchError, match="not found"):
        open_int1(text)


def test_missing_int1_fails():
    with pytest.raises(BenchError, match="no subcircuit int1"):
        open_int1((CASES / "int1_open_schematic.spice").read_text().replace("int1 ", "int9 "))
