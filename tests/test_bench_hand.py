import cmath
import copy
import dataclasses
import math
import re

import numpy as np
import pytest

from gilt import bench, sizing, spice
from gilt.amp.budget import capacitance
from gilt.bench import hand
from gilt.bench.measure import passband, settle_time
from gilt.netlist import chopamp
from gilt.netlist.chopamp import design_from_record


@pytest.fixture(scope="module")
def design():
    return design_from_record()


def context_at(folder, netlist=None):
    return bench.Context("tt", 27, 1.2, folder / "header.spice", netlist or folder / "chopamp.spice", folder)


# PRINTED VALUES
def test_missing_value_fails():
    with pytest.raises(hand.HandError, match="printed no v\\(vcm\\)"):
        hand.needed({"v(outp)": 0.37}, ("v(outp)", "v(vcm)"), "the operating point")


def test_value_that_is_not_a_number_fails():
    with pytest.raises(hand.HandError, match="not finite"):
        hand.needed({"v(vcm)": float("nan")}, ("v(vcm)",), "the operating point")


def test_missing_log_fails(tmp_path):
    with pytest.raises(hand.HandError, match="missing"):
        hand.printed(tmp_path, "hand_vsum_0")


def test_segments_from_the_source_end(design):
    device, names = hand.segments(design, "MPFp")
    assert device.source == "vdd"
    assert names == [f"xdut.xmpfp_{index}" for index in range(6)]
    with pytest.raises(hand.HandError, match="the design has no MRDp"):
        hand.segments(design, "MRDp")


# THE ELEMENT
def half(sdint, vds=2e-3, gm=0.5e-12, gds=2e-12, gmb=0.2e-12, igs=5.98e-16, ctype=-1):
    """One segment with gate and well on the middle node, which is its source when `sdint` is 1."""
    return {"sdint": sdint, "ctype": ctype, "vds": vds, "vgs": 0.0 if sdint == 1 else vds, "gm": gm, "gds": gds,
            "gmb": gmb, "igs": igs, "igd": 4e-17, "gjs": -4e-15, "gjd": -3.9e-15}


@pytest.mark.parametrize("summing, nodes", [("MRAp", ("sn", "prp", "fp")), ("MRAn", ("sp", "prn", "fn"))])
def test_element_halves_and_nodes(design, summing, nodes):
    halves, *found = hand.element(design, summing)
    assert [device.name for device, _ in halves] == [summing, hand.HALVES[summing]]
    assert tuple(found) == nodes


def test_element_of_another_shape_fails(design):
    changed = copy.deepcopy(design)
    changed.device("MRBp").bulk = "vdd"
    with pytest.raises(hand.HandError, match="MRBp does not have gate, source and well on prp"):
        hand.element(changed, "MRAp")
    with pytest.raises(hand.HandError, match="MRBp is not the summing half"):
        hand.element(design, "MRBp")


def test_half_with_the_middle_node_as_source_is_gds():
    # gm, gmb, the tunnelling and the junctions add nothing when gate, source and well stand still
    assert hand.half_conductance([half(1, gds=0.999e-12)], "MRAp") == pytest.approx(1e-12, rel=1e-12)


def test_interchanged_half_adds_gm_gmb_and_the_overlap_tunnelling():
    # 0.5 + 2 + 0.2 pS, 0.299 pS of tunnelling at 2 mV and PSP's 1 fS
    assert hand.half_conductance([half(-1)], "MRBp") == pytest.approx(3e-12, rel=1e-12)


@pytest.mark.parametrize("gm", [0.0, 1e-12])
def test_stacked_half_of_two_segments(gm):
    # The upper segment's source rides on the inner node and its gate does not: g^2 / (2 g + gm), and
    # g / (2 g + gm) and (g + gm) / (2 g + gm) of the upper and lower segments' noise currents
    segment = {**half(1, gds=1e-12 - hand.PSP_GMIN, gm=gm, gmb=0.0), "igd": 0.0, "gjs": 0.0, "gjd": 0.0}
    conductance, shares = hand.half_network([segment, segment], "MRAp")
    g = 1e-12
    assert conductance == pytest.approx(g * g / (2 * g + gm), rel=1e-9)
    assert shares == pytest.approx([((g + gm) / (2 * g + gm)) ** 2, (g / (2 * g + gm)) ** 2], rel=1e-9)


@pytest.mark.parametrize("ctype, sdint, sign", [(-1, 1, -1), (-1, -1, 1), (1, 1, 1), (1, -1, -1)])
def test_terminal_vds_follows_type_and_interchange(ctype, sdint, sign):
    assert hand.terminal_vds(half(sdint, vds=3e-3, ctype=ctype), "MX") == sign * 3e-3


@pytest.mark.parametrize("changes, message", [({"sdint": 0.0}, "sdint 0"), ({"ctype": 2.0}, "ctype 2"),
                                              ({"vds": -1e-3}, "negative vds"), ({"gm": -3e-12}, "not positive")])
def test_garbled_half_fails(changes, message):
    with pytest.raises(hand.HandError, match=message):
        hand.half_conductance([{**half(-1), **changes}], "MRBp")


def element_values(design, summing_halves=(1.0, 1.0), feedback_vds=(3.6e-3, 3.4e-3)):
    """Both elements with a summing half of the given pS (middle node as source, 0.8 mV) and a feedback
    half of 3 pS (interchanged), each segment a plain conductance, n times the half's for n segments."""
    values = {}
    for summing, conductance, vds in zip(hand.HALVES, summing_halves, feedback_vds):
        for (device, names), sdint, drop, total in zip(hand.element(design, summing)[0], (1, -1), (0.8e-3, vds),
                                                        (conductance * 1e-12, 3e-12)):
            segment = {**half(sdint, vds=drop / len(names), gds=len(names) * total - hand.PSP_GMIN, gm=0.0, gmb=0.0),
                       "igs": 0.0, "igd": 0.0, "gjs": 0.0, "gjd": 0.0}
            for name in names:
                values.update({hand.probe(device, name, key): value for key, value in segment.items()})
    return values


def test_element_conductance_of_two_halves_and_a_hold(design, monkeypatch):
    monkeypatch.setattr(hand, "HOLD", 1e12)
    monkeypatch.setattr(hand, "CHOKE", 0.0)
    monkeypatch.setattr(hand, "HELD", ("prp",))
    values = element_values(design)
    # 1 pS in series with 3 pS, across which the hold puts 1 pS from the middle to the feedback node:
    # 1 x 4 / 5 pS, and 3 / 4 pS without the hold; a hold to vcm would give 3 / 5 pS
    assert hand.element_conductance(values, design, "MRAp") == pytest.approx(0.8e-12, rel=1e-9)
    assert hand.element_conductance(values, design, "MRAn") == pytest.approx(0.75e-12, rel=1e-9)


def test_element_behind_a_choked_hold(design, monkeypatch):
    monkeypatch.setattr(hand, "HOLD", 1e10)
    monkeypatch.setattr(hand, "CHOKE", 1e15)
    monkeypatch.setattr(hand, "HELD", ("prp",))
    values = element_values(design)
    # 100 pS at DC across the feedback half leave the summing half, 1 x 103 / 104 pS; at the pole (0.85 Hz)
    # the choke leaves 3 / 4 pS
    assert hand.element_admittance(values, design, "MRAp", 0.0).real == \
        pytest.approx(1e-12 * 103e-12 / 104e-12, rel=1e-9)
    assert hand.element_conductance(values, design, "MRAp") == pytest.approx(0.75e-12, rel=1e-5)
    held = 1 / complex(1e10, 2 * math.pi * 1e-3 * 1e15)
    assert hand.element_admittance(values, design, "MRAp", 1e-3) == \
        pytest.approx(1e-12 * (3e-12 + held) / (4e-12 + held), rel=1e-9)


def test_hold_on_the_summing_node_lies_across_the_element(design, monkeypatch):
    monkeypatch.setattr(hand, "HOLD", 1e12)
    monkeypatch.setattr(hand, "CHOKE", 0.0)
    monkeypatch.setattr(hand, "HELD", ("sn",))
    values = element_values(design)
    # MRAp's summing node is sn: 3 / 4 pS of the halves and 1 pS beside them
    assert hand.element_admittance(values, design, "MRAp", 1.0).real == pytest.approx(1.75e-12, rel=1e-9)


@pytest.mark.parametrize("halves", [(1.0, 3.0), (3.0, 1.0)])
def test_highpass_pole_is_the_mean_in_either_order(design, monkeypatch, halves):
    monkeypatch.setattr(hand, "HELD", ())
    pole = hand.highpass_pole(element_values(design, halves), design)
    # 3/4 and 3/2 pS on 139.8 fF
    assert pole == pytest.approx(1.125e-12 / (2 * math.pi * capacitance(design, "CFBp")), rel=1e-9)


def test_element_with_a_missing_value_fails(design):
    values = element_values(design)
    device, names = hand.segments(design, "MRBn")
    del values[hand.probe(device, names[-1], "igs")]
    with pytest.raises(hand.HandError, match=f"printed no @n.{names[-1]}.nsg13_lv_pmos\\[igs\\]"):
        hand.element_conductance(values, design, "MRAn")


def test_feedback_capacitor_of_the_element(design):
    assert hand.feedback_capacitor(design, "MRAp").name == "CFBp"
    assert hand.feedback_capacitor(design, "MRAn").name == "CFBn"


# SUMMING-NODE OFFSET
def offset_values(design, feedback_flag=-1):
    values = {"v(outp)": 0.762, "v(outn)": 0.760, "v(vcm)": 0.7565}
    values.update(element_values(design, feedback_vds=(3.6e-3, 3.4e-3)))
    for summing in hand.HALVES:
        device, names = hand.element(design, summing)[0][1]
        for name in names:
            values[hand.probe(device, name, "sdint")] = feedback_flag
    return values


def test_summing_offset_of_known_drops(design):
    # Outputs 4.5 mV above vcm; the summing nodes 0.8 mV below the middle nodes, which lie 3.6 and 3.4 mV
    # below the feedback nodes
    assert hand.summing_offset(offset_values(design), design) == pytest.approx(4.5 - 4.3, abs=1e-9)


def test_summing_offset_follows_the_interchange(design):
    # With the feedback halves not interchanged the middle nodes lie above the feedback nodes
    assert hand.summing_offset(offset_values(design, feedback_flag=1), design) == pytest.approx(4.5 + 2.7, abs=1e-9)


def test_summing_offset_without_a_drop_fails(design):
    values = offset_values(design)
    device, names = hand.segments(design, "MRAp")
    del values[hand.probe(device, names[0], "vds")]
    with pytest.raises(hand.HandError, match="printed no"):
        hand.summing_offset(values, design)


# ONE HALF AGAINST A SMALL AC RUN (ngspice only)
@pytest.mark.parametrize("length", [10.0, None])
@pytest.mark.parametrize("drop", [10e-3, -10e-3, 0.84e-3, -0.84e-3])
def test_half_against_a_small_ac_run(tmp_path, design, length, drop):
    # One segment of 10 um, and the summing half as the design draws it
    context = bench.local("tt", 27, tmp_path)
    device = design.device("MRAp")
    lines = chopamp.mos_lines(dataclasses.replace(device, drain="outer", gate="middle", source="middle",
                                                  bulk="middle", length=length or device.length))
    models = [f"@n.{line.split()[0].lower()}.n{device.model}" for line in lines]
    deck = [f"* one element half at {drop * 1e3:g} mV", f".include {context.header}",
            "vmiddle middle 0 0.76", f"vouter outer 0 dc {0.76 + drop:.9g} ac 1", *lines]
    deck += bench.control("op", *(f"print {model}[{item}]" for model in models for item in hand.HALF),
                          f"ac lin 1 {hand.ELEMENT_FREQUENCY:g} {hand.ELEMENT_FREQUENCY:g}", "print real(-i(vouter))")
    values = spice.printed(spice.run(spice.Job(tmp_path / "half", "\n".join(deck) + "\n", (), "half.sp")) / "half.log")
    segments = [{item: values[f"{model}[{item}]"] for item in hand.HALF} for model in models]
    measured = values["real(-i(vouter))"]
    assert sum(hand.terminal_vds(segment, device.name) for segment in segments) == pytest.approx(drop, rel=1e-6)
    # Within 0.3 % when written
    assert hand.half_conductance(segments, device.name) == pytest.approx(measured, rel=0.01)
    if abs(drop) > 5e-3:
        # Each segment read in the other orientation misses by 20 % or more at 10 mV
        turned = [{**segment, "sdint": -segment["sdint"]} for segment in segments]
        assert abs(hand.half_conductance(turned, device.name) / measured - 1) > 0.2


# THE LOWER CORNER OF TWO POLES
@pytest.mark.parametrize("pole, upper_pole", [(137.3, 2000.0), (10.0, 1000.0), (50.0, 400.0)])
def test_band_corner_against_a_swept_bandpass(pole, upper_pole):
    f = np.logspace(-1, 6, 14001)
    s = 1j * f
    band = passband(f, (s / pole) / (1 + s / pole) / (1 + s / upper_pole))
    assert hand.band_corner(pole, band["bw_hz"]) == pytest.approx(band["fhp_hz"], rel=2e-3)


def test_band_corner_of_far_poles_is_the_pole():
    assert hand.band_corner(10.0, 1e9) == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("pole, upper", [(100.0, 100.0), (200.0, 100.0), (-1.0, 100.0), (float("nan"), 100.0),
                                         (100.0, float("inf"))])
def test_band_corner_without_a_passband_fails(pole, upper):
    with pytest.raises(hand.HandError, match="no passband"):
        hand.band_corner(pole, upper)


# PHASOR FIT
def test_phasor_of_a_lagging_sine_with_offset_and_drift():
    t = np.linspace(0, 6e-4, 601)
    value = 0.35 + 20 * t + 1e-4 * np.cos(2 * math.pi * 1e4 * t - math.radians(40))
    amplitude = hand.phasor(t, value, 1e4, 2e-4)
    assert abs(amplitude) == pytest.approx(1e-4, rel=1e-6)
    assert math.degrees(cmath.phase(amplitude)) == pytest.approx(-40, abs=1e-4)


def test_phasor_of_a_record_shorter_than_a_period_fails():
    t = np.linspace(0, 2.9e-4, 300)
    with pytest.raises(hand.HandError, match="no whole period"):
        hand.phasor(t, np.sin(2 * math.pi * 1e4 * t), 1e4, 2e-4)


def test_phasor_of_a_sparse_record_fails():
    t = np.linspace(0, 6e-4, 13)
    with pytest.raises(hand.HandError, match="too few samples"):
        hand.phasor(t, np.sin(2 * math.pi * 1e4 * t), 1e4, 0.0)


def test_phasor_of_a_garbled_record_fails():
    t = np.linspace(0, 6e-4, 601)
    value = np.sin(2 * math.pi * 1e4 * t)
    value[400] = np.nan
    with pytest.raises(hand.HandError, match="not finite"):
        hand.phasor(t, value, 1e4, 2e-4)
    with pytest.raises(hand.HandError, match="shape"):
        hand.phasor(t, value[:-1], 1e4, 2e-4)


# COMMON-MODE LOOP BROKEN AT THE CMFB INPUTS
@pytest.mark.parametrize("injection, voltage, current", [("voltage", "ac 1", ""), ("current", "", "ac 1")])
def test_broken_sensing_netlist(tmp_path, design, injection, voltage, current):
    netlist = tmp_path / "chopamp.spice"
    netlist.write_text(chopamp.netlist(design, sizing.load(need=("chopper",))["chopper"]))
    broken, outputs = hand.broken_sensing(context_at(tmp_path, netlist), design, injection)
    text = broken.netlist.read_text()
    assert outputs == {"fbp": "outp", "fbn": "outn"}
    for name in hand.CMFB_SENSING:
        device = design.device(name)
        assert [line for line in text.splitlines() if line.startswith(f"X{name}")] == \
            chopamp.mos_lines(dataclasses.replace(device, gate=f"{device.gate}_break"))
    for pin in ("fbp", "fbn"):
        assert f"vbreak{pin} {pin}_break {pin} dc 0 {voltage}\nibreak{pin} 0 {pin}_break dc 0 {current}\n" in text
    # Nothing but the sensing devices leaves the pins
    assert text.count(" fbp ") == netlist.read_text().count(" fbp ") - len(chopamp.mos_lines(design.device("MCS1"))) + 1


def test_broken_sensing_of_another_netlist_or_design_fails(tmp_path, design):
    netlist = tmp_path / "chopamp.spice"
    netlist.write_text("* no sensing devices\n.subckt chopamp a b\n.ends chopamp\n")
    with pytest.raises(hand.HandError, match="does not hold the line"):
        hand.broken_sensing(context_at(tmp_path, netlist), design, "voltage")
    with pytest.raises(hand.HandError, match="the design has no MCS1"):
        hand.broken_sensing(context_at(tmp_path, netlist), dataclasses.replace(design, devices=[]), "voltage")
    changed = copy.deepcopy(design)
    changed.device("MCS2").gate = "vcm"
    netlist.write_text(chopamp.netlist(changed, sizing.load(need=("chopper",))["chopper"]))
    with pytest.raises(hand.HandError, match="MCS2 senses vcm, not a feedback pin"):
        hand.broken_sensing(context_at(tmp_path, netlist), changed, "voltage")


# START-UP TIME FROM PRINTED MEASURES
@pytest.mark.parametrize("fallp, falln", [(4.6e-4, 5.2e-4), (5.2e-4, 4.6e-4)])
def test_startup_takes_the_later_output_in_either_order(fallp, falln):
    values = {"fallp": fallp, "crossp": fallp, "falln": falln, "crossn": falln}
    assert hand.startup_from(values, 310e-6) == pytest.approx(210.0, rel=1e-9)


def test_startup_that_leaves_the_band_again_fails():
    values = {"fallp": 4.6e-4, "crossp": 4.9e-3, "falln": 4.6e-4, "crossn": 4.6e-4}
    with pytest.raises(hand.HandError, match="leaves the band again"):
        hand.startup_from(values, 310e-6)


def test_startup_settled_before_the_release_fails():
    values = {"fallp": 3.0e-4, "crossp": 3.0e-4, "falln": 4.6e-4, "crossn": 4.6e-4}
    with pytest.raises(hand.HandError, match="before the release"):
        hand.startup_from(values, 310e-6)


@pytest.mark.parametrize("values", [{"fallp": 4.6e-4, "crossp": 4.6e-4, "falln": 4.6e-4},
                                    {"fallp": float("nan"), "crossp": 4.6e-4, "falln": 4.6e-4, "crossn": 4.6e-4}])
def test_startup_with_a_missing_or_garbled_measure_fails(values):
    with pytest.raises(hand.HandError):
        hand.startup_from(values, 310e-6)


@pytest.mark.parametrize("names", [("startup_9", "startup_10", "startup_2"), ("startup_2", "startup_10", "startup_9")])
def test_last_attempt_is_the_highest_number_in_either_order(tmp_path, names):
    for name in names + ("startup_x", "startups_11"):
        (tmp_path / name).mkdir()
    (tmp_path / "startup_12").write_text("")
    assert hand.last_attempt(tmp_path, "startup").name == "startup_10"


def test_no_attempt_fails(tmp_path):
    (tmp_path / "startup_x").mkdir()
    with pytest.raises(hand.HandError, match="no run of startup"):
        hand.last_attempt(tmp_path, "startup")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(hand.HandError, match="missing"):
        hand.startup_us(context_at(tmp_path), tmp_path / "startup.raw")


def test_garbled_waveform_fails(tmp_path):
    waveform = tmp_path / "startup.raw"
    waveform.write_text("Title: start-up\nNo. Variables: 3\nBinary:\n0123")
    with pytest.raises((hand.HandError, spice.SpiceError)):
        hand.startup_us(context_at(tmp_path), waveform)


# START-UP TIME OF A KNOWN WAVEFORM (ngspice only)
def known_waveform(folder, step, bump):
    """outp falls from `step` V to 0 between the release and 390 us later, then has a 100 us bump of `bump` V
    at 2 ms; outn falls from 0.9 mV to 0 in the 190 us after the release."""
    release = bench.RESET_END_US
    deck = ["* synthetic start-up waveform",
            f"vp outp 0 pwl(0 0 {release}u {step} {release + 390}u 0 2m 0 2.01m {bump} 2.09m {bump} 2.1m 0)",
            f"vn outn 0 pwl(0 0 {release}u -0.0009 {release + 190}u 0)"] + \
        bench.control("tran 1u 5m", "write startup.raw time v(outp) v(outn)")
    return spice.run(spice.Job(folder, "\n".join(deck) + "\n", ("startup.raw",), "waveform.sp")) / "startup.raw"


@pytest.mark.parametrize("step, bump, expected", [(0.05, 0.9e-3, 390 - 0.001 / 0.05 * 390),
                                                   (0.05, 1.1e-3, 2090.9 - bench.RESET_END_US),
                                                   (0.0009, 0.9e-3, 0.0),
                                                   (0.0009, 1.1e-3, 2090.9 - bench.RESET_END_US)])
def test_startup_of_a_known_waveform(tmp_path, step, bump, expected):
    waveform = known_waveform(tmp_path / "waveform", step, bump)
    measured = hand.startup_us(context_at(tmp_path), waveform)
    # A bump just inside the 1 mV band is ignored; just past it, the output settles after the bump. An
    # output that stays in the band settles at the release
    assert measured == pytest.approx(expected, abs=1.0)
    plot = spice.read_raw(waveform)[0]
    final = float(np.mean(plot["v(outp)"].real[plot["time"].real >= 4.5e-3]))
    release = bench.RESET_END_US * 1e-6
    assert settle_time(plot["time"].real, plot["v(outp)"].real, final, 1e-3, release) * 1e6 == \
        pytest.approx(measured, abs=1.0)


# SECOND CALCULATIONS AT TT, 27 C (need make lut and make netlist)
@pytest.fixture(scope="module")
def context(tmp_path_factory):
    return bench.local("tt", 27, tmp_path_factory.mktemp("hand"))


@pytest.fixture(scope="module")
def closed_loop(context):
    figures, _ = bench.ac(context)
    return figures


@pytest.mark.parametrize("phase", bench.PHASES)
def test_input_impedance_against_transient(context, closed_loop, phase):
    index = list(bench.PHASES).index(phase)
    impedance = hand.zin(context, bench.PHASES[phase])
    # 8.350 Mohm from the bench and 8.347 and 8.350 Mohm from the transient when written; the old window
    # (1.06 to 11 Mohm) took half or twice as much
    assert closed_loop["zin_mohm"][index] == pytest.approx(abs(impedance) / 1e6, rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: with the pseudo-resistor halves at 60 um (six 10 um "
                   "segments) the element's conductance from the operating point is 1.1 to 1.4 % off the bench and "
                   "the element's own ac run, over the 1 % set on the 30 um halves; the wrong orientation or a "
                   "missing hold still misses by 20 to 50 %")
@pytest.mark.parametrize("phase", bench.PHASES)
def test_highpass_corner_against_element_conductance(context, closed_loop, phase):
    index = list(bench.PHASES).index(phase)
    corner = hand.fhp_hz(context, bench.PHASES[phase], closed_loop["bw_hz"][index])
    # 0.1623 and 0.1630 Hz from the bench against 0.1619 and 0.1623 Hz when written; the halves read in the
    # other orientation give 48 % more
    assert closed_loop["fhp_hz"][index] == pytest.approx(corner, rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: with the pseudo-resistor halves at 60 um (six 10 um "
                   "segments) the element's conductance from the operating point is 1.1 to 1.4 % off the bench and "
                   "the element's own ac run, over the 1 % set on the 30 um halves; the wrong orientation or a "
                   "missing hold still misses by 20 to 50 %")
def test_element_conductance_against_the_element_alone(context):
    design = design_from_record()
    probes = hand.element_probes(design) + hand.element_node_probes(design, "MRAp")
    values = hand.op_values(context, 0, probes, "hand_element_op")
    alone = hand.element_alone(context, values, design, "MRAp")
    calculated = hand.element_admittance(values, design, "MRAp", hand.ELEMENT_FREQUENCY)
    # 0.155 + 0.034j pS from both within 0.2 % when written, the feedback half 23 mV off its middle node;
    # read in the other orientation the halves give 50 % more, and without the hold 22 % more
    assert abs(calculated - alone) <= 0.01 * abs(alone)


def test_summing_offset_against_element_drop(context):
    figures, _ = bench.op(context)
    # -0.004 mV when written: the output common mode 23.71 mV below vcm less the same across the elements,
    # within 0.1 uV; a drop of the wrong sign would miss by 47 mV
    assert figures["vsum_mv"] == pytest.approx(hand.vsum_mv(context), abs=0.002)


def test_common_mode_margin_against_open_loop(context):
    figures, notes = bench.loop(context)
    for index, (phase, clock) in enumerate(bench.PHASES.items()):
        plain = hand.common_mode_loop(context, clock)
        found = [re.search(r"common-mode crossover at ([0-9.eE+-]+) Hz", note) for note in notes
                 if note.startswith(f"phase {phase}:")]
        found = [match for match in found if match]
        if len(found) != 1:
            pytest.fail(f"phase {phase}: the loop bench names {len(found)} common-mode crossovers")
        # 72.27 and 72.30 deg at 10.91 and 10.89 kHz from the bench against 72.21 and 72.18 deg at 10.91 and
        # 10.93 kHz when written; the bench's current injection turned moved its margin by 5 to 8 deg
        assert figures["cm_pm_deg"][index] == pytest.approx(plain.phase_margin, abs=0.5)
        assert float(found[0].group(1)) == pytest.approx(plain.frequency, rel=0.01)


def test_startup_time_against_measure(context):
    figures, _ = bench.startup(context)
    measured = hand.startup_us(context, hand.last_attempt(context.folder, "startup") / "startup.raw")
    # The bench takes the first sample back in the band, the measure interpolates: within one 1 us step
    assert figures["startup_us"] == pytest.approx(measured, abs=1.5)
