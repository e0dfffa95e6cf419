import hashlib
from functools import cache
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from gmid import cli, kit, plot
from gmid.table import SWEEP, load, lookup
from test_table import edit_meta

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/tables"
PAIRS = [(device, corner) for device in kit.DEVICES for corner in kit.CORNERS]
FIRST = "sg13_lv_nmos_tt.npz"
LAST = "sg13_lv_pmos_ff_cold.npz"

# The charts and the tables that they read are loaded once, by one xdist worker.
pytestmark = pytest.mark.xdist_group("charts")

# Bias of the charts by default
VDS = 0.6

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def png_text(path):
    with Image.open(path) as image:
        return dict(image.text)


def rewrite(source, target, change):
    with np.load(source) as archive:
        arrays = {name: archive[name] for name in archive.files}
    change(arrays)

    # Uncompressed, since compressing a full table takes several seconds
    with open(target, "wb") as file:
        np.savez(file, **arrays)
    return target


@cache
def current(device, corner):
    return load(TABLES / f"{device}_{corner}.npz", device=device, corner=corner, sweep=SWEEP)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("plots")
    assert cli.main(["plot", "--tables", str(TABLES), "--out", str(out)]) == 0
    return out


# CHARTS FROM THE CURRENT TABLES

@pytest.mark.parametrize("device, corner", PAIRS)
def test_each_chart_is_drawn_from_the_current_table(drawn, device, corner):
    source = TABLES / f"{device}_{corner}.npz"
    text = png_text(drawn / f"{device}_{corner}.png")
    assert text["Table"] == str(source)
    assert text["Table SHA-256"] == sha256(source)
    assert text["Kit fingerprint"] == kit.fingerprint()

    table = current(device, corner)
    lines = plot.curves(table)
    assert list(lines) == list(table["L"])
    for length in (table["L"][0], table["L"][4], table["L"][-1]):
        values = lines[length]
        assert np.all(np.isfinite(values["GM_ID"])) and np.all(np.diff(values["GM_ID"]) < 0)
        column = lookup(table, "GM_ID", L=length, VGS=table["VGS"], VDS=VDS, VSB=0)
        assert values["VGS"][0] == table["VGS"][np.argmax(column)]
        for index in (0, len(values["VGS"]) // 3, -1):
            vgs = values["VGS"][index]
            for name in ("GM_ID", "ID_W", "FT", "GM_GDS"):
                assert values[name][index] == pytest.approx(lookup(table, name, L=length, VGS=vgs, VDS=VDS, VSB=0),
                                                            rel=1e-9), (length, vgs, name)

    # noise factor at one point by hand
    length, index = table["L"][1], 20
    vgs = lines[length]["VGS"][index]
    sid = lookup(table, "SID_W", L=length, VGS=vgs, VDS=VDS, VSB=0)
    gm = lookup(table, "GM_W", L=length, VGS=vgs, VDS=VDS, VSB=0)
    temperature = kit.CORNERS[corner].temp + ZERO_CELSIUS
    assert lines[length]["GAMMA"][index] == pytest.approx(sid / (4 * BOLTZMANN * temperature * gm), rel=1e-9)


@pytest.mark.parametrize("device, corner, bias", [("sg13_lv_nmos", "ss_hot", "VDS = 0.6 V, VSB = 0 V"),
                                                  ("sg13_lv_pmos", "tt", "VSD = 0.6 V, VBS = 0 V")])
def test_chart_draws_the_curves_as_returned(device, corner, bias):
    table = current(device, corner)
    lines = plot.curves(table)
    figure = plot.chart(table, lines)
    assert bias in figure.get_suptitle()
    for panel, name in zip(figure.axes, plot.CHARTS):
        assert panel.get_yscale() == ("log" if name in ("ID_W", "FT") else "linear")
        assert [line.get_label() for line in panel.lines] == [f"L = {length * 1e6:g} um" for length in lines]
        for line, values in zip(panel.lines, lines.values()):
            assert np.array_equal(line.get_xdata(), values["GM_ID"]) and np.array_equal(line.get_ydata(), values[name])


# REFUSALS

def linked_tables(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for device, corner in PAIRS:
        (folder / f"{device}_{corner}.npz").symlink_to(TABLES / f"{device}_{corner}.npz")
    return folder


def stale_fingerprint(target):
    rewrite(TABLES / target.name, target, edit_meta("fingerprint", "0123456789abcdef"))


def stale_sweep(target):
    rewrite(TABLES / target.name, target, edit_meta("sweep", dict(SWEEP.settings(), vds=[0.0, 1.2, 0.05])))


def narrow(target):
    target.symlink_to(TABLES / "narrow" / target.name)


def garbled(target):
    target.write_bytes(np.random.default_rng(7).bytes(4096))


def missing(target):
    """Leave the table out."""


# The garbled table is the last one drawn, so the five before it load and still no PNG is written.
@pytest.mark.parametrize("name, spoil, message", [
    (FIRST, stale_fingerprint, "stale table, kit fingerprint 0123456789abcdef differs"),
    (FIRST, stale_sweep, "stale table, sweep settings differ (vds)"),
    (FIRST, narrow, "the table holds 1 finger of 2 um where the caller asked for 1 finger of 16 um"),
    (LAST, garbled, "garbled table, not a readable NumPy archive"),
    (FIRST, missing, "no such table"),
])
def test_refused_table_writes_no_png(tmp_path, capsys, name, spoil, message):
    folder = linked_tables(tmp_path)
    target = folder / name
    target.unlink()
    spoil(target)
    out = tmp_path / "plots"
    assert cli.main(["plot", "--tables", str(folder), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"gmid plot: {target}: ") and message in error
    assert not out.exists()


def test_table_replaced_while_it_is_read_is_refused(tmp_path, capsys, monkeypatch):
    digests = iter(["before", "after"])
    monkeypatch.setattr(plot, "digest", lambda path: next(digests))
    out = tmp_path / "plots"
    assert cli.main(["plot", "--tables", str(TABLES), "--out", str(out)]) == 1
    assert f"gmid plot: {TABLES / FIRST}: the table changed while it was read" in capsys.readouterr().err
    assert not out.exists()


def test_bias_outside_the_table_is_refused(tmp_path, capsys):
    out = tmp_path / "plots"
    assert cli.main(["plot", "--tables", str(TABLES), "--out", str(out), "--vds", "1.25"]) == 1
    assert "gmid plot: VDS = 1.25 lies outside the table's range 0 to 1.2" in capsys.readouterr().err
    assert not out.exists()


def test_out_onto_a_file_is_refused(tmp_path, capsys):
    out = tmp_path / "plots.png"
    out.write_bytes(b"chart")
    assert cli.main(["plot", "--tables", str(TABLES), "--out", str(out)]) == 1
    assert "is a file; --out takes the folder that the plots go into" in capsys.readouterr().err
    assert out.read_bytes() == b"chart"
