import csv
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from gilt import checks, spice
from gilt.lut import check, grid
from gilt.lut.lookup import LUT_DIR, lookup

from synthetic_lut import synthetic

def flat_current(directory, current):
    """A synthetic table whose drain current is the same at every bias."""
    path = Path(directory) / "sg13_lv_nmos" / "tt_27.npz"
    with np.load(path) as stored:
        data = {key: stored[key] for key in stored.files}
    data["ids"] = np.full_like(data["ids"], current)
    np.savez(path, **data)
    return Path(directory)


def draw_flat(directory, **kwargs):
    return check.draw(directory, devices=("sg13_lv_nmos",), corners=("tt",), temps=(27,), **kwargs)


@pytest.fixture(scope="module")
def drawn():
    return check.draw(LUT_DIR)


# DRAW
def test_draw_is_deterministic_and_follows_the_seed(drawn):
    assert check.draw(LUT_DIR) == drawn
    other, _ = check.draw(LUT_DIR, seed=check.SEED + 1)
    assert other != drawn[0]


def test_every_device_corner_and_temperature_gets_its_count(drawn):
    points, tried = drawn
    counts = Counter((point.device, corner, temp) for corner, temp, point in points)
    expected = {(device, corner, temp) for device in grid.DEVICES for corner in grid.CORNERS
                for temp in grid.TEMPS}
    assert set(counts) == expected
    assert set(counts.values()) == {check.RANDOM_COUNT}
    assert tried >= len(points)
    keys = [(corner, temp, point.label) for corner, temp, point in points]
    assert len(set(keys)) == len(keys)


def test_every_point_lies_inside_the_limits(drawn):
    for corner, temp, point in drawn[0]:
        assert point.width in grid.device(point.device).widths
        assert point.length in grid.lengths(point.device)
        assert grid.VDS_MIN <= point.vds <= grid.VMAX
        assert 0.0 <= point.vsb <= 1.0
        assert 0.0 <= point.vgs <= grid.VMAX
        table = lookup(point.device, corner, temp, point.width, point.length, point.vds, point.vsb,
                       vgs=point.vgs, directory=LUT_DIR)
        assert table["ids"] >= check.CURRENT_MIN


def test_a_draw_does_not_depend_on_the_other_combinations(drawn):
    alone, _ = check.draw(LUT_DIR, devices=("sg13_lv_pmos",), corners=("fs",), temps=(100,))
    assert alone == [entry for entry in drawn[0] if entry[2].device == "sg13_lv_pmos"
                     and entry[:2] == ("fs", 100)]


def test_currents_just_below_the_floor_fail(tmp_path):
    directory = flat_current(synthetic(tmp_path), 0.999e-9)
    with pytest.raises(check.DrawError, match="only 0 of 8 .* after 200 draws"):
        draw_flat(directory)


def test_currents_just_above_the_floor_keep_every_draw(tmp_path):
    directory = flat_current(synthetic(tmp_path), 1.001e-9)
    points, tried = draw_flat(directory)
    assert len(points) == tried == check.RANDOM_COUNT


def test_draw_limit_one_short_of_the_count_fails(tmp_path):
    directory = flat_current(synthetic(tmp_path), 1.001e-9)
    assert len(draw_flat(directory, limit=check.RANDOM_COUNT)[0]) == check.RANDOM_COUNT
    with pytest.raises(check.DrawError, match=f"only {check.RANDOM_COUNT - 1} of {check.RANDOM_COUNT}"):
        draw_flat(directory, limit=check.RANDOM_COUNT - 1)


# PRINTED FIGURES
GOOD_LOG = "id_op = 1.2e-06\nig_op = 3.0e-15\ngm_ac = 2.5e-05\ngds_ac = 3.1e-07\ns_low = 2.4e-16\ns_high = 4.9e-25\n"


def test_complete_log_gives_gds(tmp_path):
    log = tmp_path / "check.log"
    log.write_text(GOOD_LOG)
    assert check.parse(log, tmp_path / "check.sp")["gds_ac"] == 3.1e-07


@pytest.mark.parametrize("line, message", [
    (None, "printed no gds_ac"),
    ("gds_ac = 3.1.2e-07", "cannot read"),
    ("gds_ac = nan", "cannot read"),
    ("gds_ac = inf", "cannot read"),
])
def test_missing_or_garbled_gds_fails(tmp_path, line, message):
    text = GOOD_LOG.replace("gds_ac = 3.1e-07\n", "" if line is None else line + "\n")
    log = tmp_path / "check.log"
    log.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        check.parse(log, tmp_path / "check.sp")


def test_missing_log_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no log"):
        check.parse(tmp_path / "check.log", tmp_path / "check.sp")


# LIST OF ROWS OVER THE LIMIT
def test_rows_over_the_limit_are_written_in_the_list_format(tmp_path):
    rows = [{"corner": "tt", "temp": 27, "point": f"r_n0{index}", "quantity": "gds", "error_pct": error}
            for index, error in enumerate((4.99, 5.01, -5.01, float("nan")))]
    rows = check.judge(rows, {("tt", 27, "r_n02", "gds"): "known"})
    path = tmp_path / "misses.csv"
    check.write_misses(rows, path)
    with open(path, newline="") as stream:
        assert next(csv.reader(stream)) == list(check.KEY) + ["reason"]
    assert check.listed_misses(path) == {("tt", 27, "r_n01", "gds"): check.PLACEHOLDER,
                                         ("tt", 27, "r_n02", "gds"): "known",
                                         ("tt", 27, "r_n03", "gds"): check.PLACEHOLDER}


# AGAINST NGSPICE (one run, tt, 27 C)
def test_one_random_point_against_ngspice(tmp_path):
    points, _ = check.draw(LUT_DIR, count=1, devices=("sg13_lv_nmos",), corners=("tt",), temps=(27,))
    rows = check.run_check(LUT_DIR, tmp_path, corners=(), temps=(), points=(), random=points)
    errors = {row["quantity"]: row["error_pct"] for row in rows}
    assert set(errors) == set(check.QUANTITIES)
    assert rows[0]["point"] == "r_n00"
    assert abs(errors["gm"]) <= 5.0
    assert abs(errors["gds"]) <= 5.0


# The tables of 50 mV VDS steps missed this drawn point by -5.74 % on ID and -5.67 % on gm (PMOS 2 um by
# 2 um at VDS 63 mV, sf, 27 C)
def test_random_point_that_the_coarse_vds_axis_missed(tmp_path):
    points, _ = check.draw(LUT_DIR, devices=("sg13_lv_pmos",), corners=("sf",), temps=(27,))
    chosen = [entry for entry in points if entry[2].label == "r_p02"]
    assert chosen[0][2].vds == pytest.approx(0.0634)
    rows = check.run_check(LUT_DIR, tmp_path, corners=(), temps=(), points=(), random=chosen)
    errors = {row["quantity"]: row["error_pct"] for row in rows}
    assert abs(errors["ids"]) <= 5.0
    assert abs(errors["gm"]) <= 5.0


# LISTED MISSES
def test_listed_row_under_which_nothing_fails_is_stale():
    rows = check.judge([{"corner": "tt", "temp": 27, "point": point, "quantity": "gds", "error_pct": error}
                        for point, error in (("r_n00", 7.0), ("r_n01", 4.0))],
                       {("tt", 27, "r_n00", "gds"): "known", ("tt", 27, "r_n01", "gds"): "known",
                        ("ss", 0, "r_n05", "gds"): "known"})
    assert checks.stale(rows, {("tt", 27, "r_n00", "gds"): "", ("tt", 27, "r_n01", "gds"): "",
                               ("ss", 0, "r_n05", "gds"): ""}, check.KEY) == \
        [("ss", 0, "r_n05", "gds"), ("tt", 27, "r_n01", "gds")]


def test_missing_list_of_misses_fails(tmp_path):
    with pytest.raises(checks.MissListError, match="missing"):
        check.listed_misses(tmp_path / "absent.csv")


# THICK-OXIDE NMOS
HV = "sg13_hv_nmos"


def test_thick_oxide_points_are_drawn_on_its_own_grid(drawn):
    points = [(corner, temp, point) for corner, temp, point in drawn[0] if point.device == HV]
    assert len(points) == check.RANDOM_COUNT * len(grid.CORNERS) * len(grid.TEMPS)
    assert {point.label[:3] for _, _, point in points} == {"r_h"}
    assert {point.length for _, _, point in points} <= {0.45, 1.0, 2.0, 4.0, 10.0}
    assert {point.width for _, _, point in points} <= {1.0, 2.0, 5.0, 10.0}
    alone, _ = check.draw(LUT_DIR, devices=(HV,), corners=("ss",), temps=(100,))
    assert alone == [entry for entry in points if entry[:2] == ("ss", 100)]


def test_every_corner_has_thick_oxide_fixed_points():
    labels = [point.label for point in check.POINTS if point.device == HV]
    assert "h_pair" in labels and len(labels) >= 3


# One run at tt, 27 C: the deck loads the thick-oxide library, and the check compares the gate current
# only above its floor, which the model's zero gate current never reaches
def test_one_thick_oxide_point_against_ngspice(tmp_path):
    points, _ = check.draw(LUT_DIR, count=1, devices=(HV,), corners=("tt",), temps=(27,))
    rows = check.run_check(LUT_DIR, tmp_path, corners=(), temps=(), points=(), random=points)
    deck = next(tmp_path.glob("runs/r_h00_tt_27/check.sp")).read_text()
    assert ".lib cornerMOShv.lib mos_tt" in deck and "cornerMOSlv" not in deck
    errors = {row["quantity"]: row["error_pct"] for row in rows}
    assert set(errors) == set(check.QUANTITIES) - {"ig"}
    assert all(abs(error) <= 5.0 for error in errors.values())


@pytest.mark.parametrize("table_value, simulated, judged", [
    (0.999e-15, 0.0, False), (1.0e-15, 0.0, True), (0.0, 0.999e-15, False), (0.0, 1.0e-15, True),
    (3e-18, -2e-18, False), (-2e-18, 3e-18, False), (0.0, -1.0e-15, True),
])
def test_gate_current_is_judged_from_its_floor_in_either_operand(table_value, simulated, judged):
    assert check.compared("ig", table_value, simulated) == judged


def test_other_quantities_are_judged_whatever_their_size():
    assert check.compared("gm", 0.0, 0.0)


def test_gate_current_missing_from_the_log_fails(tmp_path):
    log = tmp_path / "check.log"
    log.write_text(GOOD_LOG.replace("ig_op = 3.0e-15\n", ""))
    with pytest.raises(spice.SpiceError, match="printed no ig_op"):
        check.parse(log, tmp_path / "check.sp")


@pytest.mark.parametrize("label, device", [
    ("h_pair", HV), ("r_h07", HV), ("n_strong", "sg13_lv_nmos"), ("r_n02", "sg13_lv_nmos"),
    ("r_p05", "sg13_lv_pmos"), ("r_x01", None), ("garbled", None),
])
def test_point_labels_name_their_device(label, device):
    assert check.device_of(label) == device
