import math

import numpy as np
import pytest

from gilt import bench, spice
from gilt.amp.check import NODES, instances, parse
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


@pytest.mark.parametrize("peaks", [(100.0, 50.0), (50.0, 100.0)])
def test_passband_takes_the_greater_of_two_maxima(peaks):
    f = np.logspace(-1, 9, 1001)
    first, second = peaks
    # Two bands of unequal gain, 10 Hz to 1 kHz and 100 kHz to 10 MHz
    band = passband(f, bandpass(f, first, 10.0, 1e3) + bandpass(f, second, 1e5, 1e7))
    low, high = (10.0, 1e3) if first > second else (1e5, 1e7)
    assert band["gain_db"] == pytest.approx(40.0, abs=0.2)
    assert low < band["peak_hz"] < high
    assert band["fhp_hz"] == pytest.approx(low, rel=0.05)
    assert band["bw_hz"] == pytest.approx(high, rel=0.05)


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


@pytest.mark.parametrize("end", [0.9e-3, 1e-3])
def test_record_that_ends_before_the_start_fails(end):
    t = np.linspace(0, end, 101)
    with pytest.raises(MeasureError, match="ends at"):
        settle_time(t, np.full_like(t, 0.35), 0.35, 1e-3, 1e-3)


def test_record_with_one_sample_after_the_start_settles_there():
    t = np.array([0.0, 0.5e-3, 1e-3, 1.001e-3])
    assert settle_time(t, np.full_like(t, 0.35), 0.35, 1e-3, 1e-3) == 0.0


def test_garbled_record_fails():
    t = np.linspace(0, 1e-3, 11)
    v = np.full_like(t, 0.35)
    v[4] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        settle_time(t, v, 0.35, 1e-3, 0.0)


# THE DESIGNED STATE
DESIGNED = {"v(vcm)": 0.37, "v(outp)": 0.37, "v(outn)": 0.37, "v(xdut.sp)": 0.37, "v(xdut.sn)": 0.37}
PINS = dict(DESIGNED, **{"v(fbp)": 0.37, "v(fbn)": 0.37})
# The first design at tt, 27 C, solved from a .nodeset with the outputs, summing nodes and first-stage
# outputs at ground: its .ac then gave a peak gain of -18 dB
SECOND = {"v(vcm)": 0.3659, "v(outp)": 0.0002, "v(outn)": 0.0002, "v(xdut.sp)": 0.0304, "v(xdut.sn)": 0.0304,
          "v(fbp)": 0.0002, "v(fbn)": 0.0002}


def shifted(state, shift):
    return {name: value + shift.get(name, 0.0) for name, value in state.items()}


def test_designed_state_passes_and_gives_its_note():
    note = bench.designed_state(PINS, "the operating point of loop", feedback=True)
    assert note.startswith("the operating point of loop: vcm 370.0 mV")
    assert "feedback-pin difference +0.0 mV" in note


@pytest.mark.parametrize("shift", [
    {"v(outp)": 0.039, "v(outn)": 0.039},
    {"v(outp)": -0.039, "v(outn)": -0.039},
    {"v(outp)": 0.0195, "v(outn)": -0.0195},
    {"v(outp)": -0.0195, "v(outn)": 0.0195},
    {"v(xdut.sp)": 0.039, "v(xdut.sn)": 0.039},
    {"v(xdut.sp)": -0.039, "v(xdut.sn)": -0.039},
    {"v(xdut.sp)": 0.0195, "v(xdut.sn)": -0.0195},
    {"v(xdut.sp)": -0.0195, "v(xdut.sn)": 0.0195},
    {"v(fbp)": 0.039, "v(fbn)": 0.039},
    {"v(fbp)": -0.039, "v(fbn)": -0.039},
    {"v(fbp)": 0.0195, "v(fbn)": -0.0195},
    {"v(fbp)": -0.0195, "v(fbn)": 0.0195},
])
def test_state_just_inside_each_limit_passes(shift):
    bench.designed_state(shifted(PINS, shift), feedback=True)


@pytest.mark.parametrize("shift, what", [
    ({"v(outp)": 0.041, "v(outn)": 0.041}, "output common mode against vcm is 41.0 mV"),
    ({"v(outp)": -0.041, "v(outn)": -0.041}, "output common mode against vcm is -41.0 mV"),
    ({"v(outp)": 0.0205, "v(outn)": -0.0205}, "differential output is 41.0 mV"),
    ({"v(outp)": -0.0205, "v(outn)": 0.0205}, "differential output is -41.0 mV"),
    ({"v(xdut.sp)": 0.041, "v(xdut.sn)": 0.041}, "summing-node common mode against vcm is 41.0 mV"),
    ({"v(xdut.sp)": -0.041, "v(xdut.sn)": -0.041}, "summing-node common mode against vcm is -41.0 mV"),
    ({"v(xdut.sp)": 0.0205, "v(xdut.sn)": -0.0205}, "summing-node difference is 41.0 mV"),
    ({"v(xdut.sp)": -0.0205, "v(xdut.sn)": 0.0205}, "summing-node difference is -41.0 mV"),
    ({"v(fbp)": 0.041, "v(fbn)": 0.041}, "feedback-pin common mode against vcm is 41.0 mV"),
    ({"v(fbp)": -0.041, "v(fbn)": -0.041}, "feedback-pin common mode against vcm is -41.0 mV"),
    ({"v(fbp)": 0.0205, "v(fbn)": -0.0205}, "feedback-pin difference is 41.0 mV"),
    ({"v(fbp)": -0.0205, "v(fbn)": 0.0205}, "feedback-pin difference is -41.0 mV"),
])
def test_state_just_past_each_limit_fails(shift, what):
    with pytest.raises(bench.BenchError, match=what):
        bench.designed_state(shifted(PINS, shift), feedback=True)


def test_feedback_pins_are_judged_only_where_the_deck_has_them():
    bench.designed_state(shifted(PINS, {"v(fbp)": 0.5}))
    with pytest.raises(bench.BenchError, match="gives no v\\(fbn\\)"):
        bench.designed_state({name: value for name, value in PINS.items() if name != "v(fbn)"}, feedback=True)


def test_second_state_fails():
    with pytest.raises(bench.BenchError, match="output common mode against vcm is -365.7 mV"):
        bench.designed_state(SECOND, "the operating point of ac, phase a")


@pytest.mark.parametrize("state", [
    {name: value for name, value in DESIGNED.items() if name != "v(xdut.sn)"},
    dict(DESIGNED, **{"v(vcm)": float("nan")}),
    dict(DESIGNED, **{"v(outn)": float("inf")}),
    dict(DESIGNED, **{"v(outp)": "garbled"}),
    dict(DESIGNED, **{"v(xdut.sp)": None}),
])
def test_missing_or_garbled_state_fails(state):
    with pytest.raises(bench.BenchError, match="gives"):
        bench.designed_state(state)


@pytest.mark.xfail(strict=True, reason="listed miss: the state is judged against vcm, so a point with vcm at ground "
                                       "together with the outputs and summing nodes passes")
def test_state_with_vcm_at_ground_fails():
    with pytest.raises(bench.BenchError):
        bench.designed_state({name: 0.0 for name in bench.STATE})


# THE PRINTED OPERATING POINT
def state_log(folder, state, before=()):
    """A run folder whose log holds `before` and then the values of `state` as ngspice prints them."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = list(before) + [f"{name} = {value:e}" if isinstance(value, float) else f"{name} = {value}"
                            for name, value in state.items()]
    (folder / f"{folder.name}.log").write_text("\n".join(lines) + "\n")
    return folder


# What ngspice 45 printed for the deck of test_operating_state_of_a_real_run with a node that only a current
# source reaches, and in FAILED_LINES for the same deck with an element whose current diverges
# (b1 diverge 0 i=-exp(v(diverge)*50) behind 1 ohm from vcm), where every method failed
FALLBACK_LOG = """Warning: singular matrix:  check node undriven
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
Note: No compatibility mode selected!
Circuit: * designed-state nodes without the amplifier
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 1
v(vcm) = 8.000000e-01
v(outp) = 8.000000e-01
v(outn) = 8.000000e-01
v(xdut.sp) = 8.000000e-01
v(xdut.sn) = 8.000000e-01
Note: Simulation executed from .control section
"""
FALLBACK_NOTES = FALLBACK_LOG.splitlines()[:9]  # up to the end of the transient
FAILED_LINES = ["Note: Transient op started", "Error: Transient op failed, timestep too small",
                "Error: The operating point could not be simulated successfully.",
                "doAnalyses: OP:  Timestep too small; trouble with node \"diverge\"", "op simulation(s) aborted",
                "DC solution failed -"]


def test_designed_log_passes(tmp_path):
    note = bench.operating_state(state_log(tmp_path / "ac_a", DESIGNED), "the operating point of ac, phase a")
    assert "summing-node common mode against vcm +0.0 mV" in note


def test_second_state_log_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="ac, phase a is not the designed state: output common mode"):
        bench.operating_state(state_log(tmp_path / "ac_a", SECOND), "the operating point of ac, phase a")


def test_transient_fallback_fails(tmp_path):
    folder = tmp_path / "op"
    folder.mkdir()
    (folder / "op.log").write_text(FALLBACK_LOG)
    with pytest.raises(bench.BenchError, match="no DC solution: ngspice reported 'Note: Transient op started'"):
        bench.operating_state(folder, "the operating point of op")


@pytest.mark.parametrize("line", FAILED_LINES)
def test_failed_op_fails_beside_designed_values(tmp_path, line):
    folder = state_log(tmp_path / "noise_b", DESIGNED, ["Warning: source stepping failed", line])
    with pytest.raises(bench.BenchError, match="no DC solution"):
        bench.operating_state(folder, "the operating point of noise, phase b")


@pytest.mark.parametrize("line, route", [("Note: Source stepping completed", "source stepping"),
                                         ("Note: Dynamic gmin stepping completed", "dynamic gmin stepping"),
                                         ("Note: True gmin stepping completed", "true gmin stepping")])
def test_stepping_is_named_in_the_note(tmp_path, line, route):
    folder = state_log(tmp_path / "op", DESIGNED, ["Warning: Dynamic gmin stepping failed", line])
    assert bench.operating_state(folder, "the operating point of op").startswith(f"the operating point of op (after {route}): vcm")


@pytest.mark.parametrize("values", [
    {name: value for name, value in DESIGNED.items() if name != "v(outn)"},
    dict(DESIGNED, **{"v(outp)": "nan"}),
    dict(DESIGNED, **{"v(xdut.sp)": "3.7e-01x"}),
])
def test_missing_or_garbled_printed_value_fails(tmp_path, values):
    with pytest.raises(bench.BenchError, match="the operating point of op( gives no|: cannot read)"):
        bench.operating_state(state_log(tmp_path / "op", values), "the operating point of op")


def test_missing_log_fails(tmp_path):
    (tmp_path / "op").mkdir()
    with pytest.raises(bench.BenchError, match="left no log"):
        bench.operating_state(tmp_path / "op", "the operating point of op")


# Nodes of the state's names around resistors, so that the deck solves in a moment
STATE_DECK = ["* designed-state nodes without the amplifier", ".subckt half vcm", "rsp sp vcm 1meg", "rsn sn vcm 1meg",
              ".ends half", "vcm vcm 0 0.8", "rop outp vcm 1k", "ron outn vcm 1k", "xdut vcm half"]


@pytest.mark.parametrize("extra, passes", [([], True), (["i1 0 undriven 1n", "c1 undriven 0 1p"], False)])
def test_operating_state_of_a_real_run(tmp_path, extra, passes):
    context = bench.Context("tt", 27, 1.2, tmp_path / "header.spice", tmp_path / "chopamp.spice", tmp_path)
    folder = bench.run(context, "state", STATE_DECK + extra + bench.control(*bench.state_probe()))
    if passes:
        assert bench.operating_state(folder, "the deck").startswith("the deck: vcm 800.0 mV")
    else:
        # ngspice gives the node 10 mV from its transient and exits without an error
        with pytest.raises(bench.BenchError, match="no DC solution: ngspice reported 'Note: Transient op"):
            bench.operating_state(folder, "the deck")


# EVERY BENCH JUDGES THE STATE OF EVERY DC SOLUTION
def small_signal_plot(folder, name):
    """One plot that serves every small-signal bench: a band-pass gain, 9 Mohm, 80 nV/rtHz and a single-pole
    loop gain of 1000, written as both injection ratios of the loop bench (2T + 1 each gives back T)."""
    f = np.logspace(-4, 7, 441)
    loop = 1e3 / (1 + 1j * f / 10)
    return [{"frequency": f.astype(complex), "gain": bandpass(f), "zin": np.array([9e6 + 0j]),
             "inoise_spectrum": np.full(len(f), 80e-9 + 0j), "ratio": loop if folder.name == "open_loop" else 2 * loop + 1}]


def noted(function):
    """A bench function that takes a list of notes, called so that it returns them."""
    def call(context):
        notes = []
        function(context, notes=notes)
        return notes
    return call


def plain(name, function):
    """The bench called as the chop bench and the hand calculations call the static gain and the open loop."""
    return {"static_gain": lambda context: bench.static_gain(context),
            "open_loop": lambda context: bench.open_loop(context)}.get(name, function)


# Each bench, as a function that returns its notes, and its runs in order
BENCH_RUNS = {
    "op": (lambda context: bench.op(context)[1], ["op"]),
    "ac": (lambda context: bench.ac(context)[1], ["ac_a", "zin_a", "ac_b", "zin_b"]),
    "noise": (lambda context: bench.noise(context)[1], ["noise_a", "noise_b"]),
    "loop": (lambda context: bench.loop(context)[1],
             [f"loop_{mode}_{injection}_{phase}" for phase in "ab" for mode in ("differential", "common")
              for injection in ("voltage", "current")]),
    "static_gain": (noted(bench.static_gain), ["static_gain"]),
    "open_loop": (noted(bench.open_loop), ["open_loop"]),
}


def faked_runs(tmp_path, monkeypatch, wrong=(), fallback=()):
    """Benches whose runs print the designed state, or the second state for the runs named in `wrong`, and
    whose runs named in `fallback` print ngspice's transient fallback ahead of it. Returns the context and
    the decks by run name."""
    decks = {}
    designed = {**{name: 0.37 for name in NODES.values()}, **PINS, "i(vdd)": -1.4e-6}
    second = {**{name: 0.0 for name in NODES.values()}, **SECOND, "i(vdd)": -0.5e-6}

    def fake(context, name, lines, outputs=()):
        decks[name] = lines
        before = FALLBACK_NOTES if name in fallback else ()
        return state_log(tmp_path / "runs" / name, second if name in wrong else designed, before)

    monkeypatch.setattr(bench, "settled", lambda context, clock: ".nodeset v(outp)=0.37 v(outn)=0.37")
    monkeypatch.setattr(bench, "run", fake)
    monkeypatch.setattr(bench, "raw", small_signal_plot)
    monkeypatch.setattr(bench, "design_from_record", lambda: None)
    monkeypatch.setattr(bench, "instances", lambda design: [])
    monkeypatch.setattr(bench, "margins_of", lambda values, design: {"MT": 0.05})
    header = tmp_path / "header.spice"
    header.write_text("* tt temp=27\n.temp 27\n")
    return bench.Context("tt", 27, 1.2, header, tmp_path / "chopamp.spice", tmp_path), decks


@pytest.mark.parametrize("name", BENCH_RUNS)
def test_every_bench_prints_the_state_of_each_run(tmp_path, monkeypatch, name):
    function, runs = BENCH_RUNS[name]
    context, decks = faked_runs(tmp_path, monkeypatch)
    notes = function(context)
    assert list(decks) == runs
    assert len([note for note in notes if ": vcm 370.0 mV" in note]) == len(runs)
    feedback = name in ("loop", "open_loop")
    for lines in decks.values():
        control = lines[lines.index(".control"):]
        # The state is solved and printed ahead of the small-signal analysis, which solves it again
        analysis = [index for index, line in enumerate(control) if line.split()[0] in ("ac", "noise")]
        printed = "print " + " ".join(bench.STATE + (bench.FEEDBACK if feedback else ()))
        assert control.index("op") < control.index(printed)
        assert all(control.index("op") < index for index in analysis)
        assert (len(analysis) == 1) == (name != "op")


@pytest.mark.parametrize("name", BENCH_RUNS)
def test_every_bench_fails_in_the_second_state(tmp_path, monkeypatch, name):
    function, runs = BENCH_RUNS[name]
    context, decks = faked_runs(tmp_path, monkeypatch, wrong=runs)
    with pytest.raises(bench.BenchError, match="is not the designed state: output common mode against vcm is -365.7 mV"):
        plain(name, function)(context)
    assert list(decks) == runs[:1]


@pytest.mark.parametrize("name", BENCH_RUNS)
def test_every_bench_fails_on_a_transient_fallback(tmp_path, monkeypatch, name):
    function, runs = BENCH_RUNS[name]
    context, decks = faked_runs(tmp_path, monkeypatch, fallback=runs[-1:])
    with pytest.raises(bench.BenchError, match="is no DC solution: ngspice reported 'Note: Transient op started'"):
        plain(name, function)(context)
    assert list(decks) == runs


@pytest.mark.parametrize("name, wrong, subject", [
    ("ac", "zin_b", "zin, phase b"),
    ("noise", "noise_b", "noise, phase b"),
    ("loop", "loop_common_current_b", "common loop, current injection, phase b"),
])
def test_bench_fails_when_its_last_run_alone_is_in_the_second_state(tmp_path, monkeypatch, name, wrong, subject):
    function, runs = BENCH_RUNS[name]
    context, decks = faked_runs(tmp_path, monkeypatch, wrong=(wrong,))
    with pytest.raises(bench.BenchError, match=f"{subject} is not the designed state"):
        function(context)
    assert list(decks) == runs


def test_chop_bench_fails_on_the_state_of_its_static_gain_before_the_transient(tmp_path, monkeypatch):
    context, decks = faked_runs(tmp_path, monkeypatch, wrong=("static_gain",))
    monkeypatch.setattr(bench, "chopped", lambda *arguments, **keywords: pytest.fail("the transient ran"))
    with pytest.raises(bench.BenchError, match="static gain is not the designed state"):
        bench.chop(context)


def startup_record(tmp_path, monkeypatch, end=bench.SETTLE, level=0.37, start=0.37, constants=(20e-6, 20e-6)):
    """Run startup() on a synthetic record. The outputs and summing nodes ramp up with the supply to
    vcm (0.37 V), jump to `start` at the release of reset and settle to `level` with the time constants
    of outp and outn."""
    time = np.linspace(0, end, 20001)
    release = bench.RESET_END_US * 1e-6
    ramp = 0.37 * np.minimum(time / 20e-6, 1.0)
    outputs = [np.where(time < release, ramp, level + (start - level) * np.exp(-(time - release) / constant))
               for constant in constants]
    plot = {"time": time, "v(outp)": outputs[0], "v(outn)": outputs[1], "v(vcm)": ramp,
            "v(xdut.sp)": outputs[0], "v(xdut.sn)": outputs[1]}
    monkeypatch.setattr(bench, "stopping", lambda *arguments: (tmp_path, "no shunt"))
    monkeypatch.setattr(bench, "raw", lambda folder, name: [plot])
    context = bench.Context("tt", 27, 1.2, tmp_path / "header.spice", tmp_path / "chopamp.spice", tmp_path)
    return bench.startup(context)


def test_startup_of_the_designed_state_passes(tmp_path, monkeypatch):
    figures, _ = startup_record(tmp_path, monkeypatch)
    assert figures["startup_us"] < 1.0


@pytest.mark.parametrize("constants", [(20e-6, 60e-6), (60e-6, 20e-6)])
def test_startup_takes_the_slower_output(tmp_path, monkeypatch, constants):
    # 0.1 V decaying with 60 us falls below 1 mV after 60 us ln(100) = 276.3 us
    figures, _ = startup_record(tmp_path, monkeypatch, start=0.47, constants=constants)
    assert figures["startup_us"] == pytest.approx(276.3, abs=1.0)


def test_startup_that_falls_to_ground_fails(tmp_path, monkeypatch):
    # The outputs settle within 150 us, but at ground: the second DC state
    with pytest.raises(bench.BenchError, match="output common mode"):
        startup_record(tmp_path, monkeypatch, level=0.0)


def test_startup_record_that_ends_before_the_release_fails(tmp_path, monkeypatch):
    with pytest.raises((bench.BenchError, MeasureError), match="ends at"):
        startup_record(tmp_path, monkeypatch, end=0.9 * bench.RESET_END_US * 1e-6)


def test_bench_refuses_a_value_that_is_not_a_number():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.report({"gain_db": [40.0, float("nan")]}, [])


def test_bench_outside_signoff_names_the_missing_variable(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_CORNER"):
        bench.from_environment()


def test_dc_input_is_refused_outside_the_chop_bench(capsys):
    from gilt.bench.__main__ import main

    with pytest.raises(SystemExit):
        main(["op", "--corner", "tt", "--dc", "50e-6"])
    assert "chop bench only" in capsys.readouterr().err


# THE SETTLED-STATE CACHE
def cached_settling(tmp_path, monkeypatch):
    """settled() with the transient replaced by a counter; returns the context and the list of runs."""
    runs = []

    def settle(context, name, lines, tran, write, output, ladder):
        runs.append(name)
        return tmp_path, "no shunt"

    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "stopping", settle)
    monkeypatch.setattr(bench, "nodeset", lambda raw: f".nodeset v(outp)={len(runs)}")
    header = tmp_path / "header.spice"
    header.write_text("* tt temp=27\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "chopamp.spice"
    netlist.write_text(".subckt chopamp vdd vss inp inn outp outn fbp fbn ibias clk rst vcm\n.ends chopamp\n")
    return bench.Context("tt", 27, 1.2, header, netlist, tmp_path / "run"), runs


def test_settled_state_is_reused_for_the_same_deck(tmp_path, monkeypatch):
    context, runs = cached_settling(tmp_path, monkeypatch)
    assert bench.settled(context, 0) == bench.settled(context, 0)
    assert len(runs) == 1


def test_settled_state_is_run_again_for_a_new_reset_timing(tmp_path, monkeypatch):
    context, runs = cached_settling(tmp_path, monkeypatch)
    first = bench.settled(context, 0)
    monkeypatch.setattr(bench, "RESET_END_US", bench.RESET_END_US + 10)
    assert bench.settled(context, 0) != first
    assert len(runs) == 2


def test_settled_state_is_shared_by_netlists_that_differ_in_comments(tmp_path, monkeypatch):
    context, runs = cached_settling(tmp_path, monkeypatch)
    context.netlist.write_text("* The cells of bench op\n" + context.netlist.read_text())
    bench.settled(context, 0)
    context.netlist.write_text(context.netlist.read_text().replace("bench op", "bench ac"))
    bench.settled(context, 0)
    assert len(runs) == 1


def test_settled_state_is_run_again_for_a_new_netlist(tmp_path, monkeypatch):
    context, runs = cached_settling(tmp_path, monkeypatch)
    bench.settled(context, 0)
    context.netlist.write_text(context.netlist.read_text().replace(".ends", "r1 vdd vss 1g\n.ends"))
    bench.settled(context, 0)
    assert len(runs) == 2


# THE HIGH-PASS CORNER
def test_sweep_without_a_lower_corner_fails():
    f = np.logspace(-4, 6, 401)
    band = passband(f, bandpass(f, low=1e-6))
    with pytest.raises(bench.BenchError, match="high-pass corner"):
        bench.highpass(band, f[0], "a")


def test_ac_bench_fails_without_a_lower_corner(tmp_path, monkeypatch):
    f = np.logspace(-4, 6, 401)
    plot = {"frequency": f.astype(complex), "gain": bandpass(f, low=1e-6), "zin": np.array([9e6 + 0j])}
    context, _ = faked_runs(tmp_path, monkeypatch)
    monkeypatch.setattr(bench, "raw", lambda folder, name: [plot])
    with pytest.raises(bench.BenchError, match="high-pass corner"):
        bench.ac(context)


# THE DOUBLE INJECTION AGAINST A PLAIN OPEN-LOOP AC (needs make lut and make netlist)
def test_phase_margin_against_open_loop_ac(tmp_path):
    context = bench.local("tt", 27, tmp_path)
    figures, _ = bench.loop(context)
    plain = bench.open_loop(context)
    assert figures["pm_deg"][0] == pytest.approx(plain.phase_margin, abs=3.0)
    assert figures["ugf_hz"][0] == pytest.approx(plain.frequency, rel=0.05)


def subcircuits(text):
    """Every .subckt of a netlist: name -> (ports, element lines)."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = found[fields[1].lower()] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[1].append(fields)
    return found


def on_supply(text, cell="chopamp", prefix="xdut.", nets=None):
    """(ngspice instance, model) of every MOS below `cell` with its drain or source on the bench's vdd."""
    found = subcircuits(text)
    ports, elements = found[cell]
    nets = nets or {port: port for port in ports}
    devices = []
    for fields in elements:
        positional = [field for field in fields if "=" not in field]
        name, model = positional[0].lower(), positional[-1].lower()
        if model.startswith("sg13_") and model.endswith("mos"):
            drain, source = (nets.get(node, prefix + node) for node in (positional[1], positional[3]))
            if "vdd" in (drain, source):
                devices.append((prefix + name, model))
        elif model in found:
            inner = dict(zip(found[model][0], (nets.get(node, prefix + node) for node in positional[1:-1])))
            devices += on_supply(text, model, f"{prefix}{name}.", inner)
    return devices


def test_on_supply_follows_subcircuits():
    text = (".subckt inv a y vdd vss\nXP y a vdd vdd sg13_lv_pmos w=1u l=1u\nXN y a vss vss sg13_lv_nmos w=1u l=1u\n"
            ".ends inv\n.subckt chopamp vdd vss\nXI1 x z vdd vss inv\nXM1 vdd g s vss sg13_lv_nmos w=1u l=1u\n"
            "XM2 d vdd vss vss sg13_lv_nmos w=1u l=1u\n.ends chopamp\n")
    assert sorted(on_supply(text)) == [("xdut.xi1.xp", "sg13_lv_pmos"), ("xdut.xm1", "sg13_lv_nmos")]


# BENCH FIGURES AGAINST HAND CALCULATIONS AT TT, 27 C (needs make lut and make netlist)
def test_supply_current_against_the_device_currents(tmp_path):
    context = bench.local("tt", 27, tmp_path)
    figures, _ = bench.op(context)
    values = parse(tmp_path / "op" / "op.log")
    devices = on_supply(context.netlist.read_text())
    assert len(devices) > 10
    # KCL at vdd from the same .op: every drain current that leaves the supply, and the bias source
    drawn = sum(abs(values[f"@n.{instance}.n{model}[ids]"]) for instance, model in devices) + bench.IBIAS
    assert figures["idd_ua"] == pytest.approx(drawn * 1e6, abs=0.01)


def test_figures_against_hand_calculations(tmp_path):
    from gilt.amp.budget import Point, capacitance, evaluate
    from gilt.netlist.chopamp import design_from_record

    design = design_from_record()
    planned = evaluate(design, Point("tt", 27))
    cin, cfb = capacitance(design, "CINp"), capacitance(design, "CFBp")
    cpair = planned["noise_gain"] * cin - cin - cfb
    context = bench.local("tt", 27, tmp_path)
    figures, _ = bench.ac(context)
    # Midband gain is Cin/Cfb, less a fraction of a dB for the finite loop gain and the high-pass corner
    assert figures["gain_db"][0] == pytest.approx(20 * math.log10(cin / cfb), abs=1.0)
    # Closed-loop bandwidth is beta times GBW, with GBW = gm1 / (2 pi Cc)
    assert figures["bw_hz"][0] == pytest.approx(planned["bw_hz"], rel=0.25)
    # One input sees Cin in series with the summing node, which at 10 kHz lies between a virtual ground
    # (1.06 Mohm) and a node loaded only by the pair and Cfb (11 Mohm), because the loop gain there is small
    low = 1 / (2 * math.pi * bench.ZIN_FREQUENCY * cin) / 1e6
    high = (1 / cin + 1 / (cpair + cfb)) / (2 * math.pi * bench.ZIN_FREQUENCY) / 1e6
    assert low < figures["zin_mohm"][0] < high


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


# THE CHOP BENCH AT A KNOWN INPUT, TT, 27 C (needs make lut and make netlist)
def test_chop_offset_of_a_known_input(tmp_path):
    figures, notes = bench.chop(bench.local("tt", 27, tmp_path), dc=50e-6)
    # The nominal amplifier's own residual with the inputs shorted is -0.0001 uV (python -m gilt.bench
    # chop --corner tt), so the bench must give back the 50 uV. Dividing by twice the gain gives 25 uV,
    # by the gain in dB 124 uV.
    assert "differential input 50 uV" in notes
    assert figures["offset_uv"] == pytest.approx(50.0, abs=2.5)
    assert figures["settle_uv"] == pytest.approx(50.0, abs=2.5)


def with_pair_offset(netlist, path, offset):
    """A copy of the netlist with a source in series with the gate of M1p, at 0 V until the release of
    reset and at `offset` from 25 us later."""
    lines, release = [], bench.RELEASE * 1e6
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().split("_")[0] == "XM1P":
            gate = fields[2]
            fields[2] = f"{gate}_offset"
            lines.append(" ".join(fields))
            if not any(line.startswith("VOS ") for line in lines):
                lines.append(f"VOS {gate}_offset {gate} pwl(0 0 {release:g}u 0 {2 * release:g}u {offset:g})")
        else:
            lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_chop_ripple_of_a_known_pair_offset(tmp_path, monkeypatch):
    from gilt.amp.budget import capacitance
    from gilt.netlist.chopamp import design_from_record

    design = design_from_record()
    offset = 1e-3
    nominal = bench.local("tt", 27, tmp_path / "nominal")
    bench.op(nominal)
    values = parse(nominal.folder / "op" / "op.log")
    pair = [(instance, "n" + device.model) for device, instance in instances(design) if device.role == "input pair"]
    assert len(pair) == 2
    gm = sum(values[f"@n.{instance}.{model}[gm]"] for instance, model in pair) / 2
    gbw = gm / (2 * math.pi * capacitance(design, "CCp"))

    # The offset steps in after the release of reset. Present through the reset, it kicks the outputs
    # by 0.3 V at the release, and the pseudo-resistors then store 43 % of it on the summing nodes. The
    # source is 0 V at the operating point, so the nominal settled state is the right seed.
    line = bench.settled(nominal, 0)
    monkeypatch.setattr(bench, "settled", lambda context, clock: line)
    context = bench.local("tt", 27, tmp_path / "offset",
                          netlist=with_pair_offset(nominal.netlist, tmp_path / "chopamp.spice", offset))
    figures, _ = bench.chop(context)

    # The pair's offset, chopped at its drains, drives the Miller stage with a square current and gives
    # a triangle of pi GBW Vos / fchop at the output (68 mVpp at 217 kHz). The nulling resistor's step at
    # each clock edge and the loop's own feedback make it smaller: 51.9 mVpp when written. A factor of 2
    # either way falls outside.
    triangle = math.pi * gbw * offset / bench.CHOP * 1e3
    assert 0.6 * triangle < figures["ripple_mvpp"] < triangle
    # The chopper removes the offset itself: 0.008 uV when written
    assert abs(figures["offset_uv"]) < 1.0


# SUMMING NODES AT THE RELEASE OF RESET
def release_waves(offset):
    time = np.array([0.0, 1e-3, 2e-3])
    vcm = np.full(3, 0.76)
    return time, {"v(vcm)": vcm, "v(xdut.sp)": vcm + offset, "v(xdut.sn)": vcm + offset}


@pytest.mark.parametrize("offset", [4.9e-3, -4.9e-3])
def test_release_level_just_inside_passes(offset):
    time, waves = release_waves(offset)
    assert bench.reset_level(time, waves, 1e-3) == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("offset", [5.1e-3, -5.1e-3, -86e-3])
def test_release_level_just_past_fails(offset):
    time, waves = release_waves(offset)
    with pytest.raises(bench.BenchError, match="as reset is released"):
        bench.reset_level(time, waves, 1e-3)


def test_release_level_outside_the_record_fails():
    time, waves = release_waves(0.0)
    with pytest.raises(bench.BenchError, match="does not hold"):
        bench.reset_level(time, waves, 3e-3)


# THE END OF A CHOPPED RUN
def chopped_waves(outputs, summing=0.76):
    time = np.linspace(0.0, 3e-3, 3001)
    vcm = np.full(time.size, 0.76)
    return time, {"v(vcm)": vcm, "v(outp)": np.full(time.size, outputs), "v(outn)": np.full(time.size, outputs),
                  "v(xdut.sp)": np.full(time.size, summing), "v(xdut.sn)": np.full(time.size, summing)}


def test_chopped_run_ending_in_the_designed_state_passes():
    time, waves = chopped_waves(0.75)
    assert "the end of the chopped run" in bench.final_state(time, waves, 1e-4)


@pytest.mark.parametrize("outputs, summing", [(0.0, 0.76), (0.76 - 0.041, 0.76), (0.76, 0.76 + 0.041)])
def test_chopped_run_ending_outside_the_designed_state_fails(outputs, summing):
    time, waves = chopped_waves(outputs, summing)
    with pytest.raises(bench.BenchError, match="not the designed state"):
        bench.final_state(time, waves, 1e-4)


def test_chopped_record_shorter_than_a_period_or_without_vcm_fails():
    time, waves = chopped_waves(0.75)
    with pytest.raises(bench.BenchError, match="shorter"):
        bench.final_state(time[:10], {name: wave[:10] for name, wave in waves.items()}, 1e-4)
    del waves["v(vcm)"]
    with pytest.raises(bench.BenchError, match="v\\(vcm\\)"):
        bench.final_state(time, waves, 1e-4)
