import json
from pathlib import Path

import numpy as np
import pytest

from gmid import kit, netlist, oppoint
from gmid.sweep import read_raw, simulate

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/mixer.json"


def point(**values):
    base = {"ids": 1e-4, "gm": 1e-3, "vds": 0.3, "vgs": 0.6, "vdss": 0.2, "vsat": 0.1, "vgt": 0.2}
    return dict(base, **values)


# REGIONS

@pytest.mark.parametrize("vgt, expected", [(oppoint.OFF_VGT - 1e-4, "off"), (oppoint.OFF_VGT + 1e-4, "saturation")])
def test_off_just_past_the_gate_overdrive_limit(vgt, expected):
    assert oppoint.region(point(vgt=vgt)) == expected


@pytest.mark.parametrize("vsat, expected", [(-1e-4, "triode"), (1e-4, "saturation")])
def test_triode_just_past_the_saturation_edge(vsat, expected):
    assert oppoint.region(point(vsat=vsat)) == expected


def test_summary_gives_margin_in_mv_and_gm_over_id():
    cell = oppoint.summary(point(vsat=-0.05, gm=2e-3, ids=2.5e-4))
    assert cell == {"region": "triode", "margin_mv": pytest.approx(-50.0), "gm_id": pytest.approx(8.0)}


def test_conducting_device_without_current_is_refused():
    with pytest.raises(oppoint.OperatingPointError, match="drain current"):
        oppoint.summary(point(ids=0.0))


# SAMPLE TIMES

def test_samples_fall_in_the_middle_of_each_lo_state_of_the_last_period():
    times = oppoint.sample_times(2e9, stop=400e-9)
    assert times["LOP high"] == pytest.approx(399.125e-9)
    assert times["LOP low"] == pytest.approx(399.375e-9)
    period = 0.5e-9
    assert (times["LOP high"] % period) < period / 2 < (times["LOP low"] % period)


# READING

def devices():
    return [{"name": "M1", "model": "sg13_lv_nmos", "role": "transconductor"}]


TIMES = np.arange(20) * 1e-10


def write_points(path, rows, columns):
    np.savetxt(path, np.array(rows)[:, :columns])


def rows_of(value=1.0):
    count = len(oppoint.OUTPUTS + oppoint.OUTPUTS_OFF)
    return [[t, value] * count for t in TIMES]


def test_missing_points_file_is_refused(tmp_path):
    with pytest.raises(oppoint.OperatingPointError, match="no waveform file"):
        oppoint.read_points(tmp_path / "points.txt", devices(), {"LOP high": 1e-9})


def test_garbled_points_file_is_refused(tmp_path):
    (tmp_path / "points.txt").write_text("0 1 2\nnot numbers here\n")
    with pytest.raises(oppoint.OperatingPointError, match="garbled"):
        oppoint.read_points(tmp_path / "points.txt", devices(), {"LOP high": 1e-9})


def test_points_file_with_a_column_missing_is_refused(tmp_path):
    count = len(oppoint.OUTPUTS + oppoint.OUTPUTS_OFF)
    write_points(tmp_path / "points.txt", rows_of(), 2 * count - 1)
    with pytest.raises(oppoint.OperatingPointError, match="columns"):
        oppoint.read_points(tmp_path / "points.txt", devices(), {"LOP high": 1e-9})


def test_points_file_that_ends_before_the_sample_is_refused(tmp_path):
    count = len(oppoint.OUTPUTS + oppoint.OUTPUTS_OFF)
    write_points(tmp_path / "points.txt", rows_of(), 2 * count)
    with pytest.raises(oppoint.OperatingPointError, match="before the sample"):
        oppoint.read_points(tmp_path / "points.txt", devices(), {"LOP high": TIMES[-1] + 1e-12})


def test_points_file_with_a_value_that_is_not_finite_is_refused(tmp_path):
    count = len(oppoint.OUTPUTS + oppoint.OUTPUTS_OFF)
    rows = rows_of()
    rows[1][3] = float("nan")
    write_points(tmp_path / "points.txt", rows, 2 * count)
    with pytest.raises(oppoint.OperatingPointError, match="non-finite"):
        oppoint.read_points(tmp_path / "points.txt", devices(), {"LOP high": 1e-9})


def test_values_are_read_at_the_sample_time_by_device_and_output(tmp_path):
    outputs = oppoint.OUTPUTS + oppoint.OUTPUTS_OFF
    rows = []
    for t in TIMES:
        row = []
        for index, _ in enumerate(outputs):
            row += [t, index + t * 1e9]
        rows.append(row)
    write_points(tmp_path / "points.txt", rows, 2 * len(outputs))
    points = oppoint.read_points(tmp_path / "points.txt", devices(), {"LOP high": 1.5e-9})
    for index, output in enumerate(outputs):
        assert points["M1"]["LOP high"][output] == pytest.approx(index + 1.5)


# TABLE

def test_device_that_changes_region_with_the_lo_is_refused():
    design = {"devices": [{"name": "M7", "model": "sg13_lv_pmos", "role": "source"}]}
    results = {"tt": {"M7": {"LOP high": point(vsat=0.05), "LOP low": point(vsat=-0.05)}}}
    with pytest.raises(oppoint.OperatingPointError, match="M7 at tt changes region"):
        oppoint.table(design, results)


def test_switch_gets_a_row_for_each_lo_state_and_other_devices_one():
    design = {"devices": [{"name": "M3", "model": "sg13_lv_nmos", "role": "switch"},
                          {"name": "M7", "model": "sg13_lv_pmos", "role": "source"},
                          {"name": "RLP", "model": "rppd", "role": "load"}]}
    on, off = point(vsat=-0.1), point(vgt=-0.8)
    results = {"tt": {"M3": {"LOP high": on, "LOP low": off}, "M7": {"LOP high": point(), "LOP low": point()}}}
    rows = oppoint.table(design, results)
    assert [(row["device"], row["state"], row["cells"][0]["region"]) for row in rows] == [
        ("M3", "LOP high", "triode"), ("M3", "LOP low", "off"), ("M7", "", "saturation")]


# AGAINST A SINGLE DEVICE

OP_POINTS_GROUP = pytest.mark.xdist_group("op_points")
OP_POINTS_RUNS = pytest.mark.bench_runs(1)


@pytest.fixture(scope="module")
def tt_points(tmp_path_factory):
    design = netlist.load_design(DESIGN)
    settings = netlist.bench_settings(design, DESIGN)
    folder = tmp_path_factory.mktemp("op_points")
    return oppoint.run_corner(design, settings, kit.corner("tt"), ROOT / "cells/mixer_core.spice", folder)


def single_device(folder, model, w, l, ng, vgs, vds, vsb):
    """A second simulation of one device at the terminal voltages that the core gave it."""
    sign = -1.0 if model.endswith("pmos") else 1.0
    name = "@n.x1.n" + model
    text = "\n".join([
        "* one device at the core's bias", *kit.model_lines(kit.corner("tt")), ".temp 27",
        f"VG g 0 {sign * (vgs - vsb):.6g}", f"VD d 0 {sign * (vds - vsb):.6g}", f"VB b 0 {-sign * vsb:.6g}",
        f"X1 d g 0 b {model} w={w} l={l} ng={ng}",
        ".control", "set filetype=ascii",
        f"save {name}[ids] {name}[gm] {name}[vsat]", "op", "write out.raw", ".endc", ".end"]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    simulate(folder / "deck.sp")
    (plot,) = read_raw(folder / "out.raw")
    return {key.split("[")[-1].rstrip("])"): float(entry[0]) for key, entry in plot.items()}


@OP_POINTS_GROUP
@OP_POINTS_RUNS
def test_transconductor_entry_matches_a_single_device_at_its_bias(tt_points, tmp_path):
    design = json.loads(DESIGN.read_text())
    device = next(entry for entry in design["devices"] if entry["name"] == "M1")
    core = tt_points["M1"]["LOP high"]
    alone = single_device(tmp_path, device["model"], device["w"], device["l"], device["ng"], core["vgs"], core["vds"], 0.0)
    assert core["gm"] / core["ids"] == pytest.approx(alone["gm"] / alone["ids"], rel=0.01)
    assert core["vsat"] == pytest.approx(alone["vsat"], abs=2e-3)


@OP_POINTS_GROUP
@OP_POINTS_RUNS
def test_on_switch_is_the_one_whose_gate_the_lo_drives_high(tt_points):
    assert oppoint.region(tt_points["M3"]["LOP high"]) != "off"
    assert oppoint.region(tt_points["M3"]["LOP low"]) == "off"
    assert oppoint.region(tt_points["M4"]["LOP high"]) == "off"
    assert oppoint.region(tt_points["M4"]["LOP low"]) != "off"


# PREDICTED TAIL AGAINST THE SCHEMATIC

def predicted_and_simulated_tail(points, corner):
    design = netlist.load_design(DESIGN)
    return design["predicted"][corner]["tail_v"], points["M1"]["LOP high"]["vds"]


def predicted_and_simulated_reference(points, corner):
    # The gate of MR is at VDD, so VREF lies its gate-source voltage under the corner's supply.
    design = netlist.load_design(DESIGN)
    return design["predicted"][corner]["vocm_v"], kit.corner(corner).vdd - points["MR"]["LOP high"]["vgs"]


@OP_POINTS_GROUP
@OP_POINTS_RUNS
def test_predicted_tail_against_the_schematic_at_tt(tt_points):
    predicted, simulated = predicted_and_simulated_tail(tt_points, "tt")
    print(f"tt: predicted tail {predicted:.4f} V, schematic {simulated:.4f} V")
    assert predicted == pytest.approx(simulated, abs=0.015)
    predicted, simulated = predicted_and_simulated_reference(tt_points, "tt")
    print(f"tt: predicted VREF {predicted:.4f} V, schematic {simulated:.4f} V")
    assert predicted == pytest.approx(simulated, abs=0.005)


# The tail at ff_cold, where the switches are deepest in triode, is the one that a fixed-point search on
# the tail did not reach.
@pytest.mark.bench_runs(1)
@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_predicted_tail_against_the_schematic(tmp_path, corner):
    design = netlist.load_design(DESIGN)
    settings = netlist.bench_settings(design, DESIGN)
    points = oppoint.run_corner(design, settings, kit.corner(corner), ROOT / "cells/mixer_core.spice", tmp_path)
    predicted, simulated = predicted_and_simulated_tail(points, corner)
    print(f"{corner}: predicted tail {predicted:.4f} V, schematic {simulated:.4f} V")
    assert predicted == pytest.approx(simulated, abs=0.015)
    predicted, simulated = predicted_and_simulated_reference(points, corner)
    print(f"{corner}: predicted VREF {predicted:.4f} V, schematic {simulated:.4f} V")
    assert predicted == pytest.approx(simulated, abs=0.005)
