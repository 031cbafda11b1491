import math

import numpy as np
import pytest

from gilt import bench, spice
from gilt.bench.measure import MeasureError, at_frequency, passband, settle_time, smallest_margin
from gilt.benchpost.loop import crossover, loop_gain


def bandpass(f, gain=100.0, low=10.0, high=1000.0):
    s = 1j * f
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


# PASSBAND
def test_passband_of_a_known_bandpass():
    f = np.logspace(-1, 6, 701)
    band = passband(f, bandpass(f))
    # Two poles a decade and more apart: the corners sit within 1 % of 10 Hz and 1 kHz
    assert band["gain_db"] == pytest.approx(20 * math.log10(100 / (1 + 10 / 1000)), abs=0.05)
    assert band["bw_hz"] == pytest.approx(1010, rel=0.01)
    assert band["fhp_hz"] == pytest.approx(9.9, rel=0.01)


def test_passband_that_never_falls_fails():
    f = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="does not fall"):
        passband(f, bandpass(f, high=1e6))


def test_garbled_sweep_fails():
    f = np.logspace(0, 3, 31)
    gain = bandpass(f)
    gain[5] = np.nan
    with pytest.raises(MeasureError):
        passband(f, gain)


def test_value_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside"):
        at_frequency([1.0, 10.0], [1.0, 2.0], 20.0)


# PICKING THE SMALLEST MARGIN
@pytest.mark.parametrize("margins", [{"M1p": 0.02, "MT": 0.07}, {"MT": 0.07, "M1p": 0.02}])
def test_smallest_margin_in_either_order(margins):
    assert smallest_margin(margins) == ("M1p", 0.02)


def test_no_margins_fail():
    with pytest.raises(MeasureError):
        smallest_margin({})


# SETTLING
def test_settle_time_of_an_exponential():
    t = np.linspace(0, 1e-3, 10001)
    v = 0.35 + 0.1 * np.exp(-(t / 1e-4))
    # 0.1 exp(-t / 100 us) falls below 1 mV at 100 us ln(100) = 460.5 us
    assert settle_time(t, v, 0.35, 1e-3, 0.0) == pytest.approx(460.5e-6, rel=0.01)


def test_record_that_never_settles_fails():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError, match="still"):
        settle_time(t, 0.35 + t * 100, 0.35, 1e-3, 0.0)


def test_bench_refuses_a_value_that_is_not_a_number():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.report({"gain_db": [40.0, float("nan")]}, [])


def test_bench_outside_signoff_names_the_missing_variable(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_CORNER"):
        bench.from_environment()


# THE DOUBLE INJECTION AGAINST A PLAIN OPEN-LOOP AC (needs make lut and make netlist)
def test_phase_margin_against_open_loop_ac(tmp_path):
    context = bench.local("tt", 27, tmp_path)
    figures, _ = bench.loop(context)
    plain = bench.open_loop(context)
    assert figures["pm_deg"][0] == pytest.approx(plain.phase_margin, abs=3.0)
    assert figures["ugf_hz"][0] == pytest.approx(plain.frequency, rel=0.05)


# BENCH FIGURES AGAINST HAND CALCULATIONS AT TT, 27 C (needs make lut and make netlist)
def test_figures_against_hand_calculations(tmp_path):
    from gilt.amp.budget import Point, capacitance, evaluate
    from gilt.netlist.chopamp import design_from_record

    design = design_from_record()
    planned = evaluate(design, Point("tt", 27))
    cin, cfb = capacitance(design, "CINp"), capacitance(design, "CFBp")
    cpair = planned["noise_gain"] * cin - cin - cfb
    context = bench.local("tt", 27, tmp_path)
    figures, _ = bench.ac(context)
    operating, _ = bench.op(context)
    # Midband gain is Cin/Cfb, less a fraction of a dB for the finite loop gain and the high-pass corner
    assert figures["gain_db"][0] == pytest.approx(20 * math.log10(cin / cfb), abs=1.0)
    # Closed-loop bandwidth is beta times GBW, with GBW = gm1 / (2 pi Cc)
    assert figures["bw_hz"][0] == pytest.approx(planned["bw_hz"], rel=0.25)
    # One input sees Cin in series with the summing node, which at 10 kHz lies between a virtual ground
    # (1.06 Mohm) and a node loaded only by the pair and Cfb (11 Mohm), because the loop gain there is small
    low = 1 / (2 * math.pi * bench.ZIN_FREQUENCY * cin) / 1e6
    high = (1 / cin + 1 / (cpair + cfb)) / (2 * math.pi * bench.ZIN_FREQUENCY) / 1e6
    assert low < figures["zin_mohm"][0] < high
    assert operating["idd_ua"] == pytest.approx(planned["idd_ua"], rel=0.10)


# THE CHOPPED TRANSIENT STARTS FROM THE AMPLIFIER'S RESET (design review R28)
def test_chopped_transient_starts_from_reset(tmp_path, monkeypatch):
    decks = []

    def stop(context, name, lines, outputs=()):
        decks.append(lines)
        raise bench.BenchError("deck captured")

    monkeypatch.setattr(bench, "settled", lambda context, clock: ".nodeset v(outp)=0.37 v(outn)=0.37")
    monkeypatch.setattr(bench, "run", stop)
    context = bench.Context("tt", 27, 1.2, tmp_path / "header.spice", tmp_path / "chopamp.spice", tmp_path)
    with pytest.raises(bench.BenchError, match="deck captured"):
        bench.chopped(context, ["vinp inp 0 0.35", "vinn inn 0 0.35"], "chop", 3e-3)
    deck = "\n".join(decks[0])
    # A uic start or held nodes gave a false 1.1 Vpp ripple or stopped runs: the reset holds them instead
    assert "uic" not in deck and ".ic " not in deck
    assert f"vrst rst 0 pwl(0 1.2 {bench.RELEASE:g} 1.2" in deck
    # The clock toggles from the first instant, and each source is written once
    assert f"vclk clk 0 pulse(0 1.2 0 {bench.CHOP_EDGE:g}" in deck
    assert deck.count("vclk ") == 1 and deck.count("vrst ") == 1


def ladder_runs(tmp_path, monkeypatch, logs):
    """Run chopped() with each attempt failing with the next log text; returns the attempts made."""
    attempts = []

    def fail(context, name, lines, outputs=()):
        attempts.append(name)
        log = tmp_path / f"{name}.log"
        log.write_text(logs[len(attempts) - 1])
        raise spice.SpiceError("ngspice exited with 1", None, log)

    monkeypatch.setattr(bench, "settled", lambda context, clock: ".nodeset v(outp)=0.37 v(outn)=0.37")
    monkeypatch.setattr(bench, "run", fail)
    context = bench.Context("tt", 27, 1.2, tmp_path / "header.spice", tmp_path / "chopamp.spice", tmp_path)
    with pytest.raises(spice.SpiceError):
        bench.chopped(context, [], "chop", 3e-3)
    return attempts


def test_chopped_transient_tries_every_setting_on_time_steps_then_fails(tmp_path, monkeypatch):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 0.0021"
    assert ladder_runs(tmp_path, monkeypatch, [stopped] * len(bench.LADDER)) == \
        [f"chop_{index}" for index in range(1, len(bench.LADDER) + 1)]


def test_chopped_transient_fails_at_once_on_another_error(tmp_path, monkeypatch):
    assert ladder_runs(tmp_path, monkeypatch, ["Error: unknown subckt"] * len(bench.LADDER)) == ["chop_1"]


# THE CHOPPED GAIN AGAINST THE STATIC AC GAIN AT TT, 27 C (needs make lut and make netlist)
def test_chopped_gain_against_static_gain(tmp_path):
    figures, notes = bench.chop_gain(bench.local("tt", 27, tmp_path))
    # A 500 Hz sine sits well inside the closed-loop band, so chopping changes the gain by a fraction of
    # a dB (39.66 against 40.02 dB when written); a lost factor of 2 would show as 6 dB
    assert figures["gain_chop_db"] == pytest.approx(figures["gain_db"], abs=1.0)
    assert figures["gain_db"] == pytest.approx(40.0, abs=1.0)
