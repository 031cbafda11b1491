import math
from dataclasses import replace

import pytest

from gilt import spice
from gilt.amp import design as amp
from gilt.amp import study
from gilt.amp.budget import BOLTZMANN, CHARGE, Point
from gilt.lut import grid

NOMINAL = Point("tt", 27)
THIN_GATE_PA = 4.12           # first design's pair side at tt, 27 C, from a deck of its own
# Every limit is relative, because pytest.approx's default absolute 1e-12 would pass any pS or fA figure
CURRENT_LIMIT = 0.10
CONDUCTANCE_LIMIT = 0.02
NOISE_LIMIT = 0.03


def pmos(name, drain, gate, source, bulk, model=amp.P):
    return amp.Device(name, model, drain, gate, source, bulk, 1.0, 1, 0.4, "reset switch")


@pytest.fixture(scope="module")
def design():
    return amp.build()


@pytest.fixture(scope="module")
def parts(design):
    return study.summing_parts(design)


def simulate(folder, point, option, parts):
    job = spice.Job(folder, study.deck(point, option, parts), (), "study.sp")
    spice.run(job)
    return study.read(folder)


@pytest.fixture(scope="module")
def nominal(design, parts, tmp_path_factory):
    """Both options at tt, 27 C, the thick pair at the stand-in levels so that the budget's state does not
    enter these tests."""
    folder = tmp_path_factory.mktemp("study")
    cin = study.capacitor_on(design, study.NODE, "input capacitor")
    cfb = study.capacitor_on(design, study.NODE, "feedback capacitor")
    runs = {}
    for option in study.options(design, NOMINAL, stand_in=True):
        values = simulate(folder / option.name, NOMINAL, option, parts)
        runs[option.name] = (option, values, study.figures(values, NOMINAL, option, cin, cfb))
    return runs


def second_deck(folder, lines, control, names):
    deck = "\n".join(["* gilt summing-node study, second deck", ".lib cornerMOSlv.lib mos_tt",
                      ".lib cornerMOShv.lib mos_tt", ".temp 27", *lines, ".control", "set num_threads=1",
                      *[f"let {name} = 0" for name in names], *control, "setplot const",
                      "print " + " ".join(names), ".endc", ".end"]) + "\n"
    spice.run(spice.Job(folder, deck, (), "second.sp"))
    values = spice.printed(folder / "second.log", folder / "second.sp")
    assert set(names) <= set(values)
    return values


# STRUCTURE
def test_design_has_no_summing_node_pmos_with_its_well_on_vdd(design):
    assert study.pmos_in_vdd_well(design.devices) == []


@pytest.mark.parametrize("planted", [
    pmos("MPLANT", "sp", "rstb", "vcm", "vdd"),
    pmos("MPLANT", "vcm", "rstb", "sn", "vdd"),
    pmos("MPLANT", "fp", "sn", "fp", "vdd"),
    pmos("MPLANT", "sn", "rstb", "vcm", "vdd", model=amp.HVP),
])
def test_planted_pmos_with_its_well_on_vdd_fails(design, planted):
    assert study.pmos_in_vdd_well(design.devices + [planted]) == ["MPLANT"]


@pytest.mark.parametrize("near_miss", [
    pmos("MNEAR", "sp", "rstb", "vcm", "vcm"),
    pmos("MNEAR", "fp", "rstb", "vcm", "vdd"),
    amp.Device("MNEAR", amp.N, "sp", "rst", "vcm", "vdd", 1.0, 1, 0.4, "reset switch"),
])
def test_near_misses_pass_the_structural_check(design, near_miss):
    assert study.pmos_in_vdd_well(design.devices + [near_miss]) == []


def test_study_refuses_a_planted_well_before_simulating(design, tmp_path):
    planted = replace(design, devices=design.devices + [pmos("MPLANT", "sp", "rstb", "vcm", "vdd")])
    with pytest.raises(study.StudyError, match="MPLANT"):
        study.study(planted, [NOMINAL], tmp_path, stand_in=True)
    assert not (tmp_path / "runs").exists()


def test_unknown_device_on_the_summing_node_fails(design):
    keeper = amp.Device("MKEEP", amp.HV, "sp", "vcm", "vss", "vss", 1.0, 1, 0.45, "summing-node keeper")
    with pytest.raises(study.StudyError, match="MKEEP"):
        study.summing_parts(replace(design, devices=design.devices + [keeper]))


def test_element_of_more_than_two_halves_fails(design):
    """Two anti-series pairs in series: the second pair's middle node is not the feedback plate."""
    devices = [replace(device, drain="prx") if device.name == "MRBp" else device for device in design.devices]
    devices += [pmos("MRCp", "prx", "pry", "pry", "pry"), pmos("MRDp", "fp", "pry", "pry", "pry")]
    devices[-2:] = [replace(device, role="pseudo-resistor, feedback half") for device in devices[-2:]]
    with pytest.raises(study.StudyError, match="two halves"):
        study.summing_parts(replace(design, devices=devices), node="sn")


def test_terminal_without_a_level_fails():
    device = pmos("MCLK", "sp", "clk", "vcm", "vcm")
    with pytest.raises(study.StudyError, match="clk"):
        study.renamed(device, dict(study.OPEN_LEVELS, sp="s"))


# FIGURES AGAINST A SECOND SIMULATION (tt, 27 C)
def test_thin_gate_current_matches_the_issue_figure(nominal):
    _, values, _ = nominal["thin"]
    assert values["gate_current"] < 0, "the gate current leaves the summing node"
    assert -1e12 * values["gate_current"] == pytest.approx(THIN_GATE_PA, rel=CURRENT_LIMIT, abs=0)


def test_thick_pair_draws_no_gate_current(nominal):
    _, values, _ = nominal["thick"]
    assert abs(values["gate_current"]) < 1e-16


def test_element_conductance_against_one_half_at_rest(nominal, parts, tmp_path):
    """Two equal halves in series at rest conduct half of what one does; the thick pair's drop is small
    enough that the element is at rest to within the limit."""
    option, values, _ = nominal["thick"]
    half = study.renamed(parts["summing_half"], {study.NODE: "d", parts["middle"]: "m"}, "half")
    step = 5e-4
    second = second_deck(tmp_path, [f"vm m 0 {option.vcm}", f"vd d 0 {option.vcm}", *half],
                         [f"alter vd dc = {option.vcm - step}", "op", "let low = i(vd)", "destroy all",
                          f"alter vd dc = {option.vcm + step}", "op", "let high = i(vd)", "destroy all"],
                         ["low", "high"])
    half_conductance = (second["low"] - second["high"]) / (2 * step)
    assert values["conductance"] == pytest.approx(half_conductance / 2, rel=CONDUCTANCE_LIMIT, abs=0)


def test_element_conductance_against_newton_and_tf(nominal, parts, tmp_path):
    """Far from rest: the thin pair's current through a floating element, solved by Newton, and its
    small-signal resistance from .tf."""
    option, values, _ = nominal["thin"]
    levels = {study.NODE: "e", parts["middle"]: "mid", parts["feedback"]: "vcm"}
    element = study.renamed(parts["summing_half"], levels, "ea") + study.renamed(parts["feedback_half"], levels, "eb")
    second = second_deck(tmp_path, [f"vcm vcm 0 {option.vcm}", f"iinject 0 e dc {values['total_current']:.9g}",
                                    *element],
                         ["op", "let drop = v(e) - v(vcm)", "tf v(e) iinject", "let resistance = transfer_function"],
                         ["drop", "resistance"])
    assert values["drop"] == pytest.approx(second["drop"], rel=0.01, abs=0)
    assert values["conductance"] == pytest.approx(1 / second["resistance"], rel=CONDUCTANCE_LIMIT, abs=0)


def test_drop_is_the_current_over_the_conductance(nominal):
    _, values, _ = nominal["thick"]
    assert values["total_current"] < 0 and values["drop"] < 0
    by_hand = values["total_current"] / values["conductance"]
    assert values["drop"] == pytest.approx(by_hand, rel=CONDUCTANCE_LIMIT, abs=0)


def test_current_into_the_node_raises_it(design, parts, tmp_path):
    """A PMOS with its well on vdd pushes current into the node, so the search must go up from vcm."""
    pushed = dict(parts, switch=[pmos("MPUSH", "sp", "rstb", "vcm", "vdd")])
    option = study.options(design, NOMINAL, stand_in=True)[1]
    values = simulate(tmp_path, NOMINAL, option, pushed)
    assert values["total_current"] > 0
    assert values["drop"] > 0 and values["summing_found"] == 1


@pytest.mark.xfail(strict=True, reason="listed miss: with the pseudo-resistor halves in 10 um segments the "
                   "study's element noise at tt, 27 C is not the estimate from the segments' own sid and gds at "
                   "rest (2.14 times in power with 30 um halves), which held within 3 % for one 30 um device; not "
                   "explained yet")
def test_element_noise_against_one_half_at_rest(nominal, parts, tmp_path):
    """At rest each half's noise current divides equally between the two ends, so the element's is half of
    one half's. A half of segments in series passes each segment's noise current in the ratio of the
    half's conductance to the segment's."""
    option, values, _ = nominal["thick"]
    half = study.renamed(parts["summing_half"], {study.NODE: "d", parts["middle"]: "m"}, "half")
    count = grid.segments(parts["summing_half"].length)
    names = [f"xhalf_{index}" for index in range(count)] if count > 1 else ["xhalf"]
    body = ["op"]
    for index, name in enumerate(names):
        model = f"@n.{name}.n{parts['summing_half'].model}"
        body += [f"let sid{index} = {model}[sid]", f"let sfl{index} = {model}[sfl]", f"let gds{index} = {model}[gds]"]
    printed = [f"{quantity}{index}" for index in range(count) for quantity in ("sid", "sfl", "gds")]
    second = second_deck(tmp_path, [f"vm m 0 {option.vcm}", f"vd d 0 {option.vcm}", *half], body, printed)
    conductance = 1 / sum(1 / second[f"gds{index}"] for index in range(count))
    one_half = sum((conductance / second[f"gds{index}"]) ** 2 * (second[f"sid{index}"] + second[f"sfl{index}"] /
                                                                  study.FREQUENCY) for index in range(count))
    assert values["element_noise"] ** 2 == pytest.approx(one_half / 2, rel=NOISE_LIMIT, abs=0)


@pytest.mark.parametrize("name", ["thin", "thick"])
def test_pair_noise_against_the_operating_point(nominal, tmp_path, name):
    option, values, row = nominal[name]
    pair = option.pair
    assert grid.segments(pair.length) == 1
    lines = study.renamed(pair, {pair.drain: "pd", pair.gate: "pg", pair.source: "ps", "vss": "0"}, "pair")
    model = f"@n.xpair.n{pair.model}"
    second = second_deck(tmp_path, [f"vg pg 0 {option.vcm}", f"vd pd 0 {option.drain}",
                                    f"is ps 0 dc {pair.current:g}", *lines],
                         ["op", f"let gm = {model}[gm]", f"let sid = {model}[sid]", f"let sfl = {model}[sfl]"],
                         ["gm", "sid", "sfl"])
    white = 1e9 * math.sqrt(2 * second["sid"]) / second["gm"]
    flicker = 1e9 * math.sqrt(2 * second["sfl"] / study.FREQUENCY) / second["gm"]
    assert row["pair_white_nv"] == pytest.approx(white, rel=NOISE_LIMIT, abs=0)
    assert row["pair_flicker_nv"] == pytest.approx(flicker, rel=NOISE_LIMIT, abs=0)


# FIGURES FROM THEIR FORMULAS
def printed_values(**changes):
    values = {name: 0.0 for name in study.PRINTED}
    values.update(summing_found=1.0, gate_current=-4e-12, switch_current=-1e-16, total_current=-4.0001e-12,
                  drop=-1.9, conductance=2e-11, element_noise=3e-16, pair_noise=math.sqrt(2.5e-15),
                  pair_noise_high=math.sqrt(1.0e-15 + 1.5e-17))
    values.update(changes)
    return values


def test_figures_by_hand():
    option = study.Option("thin", study.thin_pair(), 0.35, 0.4, "first design")
    cin, cfb = 15e-12, 140e-15
    row = study.figures(printed_values(), NOMINAL, option, cin, cfb)
    omega_cin = 2 * math.pi * 1e3 * cin
    assert row["fhp_hz"] == pytest.approx(2e-11 / (2 * math.pi * cfb), rel=1e-9, abs=0)
    assert row["drop_mv"] == pytest.approx(-1900, rel=1e-9, abs=0)
    assert row["shot_factor"] == pytest.approx(9e-32 / (2 * CHARGE * 4.0001e-12), rel=1e-9, abs=0)
    assert row["thermal_factor"] == pytest.approx(9e-32 / (4 * BOLTZMANN * 300.15 * 2e-11), rel=1e-9, abs=0)
    assert row["element_nv"] == pytest.approx(1e9 * math.sqrt(2 * 9e-32) / omega_cin, rel=1e-9, abs=0)
    shot = 2 * CHARGE * (4e-12 + 1e-16)
    assert row["node_nv"] == pytest.approx(1e9 * math.sqrt(2 * (9e-32 + shot)) / omega_cin, rel=1e-9, abs=0)
    assert row["pair_white_nv"] == pytest.approx(1e9 * math.sqrt(2 * 1.0e-15), rel=1e-9, abs=0)
    assert row["pair_flicker_nv"] == pytest.approx(1e9 * math.sqrt(2 * 1.5e-15), rel=1e-9, abs=0)
    assert row["pair_nv"] == pytest.approx(1e9 * math.sqrt(2 * 2.5e-15), rel=1e-9, abs=0)


@pytest.mark.parametrize("changes", [{"summing_found": 0.0}, {"searches_failed": 1.0}, {"conductance": 0.0},
                                     {"conductance": -1e-12}])
def test_unclosed_search_or_bad_conductance_fails(changes):
    option = study.Option("thick", study.thin_pair(), 0.7, 0.4, "stand-in")
    with pytest.raises(study.StudyError):
        study.figures(printed_values(**changes), NOMINAL, option, 15e-12, 140e-15)


# PRINTED VALUES THAT MUST FAIL
def write_log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.sp").write_text("* deck\n")
    (folder / "study.log").write_text("\n".join(lines) + "\n")


def good_lines():
    return [f"{name} = 1.000000e+00" for name in study.PRINTED]


def test_good_log_reads(tmp_path):
    write_log(tmp_path, good_lines())
    assert study.read(tmp_path)["drop"] == 1.0


def test_missing_log_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        study.read(tmp_path)


@pytest.mark.parametrize("garbled", ["drop = nan", "drop = 1.2.3e-3", "drop = -inf", "drop = e-03"])
def test_garbled_value_fails(tmp_path, garbled):
    lines = [garbled if line.startswith("drop =") else line for line in good_lines()]
    write_log(tmp_path, lines)
    with pytest.raises(spice.SpiceError, match="cannot read"):
        study.read(tmp_path)


def test_missing_value_fails(tmp_path):
    write_log(tmp_path, [line for line in good_lines() if not line.startswith("conductance =")])
    with pytest.raises(spice.SpiceError, match="conductance"):
        study.read(tmp_path)


def test_transient_operating_point_fails(tmp_path):
    write_log(tmp_path, ["Note: Transient op started", "Note: Transient op finished successfully"] + good_lines())
    with pytest.raises(spice.SpiceError, match="transient"):
        study.read(tmp_path)
