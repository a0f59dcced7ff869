from pathlib import Path

import pytest

from layout.merge import merge, number

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("XM"):
            words = line.split()
            parameters = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:5])] = {key: (value if key == "l" else number(value)) for key, value in parameters.items()}
    return found


def test_fingers_merge_with_their_count():
    merged = devices(merge(CASE.read_text().splitlines()))
    assert len(merged) == 2
    device = merged[("D", "G", "S", "VSS")]
    assert device["ng"] == 3
    assert device["w"] == pytest.approx(6e-6)
    assert device["l"] == "0.5u"


def test_swapped_finger_adds_to_the_other_side():
    device = devices(merge(CASE.read_text().splitlines()))[("D", "G", "S", "VSS")]
    assert device["ad"] == pytest.approx((1 + 5 + 1) * 1e-12)
    assert device["as"] == pytest.approx((2 + 3 + 2) * 1e-12)
    assert device["pd"] == pytest.approx((4 + 10 + 4) * 1e-6)
    assert device["ps"] == pytest.approx((8 + 6 + 8) * 1e-6)


def test_other_devices_and_wiring_are_kept():
    lines = merge(CASE.read_text().splitlines())
    assert devices(lines)[("D", "S", "G", "VSS")]["ng"] == 1
    assert "X4 D G S VSS rppd l=3u w=4u" in lines
    assert "C0 D VSS 1e-15" in lines
    assert lines[-1] == ".ends"


def test_garbled_device_line_fails():
    with pytest.raises(Exception):
        merge([".subckt pair D G S VSS", "X0 D G S VSS sg13_lv_nmos w=2u l=0.5u ad=garbled", ".ends"])
