import json
import math

import pytest

from gilt import checks
from gilt.lut import grid
from gilt.lut.lookup import LUT_DIR, OffGridError, TableError
from gilt.sizer import MAX_FINGERS, RoundingWarning, SizingError, rounding_warning, size, size_switch
from gilt.sizer import opcheck

from synthetic_lut import finger_current, finger_gm, finger_gm_id, set_switch_conductance, synthetic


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
    # At VGS = 0.4 V one 10 um finger carries 303 nA at 4.35 uS by the law, so 8 times that current at
    # the same gm/ID is 8 fingers of 10 um, 80 um in all, with 34.8 uS of gm.
    sized = nmos(fake)
    assert (sized.finger_width, sized.fingers, sized.width) == (10.0, 8, 80.0)
    assert sized.vgs == pytest.approx(0.4, abs=1e-3)
    assert sized.gm == pytest.approx(8 * finger_gm(10, 10, 0.4, 0.6, 0.0), rel=1e-4)
    assert sized.gds == pytest.approx(8 * (0.05 * finger_current(10, 10, 0.4, 0.6, 0.0) + 1e-15), rel=1e-4)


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
    with pytest.warns(RoundingWarning):
        assert nmos(fake, drain_current=0.51 * one).fingers == 1
    with pytest.raises(SizingError, match="less than half the narrowest finger"):
        nmos(fake, drain_current=0.49 * one)


# Ten 10 um fingers carry the current at 10/(1 + error) fingers' worth, so rounding up to 10 moves the
# density by the error. Past 5 % the sizer takes 19 fingers of 5 um, which round by only 0.25 %.
@pytest.mark.parametrize("error, expected", [(0.0499, (10.0, 10)), (0.0501, (5.0, 19))])
def test_widest_finger_is_kept_only_within_the_rounding_limit(fake, error, expected):
    sized = nmos(fake, drain_current=10 / (1 + error) * finger_current(10, 10, 0.4, 0.6, 0.0))
    assert (sized.finger_width, sized.fingers) == expected


# ROUNDING THAT MOVES GM/ID
@pytest.mark.parametrize("achieved, warned", [(10.499, False), (10.501, True), (9.501, False), (9.499, True)])
def test_rounding_warning_just_inside_and_just_past_five_percent(achieved, warned):
    assert (rounding_warning("m", 10.0, achieved, 1, 1.0) is not None) == warned


def test_rounding_warning_needs_a_request():
    assert rounding_warning("m", None, 30.0, 1, 1.0) is None


# 0.6 of a 1 um finger's current rounds up to one whole finger, every wider finger being under half full.
# The finger then runs at 0.6 of the density asked for, which the law reaches at VGS = 0.3669 V, where
# gm/ID is 15.6 % above the request.
def test_rounding_that_moves_gm_id_is_warned_in_the_record_and_the_output(fake):
    asked = finger_gm_id(0.4, 0.0)
    with pytest.warns(RoundingWarning, match=r"1 fingers of 1 um give gm/ID .* \(\+15\.[0-9] %"):
        sized = nmos(fake, gm_id=asked, drain_current=0.6 * finger_current(1, 10, 0.4, 0.6, 0.0))
    assert (sized.finger_width, sized.fingers) == (1.0, 1)
    assert sized.gm_id / asked == pytest.approx(finger_gm_id(0.3669, 0.0) / asked, rel=2e-3)
    assert sized.record()["warning"] == sized.warning and "+15." in sized.warning


def test_rounding_within_five_percent_is_not_warned(fake, recwarn):
    sized = nmos(fake)
    assert sized.warning is None and sized.record()["warning"] is None
    assert not [warning for warning in recwarn if issubclass(warning.category, RoundingWarning)]


# 1.3 fingers' worth of a 1 um finger rounds to one finger of 1 um (23 % of density) or of 2 um (54 %), and
# no wider finger is half full, so the least rounding wins whatever the order of the widths.
@pytest.mark.parametrize("widths", [(1.0, 2.0, 5.0, 10.0), (10.0, 5.0, 2.0, 1.0)])
def test_least_rounding_wins_when_no_width_is_within_the_limit(fake, widths):
    with pytest.warns(RoundingWarning):
        sized = nmos(fake, drain_current=1.3 * finger_current(1, 10, 0.4, 0.6, 0.0), widths=widths)
    assert (sized.finger_width, sized.fingers) == (1.0, 1)


# Per-finger gds at VDS = 0 and the fingers that 100 kohm then needs: 1 um 34 (34 um in all),
# 2 um 10 (20 um), 5 um 7 (35 um), 10 um 4 (40 um)
SWITCH_GDS = {1.0: 0.3e-6, 2.0: 1.1e-6, 5.0: 1.5e-6, 10.0: 2.6e-6}


@pytest.fixture(scope="module")
def switch_table(tmp_path_factory):
    return set_switch_conductance(synthetic(tmp_path_factory.mktemp("switch")), SWITCH_GDS)


@pytest.mark.parametrize("widths, expected", [
    ((1.0, 2.0, 5.0, 10.0), (2.0, 10)), ((10.0, 5.0, 2.0, 1.0), (2.0, 10)),
    ((1.0, 5.0), (1.0, 34)), ((5.0, 1.0), (1.0, 34)),
])
def test_switch_takes_the_least_total_width_in_either_order(switch_table, widths, expected):
    sized = size_switch("s", "sg13_lv_nmos", 1e5, 0.35, length=10.0, corner="tt", temp=27, directory=switch_table,
                        widths=widths)
    assert (sized.finger_width, sized.fingers) == expected
    assert sized.ron == pytest.approx(1 / (expected[1] * SWITCH_GDS[expected[0]]), rel=1e-6)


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


# SHARED JUDGING
def judged(errors, misses=None, limit=5.0):
    rows = checks.judge(rows_of(*errors), misses or {}, ("name", "quantity"), limit)
    return [row["status"] for row in rows]


def test_shared_limit_holds_at_the_limit_and_fails_just_past():
    assert judged([5.0, -5.0, 5.0 + 1e-9, -5.0 - 1e-9]) == ["pass", "pass", "miss", "miss"]


def test_nan_error_is_over_the_limit():
    assert judged([float("nan")]) == ["miss"]
    assert judged([float("nan")], {("m0", "gm"): "known"}) == ["listed"]
    assert judged([float("nan")], limit=float("inf")) == ["miss"]


@pytest.mark.parametrize("errors, name", [
    ((float("nan"), -80.0), "m0"), ((-80.0, float("nan")), "m1"), ((2.0, float("nan"), 90.0), "m1"),
])
def test_nan_error_wins_the_worst_pick_in_either_order(errors, name):
    assert checks.worst(rows_of(*errors))["gm"]["name"] == name


@pytest.mark.parametrize("errors, name", [((3.0, -4.0), "m1"), ((-4.0, 3.0), "m0")])
def test_worst_picks_the_larger_magnitude_in_either_order(errors, name):
    assert checks.worst(rows_of(*errors))["gm"]["name"] == name


def test_zero_simulated_value_gives_nan():
    assert math.isnan(checks.error_pct(1.0, 0.0))
    assert checks.error_pct(105.0, 100.0) == pytest.approx(5.0)
    assert checks.error_pct(95.0, 100.0) == pytest.approx(-5.0)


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


@pytest.mark.parametrize("text, message", [("id_op = 1e-6\n", "printed no g_ac"),
                                           ("id_op = 1e-6\ng_ac = 2.0.0e-5\n", "cannot read")])
def test_opcheck_log_without_a_figure_or_with_a_garbled_one_fails(tmp_path, text, message):
    log = tmp_path / "check.log"
    log.write_text(text)
    with pytest.raises(opcheck.spice.SpiceError, match=message):
        opcheck.parse(log, tmp_path / "check.sp")


# THICK-OXIDE NMOS
HV = "sg13_hv_nmos"


@pytest.fixture(scope="module")
def thick(tmp_path_factory):
    return synthetic(tmp_path_factory.mktemp("thick"), device=HV)


def test_thick_oxide_is_sized_on_its_own_widths(thick):
    current = finger_current(10, 10, 0.4, 0.6, 0.0)
    sized = size("h", HV, finger_gm_id(0.4, 0.0), 10.0, 8 * current, 0.6, 0.0, directory=thick)
    assert (sized.device, sized.finger_width, sized.fingers) == (HV, 10.0, 8)


def test_thick_oxide_refuses_a_thin_oxide_length(thick):
    with pytest.raises(OffGridError, match="L \\(um\\) 0.13 is not on the grid"):
        size("h", HV, 20, 0.13, 4e-7, 0.3, 0.2, directory=thick)


def test_thick_oxide_switch_defaults_to_its_shortest_length(tmp_path):
    directory = set_switch_conductance(synthetic(tmp_path, device=HV), SWITCH_GDS, device=HV)
    sized = size_switch("s", HV, 1e5, 0.35, corner="tt", temp=27, directory=directory)
    assert (sized.length, sized.finger_width, sized.fingers) == (0.45, 2.0, 10)


# The input pair's side: 460 nA at gm/ID 20, one run at tt, 27 C on the tables of make lut
def test_thick_oxide_pair_side_against_op(tmp_path):
    sized = size("pair", HV, 20, 10.0, 460e-9, 0.25, 0.25, directory=LUT_DIR)
    assert sized.finger_width in grid.device(HV).widths
    rows = opcheck.run([sized], tmp_path)
    deck = next(tmp_path.glob("runs/*/check.sp")).read_text()
    assert ".lib cornerMOShv.lib mos_tt" in deck and "cornerMOSlv" not in deck
    assert {row["quantity"] for row in rows} == {"ids", "gm"}
    assert all(abs(row["error_pct"]) <= 5.0 for row in rows)
