import cmath
import math
import re

import numpy as np
import pytest

from gilt import bench, spice
from gilt.amp.budget import capacitance
from gilt.bench import hand
from gilt.bench.measure import passband, settle_time
from gilt.netlist.chopamp import design_from_record


@pytest.fixture(scope="module")
def design():
    return design_from_record()


def context_at(folder):
    return bench.Context("tt", 27, 1.2, folder / "header.spice", folder / "chopamp.spice", folder)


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


def test_segmented_device_is_not_single(design):
    with pytest.raises(hand.HandError, match="6 instances"):
        hand.single(design, "MRDp")


# SUMMING-NODE OFFSET
def offset_values(design, drop_p=0.022, drop_n=0.024, gate_current=4e-12):
    values = {"v(outp)": 0.372, "v(outn)": 0.370, "v(vcm)": 0.369}
    for element, pair, drop in (("MRAp", "M1n", drop_p), ("MRAn", "M1p", drop_n)):
        device, instance = hand.single(design, element)
        values[hand.probe(device, instance, "vds")] = drop
        gate, gate_instance = hand.single(design, pair)
        values[hand.probe(gate, gate_instance, "igs")] = gate_current / 2
        values[hand.probe(gate, gate_instance, "igd")] = gate_current / 2
        values[hand.probe(gate, gate_instance, "igb")] = 0.0
    return values


def test_summing_offset_of_known_drops(design):
    # Outputs 2 mV above vcm, summing nodes 23 mV below the outputs on average
    assert hand.summing_offset(offset_values(design), design) == pytest.approx(-21.0, abs=1e-9)


def test_summing_offset_follows_the_gate_current(design):
    # Current out of the gate puts the summing nodes above the outputs
    assert hand.summing_offset(offset_values(design, gate_current=-4e-12), design) == pytest.approx(25.0, abs=1e-9)


def test_summing_offset_without_gate_current_fails(design):
    with pytest.raises(hand.HandError, match="no gate current"):
        hand.summing_offset(offset_values(design, gate_current=0.0), design)


def test_summing_offset_without_a_drop_fails(design):
    values = offset_values(design)
    device, instance = hand.single(design, "MRAp")
    del values[hand.probe(device, instance, "vds")]
    with pytest.raises(hand.HandError, match="printed no"):
        hand.summing_offset(values, design)


# PSEUDO-RESISTOR CONDUCTANCE
def conductance_values(design, gds=1.2e-10, gm=1.2e-10, replica=16e-15):
    values = {}
    for element in hand.SIDES:
        device, instance = hand.single(design, element)
        values.update({hand.probe(device, instance, "gds"): gds, hand.probe(device, instance, "gm"): gm,
                       hand.probe(device, instance, "cgg"): 390e-15, hand.probe(device, instance, "cgd"): 0.0})
        for diode, name in hand.segments(design, hand.DIODES[element]):
            values[hand.probe(diode, name, "cgg")] = 20e-15
        device, instance = hand.single(design, hand.REPLICAS[element])
        values[hand.probe(device, instance, "cgg")] = replica
    return values


def test_element_conductance_adds_the_gate_lag(design):
    # 510 fF ride on the feedback node against 16 fF held at vrs: 3 % of gm adds to gds
    conductance = hand.element_conductance(conductance_values(design), design, "MRAp")
    assert conductance == pytest.approx(1.2e-10 + 16 / 526 * 1.2e-10, rel=1e-9)


def test_element_conductance_without_a_replica_is_gds(design):
    assert hand.element_conductance(conductance_values(design, replica=0.0), design, "MRAn") == \
        pytest.approx(1.2e-10, rel=1e-12)


def test_element_without_conductance_fails(design):
    with pytest.raises(hand.HandError, match="not positive"):
        hand.element_conductance(conductance_values(design, gds=0.0), design, "MRAp")


def test_element_without_a_capacitance_fails(design):
    values = conductance_values(design)
    device, instance = hand.single(design, "MRAn")
    del values[hand.probe(device, instance, "cgg")]
    with pytest.raises(hand.HandError, match="printed no"):
        hand.element_conductance(values, design, "MRAn")


def test_highpass_pole_of_the_mean_conductance(design):
    values = conductance_values(design, gds=1e-9, gm=0.0)
    device, instance = hand.single(design, "MRAn")
    values[hand.probe(device, instance, "gds")] = 3e-9
    # 2 nS on 139.8 fF
    assert hand.highpass_pole(values, design) == pytest.approx(2e-9 / (2 * math.pi * capacitance(design, "CFBp")),
                                                               rel=1e-12)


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


# FEEDBACK-PIN LOAD
def test_pin_load_of_a_lossy_capacitor():
    f = np.logspace(2, 5, 31)
    admittance = 3e-10 + 2j * math.pi * f * 268e-15
    capacitance, resistance = hand.pin_load(f, admittance, 1.1e4)
    assert capacitance == pytest.approx(268e-15, rel=1e-6)
    assert resistance == pytest.approx(1 / 3e-10, rel=1e-6)


@pytest.mark.parametrize("admittance", [-3e-10 + 1e-9j, 3e-10 - 1e-9j, complex(float("nan"), 1e-9)])
def test_pin_load_that_is_not_a_lossy_capacitor_fails(admittance):
    f = np.logspace(2, 5, 31)
    with pytest.raises(hand.HandError):
        hand.pin_load(f, np.full(len(f), admittance), 1.1e4)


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
def known_waveform(folder, bump):
    """outp falls from 50 mV to 0 between the release and 700 us, then has a 100 us bump of `bump` V at 2 ms;
    outn settles at 500 us."""
    deck = ["* synthetic start-up waveform",
            "vp outp 0 pwl(0 0 310u 0.05 700u 0 2m 0 2.01m {0} 2.09m {0} 2.1m 0)".format(bump),
            "vn outn 0 pwl(0 0 310u -0.03 500u 0)"] + \
        bench.control("tran 1u 5m", "write startup.raw time v(outp) v(outn)")
    return spice.run(spice.Job(folder, "\n".join(deck) + "\n", ("startup.raw",), "waveform.sp")) / "startup.raw"


@pytest.mark.parametrize("bump, expected", [(0.9e-3, 700e-6 - 0.001 / 0.05 * 390e-6), (1.1e-3, 2.0909e-3)])
def test_startup_of_a_known_waveform(tmp_path, bump, expected):
    waveform = known_waveform(tmp_path / "waveform", bump)
    measured = hand.startup_us(context_at(tmp_path), waveform)
    # A bump just inside the 1 mV band is ignored; just past it, the output settles after the bump
    assert measured == pytest.approx((expected - 310e-6) * 1e6, abs=1.0)
    plot = spice.read_raw(waveform)[0]
    final = float(np.mean(plot["v(outp)"].real[plot["time"].real >= 4.5e-3]))
    assert settle_time(plot["time"].real, plot["v(outp)"].real, final, 1e-3, 310e-6) * 1e6 == \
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
    # 9.00 Mohm from both when written; the old window (1.06 to 11 Mohm) took half or twice as much
    assert closed_loop["zin_mohm"][index] == pytest.approx(abs(impedance) / 1e6, rel=0.02)


@pytest.mark.parametrize("phase", bench.PHASES)
def test_highpass_corner_against_element_conductance(context, closed_loop, phase):
    index = list(bench.PHASES).index(phase)
    corner = hand.fhp_hz(context, bench.PHASES[phase], closed_loop["bw_hz"][index])
    # 123.6 and 126.9 Hz from the bench against 123.0 and 126.0 Hz when written
    assert closed_loop["fhp_hz"][index] == pytest.approx(corner, rel=0.03)


def test_summing_offset_against_element_drop(context):
    figures, _ = bench.op(context)
    # -20.90 mV: 1.59 mV of output common mode less 22.49 mV across the pseudo-resistors
    assert figures["vsum_mv"] == pytest.approx(hand.vsum_mv(context), abs=0.02)


def test_common_mode_margin_against_open_loop(context):
    figures, notes = bench.loop(context)
    for index, (phase, clock) in enumerate(bench.PHASES.items()):
        plain = hand.common_mode_loop(context, clock)
        found = [re.search(r"common-mode crossover at ([0-9.eE+-]+) Hz", note) for note in notes
                 if note.startswith(f"phase {phase}:")]
        found = [match for match in found if match]
        if len(found) != 1:
            pytest.fail(f"phase {phase}: the loop bench names {len(found)} common-mode crossovers")
        assert figures["cm_pm_deg"][index] == pytest.approx(plain.phase_margin, abs=1.5)
        assert float(found[0].group(1)) == pytest.approx(plain.frequency, rel=0.02)


def test_startup_time_against_measure(context):
    figures, _ = bench.startup(context)
    measured = hand.startup_us(context, hand.last_attempt(context.folder, "startup") / "startup.raw")
    # The bench takes the first sample back in the band, the measure interpolates: within one 1 us step
    assert figures["startup_us"] == pytest.approx(measured, abs=1.5)
