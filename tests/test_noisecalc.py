import math
from pathlib import Path

import pytest

from gilt import bench
from gilt.amp import check, noisecalc
from gilt.amp.noisecalc import NoiseCalcError, Circuit, paths, read, terms
from gilt.netlist.chopamp import design_from_record

CASES = Path(__file__).parent / "cases"
LOG = CASES / "noisecalc_thick_op.txt"
FOUR_KT = 4 * 1.380649e-23 * 300.15
OMEGA = 2 * math.pi * 1e3
HOLD = 1e12
# Summing and feedback half of the written element, noise in A^2/Hz: channel, 1/f at 1 kHz, gate and junction
# at the outer end (the drain for the summing half, the source for the interchanged feedback half)
SUMMING_HALF = 6e-33 + 2e-33 / 1e3 + 3e-36 + 4e-36
FEEDBACK_HALF = 1.2e-32 + 3e-33 / 1e3 + 1e-36 + 5e-36
# The hand calculation and .noise agreed within 0.4 % at tt, 27 C in both phases, the second stage (0.3 % of
# the power) being left out; the first design's calculation, without the pair's overlap capacitance and the
# hold resistors, read 1.0 % low. A doubled power in any group of 10 nV/rtHz or more moves the total by 1.1 %
TOLERANCE = 0.0075


@pytest.fixture
def design():
    return design_from_record(CASES / "noisecalc_thick.sizes.json")


@pytest.fixture
def switches(cell_sizes):
    return cell_sizes["chopper"]


@pytest.fixture(autouse=True)
def held(monkeypatch):
    """Plain hold resistors with thermal noise, whatever the benches use."""
    monkeypatch.setattr(noisecalc, "HOLD", HOLD)
    monkeypatch.setattr(noisecalc, "CHOKE", 0.0)
    monkeypatch.setattr(noisecalc, "NOISY", True)
    monkeypatch.setattr(noisecalc, "HELD", ("sp", "sn", "prp", "prn"))


def nv(power):
    return math.sqrt(power) * 1e9


def swapped(values):
    """The written phase-A point with the chopper gates of phase B conducting."""
    out = dict(values)
    for name, value in values.items():
        for first, second in (("1", "3"), ("2", "4"), ("3", "1"), ("4", "2")):
            for kind in "np":
                if f".xm{kind}{first}." in name:
                    out[name.replace(f".xm{kind}{first}.", f".xm{kind}{second}.")] = value
    return out


def element_probe(side, half, quantity):
    return f"@n.xdut.xmr{half}{side}.nsg13_lv_pmos[{quantity}]"


# WRITTEN OPERATING POINT
def test_groups_against_hand_figures(design, switches):
    power = terms(read(LOG), design, switches, 27)
    gain = (10 + 0.1 + 0.8 + 0.05 + 0.05) / 10
    summing = OMEGA * 10e-12
    # Halves of 1 and 3 pS, and 1 pS from the middle node to vcm: the summing half's noise reaches the
    # summing node with (3 + 1) / 5, the feedback half's and the hold's with 1 / 5
    expected = {
        "input pair, thermal": gain * math.sqrt(2 * 1e-25) / 1e-5,
        "input pair, 1/f": gain * math.sqrt(2 * 2e-23 / 1e3) / 1e-5,
        "PMOS sources": gain * math.sqrt(2 * (1e-25 + 1.2e-23 / 1e3)) / 1e-5,
        "NMOS cascodes": gain * math.sqrt(2 * (1.2e-25 + 3e-22 / 1e3)) * (1e-8 / 1.11e-5) / 1e-5,
        "PMOS cascodes": gain * math.sqrt(2 * (2.3e-25 + 1e-21 / 1e3)) * (1e-8 / 1.202e-5) / 1e-5,
        "input chopper": math.sqrt(FOUR_KT / 1.25e-4 + FOUR_KT / 1e-4),
        "summing node, input pair gate current": math.sqrt(2 * (4e-31 + 6e-31)) / summing,
        "summing node, pseudo-resistor": math.sqrt(2 * (16 * SUMMING_HALF + FEEDBACK_HALF) / 25) / summing,
        "summing node, hold resistors": math.sqrt(2 * FOUR_KT / HOLD * (1 + 1 / 25)) / summing,
        "summing node, reset switch": math.sqrt(2 * (4.6e-35 + 1.8e-39 / 1e3 + 1.4e-34 +
                                                     1.5e-36 + 4.8e-45 / 1e3 + 2e-35)) / summing,
    }
    assert set(power) == set(expected)
    # The cascodes pass 99.9 % of the current below them, which the hand figures take as all of it
    for group, value in expected.items():
        assert nv(power[group]) == pytest.approx(value * 1e9, rel=2e-3), group
    figures = noisecalc.densities(power)
    assert figures["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in expected.values())) * 1e9,
                                             rel=2e-3)


def test_element_halves_with_their_outer_capacitance(design, switches):
    # 159.15 and 477.46 aF at the outer ends put 1 and 3 pS of susceptance beside 1 and 3 pS at 1 kHz
    values = read(LOG)
    for side in "pn":
        values[element_probe(side, "a", "cdd")] = 1e-12 / OMEGA
        values[element_probe(side, "b", "cjs")] = 3e-12 / OMEGA
    power = terms(values, design, switches, 27)
    summing = OMEGA * 10e-12
    assert nv(power["summing node, pseudo-resistor"]) == \
        pytest.approx(math.sqrt(2 * (25 * SUMMING_HALF + 2 * FEEDBACK_HALF) / 41) / summing * 1e9, rel=1e-6)
    assert nv(power["summing node, hold resistors"]) == \
        pytest.approx(math.sqrt(2 * FOUR_KT / HOLD * (1 + 2 / 41)) / summing * 1e9, rel=1e-6)


def test_noiseless_holds_behind_chokes(design, switches, monkeypatch):
    # 10 Gohm behind 1e15 H admit 0.16 aS at 1 kHz
    monkeypatch.setattr(noisecalc, "HOLD", 1e10)
    monkeypatch.setattr(noisecalc, "CHOKE", 1e15)
    monkeypatch.setattr(noisecalc, "NOISY", False)
    power = terms(read(LOG), design, switches, 27)
    assert "summing node, hold resistors" not in power
    assert nv(power["summing node, pseudo-resistor"]) == \
        pytest.approx(math.sqrt(2 * (9 * SUMMING_HALF + FEEDBACK_HALF) / 16) / (OMEGA * 10e-12) * 1e9, rel=1e-6)


def test_element_without_hold_resistors(design, switches, monkeypatch):
    monkeypatch.setattr(noisecalc, "HELD", ())
    power = terms(read(LOG), design, switches, 27)
    assert "summing node, hold resistors" not in power
    assert nv(power["summing node, pseudo-resistor"]) == \
        pytest.approx(math.sqrt(2 * (9 * SUMMING_HALF + FEEDBACK_HALF) / 16) / (OMEGA * 10e-12) * 1e9, rel=1e-6)


@pytest.mark.parametrize("sdint, terminal, junction", [(1, "drain", "sdi"), (1, "source", "ssi"),
                                                       (-1, "drain", "ssi"), (-1, "source", "sdi")])
def test_end_follows_the_interchange(sdint, terminal, junction):
    names = noisecalc.end({"sdint": sdint}, terminal, "MX")
    assert names["junction"] == junction
    assert names["gate"] == {"sdi": "sigd", "ssi": "sigs"}[junction]


def test_garbled_interchange_flag_fails():
    with pytest.raises(NoiseCalcError, match="MX prints sdint 0"):
        noisecalc.end({"sdint": 0.0}, "drain", "MX")


def test_reset_switch_junction_follows_the_interchange(design, switches):
    # With the flags turned, each switch's other junction (9e-34 and 7e-35 A^2/Hz) lies on the summing node
    values = read(LOG)
    for side in "pn":
        for name, model, flag in (("n", "hv_nmos", -1), ("p", "hv_pmos", 1)):
            values[f"@n.xdut.xms{side}{name}.nsg13_{model}[sdint]"] = flag
    power = terms(values, design, switches, 27)
    assert nv(power["summing node, reset switch"]) == pytest.approx(
        math.sqrt(2 * (4.6e-35 + 9e-34 + 1.5e-36 + 7e-35)) / (OMEGA * 10e-12) * 1e9, rel=1e-6)


def test_element_of_another_shape_fails(design, switches):
    design.device("MRBp").gate = "fp"
    with pytest.raises(NoiseCalcError, match="MRAp on sn is not the summing half of an anti-series element"):
        terms(read(LOG), design, switches, 27)


def test_stacked_summing_half(design, switches):
    # MRAp as two plain segments of 1 pS with gm + gmb of 0.06 pS and no capacitance: g^2 / (2 g + 0.06 pS),
    # and the segments' channel noise in the shares (g + 0.06 pS)^2 and g^2 over (2 g + 0.06 pS)^2
    design.device("MRAp").length = 20.0
    values = read(LOG)
    for quantity in noisecalc.ELEMENT:
        value = values.pop(element_probe("p", "a", quantity))
        for index in range(2):
            values[element_probe("p", "a", quantity).replace("xmrap.", f"xmrap_{index}.")] = \
                0.0 if quantity in ("igd", "gjs", "gjd", "css", "cjs", "cgsol") else value
    power = terms(values, design, switches, 27)
    g, moving = 1e-12, 6e-14
    stacked = g * g / (2 * g + moving)
    channel = ((g + moving) ** 2 + g ** 2) / (2 * g + moving) ** 2 * (6e-33 + 2e-33 / 1e3)
    summing_half = channel + 3e-36 + 4e-36
    element = ((3e-12 + 1e-12) ** 2 * summing_half + stacked ** 2 * FEEDBACK_HALF) / (stacked + 4e-12) ** 2
    balanced = (16 * SUMMING_HALF + FEEDBACK_HALF) / 25
    summing = OMEGA * 10e-12
    assert nv(power["summing node, pseudo-resistor"]) == \
        pytest.approx(math.sqrt(element + balanced) / summing * 1e9, rel=1e-6)


def test_chopper_path_follows_the_conducting_gate(design, switches):
    circuit = Circuit(design, switches)
    values = read(LOG)
    crossed = paths(circuit, values, "CHd")
    straight = paths(circuit, swapped(values), "CHd")
    assert {net: route[0] for net, route in crossed.items()} == {"dp": "cn", "dn": "cp"}
    assert {net: route[0] for net, route in straight.items()} == {"dp": "cp", "dn": "cn"}
    # Unequal gates: each path keeps its own switch's resistance
    assert crossed["dp"][1] == pytest.approx(1 / 1.25e-4)
    assert straight["dn"][1] == pytest.approx(1 / 1e-4)
    assert terms(swapped(values), design, switches, 27) == pytest.approx(terms(values, design, switches, 27),
                                                                          rel=1e-9)


@pytest.mark.parametrize("ratio, static", [(999.0, False), (1001.0, True)])
def test_off_gate_just_past_the_ratio(design, switches, ratio, static):
    values = read(LOG)
    probe = Circuit(design, switches).switch_probe
    values[probe("CHin", "1", "n", "gds")] = 1.25e-4 / ratio
    values[probe("CHin", "1", "p", "gds")] = 0.0
    if static:
        terms(values, design, switches, 27)
    else:
        with pytest.raises(NoiseCalcError, match="CHin: gates 1 and 3 .* not static"):
            terms(values, design, switches, 27)


def test_missing_element_value_is_named(design, switches, tmp_path):
    log = tmp_path / "op.log"
    log.write_text("\n".join(line for line in LOG.read_text().splitlines()
                             if not line.startswith("@n.xdut.xmrbn.nsg13_lv_pmos[igs]")))
    with pytest.raises(NoiseCalcError, match=r"@n\.xdut\.xmrbn\.nsg13_lv_pmos\[igs\]"):
        terms(read(log), design, switches, 27)


def test_missing_overlap_capacitance_is_named(design, switches, tmp_path):
    log = tmp_path / "op.log"
    log.write_text("\n".join(line for line in LOG.read_text().splitlines()
                             if "xm1n.nsg13_hv_nmos[cgdol]" not in line))
    with pytest.raises(NoiseCalcError, match=r"@n\.xdut\.xm1n\.nsg13_hv_nmos\[cgdol\]"):
        terms(read(log), design, switches, 27)


def test_missing_capacitor_is_named(design, switches, tmp_path):
    log = tmp_path / "op.log"
    log.write_text("\n".join(line for line in LOG.read_text().splitlines() if "xcinp_1" not in line))
    with pytest.raises(NoiseCalcError, match=r"@c\.xdut\.xcinp_1\.c1\[capacitance\]"):
        terms(read(log), design, switches, 27)


@pytest.mark.parametrize("text", ["1.2.3e-25", "nan", "-inf"])
def test_garbled_value_fails(tmp_path, text):
    log = tmp_path / "op.log"
    log.write_text(LOG.read_text().replace("[sid] = 1.000000e-25", f"[sid] = {text}", 1))
    with pytest.raises(NoiseCalcError, match=r"cannot read '@n\.xdut\.xm1p\.nsg13_hv_nmos\[sid\]"):
        read(log)


def test_element_without_conductance_fails(design, switches):
    values = read(LOG)
    # -2 fS and PSP_GMIN
    values[element_probe("p", "a", "gds")] = -2e-15
    with pytest.raises(NoiseCalcError, match="MRAp has a conductance of -1e-15 S, which is not positive"):
        terms(values, design, switches, 27)


def test_log_without_values_fails(tmp_path):
    log = tmp_path / "op.log"
    log.write_text("Circuit: * gilt chopamp device noise at the operating point, phase a\nngspice-42 done\n")
    with pytest.raises(NoiseCalcError, match="no printed value"):
        read(log)
    with pytest.raises(NoiseCalcError, match="missing"):
        read(tmp_path / "absent.log")


def test_design_without_a_drain_chopper_fails(design, switches):
    design.choppers = [entry for entry in design.choppers if entry[0] != "CHd"]
    with pytest.raises(NoiseCalcError, match="no chopper CHd"):
        terms(read(LOG), design, switches, 27)


def test_chopper_sizes_without_devices_fail(design):
    with pytest.raises(NoiseCalcError, match="nmos and pmos"):
        Circuit(design, {"nmos": {}})


@pytest.mark.parametrize("power", [{"a": 3.0, "b": 1.0}, {"b": 1.0, "a": 3.0}])
def test_shares_put_the_largest_first_in_either_order(power):
    assert list(noisecalc.shares(power).items()) == [("a", 0.75), ("b", 0.25)]


def test_shares_of_no_noise_fail():
    with pytest.raises(NoiseCalcError, match="no noise"):
        noisecalc.shares({"a": 0.0})


# AGAINST THE NOISE BENCH (needs make lut and make netlist)
def test_hand_calculation_against_the_noise_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(noisecalc, "HOLD", check.HOLD)
    monkeypatch.setattr(noisecalc, "CHOKE", check.CHOKE)
    monkeypatch.setattr(noisecalc, "NOISY", "noisy=0" not in " ".join(check.hold()))
    monkeypatch.setattr(noisecalc, "HELD", check.HELD)
    context = bench.local("tt", 27, tmp_path)
    figures, _ = bench.noise(context)
    for phase, simulated in zip(bench.PHASES, figures["vn1k_nv"]):
        hand = noisecalc.densities(noisecalc.run(context, phase))
        assert hand["total"] == pytest.approx(simulated, rel=TOLERANCE), (phase, hand)
