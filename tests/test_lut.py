import math
import re

import numpy as np
import pytest

from gilt import checks as checks_module
from gilt import spice
from gilt.lut import check, grid
from gilt.lut.build import CURVATURE, output_conductance, segment_quantities, stack_small_signal, stored
from gilt.lut.lookup import LUT_DIR, OffGridError, TableError, UnknownDeviceError, inversion_coefficient, lookup

from synthetic_lut import N, UT, finger_current, synthetic


@pytest.fixture(scope="module")
def fake(tmp_path_factory):
    return synthetic(tmp_path_factory.mktemp("lut"))


def at(fake, **kwargs):
    request = dict(device="sg13_lv_nmos", corner="tt", temp=27, width=10.0, length=10.0, vds=0.6, vsb=0.0)
    request.update(kwargs)
    extra = {key: request.pop(key) for key in ("gm_id", "vgs") if key in request}
    return lookup(**request, **extra, directory=fake)


# GRID EDGES
@pytest.mark.parametrize("change", [
    {"vds": 1.2 + 1e-3}, {"vds": -1e-3}, {"vsb": 1.0 + 1e-3}, {"vsb": -1e-3},
    {"vgs": 1.2 + 1e-3}, {"vgs": -1e-3}, {"width": 3.0}, {"length": 0.15}, {"temp": 50},
    {"corner": "nokit"}, {"gm_id": 1 / (N * UT) * 1.01}, {"gm_id": 0.5},
])
def test_just_past_each_edge_fails(fake, change):
    request = {"vgs": 0.4}
    request.update(change)
    if "gm_id" in request:
        request.pop("vgs")
    with pytest.raises(OffGridError):
        at(fake, **request)


@pytest.mark.parametrize("request_", [{"vds": 1.2}, {"vds": 0.0}, {"vsb": 1.0}, {"vgs": 1.2}, {"vgs": 0.0}])
def test_the_edges_themselves_are_on_the_grid(fake, request_):
    request = {"vgs": 0.4, "vds": 0.6, "vsb": 0.0}
    request.update(request_)
    expected = finger_current(10, 10, request["vgs"], request["vds"], request["vsb"])
    assert at(fake, **request)["ids"] == pytest.approx(expected, rel=1e-6, abs=1e-28)


# The drain current vanishes at VDS = 0, so nothing between zero and the first step above it is interpolated
@pytest.mark.parametrize("vds", [1e-4, 0.022, grid.VDS_MIN - 1e-3])
def test_vds_between_zero_and_the_lowest_step_fails(fake, vds):
    with pytest.raises(OffGridError, match="lowest VDS above zero"):
        at(fake, vgs=0.4, vds=vds)


def test_lowest_vds_step_itself_is_covered(fake):
    expected = finger_current(10, 10, 0.4, grid.VDS_MIN, 0.0)
    assert at(fake, vgs=0.4, vds=grid.VDS_MIN)["ids"] == pytest.approx(expected, rel=1e-5)


def test_unknown_device_is_named(fake):
    with pytest.raises(UnknownDeviceError, match="nokit"):
        at(fake, device="nokit", vgs=0.4)


def test_gm_id_lookup_returns_the_asked_gm_id(fake):
    for target in (8.0, 15.0, 25.0):
        assert at(fake, gm_id=target)["gm_id"] == pytest.approx(target, rel=1e-6)


def test_on_grid_lookup_is_exact(fake):
    result = at(fake, vgs=0.4, vds=0.6, vsb=0.2)
    u = (0.4 - 0.3 - 0.06) / (2 * N * UT)
    expected = 1e-7 * (1 + 0.06) * (1 - math.exp(-0.6 / UT)) * math.log1p(math.exp(u)) ** 2
    assert result["ids"] == pytest.approx(expected, rel=1e-5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        lookup("sg13_lv_pmos", "tt", 27, 10, 10, 0.6, 0.0, vgs=0.4, directory=tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sg13_lv_nmos" / "ss_0.npz"
    path.parent.mkdir(parents=True)
    path.write_text("not a table")
    with pytest.raises(TableError, match="cannot be read"):
        lookup("sg13_lv_nmos", "ss", 0, 10, 10, 0.6, 0.0, vgs=0.4, directory=tmp_path)


def test_table_without_a_quantity_fails(tmp_path):
    path = tmp_path / "sg13_lv_nmos" / "ff_100.npz"
    path.parent.mkdir(parents=True)
    np.savez(path, widths=[1.0], lengths=[1.0], vsb=[0.0], vds=[0.0], vgs=[0.0], temp=100)
    with pytest.raises(TableError, match="lacks"):
        lookup("sg13_lv_nmos", "ff", 100, 1, 1, 0.0, 0.0, vgs=0.0, directory=tmp_path)


# TABLES CHECKED WHEN LOADED
def spoiled(directory, change):
    """A copy of the synthetic table with one change made to its arrays."""
    path = synthetic(directory) / "sg13_lv_nmos" / "tt_27.npz"
    with np.load(path) as stored:
        data = {key: stored[key] for key in stored.files}
    change(data)
    np.savez(path, **data)
    return directory


def negate_currents(data):
    data["ids"] = -data["ids"]


def reverse_vgs(data):
    data["vgs"] = data["vgs"][::-1].copy()
    data["ids"] = data["ids"][..., ::-1].copy()


def zero_current_above_zero_vds(data):
    data["ids"][0, 0, 0, 5, 10] = 0.0


def other_corner(data):
    data["corner"] = np.array("ss")


@pytest.mark.parametrize("change, message", [
    (negate_currents, "ids holds values that are negative"),
    (reverse_vgs, "vgs axis"),
    (zero_current_above_zero_vds, "zero where VDS is above zero"),
    (other_corner, "holds sg13_lv_nmos ss 27"),
])
def test_bad_table_fails_when_loaded(tmp_path, change, message):
    directory = spoiled(tmp_path, change)
    with pytest.raises(TableError, match=f"is bad: .*{message}"):
        lookup("sg13_lv_nmos", "tt", 27, 10, 10, 0.6, 0.0, vgs=0.4, directory=directory)


# INVERSION COEFFICIENT
def test_inversion_coefficient_against_hand_calculation():
    # gm*n*UT/ID = 0.9 gives IC = 0.1/0.81 = 0.12346 (weak inversion)
    assert inversion_coefficient(0.9 / (1.3 * 0.025), 1.3, 0.025) == pytest.approx(0.123457, rel=1e-4)
    # gm*n*UT/ID = 0.1 gives IC = 0.9/0.01 = 90 (strong inversion)
    assert inversion_coefficient(0.1 / (1.3 * 0.025), 1.3, 0.025) == pytest.approx(90.0, rel=1e-6)


# The table's gm/ID peaks at its first VGS point, where u0 = (0 - 0.3 - 0.3 VSB)/(2 N UT), so the lookup's
# slope factor is N ln(1 + e^u0)/sigmoid(u0), slightly above N. At VGS = 0.4 V the EKV ratio
# gm n UT/ID is then sigmoid(u)/ln(1 + e^u) n/N.
@pytest.mark.parametrize("vgs, vsb", [(0.4, 0.0), (0.2, 0.0), (0.6, 0.4)])
def test_slope_factor_and_inversion_coefficient_against_the_law(fake, vgs, vsb):
    ut = 1.380649e-23 * 300.15 / 1.602176634e-19

    def ratio(u):
        return 1 / (1 + math.exp(-u)) / math.log1p(math.exp(u))

    n = N / ratio((-0.3 - 0.3 * vsb) / (2 * N * ut))
    x = ratio((vgs - 0.3 - 0.3 * vsb) / (2 * N * ut)) * n / N
    result = at(fake, vgs=vgs, vsb=vsb)
    assert result["n"] == pytest.approx(n, rel=1e-4)
    assert result["ic"] == pytest.approx((1 - x) / x ** 2, rel=1e-3)


def test_inversion_coefficient_refuses_a_ratio_above_one():
    with pytest.raises(OffGridError):
        inversion_coefficient(1.2 / (1.3 * 0.025), 1.3, 0.025)


# STACKS
def segment(**values):
    base = {"ids": np.array([1e-6]), "sid": np.array([1.0]), "sfl": np.array([1.0]), "cgg": np.array([1.0]),
            "cgs": np.array([0.5]), "cgd": np.array([0.1]), "ige": np.array([0.0]), "gmb": np.array([0.0]),
            "vdss": np.array([0.1])}
    base.update({key: np.array([value]) for key, value in values.items()})
    return base


def test_stack_of_equal_segments_keeps_gm():
    result = stack_small_signal([segment(gm=1.0, gds=0.2), segment(gm=1.0, gds=0.2)])
    assert result["gm"][0] == pytest.approx(1.0)


# The drain segment of a stack has its drain above the gate, so its gate current can flow the other way
def test_stack_gate_current_is_the_net_of_its_segments():
    def plot(segment, current):
        return {build_saved("w5_l40", segment, "ige"): np.array([current]),
                **{build_saved("w5_l40", segment, quantity): np.array([-1.0])
                   for quantity in grid.QUANTITIES if quantity != "ige"}}

    plots = {**plot(0, 3e-12), **plot(1, -1e-12)}
    segments = [segment_quantities(plots, "w5_l40", index, "sg13_lv_nmos") for index in range(2)]
    assert segments[0]["gm"][0] == 1.0
    stack = stack_small_signal(segments)
    assert abs(stack["ige"][0]) == pytest.approx(2e-12)


def build_saved(name, segment, quantity):
    return f"@n.x{name}_{segment}.nsg13_lv_nmos[{quantity}]"


def test_stored_values_keep_zero_and_do_not_underflow():
    tiny = np.finfo(np.float32).tiny
    assert stored(np.array([1e-46, 0.0, 2e-30, 3.0])).tolist() == pytest.approx([tiny, 0.0, 2e-30, 3.0], rel=1e-6)


def test_stack_against_hand_calculation():
    # i = vg + 10 v1 and i = 2 vg - 2.4 v1 give i = (2.24 / 1.24) vg
    result = stack_small_signal([segment(gm=1.0, gds=10.0), segment(gm=2.0, gds=0.1, gmb=0.3)])
    assert result["gm"][0] == pytest.approx(2.24 / 1.24)


# OUTPUT CONDUCTANCE FROM THE TERMINAL CURRENT
VDS = np.array([0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4])


def conductance(current, channel=1e-9):
    """output_conductance of one VGS column, the channel gds flat at 1 nS."""
    channel = np.full((len(VDS), 1), channel)
    return output_conductance(channel, np.asarray(current, dtype=float)[:, None], VDS)[:, 0]


def test_smooth_terminal_current_gives_its_slope():
    # 2 nS of slope throughout, twice the channel's gds; the last point keeps the ratio of the one before
    result = conductance(1e-7 + 2e-9 * VDS)
    assert result[2:] == pytest.approx(np.full(5, 2e-9), rel=1e-9)
    assert result[:2] == pytest.approx([1e-9, 1e-9])


def test_slope_on_unequal_steps_is_second_order():
    # A parabola's slope at 0.2 V, between steps of 50 and 100 mV, is exact for a second-order difference
    result = conductance(1e-7 + 1e-8 * VDS + 1e-8 * VDS ** 2)
    assert result[4] == pytest.approx(1e-8 + 2e-8 * 0.2, rel=1e-9)


@pytest.mark.parametrize("spread, taken", [(CURVATURE * 0.99, True), (CURVATURE * 1.01, False)])
def test_slope_is_taken_only_within_the_curvature_limit(spread, taken):
    # Slopes of 2 nS (1 - spread/2) and 2 nS (1 + spread/2) either side of 0.1 V, whose mean is 2 nS
    current = np.array([0.0, 1e-7, 0, 0, 0, 0, 0])
    current[2] = current[1] + 0.05 * 2e-9 * (1 - spread / 2)
    current[3] = current[2] + 0.05 * 2e-9 * (1 + spread / 2)
    current[4:] = current[3] + 1e-3 * (VDS[4:] - VDS[3])
    assert (conductance(current)[2] == pytest.approx(2e-9)) == taken


def test_knee_keeps_the_channel_gds():
    result = conductance(1e-7 * (1 - np.exp(-VDS / 0.026)), channel=3e-6)
    assert result[1:4] == pytest.approx(np.full(3, 3e-6))


# CHECK LOGIC
def rows_of(*errors):
    return [{"corner": "tt", "temp": 27, "point": f"p{index}", "quantity": "gm", "error_pct": error}
            for index, error in enumerate(errors)]


def test_limit_just_inside_and_just_outside():
    rows = check.judge(rows_of(4.99, -4.99, 5.01, -5.01, float("nan")), {})
    assert [row["status"] for row in rows] == ["pass", "pass", "miss", "miss", "miss"]


def test_listed_miss_does_not_fail_but_stays_reported():
    rows = check.judge(rows_of(7.0, 7.0), {("tt", 27, "p0", "gm"): "known"})
    assert [row["status"] for row in rows] == ["listed", "miss"]


@pytest.mark.parametrize("errors", [(1.0, -3.0), (-3.0, 1.0)])
def test_worst_picks_the_largest_magnitude_in_either_order(errors):
    assert checks_module.worst(rows_of(*errors))["gm"]["error_pct"] == -3.0


def test_garbled_miss_list_fails(tmp_path):
    path = tmp_path / "misses.csv"
    path.write_text("corner,temp,point,quantity,reason\ntt,warm,p0,gm,bad\n")
    with pytest.raises(checks_module.MissListError, match="garbled"):
        check.listed_misses(path)


def test_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "check.log"
    log.write_text("id_op = 1e-6\ngm_ac = 2e-5\ns_low = nan\n")
    with pytest.raises(spice.SpiceError, match="s_low"):
        check.parse(log, tmp_path / "check.sp")


# AGAINST A DIRECT .op (needs the tables from make lut)
def test_between_grid_points_against_direct_op(tmp_path):
    vgs, vds, vsb = 0.33, 0.475, 0.3
    table = lookup("sg13_lv_nmos", "tt", 27, 2.0, 0.5, vds, vsb, vgs=vgs, directory=LUT_DIR)
    deck = ("* gilt interpolation test\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
            f"vg g 0 {vgs}\nvd d 0 {vds}\nvb b 0 {-vsb}\n"
            "x1 d g 0 b sg13_lv_nmos w=2u l=0.5u ng=1\n.control\nset num_threads=1\nop\n"
            "print @n.x1.nsg13_lv_nmos[ids] @n.x1.nsg13_lv_nmos[gm]\n.endc\n.end\n")
    folder = spice.run(spice.Job(tmp_path / "op", deck))
    printed = dict(re.findall(r"^@n\.x1\.nsg13_lv_nmos\[(\w+)\] = (\S+)$",
                              (folder / "run.log").read_text(), re.MULTILINE))
    printed = {key: float(value) for key, value in printed.items()}
    assert table["ids"] == pytest.approx(printed["ids"], rel=0.05)
    assert table["gm"] == pytest.approx(printed["gm"], rel=0.05)


def direct(tmp_path, device, corner, temp, width, length, vgs, vds, vsb):
    """Table and simulated figures of one finger, each by quantity, from the lookup check's own run."""
    point = check.Point("direct", device, width, length, vds, vsb, vgs=vgs)
    rows = check.run_check(LUT_DIR, tmp_path, corners=(), temps=(), points=(), random=[(corner, temp, point)])
    return ({row["quantity"]: row["table"] for row in rows}, {row["quantity"]: row["simulated"] for row in rows})


# Points off the grid where the tables of 50 mV VDS steps missed: ngspice gives 1.05 uA at 22 mV, the
# knee out of triode missed by 6.6 % on ID and 8 % on gm, and a 40 um stack at 0.79 nA had half its gds.
def test_vds_below_the_lowest_step_fails_on_the_tables():
    with pytest.raises(OffGridError, match="lowest VDS above zero"):
        lookup("sg13_lv_nmos", "sf", 100, 2.0, 0.2, 0.022, 0.112, vgs=0.378, directory=LUT_DIR)


@pytest.mark.parametrize("vds", [0.0625, 0.075])
def test_knee_out_of_triode_against_direct_op(tmp_path, vds):
    table, simulated = direct(tmp_path, "sg13_lv_pmos", "fs", 27, 1.0, 4.0, 0.556, vds, 0.924)
    assert table["ids"] == pytest.approx(simulated["ids"], rel=0.05)
    assert table["gm"] == pytest.approx(simulated["gm"], rel=0.05)


def test_low_current_stack_gds_against_direct_ac(tmp_path):
    table, simulated = direct(tmp_path, "sg13_lv_pmos", "tt", 27, 10.0, 40.0, 0.324, 0.306, 0.555)
    assert simulated["ids"] == pytest.approx(0.79e-9, rel=0.05)
    assert table["gds"] == pytest.approx(simulated["gds"], rel=0.1)


# THICK-OXIDE NMOS (needs the tables from make lut)
HV = "sg13_hv_nmos"


@pytest.mark.parametrize("length", [0.13, 0.2, 20.0])
def test_thick_oxide_length_of_the_thin_grid_only_is_off_grid(length):
    with pytest.raises(OffGridError, match=f"L \\(um\\) {length:g} is not on the grid 0.45, 1, 2, 4, 10"):
        lookup(HV, "tt", 27, 10.0, length, 0.3, 0.2, vgs=0.64, directory=LUT_DIR)


def test_thin_oxide_rejects_the_thick_oxide_shortest_length():
    with pytest.raises(OffGridError, match="L \\(um\\) 0.45 is not on the grid"):
        lookup("sg13_lv_nmos", "tt", 27, 10.0, 0.45, 0.3, 0.2, vgs=0.4, directory=LUT_DIR)


def relabelled(tmp_path, source, target):
    """A real table of one device stored as the table of another."""
    with np.load(LUT_DIR / source / "tt_27.npz") as stored_table:
        data = {key: stored_table[key] for key in stored_table.files}
    data["device"] = np.array(target)
    path = tmp_path / target / "tt_27.npz"
    path.parent.mkdir(parents=True)
    np.savez(path, **data)
    return tmp_path


@pytest.mark.parametrize("source, target, axis", [(HV, "sg13_lv_nmos", "lengths"), ("sg13_lv_nmos", HV, "lengths")])
def test_table_on_another_device_grid_is_refused(tmp_path, source, target, axis):
    directory = relabelled(tmp_path, source, target)
    with pytest.raises(TableError, match=f"is bad: its {axis} axis .* is not the grid of {target}"):
        lookup(target, "tt", 27, 10.0, 10.0, 0.3, 0.2, vgs=0.6, directory=directory)


def test_thick_oxide_table_with_the_thin_vsb_axis_is_refused(tmp_path):
    with np.load(LUT_DIR / HV / "tt_27.npz") as stored_table:
        data = {key: stored_table[key] for key in stored_table.files}
    keep = [index for index, value in enumerate(data["vsb"]) if round(value * 10) % 2 == 0]
    data["vsb"] = data["vsb"][keep]
    for quantity in grid.QUANTITIES:
        data[quantity] = data[quantity][:, :, keep]
    path = tmp_path / HV / "tt_27.npz"
    path.parent.mkdir(parents=True)
    np.savez(path, **data)
    with pytest.raises(TableError, match="is bad: its vsb axis"):
        lookup(HV, "tt", 27, 10.0, 10.0, 0.3, 0.2, vgs=0.6, directory=tmp_path)


def test_thin_oxide_table_without_gate_current_is_refused(tmp_path):
    def no_gate_current(data):
        data["ige"] = np.zeros_like(data["ige"])

    directory = spoiled(tmp_path, no_gate_current)
    with pytest.raises(TableError, match="is bad: ige holds values .* zero where VDS is above zero"):
        lookup("sg13_lv_nmos", "tt", 27, 10, 10, 0.6, 0.0, vgs=0.4, directory=directory)


# On a grid point the lookup is the model's own operating point. The kit's thick-oxide model has no gate
# tunnelling, so the table's gate current is zero and the run's is the solver's residue of a few aA.
def test_thick_oxide_on_grid_against_direct_op(tmp_path):
    vgs, vds, vsb = 0.6, 0.3, 0.2
    table = lookup(HV, "tt", 27, 10.0, 10.0, vds, vsb, vgs=vgs, directory=LUT_DIR)
    deck = ("* gilt thick-oxide lookup test\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
            f"vg g 0 {vgs}\nvd d 0 {vds}\nvb b 0 {-vsb}\n"
            "x1 d g 0 b sg13_hv_nmos w=10u l=10u ng=1\n.control\nset num_threads=1\nop\n"
            "let ig_op = i(vg)\nprint @n.x1.nsg13_hv_nmos[ids] @n.x1.nsg13_hv_nmos[gm] ig_op\n.endc\n.end\n")
    folder = spice.run(spice.Job(tmp_path / "op", deck))
    printed = spice.printed(folder / "run.log")
    assert 50e-9 < printed["@n.x1.nsg13_hv_nmos[ids]"] < 100e-9      # a finger of the input pair
    assert table["ids"] == pytest.approx(printed["@n.x1.nsg13_hv_nmos[ids]"], rel=0.01)
    assert table["gm"] == pytest.approx(printed["@n.x1.nsg13_hv_nmos[gm]"], rel=0.01)
    assert table["ig"] == 0.0
    assert abs(printed["ig_op"]) < 1e-17
