import io
import shutil
from pathlib import Path

import numpy as np
import pytest

from gmid import kit
from gmid.sweep import (SweepError, Progress, assemble, build_tables, check_log, deck, read_raw, run,
                        simulate)
from gmid.table import QUANTITIES, Sweep
from pools import ngspice_workers

HERE = Path(__file__).parent
FIXTURES = HERE / "fixtures"
CASES = HERE / "cases"

# Sweep of the captured PMOS raw file in fixtures/
COARSE = Sweep(vgs=(0.0, 1.2, 0.2), vds=(0.0, 1.2, 0.3), vsb=(0.0, 0.3), lengths=(0.13e-6,), width=20e-6, fingers=10)


# DECKS

def test_nmos_deck_holds_models_temperature_and_sweep():
    text = deck("sg13_lv_nmos", "ss_hot", 0.26e-6)
    for line in kit.model_lines(kit.corner("ss_hot")):
        assert line in text
    assert ".temp 85" in text
    assert "X1 d g 0 b sg13_lv_nmos w=16u l=0.26u ng=1" in text
    assert "vb 0 b 0" in text
    assert "foreach vsb 0 0.15 0.3 0.45 0.6 0.75 0.9" in text.splitlines()
    assert "dc vg 0 1.2 0.01 vd 0 1.2 0.025" in text
    assert "@n.x1.nsg13_lv_nmos[sfl]" in text


def test_pmos_deck_sweeps_magnitudes():
    text = deck("sg13_lv_pmos", "ff_cold", 0.13e-6)
    assert "vg 0 g 0" in text and "vd 0 d 0" in text and "vb b 0 0" in text
    assert ".temp -40" in text
    assert "@n.x1.nsg13_lv_pmos[ids]" in text


def test_unknown_device_and_corner_are_refused():
    with pytest.raises(SweepError, match="unknown device 'nokit_nmos'"):
        deck("nokit_nmos", "tt", 0.13e-6)
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        deck("sg13_lv_nmos", "nokit", 0.13e-6)


def test_lengths_in_micrometres_are_refused(tmp_path):
    with pytest.raises(ValueError, match="metres"):
        build_tables(tmp_path, lengths=[0.13, 0.26], progress=False)
    with pytest.raises(ValueError, match="sweep length 0.1 um lies under the kit's minimum 0.13 um"):
        build_tables(tmp_path, lengths=[0.1e-6], progress=False)
    with pytest.raises(ValueError, match="sweep length 2.5 um lies over 2 um"):
        build_tables(tmp_path, lengths=[0.13e-6, 2.5e-6], progress=False)
    with pytest.raises(ValueError, match="sweep lengths must ascend without repeats"):
        build_tables(tmp_path, lengths=[0.13e-6, 0.13e-6], progress=False)
    assert not any(tmp_path.iterdir())


# LOGS

def test_clean_log_passes():
    check_log((FIXTURES / "ngspice_sweep_ok.txt").read_text(), "sweep.cir")


def test_log_of_unknown_subcircuit_names_deck_and_line():
    text = (FIXTURES / "ngspice_unknown_subckt.txt").read_text()
    with pytest.raises(SweepError, match=r"deck\.cir: log line 1: Error: unknown subckt: x1 d g 0 b "
                                         r"sg13_lv_nmos_missing"):
        check_log(text, "deck.cir", 1)


def test_log_error_fails_even_with_exit_code_zero():
    text = (FIXTURES / "ngspice_missing_vector.txt").read_text()
    with pytest.raises(SweepError, match="log line 2: Error during 'write': no writable vector found"):
        check_log(text, "deck.cir", 0)


def test_exit_code_alone_fails():
    with pytest.raises(SweepError, match="exit code 139, last log line: Doing analysis"):
        check_log("Circuit: * sweep\nDoing analysis at TEMP = 27.000000\n", "deck.cir", 139)


def test_deck_with_deliberate_error_raises(tmp_path):
    models = "\n".join(kit.model_lines(kit.corner("tt")))
    text = (CASES / "table_misspelled_source.cir").read_text().replace("{models}", models)
    path = tmp_path / "sweep.cir"
    path.write_text(text)
    with pytest.raises(SweepError, match=r"sweep\.cir: log line \d+: .*\"vgate\" is not in the circuit"):
        simulate(path)


# RAW FILES

def test_captured_raw_file_reads_into_positive_pmos_arrays():
    plots = read_raw(FIXTURES / "sweep_pmos_coarse_raw.txt")
    assert len(plots) == 2
    assert np.allclose(plots[0]["v(g)"][:7], -np.arange(7) * 0.2)
    data = assemble(plots, "sg13_lv_pmos", COARSE, "fixture")
    for name in QUANTITIES:
        assert data[name].shape == (7, 5, 2)
    assert np.all(data["ID"][:, 1:, :] > 0)
    assert np.all(data["ID"][:, 0, :] == 0)
    assert np.all(data["ID"][-1, -1, 1] < data["ID"][-1, -1, 0])
    assert 0.3 < data["VTH"][6, 2, 0] < 0.6


def test_truncated_raw_file_raises(tmp_path):
    text = (FIXTURES / "sweep_pmos_coarse_raw.txt").read_text()
    path = tmp_path / "sweep.raw"
    path.write_text(text[: len(text) - 400])
    with pytest.raises(SweepError, match="truncated or garbled plot 2"):
        read_raw(path)


def test_raw_file_cut_in_its_header_raises(tmp_path):
    text = (FIXTURES / "sweep_pmos_coarse_raw.txt").read_text()
    second = text.index("Title:", 10)
    path = tmp_path / "sweep.raw"
    path.write_text(text[: second + 200])
    with pytest.raises(SweepError, match="truncated, plot 2 has no Values section"):
        read_raw(path)


def test_garbled_value_raises(tmp_path):
    text = (FIXTURES / "sweep_pmos_coarse_raw.txt").read_text()
    path = tmp_path / "sweep.raw"
    path.write_text(text.replace("e-15", "e-1x", 1))
    with pytest.raises(SweepError, match="garbled value in plot 1"):
        read_raw(path)


def test_missing_and_empty_raw_files_raise(tmp_path):
    with pytest.raises(SweepError, match="ngspice wrote no output"):
        read_raw(tmp_path / "sweep.raw")
    (tmp_path / "sweep.raw").write_text("")
    with pytest.raises(SweepError, match="no plot found"):
        read_raw(tmp_path / "sweep.raw")


def test_raw_file_with_wrong_grid_raises():
    plots = read_raw(FIXTURES / "sweep_pmos_coarse_raw.txt")
    with pytest.raises(SweepError, match="2 plots where the sweep has 3 VSB values"):
        assemble(plots, "sg13_lv_pmos", Sweep(vgs=COARSE.vgs, vds=COARSE.vds, vsb=(0.0, 0.3, 0.6)), "fixture")
    with pytest.raises(SweepError, match="does not follow the VGS grid"):
        assemble(plots, "sg13_lv_nmos", COARSE, "fixture")
    with pytest.raises(SweepError, match="plot 1 has 35 points where the sweep has 65"):
        assemble(plots, "sg13_lv_pmos", Sweep(vgs=(0.0, 1.2, 0.1), vds=COARSE.vds, vsb=COARSE.vsb), "fixture")


def test_raw_file_missing_a_vector_raises(tmp_path):
    text = (FIXTURES / "sweep_pmos_coarse_raw.txt").read_text()
    path = tmp_path / "sweep.raw"
    path.write_text(text.replace("nsg13_lv_pmos[sid]", "nsg13_lv_pmos[sxx]"))
    with pytest.raises(SweepError, match="plot 1 lacks the vector sid"):
        assemble(read_raw(path), "sg13_lv_pmos", COARSE, path)


# RUNS

def test_real_run_matches_captured_raw_file(tmp_path):
    data = run("sg13_lv_pmos", "tt", 0.13e-6, COARSE, tmp_path / "run")
    captured = assemble(read_raw(FIXTURES / "sweep_pmos_coarse_raw.txt"), "sg13_lv_pmos", COARSE, "fixture")
    for name in QUANTITIES:
        assert np.allclose(data[name], captured[name], rtol=1e-6, atol=0), name
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert "osdi" in (tmp_path / "run" / ".spiceinit").read_text()


def test_run_with_truncated_output_names_the_deck(tmp_path, monkeypatch):
    import gmid.sweep as sweep

    def cut(deck_path):
        shutil.copy(FIXTURES / "sweep_pmos_coarse_raw.txt", Path(deck_path).parent / "sweep.raw")
        raw = Path(deck_path).parent / "sweep.raw"
        raw.write_text(raw.read_text()[:-1000])
        return ""

    monkeypatch.setattr(sweep, "simulate", cut)
    with pytest.raises(SweepError, match=r"run/sweep\.cir: .*sweep\.raw: truncated or garbled plot 2"):
        run("sg13_lv_pmos", "tt", 0.13e-6, COARSE, tmp_path / "run")


def test_build_writes_one_table_per_device_and_corner(tmp_path, capsys):
    tiny = Sweep(vgs=(0.0, 1.2, 0.2), vds=(0.0, 1.2, 0.3), vsb=(0.0, 0.3), lengths=(0.13e-6, 0.5e-6))
    paths = build_tables(tmp_path, workers=ngspice_workers(2), corners=["tt"], progress=False, sweep=tiny)
    assert [path.name for path in paths] == ["sg13_lv_nmos_tt.npz", "sg13_lv_pmos_tt.npz"]
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == [
        "sg13_lv_nmos_tt_0.13", "sg13_lv_nmos_tt_0.5", "sg13_lv_pmos_tt_0.13", "sg13_lv_pmos_tt_0.5"]
    assert capsys.readouterr().err == ""


def test_failed_run_in_the_pool_names_deck_and_log_line(tmp_path, monkeypatch):
    import gmid.sweep as sweep

    made = sweep.deck

    def no_fingers(*args):
        text = made(*args)
        assert " ng=1\n" in text
        return text.replace(" ng=1\n", " ng=0\n")

    # The patched deck reaches the workers only because the pool forks them from this process.
    monkeypatch.setattr(sweep, "deck", no_fingers)
    broken = Sweep(vgs=(0.0, 1.2, 0.2), vds=(0.0, 1.2, 0.3), vsb=(0.0,), lengths=(0.13e-6,))
    with pytest.raises(SweepError, match=r"sg13_lv_nmos_tt_0\.13/sweep\.cir: log line \d+: Error on line \d+ "
                                         r"or its substitute: n\.x1\.nsg13_lv_nmos d g 0 b"):
        build_tables(tmp_path, workers=1, corners=["tt"], devices=["sg13_lv_nmos"], progress=False, sweep=broken)
    assert not (tmp_path / "sg13_lv_nmos_tt.npz").exists()


def test_progress_bar_counts_runs():
    stream = io.StringIO()
    bar = Progress(4, stream=stream)
    for _ in range(4):
        bar.step()
    lines = stream.getvalue().split("\r")
    assert lines[-1] == "tables [##############################] 4/4 runs\n"
    assert "tables [#######.......................] 1/4 runs" in lines
