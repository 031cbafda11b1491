from pathlib import Path

import numpy as np
import pytest

from gilt import spice

CASES = Path(__file__).parent / "cases"


def test_good_run_leaves_its_outputs(tmp_path):
    deck = ("* gilt runner test\nvg g 0 0.5\nr1 g 0 1k\n.control\nset num_threads=1\nset filetype=binary\n"
            "op\nwrite out.raw\n.endc\n.end\n")
    folder = spice.run(spice.Job(tmp_path / "good", deck, ("out.raw",)))
    plot = spice.read_raw(folder / "out.raw")[0]
    assert plot["v(g)"][0] == pytest.approx(0.5)
    assert (folder / ".spiceinit").is_file()


def test_unknown_model_fails_naming_deck_and_log(tmp_path):
    deck = (CASES / "nokit_device.sp").read_text()
    with pytest.raises(spice.SpiceError) as error:
        spice.run(spice.Job(tmp_path / "bad", deck))
    assert "run.sp" in str(error.value) and "run.log" in str(error.value)


def test_missing_output_fails(tmp_path):
    deck = "* gilt runner test\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="left no out.raw"):
        spice.run(spice.Job(tmp_path / "quiet", deck, ("out.raw",)))


def test_deck_without_one_thread_is_refused(tmp_path):
    deck = "* gilt runner test\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="one thread"):
        spice.run(spice.Job(tmp_path / "threads", deck))


def test_missing_simulator_fails(tmp_path):
    deck = "* gilt runner test\n.control\nset num_threads=1\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(spice.Job(tmp_path / "nobinary", deck), binary="ngspice-nokit")


def test_failure_in_a_batch_is_raised(tmp_path):
    good = "* good\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    bad = (CASES / "nokit_device.sp").read_text()
    jobs = [spice.Job(tmp_path / "a", good), spice.Job(tmp_path / "b", bad)]
    with pytest.raises(spice.SpiceError):
        spice.run_many(jobs, parallel=2)


def test_truncated_raw_fails(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
              "Variables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nBinary:\n").encode()
    path = tmp_path / "short.raw"
    path.write_bytes(header + np.zeros(5).tobytes())
    with pytest.raises(spice.SpiceError, match="truncated"):
        spice.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: t\nthis is not a raw file\n")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_raw(tmp_path / "none.raw")


# PRINTED VALUES
def test_printed_values_are_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * test\nid_op = 1.25e-06\n@n.x1.nsg13_lv_nmos[gm] = 3e-05\nngspice done\n")
    assert spice.printed(log) == {"id_op": 1.25e-06, "@n.x1.nsg13_lv_nmos[gm]": 3e-05}


@pytest.mark.parametrize("text", ["1.2.3e-6", "nan", "-inf"])
def test_printed_value_that_is_not_a_finite_number_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(f"id_op = 1e-6\ng_ac = {text}\n")
    with pytest.raises(spice.SpiceError, match=f"cannot read 'g_ac = {text}'"):
        spice.printed(log)


def test_printed_values_of_a_missing_log_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="log is missing"):
        spice.printed(tmp_path / "absent.log")
