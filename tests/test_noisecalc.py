import math
from pathlib import Path

import pytest

from gilt import bench
from gilt.amp import noisecalc
from gilt.amp.noisecalc import NoiseCalcError, Circuit, paths, read, terms
from gilt.netlist.chopamp import design_from_record

CASES = Path(__file__).parent / "cases"
LOG = CASES / "noisecalc_op.txt"
FOUR_KT = 4 * 1.380649e-23 * 300.15
OMEGA = 2 * math.pi * 1e3
# The hand calculation and .noise agreed within 0.4 % at tt, 27 C in both phases. A doubled power in the
# smallest group above 25 nV/rtHz (the pair's 1/f noise) moves the total by 5 %, and a doubled density
# of the whole figure by 100 %
TOLERANCE = 0.03


@pytest.fixture
def design():
    return design_from_record(CASES / "noisecalc.sizes.json")


@pytest.fixture
def switches(cell_sizes):
    return cell_sizes["chopper"]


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


# WRITTEN OPERATING POINT
def test_groups_against_hand_figures(design, switches):
    power = terms(read(LOG), design, switches)
    gain = (10 + 0.1 + 0.9) / 10
    summing = OMEGA * 10e-12
    expected = {
        "input pair, thermal": gain * math.sqrt(2 * 1e-25) / 1e-5,
        "input pair, 1/f": gain * math.sqrt(2 * 2e-23 / 1e3) / 1e-5,
        "PMOS sources": gain * math.sqrt(2 * (1e-25 + 1.2e-23 / 1e3)) / 1e-5,
        "NMOS cascodes": gain * math.sqrt(2 * (1.2e-25 + 3e-22 / 1e3)) * (1e-8 / 1.11e-5) / 1e-5,
        "PMOS cascodes": gain * math.sqrt(2 * (2.3e-25 + 1e-21 / 1e3)) * (1e-8 / 1.202e-5) / 1e-5,
        "input chopper": math.sqrt(FOUR_KT / 1.25e-4 + FOUR_KT / 1e-4),
        "summing node, input pair gate current": math.sqrt(2 * (4e-31 + 6e-31)) / summing,
        "summing node, pseudo-resistor": math.sqrt(2 * (5.9e-30 + 5e-32 / 1e3 + 3.7e-33)) / summing,
        "summing node, reset switch": math.sqrt(2 * (4.6e-35 + 1.8e-39 / 1e3 + 1.4e-34)) / summing,
    }
    assert set(power) == set(expected)
    # The cascodes pass 99.9 % of the current below them, which the hand figures take as all of it
    for group, value in expected.items():
        assert nv(power[group]) == pytest.approx(value * 1e9, rel=2e-3), group
    figures = noisecalc.densities(power)
    assert figures["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in expected.values())) * 1e9,
                                             rel=2e-3)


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
    assert terms(swapped(values), design, switches) == pytest.approx(terms(values, design, switches), rel=1e-9)


@pytest.mark.parametrize("ratio, static", [(999.0, False), (1001.0, True)])
def test_off_gate_just_past_the_ratio(design, switches, ratio, static):
    values = read(LOG)
    probe = Circuit(design, switches).switch_probe
    values[probe("CHin", "1", "n", "gds")] = 1.25e-4 / ratio
    values[probe("CHin", "1", "p", "gds")] = 0.0
    if static:
        terms(values, design, switches)
    else:
        with pytest.raises(NoiseCalcError, match="CHin: gates 1 and 3 .* not static"):
            terms(values, design, switches)


def test_missing_device_value_is_named(design, switches, tmp_path):
    log = tmp_path / "op.log"
    log.write_text("\n".join(line for line in LOG.read_text().splitlines()
                             if not line.startswith("@n.xdut.xmran.")))
    with pytest.raises(NoiseCalcError, match=r"@n\.xdut\.xmran\.nsg13_lv_pmos\[gm\]"):
        terms(read(log), design, switches)


def test_missing_capacitor_is_named(design, switches, tmp_path):
    log = tmp_path / "op.log"
    log.write_text("\n".join(line for line in LOG.read_text().splitlines() if "xcinp_1" not in line))
    with pytest.raises(NoiseCalcError, match=r"@c\.xdut\.xcinp_1\.c1\[capacitance\]"):
        terms(read(log), design, switches)


@pytest.mark.parametrize("text", ["1.2.3e-25", "nan", "-inf"])
def test_garbled_value_fails(tmp_path, text):
    log = tmp_path / "op.log"
    log.write_text(LOG.read_text().replace("[sid] = 1.000000e-25", f"[sid] = {text}", 1))
    with pytest.raises(NoiseCalcError, match=r"cannot read '@n\.xdut\.xm1p\.nsg13_lv_nmos\[sid\]"):
        read(log)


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
        terms(read(LOG), design, switches)


def test_chopper_sizes_without_devices_fail(design):
    with pytest.raises(NoiseCalcError, match="nmos and pmos"):
        Circuit(design, {"nmos": {}})


# AGAINST THE NOISE BENCH (needs make lut and make netlist)
def test_hand_calculation_against_the_noise_bench(tmp_path):
    context = bench.local("tt", 27, tmp_path)
    figures, _ = bench.noise(context)
    for phase, simulated in zip(bench.PHASES, figures["vn1k_nv"]):
        hand = noisecalc.run(context, phase)
        assert hand["total"] == pytest.approx(simulated, rel=TOLERANCE), (phase, hand)
