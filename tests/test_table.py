import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gmid import kit
from gmid.sweep import build_tables, read_raw, simulate
from gmid.table import (FORMAT, L_MAX, NARROW, QUANTITIES, SWEEP, RangeError, Sweep, Table, TableError, column,
                        load, lookup, save, taylor, vgs_for)
from pools import ngspice_workers

# Reduced grid: the full VGS step, a coarser VDS step, two VSB values, three lengths
REDUCED = Sweep(vds=(0.0, 1.2, 0.05), vsb=(0.0, 0.3), lengths=(0.13e-6, 0.18e-6, 0.26e-6))
DEVICE = "sg13_lv_nmos"

# The reduced table is swept once, by one xdist worker.
pytestmark = pytest.mark.xdist_group("reduced_table")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    (path,) = build_tables(folder, workers=ngspice_workers(4), corners=["tt"], devices=[DEVICE], progress=False, sweep=REDUCED)
    return path


@pytest.fixture(scope="module")
def table(built):
    return load(built, device=DEVICE, corner="tt", sweep=REDUCED)


def ngspice(folder, name, lines, saves):
    """Run a small NMOS deck at tt in its own folder and return the saved vectors of its one plot."""
    folder = Path(folder, name)
    folder.mkdir()
    text = "\n".join([f"* {name}", *kit.model_lines(kit.corner("tt")), ".temp 27", *lines[0], ".control",
                      "set filetype=ascii", f"save {' '.join(saves)}", *lines[1], "write out.raw", ".endc",
                      ".end"]) + "\n"
    (folder / "deck.cir").write_text(text)
    simulate(folder / "deck.cir")
    (plot,) = read_raw(folder / "out.raw")
    return {key.split("[")[-1].rstrip("])") if "[" in key else key: values for key, values in plot.items()}


def rewrite(source, target, change):
    with np.load(source) as archive:
        arrays = {name: archive[name] for name in archive.files}
    change(arrays)
    np.savez_compressed(target, **arrays)
    return target


# PHYSICS

def test_id_grows_when_length_doubles(table):
    short = lookup(table, "ID_W", L=0.13e-6, VGS=0.6, VDS=0.6)
    long = lookup(table, "ID_W", L=0.26e-6, VGS=0.6, VDS=0.6)
    ratio = long / short
    print(f"ID(0.26 um) / ID(0.13 um) at VGS = VDS = 0.6 V: {ratio:.3f}")
    print(f"VTH at 0.13 um {lookup(table, 'VTH', L=0.13e-6, VGS=0.6, VDS=0.6):.3f} V, "
          f"at 0.26 um {lookup(table, 'VTH', L=0.26e-6, VGS=0.6, VDS=0.6):.3f} V")
    assert 1.3 < ratio < 2.5


NARROW_FINGER_MISS = pytest.mark.xfail(reason="listed miss: the table holds one 16 um finger, and 2 um fingers carry less "
                                              "current per width at a higher gm/ID (table against ngspice ID_W +65.9 %, "
                                              "GM_ID -12.0 %)", strict=True)
FINGER_COUNT_MISS = pytest.mark.xfail(reason="listed miss: the overlap capacitance per width falls with the finger count, so "
                                             "the one-finger table gives fT 16.1 % under that of 3 fingers of 16 um and "
                                             "21.1 % under that of 8", strict=True)


def operating_point(tmp_path, length, vgs, vds, width, fingers):
    saves = [f"@n.x1.nsg13_lv_nmos[{name}]" for name in ("ids", "gm", "cgg", "cgsol", "cgdol")]
    op = ngspice(tmp_path, "op", ([f"vg g 0 {vgs}", f"vd d 0 {vds}", "vb b 0 0",
                                   f"X1 d g 0 b sg13_lv_nmos w={width * 1e6:g}u l={length * 1e6:g}u ng={fingers}"], ["op"]), saves)
    cgg = op["cgg"][0] + op["cgsol"][0] + op["cgdol"][0]
    return {"GM_ID": op["gm"][0] / op["ids"][0], "ID_W": op["ids"][0] / width, "FT": op["gm"][0] / (2 * math.pi * cgg)}


def compare(table, direct, length, vgs, vds):
    for name, value in direct.items():
        seen = float(lookup(table, name, L=length, VGS=vgs, VDS=vds, VSB=0))
        print(f"L {length * 1e6:g} um VGS {vgs} VDS {vds} {name}: table {seen:.5g}, ngspice {value:.5g}, "
              f"difference {100 * (seen / value - 1):+.2f} %")
        assert seen == pytest.approx(value, rel=0.02), name


@pytest.mark.parametrize("length, vgs, vds, width, fingers", [
    (0.13e-6, 0.6, 0.35, 128e-6, 8),
    (0.13e-6, 0.613, 0.33, 48e-6, 3),
    (0.22e-6, 0.55, 0.3, 128e-6, 8),
    pytest.param(0.13e-6, 0.6, 0.35, 32e-6, 16, marks=NARROW_FINGER_MISS),
])
def test_table_current_matches_operating_point(table, tmp_path, length, vgs, vds, width, fingers):
    direct = operating_point(tmp_path, length, vgs, vds, width, fingers)
    compare(table, {name: direct[name] for name in ("GM_ID", "ID_W")}, length, vgs, vds)


@pytest.mark.parametrize("length, vgs, vds, width, fingers", [
    (0.13e-6, 0.613, 0.33, 16e-6, 1),
    (0.22e-6, 0.55, 0.3, 16e-6, 1),
    pytest.param(0.13e-6, 0.6, 0.35, 128e-6, 8, marks=FINGER_COUNT_MISS),
    pytest.param(0.13e-6, 0.6, 0.35, 48e-6, 3, marks=FINGER_COUNT_MISS),
])
def test_table_ft_matches_operating_point(table, tmp_path, length, vgs, vds, width, fingers):
    direct = operating_point(tmp_path, length, vgs, vds, width, fingers)
    compare(table, {"FT": direct["FT"]}, length, vgs, vds)


@pytest.mark.parametrize("vgs, vds", [(0.45, 0.35), (0.6, 0.35), (0.455, 0.33)])
def test_taylor_matches_fine_sweep(table, tmp_path, vgs, vds):
    half = 0.03
    fine = ngspice(tmp_path, "fine", ([f"vg g 0 {vgs}", f"vd d 0 {vds}", "vb b 0 0",
                                       "X1 d g 0 b sg13_lv_nmos w=16u l=0.13u ng=1"],
                                      [f"dc vg {vgs - half:.4f} {vgs + half:.4f} 0.001"]),
                   ["v(g)", "@n.x1.nsg13_lv_nmos[ids]"])
    assert fine["v(g)"].size == 61
    fit = np.polynomial.polynomial.polyfit(fine["v(g)"] - vgs, fine["ids"] / 16e-6, 5)
    g1, g2, g3 = taylor(table, 0.13e-6, vgs, vds, 0)
    print(f"VGS {vgs} VDS {vds}: g1 {g1:.5g}/{fit[1]:.5g}, g2 {g2:.5g}/{fit[2]:.5g}, g3 {g3:.5g}/{fit[3]:.5g} "
          f"(table/fine sweep)")
    assert g1 == pytest.approx(fit[1], rel=0.01)
    assert g2 == pytest.approx(fit[2], rel=0.05)
    assert g3 == pytest.approx(fit[3], rel=0.05)


# LOOKUP

def test_lookup_hits_grid_values(table):
    index = (0, 60, 7, 0)
    assert lookup(table, "ID_W", L=0.13e-6, VGS=0.6, VDS=0.35, VSB=0) == pytest.approx(table["ID"][index], rel=1e-12)
    assert lookup(table, "GM_GDS", L=0.13e-6, VGS=0.6, VDS=0.35) == pytest.approx(
        table["GM"][index] / table["GDS"][index], rel=1e-12)
    assert lookup(table, "CGG_W", L=0.13e-6, VGS=0.6, VDS=0.35) == pytest.approx(table["CGG"][index], rel=1e-12)
    assert lookup(table, "SID_GM", L=0.13e-6, VGS=0.6, VDS=0.35) == pytest.approx(
        table["SID"][index] / table["GM"][index], rel=1e-12)


def test_lookup_takes_arrays(table):
    vgs = np.array([0.3, 0.5, 0.7])
    values = lookup(table, "GM_ID", L=0.18e-6, VGS=vgs, VDS=0.5)
    assert values.shape == (3,)
    assert np.all(np.diff(values) < 0)


def test_bare_width_dependent_name_is_refused(table):
    with pytest.raises(ValueError, match="ID is stored per unit width; ask for ID_W"):
        lookup(table, "ID", L=0.13e-6, VGS=0.6, VDS=0.35)
    with pytest.raises(ValueError, match="unknown output 'GAIN'"):
        lookup(table, "GAIN", L=0.13e-6, VGS=0.6, VDS=0.35)


def test_gm_id_as_input(table):
    vgs = vgs_for(table, GM_ID=10, L=0.13e-6, VDS=0.3, VSB=0)
    assert lookup(table, "GM_ID", L=0.13e-6, VGS=vgs, VDS=0.3) == pytest.approx(10, rel=1e-6)
    assert lookup(table, "ID_W", GM_ID=10, L=0.13e-6, VDS=0.3, VSB=0) == pytest.approx(
        lookup(table, "ID_W", L=0.13e-6, VGS=vgs, VDS=0.3), rel=1e-9)
    densities = lookup(table, "ID_W", GM_ID=np.array([8, 12, 16, 20]), L=0.18e-6, VDS=0.3)
    assert np.all(np.diff(densities) < 0)


def test_gm_id_near_its_maximum_takes_the_upper_branch(table):
    gm_id = lookup(table, "GM_ID", L=0.13e-6, VGS=table["VGS"], VDS=0.3)
    peak = int(np.argmax(gm_id))
    assert 0 < peak < len(gm_id) - 1
    vgs = vgs_for(table, GM_ID=0.999 * gm_id[peak], L=0.13e-6, VDS=0.3)
    assert vgs >= table["VGS"][peak]


def test_gm_id_in_the_first_step_below_its_peak_solves_on_the_upper_branch(table):
    vgs = table["VGS"]
    gm_id = lookup(table, "GM_ID", L=0.13e-6, VGS=vgs, VDS=0.3)
    peak = int(np.argmax(gm_id))
    top, below = gm_id[peak], gm_id[peak + 1]
    targets = [top, np.nextafter(top, np.inf), np.nextafter(top, -np.inf), below]
    targets += [top - fraction * (top - below) for fraction in (1e-9, 1e-6, 0.25, 0.5, 0.75, 1 - 1e-9)]
    for target in targets:
        solved = vgs_for(table, GM_ID=target, L=0.13e-6, VDS=0.3)
        assert solved >= vgs[peak], target
        assert lookup(table, "GM_ID", L=0.13e-6, VGS=solved, VDS=0.3) == pytest.approx(target, rel=1e-9), target
    assert vgs_for(table, GM_ID=top, L=0.13e-6, VDS=0.3) == vgs[peak]

    with pytest.raises(RangeError, match=rf"GM_ID = {top * (1 + 1e-9):.6g} lies outside the table's range "
                                         rf"{gm_id[-1]:.6g} to {top:.6g} at L = 1.3e-07 m, VDS = 0.3 V, VSB = 0 V"):
        vgs_for(table, GM_ID=top * (1 + 1e-9), L=0.13e-6, VDS=0.3)


def test_id_density_at_a_grid_node_returns_the_node(table):
    node = table["ID"][0, 60, 6, 0]
    assert vgs_for(table, ID_W=node, L=0.13e-6, VDS=0.3, VSB=0) == table["VGS"][60]


def test_column_off_by_rounding_from_point_values_returns_the_node(table, monkeypatch):
    def rounded(*args, **kwargs):
        return column(*args, **kwargs) * (1 + 4 * np.finfo(float).eps)

    monkeypatch.setattr("gmid.table.column", rounded)
    gm_id = rounded(table, "GM_ID", 0.13e-6, 0.3, 0.0)
    peak = int(np.argmax(gm_id))
    assert vgs_for(table, GM_ID=gm_id[peak], L=0.13e-6, VDS=0.3) == table["VGS"][peak]
    assert vgs_for(table, GM_ID=gm_id[peak + 5], L=0.13e-6, VDS=0.3) == table["VGS"][peak + 5]


@pytest.mark.parametrize("error", [ValueError("f(a) and f(b) must have different signs"),
                                   RuntimeError("Failed to converge after 100 iterations")])
def test_root_finder_refusal_becomes_range_error(table, monkeypatch, error):
    def refuse(*args, **kwargs):
        raise error

    monkeypatch.setattr("gmid.table.brentq", refuse)
    with pytest.raises(RangeError, match=r"^GM_ID = 10 is not reached between VGS = [\d.]+ V and [\d.]+ V at "
                                         r"L = 1.3e-07 m, VDS = 0.3 V, VSB = 0 V") as caught:
        vgs_for(table, GM_ID=10, L=0.13e-6, VDS=0.3)
    assert str(error) not in str(caught.value)


def test_id_density_as_input(table):
    vgs = vgs_for(table, ID_W=20.0, L=0.26e-6, VDS=0.4)
    assert lookup(table, "ID_W", L=0.26e-6, VGS=vgs, VDS=0.4) == pytest.approx(20.0, rel=1e-6)


def test_lookup_just_past_each_limit_raises(table):
    with pytest.raises(RangeError, match="L = 1.29e-07 lies outside the table's range 1.3e-07 to 2.6e-07"):
        lookup(table, "ID_W", L=0.129e-6, VGS=0.6, VDS=0.35)
    with pytest.raises(RangeError, match="L = 2.61e-07 lies outside"):
        lookup(table, "ID_W", L=0.261e-6, VGS=0.6, VDS=0.35)
    with pytest.raises(RangeError, match="VGS = 1.201 lies outside the table's range 0 to 1.2"):
        lookup(table, "ID_W", L=0.13e-6, VGS=1.201, VDS=0.35)
    with pytest.raises(RangeError, match="VDS = -0.001 lies outside"):
        lookup(table, "ID_W", L=0.13e-6, VGS=0.6, VDS=-0.001)
    with pytest.raises(RangeError, match="VSB = 0.301 lies outside the table's range 0 to 0.3"):
        lookup(table, "ID_W", L=0.13e-6, VGS=0.6, VDS=0.35, VSB=0.301)
    with pytest.raises(RangeError, match="VGS = 1.21 lies outside"):
        taylor(table, 0.13e-6, 1.21, 0.35)


def test_gm_id_past_the_table_raises(table):
    top = lookup(table, "GM_ID", L=0.13e-6, VGS=table["VGS"], VDS=0.3).max()
    with pytest.raises(RangeError, match="GM_ID = .* lies outside the table's range"):
        lookup(table, "ID_W", GM_ID=top * 1.001, L=0.13e-6, VDS=0.3)
    bottom = lookup(table, "GM_ID", L=0.13e-6, VGS=1.2, VDS=0.3)
    with pytest.raises(RangeError, match="GM_ID = .* lies outside"):
        vgs_for(table, GM_ID=bottom * 0.999, L=0.13e-6, VDS=0.3)


# ONE-POINT AXES

SQUARE_LAW = 100.0


def single_point_table():
    """A table with one L and one VSB whose current follows a square law in VGS, linear in VDS."""
    axes = {"L": np.array([0.13e-6]), "VGS": np.round(np.arange(0.2, 1.05, 0.1), 9),
            "VDS": np.round(np.arange(0.0, 1.25, 0.2), 9), "VSB": np.array([0.3])}
    vgs, vds = np.meshgrid(axes["VGS"], axes["VDS"], indexing="ij")
    data = {"ID": (SQUARE_LAW * (vgs - 0.1) ** 2 * (1 + 0.2 * vds))[None, :, :, None],
            "GM": (2 * SQUARE_LAW * (vgs - 0.1) * (1 + 0.2 * vds))[None, :, :, None]}
    return Table(Path("single.npz"), {"device": DEVICE, "corner": "tt"}, axes, data)


@pytest.mark.parametrize("vgs, vds", [(0.3, 0.4), (0.8, 1.2), (0.45, 0.5), (0.83, 1.1), (0.2, 0.0), (1.0, 0.13)])
def test_one_point_axes_interpolate_the_other_two(vgs, vds):
    single = single_point_table()
    density = SQUARE_LAW * (vgs - 0.1) ** 2 * (1 + 0.2 * vds)
    assert lookup(single, "ID_W", L=0.13e-6, VGS=vgs, VDS=vds, VSB=0.3) == pytest.approx(density, rel=1e-12)
    assert lookup(single, "GM_ID", L=0.13e-6, VGS=vgs, VDS=vds, VSB=0.3) == pytest.approx(2 / (vgs - 0.1), rel=1e-12)


def test_one_point_axes_at_grid_points_with_linear_interpolation():
    single = single_point_table()
    assert lookup(single, "ID_W", L=0.13e-6, VGS=0.6, VDS=0.4, VSB=0.3, method="linear") == pytest.approx(
        SQUARE_LAW * 0.25 * 1.08, rel=1e-12)
    assert lookup(single, "GM_ID", L=0.13e-6, VGS=0.6, VDS=0.4, VSB=0.3, method="linear") == pytest.approx(
        4.0, rel=1e-12)


def test_one_point_axes_solve_for_vgs():
    single = single_point_table()
    assert vgs_for(single, GM_ID=5.0, L=0.13e-6, VDS=0.6, VSB=0.3) == pytest.approx(0.5, abs=1e-8)
    assert vgs_for(single, ID_W=40.0, L=0.13e-6, VDS=0.0, VSB=0.3) == pytest.approx(0.1 + 0.4 ** 0.5, abs=1e-8)


def test_one_point_axes_refuse_points_just_off_them():
    single = single_point_table()
    with pytest.raises(RangeError, match="L = 1.3013e-07 lies outside the table's range 1.3e-07 to 1.3e-07"):
        lookup(single, "ID_W", L=0.13013e-6, VGS=0.6, VDS=0.4, VSB=0.3)
    with pytest.raises(RangeError, match="VSB = 0.2999 lies outside the table's range 0.3 to 0.3"):
        lookup(single, "ID_W", L=0.13e-6, VGS=0.6, VDS=0.4, VSB=0.2999)
    with pytest.raises(RangeError, match="VSB = 0.3001 lies outside"):
        lookup(single, "ID_W", L=0.13e-6, VGS=0.6, VDS=0.4, VSB=0.3001)


# FILES

def test_table_metadata(table):
    meta = table.meta
    assert meta["format"] == FORMAT
    assert meta["fingerprint"] == kit.fingerprint()
    assert meta["device"] == DEVICE and meta["corner"] == "tt" and meta["temp"] == 27
    assert meta["sweep"]["width"] == 16e-6 and meta["sweep"]["fingers"] == 1
    assert table["ID"].shape == (3, 121, 25, 2)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(TableError, match=r"sg13_lv_nmos_tt\.npz: no such table"):
        load(tmp_path / "sg13_lv_nmos_tt.npz", device=DEVICE, corner="tt")


def test_random_bytes_are_refused(tmp_path):
    path = tmp_path / "sg13_lv_nmos_tt.npz"
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(TableError, match=r"sg13_lv_nmos_tt\.npz: garbled table, not a readable NumPy archive"):
        load(path, device=DEVICE, corner="tt", sweep=REDUCED)


def test_archive_missing_an_array_is_refused(built, tmp_path):
    path = rewrite(built, tmp_path / "cut.npz", lambda arrays: arrays.pop("GMB"))
    with pytest.raises(TableError, match=r"cut\.npz: garbled table, missing arrays GMB"):
        load(path, device=DEVICE, corner="tt", sweep=REDUCED)


def test_array_of_wrong_shape_is_refused(built, tmp_path):
    def shrink(arrays):
        arrays["CGG"] = arrays["CGG"][:, :-1]

    path = rewrite(built, tmp_path / "short.npz", shrink)
    with pytest.raises(TableError, match=r"short\.npz: garbled table, CGG has shape \(3, 120, 25, 2\)"):
        load(path, device=DEVICE, corner="tt", sweep=REDUCED)


def test_nan_is_refused(built, tmp_path):
    def spoil(arrays):
        arrays["SID"][1, 50, 3, 0] = np.nan

    path = rewrite(built, tmp_path / "nan.npz", spoil)
    with pytest.raises(TableError, match=r"nan\.npz: garbled table, SID holds NaN"):
        load(path, device=DEVICE, corner="tt", sweep=REDUCED)


def edit_meta(key, value):
    def change(arrays):
        meta = json.loads(str(arrays["meta"]))
        meta[key] = value
        arrays["meta"] = np.array(json.dumps(meta))

    return change


def test_stale_fingerprint_is_refused(built, tmp_path):
    path = rewrite(built, tmp_path / "old.npz", edit_meta("fingerprint", "0123456789abcdef"))
    with pytest.raises(TableError, match=r"old\.npz: stale table, kit fingerprint 0123456789abcdef differs"):
        load(path, device=DEVICE, corner="tt", sweep=REDUCED)


def test_stale_format_is_refused(built, tmp_path):
    path = rewrite(built, tmp_path / "old.npz", edit_meta("format", FORMAT - 1))
    with pytest.raises(TableError, match=rf"old\.npz: stale table, format {FORMAT - 1} where this code reads"):
        load(path, device=DEVICE, corner="tt", sweep=REDUCED)


def test_stale_sweep_is_refused(built):
    with pytest.raises(TableError, match=r"stale table, sweep settings differ \(vds, vsb, lengths\)"):
        load(built, device=DEVICE, corner="tt")


def test_metadata_lacking_the_device_is_refused(built, tmp_path):
    def drop(arrays):
        meta = json.loads(str(arrays["meta"]))
        del meta["device"]
        arrays["meta"] = np.array(json.dumps(meta))

    path = rewrite(built, tmp_path / "bare.npz", drop)
    with pytest.raises(TableError, match=r"bare\.npz: garbled table, the metadata lacks device"):
        load(path, device=DEVICE, corner="tt", sweep=REDUCED)


def test_metadata_that_is_not_a_record_is_refused(built, tmp_path):
    def replace_meta(arrays):
        arrays["meta"] = np.array(json.dumps(["sg13_lv_nmos", "tt"]))

    path = rewrite(built, tmp_path / "list.npz", replace_meta)
    with pytest.raises(TableError, match=r"list\.npz: garbled table, the metadata is not a record"):
        load(path, device=DEVICE, corner="tt", sweep=REDUCED)


def test_garbled_sweep_settings_are_refused(built, tmp_path):
    path = rewrite(built, tmp_path / "zero.npz", edit_meta("sweep", dict(REDUCED.settings(), fingers=0)))
    with pytest.raises(TableError, match=r"zero\.npz: garbled table, unreadable sweep settings \(sweep fingers must "
                                         r"be a whole number of at least 1, got 0\)"):
        load(path, device=DEVICE, corner="tt", sweep=REDUCED)


# CALLER CHECKS

def tiny(sweep):
    return replace(sweep, vgs=(0.0, 1.2, 0.2), vds=(0.0, 1.2, 0.3), vsb=(0.0, 0.3), lengths=(0.13e-6, 0.5e-6))


TINY_WIDE, TINY_NARROW = tiny(SWEEP), tiny(NARROW)


def write(path, device, corner, sweep):
    """A table as the build writes it, holding made-up data of the right shape."""
    data = {name: np.full(sweep.shape(), 1e-3) for name in QUANTITIES}
    return save(path, device, kit.corner(corner), sweep, data)


def test_right_table_loads(tmp_path):
    path = write(tmp_path / "sg13_lv_nmos_tt.npz", DEVICE, "tt", TINY_NARROW)
    loaded = load(path, device=DEVICE, corner="tt", sweep=TINY_NARROW)
    assert (loaded.device, loaded.corner) == (DEVICE, "tt")
    assert loaded["ID"].shape == (2, 7, 5, 2)


@pytest.mark.parametrize("held, asked", [("ss_hot", "tt"), ("tt", "ss_hot"), ("ff_cold", "tt")])
def test_table_of_another_corner_is_refused(tmp_path, held, asked):
    path = write(tmp_path / f"sg13_lv_nmos_{asked}.npz", DEVICE, held, TINY_WIDE)
    with pytest.raises(TableError, match=rf"sg13_lv_nmos_{asked}\.npz: the table holds corner {held} where the "
                                         rf"caller asked for {asked}$"):
        load(path, device=DEVICE, corner=asked, sweep=TINY_WIDE)


@pytest.mark.parametrize("held, asked", [("sg13_lv_pmos", "sg13_lv_nmos"), ("sg13_lv_nmos", "sg13_lv_pmos")])
def test_table_of_another_device_is_refused(tmp_path, held, asked):
    path = write(tmp_path / f"{asked}_tt.npz", held, "tt", TINY_WIDE)
    with pytest.raises(TableError, match=rf"{asked}_tt\.npz: the table holds device {held} where the caller asked "
                                         rf"for {asked}$"):
        load(path, device=asked, corner="tt", sweep=TINY_WIDE)


def test_narrow_table_loaded_as_a_wide_one_is_refused(tmp_path):
    path = write(tmp_path / "sg13_lv_nmos_tt.npz", DEVICE, "tt", TINY_NARROW)
    with pytest.raises(TableError, match=r"sg13_lv_nmos_tt\.npz: the table holds 1 finger of 2 um where the caller "
                                         r"asked for 1 finger of 16 um$"):
        load(path, device=DEVICE, corner="tt", sweep=TINY_WIDE)


def test_wide_table_loaded_as_a_narrow_one_is_refused(tmp_path):
    path = write(tmp_path / "sg13_lv_nmos_tt.npz", DEVICE, "tt", TINY_WIDE)
    with pytest.raises(TableError, match=r"sg13_lv_nmos_tt\.npz: the table holds 1 finger of 16 um where the "
                                         r"caller asked for 1 finger of 2 um$"):
        load(path, device=DEVICE, corner="tt", sweep=TINY_NARROW)


@pytest.mark.parametrize("held, asked, message", [
    (TINY_WIDE, replace(TINY_WIDE, width=32e-6, fingers=2),
     "holds 1 finger of 16 um where the caller asked for 2 fingers of 16 um$"),
    (replace(TINY_WIDE, width=32e-6, fingers=2), TINY_WIDE,
     "holds 2 fingers of 16 um where the caller asked for 1 finger of 16 um$"),
])
def test_same_finger_width_in_another_count_is_refused(tmp_path, held, asked, message):
    path = write(tmp_path / "sg13_lv_nmos_tt.npz", DEVICE, "tt", held)
    with pytest.raises(TableError, match=message):
        load(path, device=DEVICE, corner="tt", sweep=asked)


def test_finger_width_just_off_the_request_is_refused(tmp_path):
    path = write(tmp_path / "sg13_lv_nmos_tt.npz", DEVICE, "tt", replace(TINY_NARROW, width=2.01e-6))
    with pytest.raises(TableError, match=r"holds 1 finger of 2.01 um where the caller asked for 1 finger of 2 um$"):
        load(path, device=DEVICE, corner="tt", sweep=TINY_NARROW)


def test_table_of_another_kit_is_refused(tmp_path):
    path = rewrite(write(tmp_path / "built.npz", DEVICE, "tt", TINY_WIDE), tmp_path / "other.npz",
                   edit_meta("kit", "nokit"))
    with pytest.raises(TableError, match=r"other\.npz: the table holds kit nokit where the installed kit is "
                                         r"ihp-sg13g2$"):
        load(path, device=DEVICE, corner="tt", sweep=TINY_WIDE)


@pytest.mark.parametrize("key, value, held", [("temp", 25, "process tt at 25 C"),
                                               ("process", "ss", "process ss at 27 C")])
def test_corner_built_under_other_conditions_is_refused(tmp_path, key, value, held):
    path = rewrite(write(tmp_path / "built.npz", DEVICE, "tt", TINY_WIDE), tmp_path / "moved.npz",
                   edit_meta(key, value))
    with pytest.raises(TableError, match=rf"moved\.npz: stale table, corner tt holds {held} where the kit's tt is "
                                         rf"process tt at 27 C$"):
        load(path, device=DEVICE, corner="tt", sweep=TINY_WIDE)


def test_unknown_device_or_corner_asked_for_is_refused(tmp_path):
    path = write(tmp_path / "sg13_lv_nmos_tt.npz", DEVICE, "tt", TINY_WIDE)
    with pytest.raises(TableError, match="unknown device 'nokit_nmos' asked for"):
        load(path, device="nokit_nmos", corner="tt", sweep=TINY_WIDE)
    with pytest.raises(TableError, match="unknown corner 'nokit' asked for"):
        load(path, device=DEVICE, corner="nokit", sweep=TINY_WIDE)
    with pytest.raises(TypeError, match="sweep must be a Sweep"):
        load(path, device=DEVICE, corner="tt", sweep=None)


# SWEEP SETTINGS

def test_sizer_and_layout_get_narrow_tables_of_one_2um_finger_and_wide_tables_of_one_16um_finger():
    assert (NARROW.width, NARROW.fingers) == (2e-6, 1)
    assert (SWEEP.width, SWEEP.fingers) == (16e-6, 1)
    assert NARROW.finger == 2e-6 and SWEEP.finger == 16e-6


def test_default_sweeps_pass_their_own_checks():
    for sweep in (SWEEP, NARROW):
        assert Sweep.from_settings(sweep.settings()) == sweep
    assert replace(NARROW, width=SWEEP.width, fingers=SWEEP.fingers) == SWEEP
    assert SWEEP.lengths == (0.13e-6, 0.18e-6, 0.26e-6, 0.36e-6, 0.5e-6, 0.75e-6, 1.0e-6, 2.0e-6)
    assert SWEEP.lengths[0] == kit.L_MIN and SWEEP.lengths[-1] == L_MAX
    assert SWEEP.vsb == (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9)
    assert SWEEP.shape() == (8, 121, 49, 7)


def test_sweep_at_its_limits_passes():
    edge = Sweep(vgs=(0.0, 1.32, 0.01), vds=(0.0, 1.32, 0.04), vsb=(0.0, 1.32), lengths=(kit.L_MIN, L_MAX),
                 width=4 * kit.W_FINGER_MIN, fingers=4)
    assert edge.axis("VGS")[-1] == 1.32
    single = Sweep(vsb=(0.3,), lengths=(0.5e-6,), width=kit.W_FINGER_MIN, fingers=1)
    assert single.shape() == (1, 121, 49, 1)


@pytest.mark.parametrize("change, message", [
    (dict(lengths=(0.1299e-6, 0.18e-6)), "sweep length 0.1299 um lies under the kit's minimum 0.13 um"),
    (dict(lengths=(0.13e-6, 2.001e-6)), "sweep length 2.001 um lies over 2 um, the longest that any table needs"),
    (dict(lengths=(0.18e-6, 0.13e-6)), "sweep lengths must ascend without repeats, got 1.8e-07, 1.3e-07"),
    (dict(lengths=(0.13e-6, 0.13e-6, 0.18e-6)), "sweep lengths must ascend without repeats"),
    (dict(lengths=()), "sweep lengths must hold finite numbers"),
    (dict(width=0.1499e-6, fingers=1), "sweep finger width 0.1499 um lies under the kit's minimum 0.15 um"),
    (dict(width=0.5996e-6, fingers=4), "sweep finger width 0.1499 um lies under"),
    (dict(fingers=0), "sweep fingers must be a whole number of at least 1, got 0"),
    (dict(fingers=4.0), "sweep fingers must be a whole number of at least 1, got 4.0"),
    (dict(width="16u"), "sweep width must be a finite number, got '16u'"),
    (dict(vgs=(0.0, 1.321, 0.001)), "sweep vgs value 1.321 V lies outside 0 to 1.32 V, the highest corner supply"),
    (dict(vgs=(-0.01, 1.2, 0.01)), "sweep vgs value -0.01 V lies outside"),
    (dict(vgs=(1.2, 0.0, -0.01)), "sweep vgs from 1.2 to 0 V in steps of -0.01 V does not ascend"),
    (dict(vgs=(0.0, 1.2, 0.0)), "sweep vgs from 0 to 1.2 V in steps of 0 V does not ascend"),
    (dict(vgs=(0.0, 1.2, 0.007)), "sweep vgs from 0 to 1.2 V is not a whole number of 0.007 V steps"),
    (dict(vgs=(0.0, 1.2)), r"sweep vgs must be \(start, stop, step\), got \(0.0, 1.2\)"),
    (dict(vds=(0.0, 1.321, 0.001)), "sweep vds value 1.321 V lies outside"),
    (dict(vds=(0.6, 0.6, 0.025)), "sweep vds from 0.6 to 0.6 V in steps of 0.025 V does not ascend"),
    (dict(vsb=(0.0, 1.321)), "sweep vsb value 1.321 V lies outside 0 to 1.32 V"),
    (dict(vsb=(-0.001, 0.3)), "sweep vsb value -0.001 V lies outside"),
    (dict(vsb=(0.3, 0.0)), "sweep vsb must ascend without repeats, got 0.3, 0"),
    (dict(vsb=(0.0, 0.3, 0.3)), "sweep vsb must ascend without repeats"),
    (dict(vsb=(0.0, float("nan"))), "sweep vsb must hold finite numbers"),
    (dict(vsb=("0.3 V",)), "sweep vsb must hold finite numbers, got \\('0.3 V',\\)"),
])
def test_sweep_just_past_each_limit_is_refused(change, message):
    with pytest.raises(ValueError, match=message):
        replace(SWEEP, **change)
