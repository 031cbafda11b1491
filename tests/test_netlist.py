from pathlib import Path

import pytest

from gilt import sizing
from gilt.layout.draw import LayoutError
from gilt.netlist.cells import chopper, inpair

CASES = Path(__file__).parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_pair_has_both_sides_and_the_dummies(cell_sizes):
    lines = devices(inpair(cell_sizes["inpair"]))
    assert [line[0] for line in lines] == ["XMA", "XMB", "XMD"]
    assert lines[0][1:5] == ["dp", "gp", "tail", "vss"]
    assert lines[1][1:5] == ["dn", "gn", "tail", "vss"]
    assert "w=40u" in lines[0] and "ng=4" in lines[0]


def test_chopper_straight_pair_on_ck_crossed_pair_on_ckb(cell_sizes):
    lines = devices(chopper(cell_sizes["chopper"]))
    nmos = {frozenset((line[1], line[3])): line[2] for line in lines if line[0].startswith("XMN")}
    pmos = {frozenset((line[1], line[3])): line[2] for line in lines if line[0].startswith("XMP")}
    assert nmos == {frozenset(("ap", "bp")): "ck", frozenset(("an", "bn")): "ck",
                    frozenset(("ap", "bn")): "ckb", frozenset(("an", "bp")): "ckb"}
    assert all(pmos[pair] != nmos[pair] for pair in nmos)


def test_missing_record_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.load(tmp_path / "none.json")


def test_garbled_record_fails():
    with pytest.raises(sizing.SizingError, match="not valid JSON"):
        sizing.load(CASES / "garbled.sizes.json")


def test_record_without_the_cell_fails():
    with pytest.raises(sizing.SizingError, match="no entry for chopper"):
        sizing.load(CASES / "nokit.sizes.json", need=("inpair", "chopper"))


def test_unknown_device_in_record_fails():
    record = sizing.load(CASES / "nokit.sizes.json")
    with pytest.raises(LayoutError, match="unknown device 'nokit'"):
        inpair(record["inpair"])


# DEVICES LONGER THAN ONE SEGMENT
@pytest.mark.parametrize("length, count", [(10.0, 1), (20.0, 2), (30.0, 3), (60.0, 6)])
def test_long_devices_are_written_as_segments_of_at_most_10_um(length, count):
    from gilt.amp.design import Device
    from gilt.netlist.chopamp import mos_lines
    lines = mos_lines(Device("MX", "sg13_lv_pmos", "d", "g", "s", "b", 0.15, 1, length))
    assert len(lines) == count
    assert all("l=10u" in line for line in lines) if count > 1 else f"l={length:g}u" in lines[0]
    fields = [line.split() for line in lines]
    assert fields[0][3] == "s" and fields[-1][1] == "d"
    assert all(fields[index][1] == fields[index + 1][3] for index in range(count - 1))


def test_a_length_that_is_no_whole_number_of_segments_fails():
    from gilt.amp.design import Device
    from gilt.netlist.chopamp import mos_lines
    with pytest.raises(ValueError, match="whole number"):
        mos_lines(Device("MX", "sg13_lv_pmos", "d", "g", "s", "b", 0.15, 1, 25.0))


def test_no_segment_of_the_design_is_longer_than_10_um():
    from gilt.amp.design import build
    from gilt.netlist.chopamp import mos_lines
    lengths = [float(field[2:-1]) for device in build().devices for line in mos_lines(device)
               for field in line.split() if field.startswith("l=")]
    assert max(lengths) <= 10.0
