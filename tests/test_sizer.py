import json

import pytest

from gilt.lut.lookup import TableError
from gilt.sizer import MAX_FINGERS, SizingError, size, size_switch
from gilt.sizer import opcheck

from synthetic_lut import finger_current, finger_gm_id, synthetic


@pytest.fixture(scope="module")
def fake(tmp_path_factory):
    return synthetic(tmp_path_factory.mktemp("lut"))


def nmos(fake, **kwargs):
    request = dict(name="m", device="sg13_lv_nmos", gm_id=finger_gm_id(0.4, 0.0), length=10.0,
                   drain_current=8 * finger_current(10, 10, 0.4, 0.6, 0.0), vds=0.6, vsb=0.0)
    request.update(kwargs)
    return size(**request, directory=fake)


# HAND CALCULATION
def test_width_and_fingers_against_hand_calculation(fake):
    # At VGS = 0.4 V one 10 um finger carries finger_current(10, 10, 0.4, 0.6, 0) = 4.29 nA by the law,
    # so 8 times that current at the same gm/ID is 8 fingers of 10 um, 80 um in all.
    sized = nmos(fake)
    assert (sized.finger_width, sized.fingers, sized.width) == (10.0, 8, 80.0)
    assert sized.vgs == pytest.approx(0.4, abs=1e-3)
    assert sized.gm == pytest.approx(sized.gm_id * sized.ids)


# LIMITS
def test_largest_finger_count_passes_and_one_more_fails(fake):
    current = finger_current(10, 10, 0.4, 0.6, 0.0)
    assert nmos(fake, finger_width=10.0, fingers=MAX_FINGERS, drain_current=MAX_FINGERS * current).fingers == 64
    with pytest.raises(SizingError, match="more than the limit"):
        nmos(fake, finger_width=10.0, fingers=MAX_FINGERS + 1, drain_current=(MAX_FINGERS + 1) * current)


def test_current_needing_too_many_fingers_fails(fake):
    with pytest.raises(SizingError, match="more than 64 fingers of 10 um"):
        nmos(fake, drain_current=70 * finger_current(10, 10, 0.4, 0.6, 0.0))


def test_smallest_width_just_inside_and_just_outside(fake):
    one = finger_current(1, 10, 0.4, 0.6, 0.0)
    assert nmos(fake, drain_current=0.51 * one).fingers == 1
    with pytest.raises(SizingError, match="less than half the narrowest finger"):
        nmos(fake, drain_current=0.49 * one)


def test_switch_beyond_the_finger_limit_fails(fake):
    # The synthetic table gives 1 fA/V of gds at VDS = 0, so no finger count reaches 100 kohm
    with pytest.raises(SizingError, match="more than 64 fingers"):
        size_switch("s", "sg13_lv_nmos", 1e5, 0.35, length=10.0, corner="tt", temp=27, directory=fake)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        size("m", "sg13_lv_pmos", 20, 10.0, 1e-7, 0.6, 0.0, directory=tmp_path)


# THE .op CHECK
def rows_of(*errors):
    return [{"name": f"m{index}", "corner": "tt", "temp": 27, "quantity": "gm", "error_pct": error}
            for index, error in enumerate(errors)]


def test_bound_just_inside_and_just_outside():
    rows = opcheck.judge(rows_of(4.99, -4.99, 5.01, -5.01, float("nan")), {})
    assert [row["status"] for row in rows] == ["pass", "pass", "miss", "miss", "miss"]


def test_garbled_case_file_fails(tmp_path):
    path = tmp_path / "cases.json"
    path.write_text('{"corners": [["tt", 27]], "devices": [{"name": "m", "device": "sg13_lv_nmos"')
    with pytest.raises(opcheck.RecordError, match="not valid JSON"):
        opcheck.cases(path)


def test_case_without_a_field_fails(tmp_path, fake):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps({"corners": [["tt", 27]], "devices": [
        {"name": "m", "device": "sg13_lv_nmos", "gm_id": 20, "length": 10, "vds": 0.6, "vsb": 0}]}))
    with pytest.raises(opcheck.RecordError, match="no field 'ids'"):
        opcheck.cases(path, fake)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(opcheck.RecordError, match="missing"):
        opcheck.cases(tmp_path / "none.json")


def test_failed_run_is_not_a_pass(tmp_path):
    log = tmp_path / "check.log"
    log.write_text("id_op = 4e-7\n")
    with pytest.raises(Exception, match="g_ac"):
        opcheck.parse(log, tmp_path / "check.sp")
