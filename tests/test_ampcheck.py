import pandas as pd
import pytest

from gilt.amp import check
from gilt.amp.check import CheckError, NODE_TOLERANCE, NODES
from gilt.netlist.chopamp import design_from_record

CASES = check.MISSES.parent


def operating_point(design, vds=0.30, vdss=0.10):
    """Every segment at one VDS and VDSsat, every checked node at 0.5 V."""
    values = {probe: 0.5 for probe in NODES.values()}
    for device, instance in check.instances(design):
        model = "n" + device.model
        values[f"@n.{instance}.{model}[vds]"] = vds
        values[f"@n.{instance}.{model}[vdss]"] = vdss
    return values


def budget_at(level=0.5):
    return {**{name: level for name in NODES}, "margins": {}}


def set_margin(values, design, name, margin):
    """Give one device a VDS - VDSsat of `margin`, its stack's segments sharing the VDS."""
    segments = [instance for device, instance in check.instances(design) if device.name == name]
    model = "n" + design.device(name).model
    for instance in segments:
        values[f"@n.{instance}.{model}[vds]"] = (0.10 + margin) / len(segments)
        values[f"@n.{instance}.{model}[vdss]"] = 0.10


def row(rows, item):
    return next(entry for entry in rows if entry["item"] == item)


# NODE LIMIT
@pytest.mark.parametrize("offset, ok", [(NODE_TOLERANCE - 1e-4, True), (NODE_TOLERANCE + 1e-4, False),
                                        (-NODE_TOLERANCE - 1e-4, False)])
def test_node_just_inside_and_just_past_the_limit(offset, ok):
    design = design_from_record()
    values = operating_point(design)
    values[NODES["vsum"]] = 0.5 + offset
    assert row(check.judge(values, budget_at(), design), "vsum")["ok"] is ok


def test_missing_node_fails():
    design = design_from_record()
    values = operating_point(design)
    del values[NODES["vtail"]]
    with pytest.raises(CheckError, match="xdut.tail"):
        check.judge(values, budget_at(), design)


# MARGIN LIMIT
@pytest.mark.parametrize("margin, ok", [(1e-4, True), (-1e-4, False)])
def test_margin_just_above_and_just_below_zero(margin, ok):
    design = design_from_record()
    values = operating_point(design)
    set_margin(values, design, "MPFp", margin)
    assert row(check.judge(values, budget_at(), design), "MPFp")["ok"] is ok


def test_missing_device_value_fails():
    design = design_from_record()
    values = operating_point(design)
    del values["@n.xdut.xm1p.nsg13_hv_nmos[vdss]"]
    with pytest.raises(CheckError, match="xm1p"):
        check.judge(values, budget_at(), design)


# DRIFT LIMIT
@pytest.mark.parametrize("difference, ok", [(NODE_TOLERANCE - 1e-4, True), (NODE_TOLERANCE + 1e-4, False)])
def test_drift_just_inside_and_just_past_the_limit(difference, ok):
    settled = {probe: 0.5 for probe in NODES.values()}
    solved = dict(settled, **{NODES["out"]: 0.5 - difference})
    assert check.landing(settled, solved)["ok"] is ok


@pytest.mark.parametrize("order", [0, 1])
def test_drift_is_the_largest_difference_in_either_order(order):
    settled = {probe: 0.5 for probe in NODES.values()}
    moved = [(NODES["out"], 0.02), (NODES["vsum"], 0.06)]
    if order:
        moved.reverse()
    solved = dict(settled, **{probe: 0.5 + change for probe, change in moved})
    assert check.drift(settled, solved) == pytest.approx(0.06)


def test_second_dc_state_fails_the_landing():
    # ss, 0 C: the settled state has its outputs at vcm, the .op solved from it 29 uV
    settled = {probe: 0.4 for probe in NODES.values()}
    solved = dict(settled, **{NODES["out"]: 29e-6, NODES["vsum"]: 0.03})
    assert not check.landing(settled, solved)["ok"]


def test_drift_with_a_missing_node_fails():
    settled = {probe: 0.5 for probe in NODES.values()}
    solved = {probe: 0.5 for probe in list(NODES.values())[1:]}
    with pytest.raises(CheckError, match="no value"):
        check.drift(settled, solved)


# SUPPLY CURRENT
def test_supply_current_counts_the_bias_once():
    # The bias source hangs on vdd, so 1.403 uA drawn is 1.403 uA reported, not 1.448
    assert check.supply_ua({"i(vdd)": -1.403e-6}) == pytest.approx(1.403, abs=1e-9)


def test_supply_current_without_a_value_fails():
    with pytest.raises(CheckError, match="i\\(vdd\\)"):
        check.supply_ua({})


# LISTED MISSES
def table_of(*rows):
    return pd.DataFrame([{"point": point, "item": item, "kind": "node", "budget": 0.5, "simulated": 0.6, "ok": ok}
                         for point, item, ok in rows])


def test_listed_miss_does_not_fail_but_is_printed():
    lines, failed = check.verdict(table_of(("ss 0", "op", False), ("tt 27", "op", True)),
                                  {("ss 0", "op"): "second DC state"})
    assert failed == 0
    assert lines == ["listed miss: op at ss 0: second DC state"]


def test_unlisted_miss_fails():
    lines, failed = check.verdict(table_of(("ss 0", "op", False)), {})
    assert failed == 1 and lines[0].startswith("failed: op at ss 0")


def test_listed_row_that_does_not_fail_is_stale():
    lines, failed = check.verdict(table_of(("ss 0", "op", True)), {("ss 0", "op"): "second DC state"})
    assert failed == 1 and lines == ["stale miss: op at ss 0 is listed but does not fail"]


def test_committed_miss_list_reads():
    # The second design has no listed miss of ampcheck, so the committed list holds its header only
    misses = check.listed_misses()
    assert isinstance(misses, dict) and all(point in {"tt 27", "ss 0", "ff 100"} for point, _ in misses)


@pytest.mark.parametrize("text, match", [
    ("point,item\nss 0,op\n", "columns"),
    ("point,item,reason\nss 0,op,\n", "all filled"),
    ("point,item,reason\nss 0,op,\"unclosed\n", "garbled"),
    ("point,item,reason\nff 27,op,not a point of ampcheck\n", "does not run"),
    ("", "garbled"),
])
def test_garbled_miss_list_fails(tmp_path, text, match):
    path = tmp_path / "misses.csv"
    path.write_text(text)
    with pytest.raises(CheckError, match=match):
        check.listed_misses(path)


def test_missing_miss_list_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        check.listed_misses(tmp_path / "misses.csv")


# PRINTED VALUES
def test_printed_values_are_read(tmp_path):
    log = tmp_path / "op.log"
    log.write_text("Circuit: chopamp\nv(outp) = 3.72e-01\ni(vdd) = -1.403e-06\n")
    assert check.parse(log) == {"v(outp)": 0.372, "i(vdd)": -1.403e-06}


@pytest.mark.parametrize("line", ["v(outp) = nan", "v(outp) = 1.2.3e-1", "@n.xdut.xm1p.nsg13_lv_nmos[gm] = inf"])
def test_garbled_printed_value_fails(tmp_path, line):
    log = tmp_path / "op.log"
    log.write_text(f"i(vdd) = -1.4e-06\n{line}\n")
    with pytest.raises(CheckError, match="cannot read"):
        check.parse(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        check.parse(tmp_path / "op.log")
