import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gilt.benchpost import PostError, chop, loop
from gilt.benchpost.waves import read_wrdata

CASES = Path(__file__).parent / "cases" / "benchpost"
FCHOP = 10e3
OUTPUTS = ["v(outp)", "v(outn)"]


def triangle(t, amplitude, frequency):
    phase = (t * frequency) % 1
    return amplitude * (4 * np.abs(phase - 0.5) - 1)


def chopped_times(periods, seed=1):
    """Triangle corners plus random interior points, so the steps are uneven."""
    corners = np.arange(0, 2 * periods + 1) / (2 * FCHOP)
    extra = np.random.default_rng(seed).uniform(0, periods / FCHOP, 40 * periods)
    return np.unique(np.concatenate((corners, extra)))


def write_wrdata(path, t, vectors, names=None, single=False):
    columns = [t] + list(vectors) if single else [column for vector in vectors for column in (t, vector)]
    lines = []
    if names:
        lines.append(" ".join(["time"] + names if single else [word for name in names for word in ("time", name)]))
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# READER

def test_paired_and_single_scale_files_agree():
    paired = read_wrdata(CASES / "paired.txt", OUTPUTS, "time")
    single = read_wrdata(CASES / "single_named.txt", OUTPUTS, "time")
    assert set(paired) == {"time", *OUTPUTS}
    for key in paired:
        assert np.array_equal(paired[key], single[key])
    assert paired["v(outp)"][0] == 0.6 and paired["time"][-1] == pytest.approx(100e-6)


def test_complex_file_reads_real_and_imaginary():
    waves = read_wrdata(CASES / "ac_named.txt", ["v(x)", "v(y)"], "frequency", complex_values=True)
    assert waves["frequency"][0] == 10.0
    assert waves["v(y)"][0] == pytest.approx(0.996067682 - 0.0625847783j)


def test_ngspice_triangle_averages_to_its_midpoint():
    waves = read_wrdata(CASES / "paired.txt", OUTPUTS, "time")
    vod = waves["v(outp)"] - waves["v(outn)"]
    assert chop.window_average(waves["time"], vod, 0, 100e-6) == pytest.approx(0.01, rel=1e-6)
    assert chop.peak_to_peak(waves["time"], vod, 0, 100e-6) == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("name, names, match", [
    ("missing.txt", OUTPUTS, "missing"),
    ("garbled.txt", OUTPUTS, "garbled line"),
    ("nan.txt", OUTPUTS, "not finite"),
    ("short.txt", OUTPUTS, "at least 2"),
    ("paired.txt", OUTPUTS + ["v(extra)"], "3 names"),
    ("single_named.txt", ["v(outp)"], "1 names"),
    ("single_named.txt", OUTPUTS[::-1], "where v\\(outn\\) was expected"),
])
def test_bad_files_fail(name, names, match):
    with pytest.raises(PostError, match=match):
        read_wrdata(CASES / name, names)


def test_falling_scale_fails(tmp_path):
    path = write_wrdata(tmp_path / "falling.txt", np.array([0.0, 2e-6, 1e-6]), [np.zeros(3)])
    with pytest.raises(PostError, match="falls at data row 3"):
        read_wrdata(path, ["v(outp)"])


def test_ragged_row_fails(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-6 1.0 1e-6\n")
    with pytest.raises(PostError, match="3 columns where 4"):
        read_wrdata(path, OUTPUTS)


# AVERAGE AND RIPPLE

def test_whole_period_average_and_ripple_are_exact():
    t = chopped_times(30)
    v = 1.234e-3 + triangle(t, 0.05, FCHOP)
    start, stop = chop.whole_periods(10 / FCHOP, 10, FCHOP)
    assert stop == pytest.approx(20 / FCHOP)
    assert chop.window_average(t, v, start, stop) == pytest.approx(1.234e-3, rel=1e-9)
    assert chop.peak_to_peak(t, v, start, stop) == pytest.approx(0.1, rel=1e-9)


def test_average_interpolates_window_edges():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert chop.window_average(t, v, 0.5, 3.5) == pytest.approx((0.75 + 4.0 + 0.75) / 3)


def test_record_one_sample_short_fails():
    t = chopped_times(20)
    v = triangle(t, 0.05, FCHOP)
    start, stop = chop.whole_periods(10 / FCHOP, 10, FCHOP)
    assert t[-1] == pytest.approx(stop)
    with pytest.raises(PostError, match="does not cover"):
        chop.window_average(t[:-1], v[:-1], start, stop)
    with pytest.raises(PostError, match="does not cover"):
        chop.peak_to_peak(t[:-1], v[:-1], start, stop)


@pytest.mark.parametrize("periods", [0, -3, 2.5, True])
def test_whole_periods_needs_a_whole_count(periods):
    with pytest.raises(PostError):
        chop.whole_periods(0.0, periods, FCHOP)


@pytest.mark.parametrize("values", [[0.0, 3.0, -1.0, 0.0], [0.0, -1.0, 3.0, 0.0]])
def test_peak_to_peak_either_order(values):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert chop.peak_to_peak(t, np.array(values), 0, 3) == 4.0


@pytest.mark.parametrize("values, expected", [([0.0, 4.0, 0.0], 2.0), ([4.0, 0.0, 4.0], 2.0)])
def test_peak_to_peak_takes_edge_values(values, expected):
    t = np.array([0.0, 1.0, 2.0])
    assert chop.peak_to_peak(t, np.array(values), 0.5, 1.0) == pytest.approx(expected)


def test_nan_sample_fails():
    t = np.linspace(0, 1, 5)
    v = np.array([0.0, 1.0, np.nan, 1.0, 0.0])
    with pytest.raises(PostError, match="not finite"):
        chop.window_average(t, v, 0, 1)


# SINE FIT

def test_sine_amplitude_is_exact():
    t = np.unique(np.concatenate((np.linspace(0, 5e-3, 301),
                                  np.random.default_rng(2).uniform(0, 5e-3, 500))))
    v = 0.3 + 0.02 * np.sin(2 * np.pi * 500 * t + 0.4)
    assert chop.sine_amplitude(t, v, 500, 1e-3, 5e-3) == pytest.approx(0.02, rel=1e-6)


# WHOLE_TOLERANCE allows 1e-6 of a period per period, for the nine digits that wrdata prints
@pytest.mark.parametrize("slip", [0.9e-6, -0.9e-6])
def test_window_just_inside_the_whole_period_tolerance_is_measured(slip):
    t = np.linspace(0, 12e-3, 6001)
    v = 0.02 * np.sin(2 * np.pi * 500 * t)
    assert chop.sine_amplitude(t, v, 500, 1e-3, 1e-3 + 5 * (1 + slip) / 500) == pytest.approx(0.02, rel=1e-4)


@pytest.mark.parametrize("slip", [1.1e-6, -1.1e-6])
def test_window_just_past_the_whole_period_tolerance_fails(slip):
    t = np.linspace(0, 12e-3, 6001)
    v = 0.02 * np.sin(2 * np.pi * 500 * t)
    with pytest.raises(PostError, match="not a whole number"):
        chop.sine_amplitude(t, v, 500, 1e-3, 1e-3 + 5 * (1 + slip) / 500)


def test_sine_window_must_hold_whole_periods():
    t = np.linspace(0, 5e-3, 1001)
    v = np.sin(2 * np.pi * 500 * t)
    with pytest.raises(PostError, match="not a whole number"):
        chop.sine_amplitude(t, v, 500, 1e-3, 4.5e-3)


# COMMAND LINE

def chopper_files(folder, offset_in=5e-6, gain=100.0, ain=1e-3, fsig=500.0):
    t = chopped_times(32)
    vod = gain * offset_in + triangle(t, 0.02, FCHOP)
    data = write_wrdata(folder / "offset.txt", t, [0.6 + vod / 2, 0.6 - vod / 2])
    t = np.union1d(chopped_times(30), np.linspace(0, 3e-3, 6001))
    vod = gain * ain * np.sin(2 * np.pi * fsig * t) + triangle(t, 0.02, FCHOP)
    sine = write_wrdata(folder / "sine.txt", t, [0.6 + vod / 2, 0.6 - vod / 2], OUTPUTS, single=True)
    return data, sine


def printed(text):
    lines = [line.split(" = ") for line in text.strip().splitlines()]
    return {name: float(value) for name, value in lines}


def test_cli_prints_offset_ripple_and_gain(tmp_path, capsys):
    data, sine = chopper_files(tmp_path)
    code = chop.main(["--data", str(data), "--fchop", "10e3", "--settle", "10", "--average", "10",
                      "--gain-db", "40", "--sine", str(sine), "--fsig", "500", "--ain", "1e-3"])
    assert code == 0
    results = printed(capsys.readouterr().out)
    assert list(results) == ["offset_uv", "settle_uv", "ripple_mvpp", "gain_chop_db"]
    assert results["offset_uv"] == pytest.approx(5.0, rel=1e-3)
    assert results["settle_uv"] == pytest.approx(5.0, rel=1e-3)
    assert results["ripple_mvpp"] == pytest.approx(40.0, rel=1e-6)
    assert results["gain_chop_db"] == pytest.approx(40.0, abs=1e-3)


# A sine record that ends 0.5e-6 or 2e-6 of a period short of its third whole period after settling is
# measured over two periods. One that ends 1e-9 short, inside wrdata's nine digits, is measured over three.
@pytest.mark.parametrize("short, periods", [(0.5e-6, 2), (2e-6, 2), (1e-9, 3)])
def test_cli_measures_the_whole_periods_that_the_sine_record_holds(tmp_path, capsys, monkeypatch, short, periods):
    windows = []

    def fit(t, v, frequency, start, stop):
        windows.append((stop - start) * frequency)
        return sine_amplitude(t, v, frequency, start, stop)

    sine_amplitude = chop.sine_amplitude
    monkeypatch.setattr(chop, "sine_amplitude", fit)
    data, _ = chopper_files(tmp_path)
    t = np.linspace(0, 1e-3 + (3 - short) / 500, 4001)
    vod = 100 * 1e-3 * np.sin(2 * np.pi * 500 * t)
    sine = write_wrdata(tmp_path / "sine.txt", t, [0.6 + vod / 2, 0.6 - vod / 2])
    code = chop.main(["--data", str(data), "--fchop", "10e3", "--gain-db", "40", "--sine", str(sine),
                      "--fsig", "500", "--ain", "1e-3"])
    assert code == 0, capsys.readouterr().err
    assert printed(capsys.readouterr().out)["gain_chop_db"] == pytest.approx(40.0, abs=1e-3)
    assert windows == [pytest.approx(periods)]


def test_cli_fails_on_a_short_record(tmp_path, capsys):
    t = chopped_times(25)
    data = write_wrdata(tmp_path / "short.txt", t, [0.6 + triangle(t, 0.01, FCHOP), np.full_like(t, 0.6)])
    assert chop.main(["--data", str(data), "--fchop", "10e3", "--gain-db", "40"]) != 0
    captured = capsys.readouterr()
    assert "does not cover" in captured.err and captured.out == ""


def test_cli_runs_as_a_module(tmp_path):
    data, _ = chopper_files(tmp_path)
    run = subprocess.run([sys.executable, "-m", "gilt.benchpost.chop", "--data", str(data), "--fchop", "10e3",
                          "--gain-db", "40"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout)["offset_uv"] == pytest.approx(5.0, rel=1e-3)
    missing = subprocess.run([sys.executable, "-m", "gilt.benchpost.chop", "--data", str(tmp_path / "none.txt"),
                              "--fchop", "10e3", "--gain-db", "40"], capture_output=True, text=True)
    assert missing.returncode != 0 and "missing" in missing.stderr


# LOOP GAIN

def two_pole(f, gain=1000.0, f1=10.0, f2=1e5):
    return gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def test_middlebrook_by_hand():
    value = 5 + 2j
    assert loop.loop_gain(value, value) == pytest.approx((value - 1) / 2)
    assert loop.loop_gain(3.0, 7.0) == pytest.approx(20 / 12)
    assert loop.loop_gain(7.0, 3.0) == pytest.approx(20 / 12)


def test_middlebrook_recovers_the_loop_gain():
    # Injection ratios at a point whose source-to-load impedance ratio is k
    t = two_pole(np.logspace(0, 6, 13))
    k = 0.1 + 0.05j
    tv = t * (1 + k) + k
    ti = t * (1 + 1 / k) + 1 / k
    assert np.allclose(loop.loop_gain(tv, ti), t, rtol=1e-12, atol=0)


def test_crossover_of_two_pole_loop():
    f = np.logspace(0, 7, 141)
    result = loop.crossover(f, two_pole(f))
    square = np.roots([1 / (10.0 ** 2 * 1e5 ** 2), 1 / 10.0 ** 2 + 1 / 1e5 ** 2, 1 - 1000.0 ** 2])
    unity = math.sqrt(max(square.real))
    margin = 180 - math.degrees(math.atan(unity / 10) + math.atan(unity / 1e5))
    assert result.frequency == pytest.approx(unity, rel=0.01)
    assert result.phase_margin == pytest.approx(margin, rel=0.01)


def test_integrator_with_a_pole_at_crossover_has_45_degrees():
    # |t| = sqrt(2) fu/f / |1 + j f/fu| is exactly 1 at fu, where the phase is -90 - 45 degrees
    unity = 2.5e3
    f = np.logspace(0, 7, 141)
    result = loop.crossover(f, math.sqrt(2) * unity / (1j * f) / (1 + 1j * f / unity))
    assert result.frequency == pytest.approx(unity, rel=2e-3)
    assert result.phase_margin == pytest.approx(45.0, abs=0.1)


@pytest.mark.parametrize("gain, top, match", [
    (0.5, 1e7, "stays below"),
    (1000.0, 100.0, "stays above"),
])
def test_missing_crossover_fails(gain, top, match):
    f = np.logspace(0, math.log10(top), 50)
    with pytest.raises(PostError, match=match):
        loop.crossover(f, two_pole(f, gain))


@pytest.mark.parametrize("magnitudes, count", [
    ([4.0, 0.5, 3.0, 0.2], 3),
    ([0.5, 3.0, 0.2, 0.1], 2),
    ([3.0, 0.5, 2.0, 4.0], 2),
])
def test_several_crossings_fail(magnitudes, count):
    f = np.array([1.0, 10.0, 100.0, 1000.0])
    with pytest.raises(PostError, match=f"crosses 1 {count} times"):
        loop.crossover(f, np.array(magnitudes) * np.exp(-1j * np.radians([10, 60, 100, 150])))


def test_rising_crossing_fails():
    f = np.logspace(0, 3, 10)
    with pytest.raises(PostError, match="rises"):
        loop.crossover(f, 1 / two_pole(f, 10.0))


def test_loop_cli_reads_double_injection(tmp_path, capsys):
    f = np.logspace(0, 7, 141)
    t = two_pole(f)
    k = 0.2
    ratios = {"vx": np.ones_like(t), "vy": -(t * (1 + k) + k), "ix": np.ones_like(t), "iy": -(t * (1 + 1 / k) + 1 / k)}
    lines = [" ".join(word for name in ratios for word in ("frequency", name, name))]
    for row in range(len(f)):
        lines.append(" ".join(f"{f[row]: .8e} {vector[row].real: .8e} {vector[row].imag: .8e}"
                              for vector in ratios.values()))
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(lines) + "\n")
    assert loop.main(["--data", str(path)]) == 0
    results = printed(capsys.readouterr().out)
    expected = loop.crossover(f, t)
    assert results["ugf_hz"] == pytest.approx(expected.frequency, rel=1e-4)
    assert results["pm_deg"] == pytest.approx(expected.phase_margin, rel=1e-4)
