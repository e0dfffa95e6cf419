import json
import math
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from gmid import kit, measure, netlist, table
from gmid.size import mixer
from gmid.sweep import read_raw, simulate

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/mixer.json"
SPEC = ROOT / "specs/mixer.toml"
TABLES = ROOT / "build/tables"
CASES = ROOT / "tests/cases"


@pytest.fixture(scope="module")
def design():
    return json.loads(DESIGN.read_text())


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    return simulate(folder / "deck.sp")


# TABLE AGAINST THE SIZED TRANSCONDUCTOR

def test_table_matches_operating_point_of_sized_transconductor(design, tmp_path):
    device = mixer.device(design, "M1")
    bias = design["predicted"]["tt"]
    vgs, vds = bias["vgs_input_v"], bias["tail_v"]
    nmos = table.load(TABLES / "sg13_lv_nmos_tt.npz")
    looked_up = {name: table.lookup(nmos, name, L=device["l"], VGS=vgs, VDS=vds, VSB=0.0) for name in ("GM_ID", "ID_W", "FT")}
    instance = "@n.x1.nsg13_lv_nmos"
    text = "\n".join([
        "* sized transconductor at its tt bias", *kit.model_lines(kit.corner("tt")), ".temp 27",
        f"VG g 0 {vgs}", f"VD d 0 {vds}",
        f"X1 d g 0 0 sg13_lv_nmos w={device['w']} l={device['l']} ng={device['ng']}",
        ".control", "set filetype=ascii",
        f"save {instance}[ids] {instance}[gm] {instance}[cgg] {instance}[cgsol] {instance}[cgdol]",
        "op", "write out.raw", ".endc", ".end"]) + "\n"
    run_deck(tmp_path, text)
    (plot,) = read_raw(tmp_path / "out.raw")
    value = {key.split("[")[-1].rstrip("])"): float(entry[0]) for key, entry in plot.items()}
    cgg = value["cgg"] + value["cgsol"] + value["cgdol"]
    direct = {"GM_ID": value["gm"] / value["ids"], "ID_W": value["ids"] / device["w"], "FT": value["gm"] / (2 * math.pi * cgg)}
    for name in direct:
        assert looked_up[name] == pytest.approx(direct[name], rel=0.02), name


# PREDICTED GAIN AGAINST THE GAIN BENCH ON THE SCHEMATIC

def gain_on_schematic(corner_name, folder):
    corner = kit.corner(corner_name)
    deck = netlist.corner_deck(ROOT / "benches/mixer/gain.sp", corner, [ROOT / "cells/mixer_core.spice"])
    run_deck(Path(folder), deck)
    return measure.gain_figures(folder)["cg_db"]


@pytest.fixture(scope="module")
def simulated_gain(tmp_path_factory):
    corners = ["tt", "ss_hot"]
    folders = [tmp_path_factory.mktemp(f"gain_{name}") for name in corners]
    with ProcessPoolExecutor(max_workers=2) as pool:
        return dict(zip(corners, pool.map(gain_on_schematic, corners, folders)))


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_predicted_gain_within_1p5_db_of_the_bench(design, simulated_gain, corner):
    predicted = design["predicted"][corner]["cg_db"]
    print(f"{corner}: predicted {predicted:.2f} dB, schematic bench {simulated_gain[corner]:.2f} dB")
    assert abs(predicted - simulated_gain[corner]) <= 1.5


# PREDICTED CURRENT AND LOAD AGAINST AN OPERATING POINT

def test_predicted_core_current_against_operating_point(design, tmp_path):
    corner = kit.corner("tt")
    text = "\n".join([
        "* core current with the LO held", *kit.model_lines(corner), ".param vdd=1.2", ".temp 27",
        f".include {ROOT / 'cells/mixer_core.spice'}",
        "VDD VDD 0 1.2", "VBIAS BIAS IBIAS 0", f"IB 0 BIAS {design_ibias()}",
        "VLOP LOP 0 1.2", "VLON LON 0 0", "VRFP RFP 0 0", "VRFN RFN 0 0",
        f"XDUT {' '.join('0' if port == 'VSS' else port for port in design['ports'])} mixer_core",
        ".control", "set filetype=ascii", "op", "let core = -i(vdd) + i(vbias)", "write out.raw core", ".endc", ".end"]) + "\n"
    run_deck(tmp_path, text)
    (plot,) = read_raw(tmp_path / "out.raw")
    core = float(plot["core"][0]) * 1e3
    print(f"core current: predicted {design['predicted']['tt']['core_ma_nominal']:.3f} mA, operating point {core:.3f} mA")
    assert design["predicted"]["tt"]["core_ma_nominal"] == pytest.approx(core, rel=0.05)


def design_ibias():
    return mixer.read_spec(SPEC)["ibias"]


@pytest.mark.parametrize("corner", ["typ", "bcs"])
def test_rppd_model_against_operating_point(design, tmp_path, corner):
    load = mixer.device(design, "RLP")
    chosen = {"typ": kit.corner("tt"), "bcs": kit.corner("ss_hot")}[corner]
    text = "\n".join([
        "* load resistor", *kit.model_lines(chosen), f".temp 27", "V1 a 0 1",
        f"XR a 0 0 rppd w={load['w']} l={load['l']} b=0",
        ".control", "set filetype=ascii", "op", "let r = -1 / i(v1)", "write out.raw r", ".endc", ".end"]) + "\n"
    run_deck(tmp_path, text)
    (plot,) = read_raw(tmp_path / "out.raw")
    assert mixer.rppd_resistance(load["w"], load["l"], corner) == pytest.approx(float(plot["r"][0]), rel=0.02)


# SPEC FILES THE SIZER REFUSES

def spec_copy(tmp_path, change):
    text = change(SPEC.read_text())
    path = tmp_path / "mixer.toml"
    path.write_text(text)
    return path


def test_missing_spec_file(tmp_path):
    with pytest.raises(mixer.SpecError, match="no such spec file"):
        mixer.read_spec(tmp_path / "absent.toml")


def test_garbled_spec_file():
    with pytest.raises(mixer.SpecError, match="not valid TOML"):
        mixer.read_spec(CASES / "spec_garbled.toml")


def test_spec_missing_a_key(tmp_path):
    path = spec_copy(tmp_path, lambda text: text.replace("r_load = 900\n", ""))
    with pytest.raises(mixer.SpecError, match="r_load must be a number"):
        mixer.read_spec(path)


def test_spec_with_short_pmos_sources(tmp_path):
    path = spec_copy(tmp_path, lambda text: text.replace("l_source = 0.5e-6", "l_source = 0.49e-6"))
    with pytest.raises(mixer.SpecError, match="l_source must be 0.5 um or more"):
        mixer.read_spec(path)


@pytest.fixture(scope="module")
def predicted():
    return mixer.size(mixer.read_spec(SPEC), TABLES)["predicted"]


def worst(predicted, key, pick):
    return pick(predicted[name][key] for name in kit.CORNERS)


def test_gain_limit_just_past_the_prediction(predicted, tmp_path):
    least = worst(predicted, "cg_db", min)
    spec = mixer.read_spec(SPEC)
    spec["gain_min_db"] = least + 0.01
    with pytest.raises(mixer.SpecError, match="^conversion_gain: predicted"):
        mixer.refuse(spec, predicted)
    spec["gain_min_db"] = least - 0.01
    mixer.refuse(spec, predicted)


def test_current_limit_just_past_the_prediction(predicted):
    greatest = worst(predicted, "core_ma_nominal", max)
    spec = mixer.read_spec(SPEC)
    spec["core_current_max"] = (greatest - 0.001) / 1e3
    with pytest.raises(mixer.SpecError, match="^core_current: predicted"):
        mixer.refuse(spec, predicted)
    spec["core_current_max"] = (greatest + 0.001) / 1e3
    mixer.refuse(spec, predicted)


def test_iip3_limit_just_past_the_prediction(predicted):
    least = worst(predicted, "iip3_dbm", min)
    spec = mixer.read_spec(SPEC)
    spec["iip3_min_dbm"] = least + 0.01
    with pytest.raises(mixer.SpecError, match="^iip3: predicted"):
        mixer.refuse(spec, predicted)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_refusal_names_the_corner_that_misses(predicted, order):
    low, high = order
    figures = {name: dict(predicted[name]) for name in kit.CORNERS}
    figures[low]["cg_db"], figures[high]["cg_db"] = 9.0, 12.0
    spec = mixer.read_spec(SPEC)
    with pytest.raises(mixer.SpecError, match=f"at {low} is under"):
        mixer.refuse(spec, figures)


def test_sizer_refuses_an_unreachable_gain(tmp_path):
    path = spec_copy(tmp_path, lambda text: text.replace("gain_min_db = 10", "gain_min_db = 30"))
    with pytest.raises(mixer.SpecError, match="^conversion_gain"):
        mixer.write(path, tmp_path / "mixer.json", TABLES)
    assert not (tmp_path / "mixer.json").exists()


def test_sizer_refuses_stale_or_missing_tables(tmp_path):
    with pytest.raises(table.TableError, match="no such table"):
        mixer.size(mixer.read_spec(SPEC), tmp_path)


# WRITERS

def test_netlist_holds_kit_devices_only(tmp_path):
    path = netlist.write_cell(DESIGN, tmp_path)
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith(("*", "."))]
    models = [next(word for word in line.split() if "=" not in word and word in netlist.PIN_ORDER) for line in lines]
    assert len(models) == len(lines) == 24
    assert all(line.startswith("X") for line in lines)
    assert path.read_text().splitlines()[0].startswith("* Generated by gmid netlist")


def test_netlist_refuses_an_unknown_device(tmp_path, design):
    broken = dict(design, devices=[dict(design["devices"][0], model="nokit_nmos")])
    (tmp_path / "broken.json").write_text(json.dumps(broken))
    with pytest.raises(netlist.DesignError, match="nokit_nmos is not a kit device"):
        netlist.write_cell(tmp_path / "broken.json", tmp_path)


def test_netlist_refuses_missing_and_garbled_designs(tmp_path):
    with pytest.raises(netlist.DesignError, match="no such design file"):
        netlist.load_design(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"cell": "mixer_core", "ports": [')
    with pytest.raises(netlist.DesignError, match="not valid JSON"):
        netlist.load_design(tmp_path / "garbled.json")


def test_tone_amplitude_against_hand_calculation():
    # -40 dBm into 50 ohm is 2.236 mV rms differential, 1.581 mV peak on each pin.
    assert netlist.tone_amplitude(-40) == pytest.approx(1.5811e-3, rel=1e-4)
