import json
from pathlib import Path

import pytest

from gilt import sizing
from gilt.amp import budget
from gilt.amp.budget import Point, evaluate, worst
from gilt.amp.check import input_noise, judge, run_point
from gilt.lut.lookup import TableError, table
from gilt.netlist.chopamp import design_from_record

NETLIST = Path(__file__).resolve().parents[1] / "build" / "netlist" / "chopamp.spice"
NOISE_LIMIT = 0.10      # the budget sum against .noise
HEADROOM_LIMIT = 0.03   # V, a margin from the tables against the settled circuit


def result(corner, temp, noise, margins):
    return {"corner": corner, "temp": temp, "noise_nv": noise, "margins": margins}


# PICKING THE WORST POINT
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_noise_is_the_highest_in_either_order(order):
    results = [result("ss", 0, 61.0, {}), result("ff", 100, 83.0, {})]
    results = [results[index] for index in order]
    assert worst(results, "noise_nv", highest=True)["corner"] == "ff"
    assert worst(results, "noise_nv")["corner"] == "ss"


def test_no_results_fail():
    with pytest.raises(budget.BudgetError):
        worst([], "noise_nv")


# INPUTS THAT MUST FAIL
def test_missing_table_fails(tmp_path, monkeypatch):
    table.cache_clear()
    monkeypatch.setattr(budget, "LUT_DIR", tmp_path)
    with pytest.raises(TableError, match="missing"):
        evaluate(design_from_record(), Point("tt", 27))
    table.cache_clear()


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "chopamp.sizes.json"
    path.write_text('{"generated_by": "x",\n "devices": [')
    with pytest.raises(sizing.SizingError, match="not valid JSON"):
        design_from_record(path)


def test_record_with_a_wrong_field_fails(tmp_path):
    path = tmp_path / "chopamp.sizes.json"
    path.write_text(json.dumps({"devices": [{"name": "M1p", "gate_oxide": "thin"}], "capacitors": [],
                                "choppers": []}))
    with pytest.raises(sizing.SizingError, match="garbled entry"):
        design_from_record(path)


# BUDGETS AGAINST SIMULATION (needs make lut and make netlist)
@pytest.mark.parametrize("corner, temp", [("tt", 27), ("ss", 100)])
def test_noise_budget_against_noise_run(tmp_path, corner, temp):
    # ss, 100 C is the budget's worst point
    design = design_from_record()
    simulated = input_noise(corner, temp, NETLIST, design, tmp_path)["vn"] * 1e9
    planned = evaluate(design, Point(corner, temp))["noise_nv"]
    assert planned == pytest.approx(simulated, rel=NOISE_LIMIT)


def test_budget_worst_noise_point_is_a_hot_one():
    design = design_from_record()
    results = [evaluate(design, Point(corner, temp)) for corner in ("tt", "ss", "ff", "sf", "fs")
               for temp in (0, 27, 100)]
    hottest = worst(results, "noise_nv", highest=True)
    assert (hottest["corner"], hottest["temp"]) == ("ss", 100)


def headroom(corner, temp, out):
    design = design_from_record()
    settled, _ = run_point(corner, temp, NETLIST, design, out)
    rows = judge(settled, evaluate(design, Point(corner, temp)), design)
    return {row["item"]: (row["budget"], row["simulated"]) for row in rows if row["kind"] != "node"
            and row["budget"] == row["budget"]}


def test_headroom_against_settled_circuit_at_tt(tmp_path):
    for name, (planned, simulated) in headroom("tt", 27, tmp_path).items():
        assert planned == pytest.approx(simulated, abs=HEADROOM_LIMIT), name


def test_headroom_against_settled_circuit_at_ff_hot(tmp_path):
    for name, (planned, simulated) in headroom("ff", 100, tmp_path).items():
        assert planned == pytest.approx(simulated, abs=HEADROOM_LIMIT), name


def test_saturation_roles_all_exist_in_the_design():
    from gilt.amp.check import SATURATED
    roles = {device.role for device in design_from_record().devices}
    assert set(SATURATED) <= roles


def test_a_role_that_matches_no_device_fails(monkeypatch):
    from gilt.amp import check
    monkeypatch.setattr(check, "SATURATED", check.SATURATED + ("PMOS source, fixed",))
    with pytest.raises(check.CheckError, match="PMOS source, fixed"):
        check.margins_of({}, design_from_record())
