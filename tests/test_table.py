import json
import math
from pathlib import Path

import numpy as np
import pytest

from gmid import kit
from gmid.sweep import build_tables, read_raw, simulate
from gmid.table import FORMAT, RangeError, Sweep, TableError, load, lookup, taylor, vgs_for

# Reduced grid: the full VGS step, a coarser VDS step, two VSB values, three lengths
REDUCED = Sweep(vds=(0.0, 1.2, 0.05), vsb=(0.0, 0.3), lengths=(0.13e-6, 0.18e-6, 0.26e-6))
DEVICE = "sg13_lv_nmos"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    (path,) = build_tables(folder, workers=4, corners=["tt"], devices=[DEVICE], progress=False, sweep=REDUCED)
    return path


@pytest.fixture(scope="module")
def table(built):
    return load(built, sweep=REDUCED)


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


NARROW_FINGER_MISS = pytest.mark.xfail(reason="listed miss: the table holds one finger width (12 um), and 2 um fingers "
                                              "carry about 10 % less current per width", strict=True)
FINGER_COUNT_MISS = pytest.mark.xfail(reason="listed miss: the gate capacitance per width changes with the finger count, so "
                                             "fT of 3 or 8 fingers lies 2.5 % to 3.7 % from the four-finger table", strict=True)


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
    (0.13e-6, 0.6, 0.35, 96e-6, 8),
    (0.13e-6, 0.613, 0.33, 36e-6, 3),
    (0.22e-6, 0.55, 0.3, 96e-6, 8),
    pytest.param(0.13e-6, 0.6, 0.35, 32e-6, 16, marks=NARROW_FINGER_MISS),
])
def test_table_current_matches_operating_point(table, tmp_path, length, vgs, vds, width, fingers):
    direct = operating_point(tmp_path, length, vgs, vds, width, fingers)
    compare(table, {name: direct[name] for name in ("GM_ID", "ID_W")}, length, vgs, vds)


@pytest.mark.parametrize("length, vgs, vds, width, fingers", [
    (0.13e-6, 0.613, 0.33, 48e-6, 4),
    (0.22e-6, 0.55, 0.3, 48e-6, 4),
    pytest.param(0.13e-6, 0.6, 0.35, 96e-6, 8, marks=FINGER_COUNT_MISS),
    pytest.param(0.13e-6, 0.6, 0.35, 36e-6, 3, marks=FINGER_COUNT_MISS),
])
def test_table_ft_matches_operating_point(table, tmp_path, length, vgs, vds, width, fingers):
    direct = operating_point(tmp_path, length, vgs, vds, width, fingers)
    compare(table, {"FT": direct["FT"]}, length, vgs, vds)


@pytest.mark.parametrize("vgs, vds", [(0.45, 0.35), (0.6, 0.35), (0.455, 0.33)])
def test_taylor_matches_fine_sweep(table, tmp_path, vgs, vds):
    half = 0.03
    fine = ngspice(tmp_path, "fine", ([f"vg g 0 {vgs}", f"vd d 0 {vds}", "vb b 0 0",
                                       "X1 d g 0 b sg13_lv_nmos w=48u l=0.13u ng=4"],
                                      [f"dc vg {vgs - half:.4f} {vgs + half:.4f} 0.001"]),
                   ["v(g)", "@n.x1.nsg13_lv_nmos[ids]"])
    assert fine["v(g)"].size == 61
    fit = np.polynomial.polynomial.polyfit(fine["v(g)"] - vgs, fine["ids"] / 48e-6, 5)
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


# FILES

def test_table_metadata(table):
    meta = table.meta
    assert meta["format"] == FORMAT
    assert meta["fingerprint"] == kit.fingerprint()
    assert meta["device"] == DEVICE and meta["corner"] == "tt" and meta["temp"] == 27
    assert meta["sweep"]["width"] == 48e-6 and meta["sweep"]["fingers"] == 4
    assert table["ID"].shape == (3, 121, 25, 2)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(TableError, match=r"sg13_lv_nmos_tt\.npz: no such table"):
        load(tmp_path / "sg13_lv_nmos_tt.npz")


def test_random_bytes_are_refused(tmp_path):
    path = tmp_path / "sg13_lv_nmos_tt.npz"
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(TableError, match=r"sg13_lv_nmos_tt\.npz: garbled table, not a readable NumPy archive"):
        load(path, sweep=REDUCED)


def test_archive_missing_an_array_is_refused(built, tmp_path):
    path = rewrite(built, tmp_path / "cut.npz", lambda arrays: arrays.pop("GMB"))
    with pytest.raises(TableError, match=r"cut\.npz: garbled table, missing arrays GMB"):
        load(path, sweep=REDUCED)


def test_array_of_wrong_shape_is_refused(built, tmp_path):
    def shrink(arrays):
        arrays["CGG"] = arrays["CGG"][:, :-1]

    path = rewrite(built, tmp_path / "short.npz", shrink)
    with pytest.raises(TableError, match=r"short\.npz: garbled table, CGG has shape \(3, 120, 25, 2\)"):
        load(path, sweep=REDUCED)


def test_nan_is_refused(built, tmp_path):
    def spoil(arrays):
        arrays["SID"][1, 50, 3, 0] = np.nan

    path = rewrite(built, tmp_path / "nan.npz", spoil)
    with pytest.raises(TableError, match=r"nan\.npz: garbled table, SID holds NaN"):
        load(path, sweep=REDUCED)


def edit_meta(key, value):
    def change(arrays):
        meta = json.loads(str(arrays["meta"]))
        meta[key] = value
        arrays["meta"] = np.array(json.dumps(meta))

    return change


def test_stale_fingerprint_is_refused(built, tmp_path):
    path = rewrite(built, tmp_path / "old.npz", edit_meta("fingerprint", "0123456789abcdef"))
    with pytest.raises(TableError, match=r"old\.npz: stale table, kit fingerprint 0123456789abcdef differs"):
        load(path, sweep=REDUCED)


def test_stale_format_is_refused(built, tmp_path):
    path = rewrite(built, tmp_path / "old.npz", edit_meta("format", FORMAT - 1))
    with pytest.raises(TableError, match=rf"old\.npz: stale table, format {FORMAT - 1} where this code reads"):
        load(path, sweep=REDUCED)


def test_stale_sweep_is_refused(built):
    with pytest.raises(TableError, match=r"stale table, sweep settings differ \(vds, vsb, lengths\)"):
        load(built)
