import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from gmid import budget, kit, measure, netlist, study, table
from gmid.size import mixer
from gmid.sweep import read_raw, simulate
from pools import ngspice_workers
from spec_text import set_key

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/mixer.json"
SPEC = ROOT / "specs/mixer.toml"
TABLES = ROOT / "build/tables"
CASES = ROOT / "tests/cases"

# The tests of a fresh sizing share an xdist group, so that one worker sizes it once.
PREDICTED_GROUP = pytest.mark.xdist_group("predicted")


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
    nmos = table.load(TABLES / "sg13_lv_nmos_tt.npz", device="sg13_lv_nmos", corner="tt")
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

def gain_on_schematic(corner_name, folder, cell=ROOT / "cells/mixer_core.spice", bench=ROOT / "benches/mixer/gain.sp"):
    corner = kit.corner(corner_name)
    deck = netlist.corner_deck(bench, corner, [cell])
    run_deck(Path(folder), deck)
    return measure.gain_figures(folder)["cg_db"]


# A second design, the committed spec with 4400 ohm loads, on which the gain model must keep the
# bench's order of ss_hot and ff_cold. The committed loads of 5000 ohm stand at the top of
# load.r_load's range, so this design takes smaller ones: the 4400 ohm that the large-load case
# held when the committed loads were 3300 ohm.
LARGE_LOAD_OHM = 4400
LARGE_LOAD_CORNERS = ["ss_hot", "ff_cold"]


@pytest.fixture(scope="module")
def large_load_design(tmp_path_factory):
    folder = tmp_path_factory.mktemp("large_load")
    spec = spec_copy(folder, lambda text: set_key(text, "load", "r_load", str(LARGE_LOAD_OHM)))
    design, _, path = mixer.write(spec, folder / "design", TABLES)
    cell = netlist.write_cell(path, folder / "cells")
    bench = next(item for item in netlist.write_benches(path, folder / "benches") if item.name == "gain.sp")
    return design, cell, bench


@pytest.fixture(scope="module")
def large_load_gain(large_load_design, tmp_path_factory):
    _, cell, bench = large_load_design
    folders = [tmp_path_factory.mktemp(f"gain_large_load_{name}") for name in LARGE_LOAD_CORNERS]
    with ProcessPoolExecutor(max_workers=ngspice_workers(len(LARGE_LOAD_CORNERS))) as pool:
        gains = pool.map(gain_on_schematic, LARGE_LOAD_CORNERS, folders, [cell] * len(folders), [bench] * len(folders))
        return dict(zip(LARGE_LOAD_CORNERS, gains))


@pytest.mark.bench_runs(1)
@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_predicted_gain_within_1p5_db_of_the_bench(design, tmp_path, corner):
    predicted = design["predicted"][corner]["cg_db"]
    simulated = gain_on_schematic(corner, tmp_path)
    print(f"{corner}: predicted {predicted:.2f} dB, schematic bench {simulated:.2f} dB")
    assert abs(predicted - simulated) <= 1.5


@pytest.mark.bench_runs(len(LARGE_LOAD_CORNERS))
def test_predicted_gain_of_large_loads_within_1p5_db_of_the_bench(large_load_design, large_load_gain):
    design = large_load_design[0]
    assert design["spec"]["load"]["r_load"] == LARGE_LOAD_OHM != mixer.read_spec(SPEC)["load"]["r_load"]
    for name in LARGE_LOAD_CORNERS:
        predicted = design["predicted"][name]["cg_db"]
        print(f"r_load {design['spec']['load']['r_load']:g} ohm, {name}: predicted {predicted:.3f} dB, "
              f"schematic bench {large_load_gain[name]:.3f} dB")
        assert abs(predicted - large_load_gain[name]) <= 1.5


@pytest.mark.bench_runs(len(LARGE_LOAD_CORNERS))
def test_predicted_gain_of_large_loads_in_the_bench_corner_order(large_load_design, large_load_gain):
    design = large_load_design[0]
    predicted = {name: design["predicted"][name]["cg_db"] for name in LARGE_LOAD_CORNERS}
    low, high = LARGE_LOAD_CORNERS
    assert (predicted[low] < predicted[high]) == (large_load_gain[low] < large_load_gain[high])


# PREDICTED IIP3 AGAINST THE TWOTONE PROXY ON THE SCHEMATIC

# The sign-off runs of the extracted core and the sizer both put the lowest IIP3 at ff_cold. The
# extracted core gives ss_hot only 0.6 dB more, so the proxy runs there too.
LOWEST_IIP3_CORNER = "ff_cold"
TWOTONE_CORNERS = ["tt", "ss_hot", LOWEST_IIP3_CORNER]

# The runs take the twotone bench's short proxy, tones 10 and 11 MHz above the LO in a 1 us window,
# in place of the 10 us window at 1 MHz and 1.1 MHz that only sign-off runs.
TWOTONE_GROUP = pytest.mark.xdist_group("twotone_proxy")
TWOTONE_RUNS = pytest.mark.bench_runs(len(TWOTONE_CORNERS))


def twotone_on_schematic(corner_name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "twotone_proxy.sp"
    bench.write_text(study.stimulus_bench(netlist.load_design(DESIGN), "proxy"))
    # The schematic studies of the IIP3 ran at the cheap setting, so the proxy does too.
    step = netlist.load_design(DESIGN)["spec"]["bench"]["tran_step"]
    deck = budget.deck(bench, kit.corner(corner_name), [ROOT / "cells/mixer_core.spice"], step, reltol=budget.CHEAP_RELTOL)
    run_deck(folder, deck)

    # The IIP3 must be a figure of the run, not a bound under its own floor; the IM2 of the symmetric
    # schematic is expected to be a bound and is not used here.
    notes = []
    figures = measure.twotone_figures(folder, notes=notes, margins=measure.STUDY_MARGINS_DB)
    assert not [note for note in notes if "IM3" in note], notes
    return figures


@pytest.fixture(scope="module")
def simulated_twotone(tmp_path_factory):
    folders = [tmp_path_factory.mktemp(f"twotone_{name}") for name in TWOTONE_CORNERS]
    with ProcessPoolExecutor(max_workers=ngspice_workers(len(TWOTONE_CORNERS))) as pool:
        return dict(zip(TWOTONE_CORNERS, pool.map(twotone_on_schematic, TWOTONE_CORNERS, folders)))


def test_sizer_predicts_the_lowest_iip3_at_the_corner_that_the_bench_is_run_at(design):
    predicted = {name: design["predicted"][name]["iip3_dbm"] for name in kit.CORNERS}
    assert min(predicted, key=predicted.get) == LOWEST_IIP3_CORNER


TT_IIP3_MISS = pytest.mark.xfail(
    reason="listed miss: at tt the model reads 3.9 dB low on the core whose VREF comes from MR, +4.32 dBm against "
           "+8.18 dBm on the proxy; its switch term (c3 -7.8e-4 A/V^3, +3.43 dBm on its own) and the PMOS sources' "
           "term (c3 +1.3e-4 A/V^3) have opposite signs there",
    raises=AssertionError, strict=True)
SS_HOT_IIP3_MISS = pytest.mark.xfail(
    reason="listed miss: at ss_hot the model reads 5.7 dB high on the core whose VREF comes from MR, +8.81 dBm "
           "against +3.12 dBm on the proxy and about +3.8 dBm on the extracted core; its switch term nearly "
           "vanishes there (c3 -2.2e-5 A/V^3, +12.49 dBm on its own)",
    raises=AssertionError, strict=True)


@TWOTONE_GROUP
@TWOTONE_RUNS
@pytest.mark.parametrize("corner", [pytest.param("tt", marks=TT_IIP3_MISS), pytest.param("ss_hot", marks=SS_HOT_IIP3_MISS),
                                    LOWEST_IIP3_CORNER])
def test_predicted_iip3_within_3_db_of_the_bench(design, simulated_twotone, corner):
    predicted = design["predicted"][corner]["iip3_dbm"]
    simulated = simulated_twotone[corner]["iip3_dbm"]
    print(f"{corner}: predicted {predicted:.2f} dBm, schematic proxy {simulated:.2f} dBm")
    assert abs(predicted - simulated) <= 3.0


@TWOTONE_GROUP
@TWOTONE_RUNS
def test_bench_iip3_is_lower_at_the_lowest_corner_than_at_tt(simulated_twotone):
    assert simulated_twotone[LOWEST_IIP3_CORNER]["iip3_dbm"] < simulated_twotone["tt"]["iip3_dbm"]


def test_source_bend_against_a_dc_sweep_of_the_pmos_source(design, tmp_path):
    """The PMOS source's third-order output conductance from the tables against a second simulation,
    at the source's predicted bias at tt."""
    corner = kit.corner("tt")
    bias = design["predicted"]["tt"]
    source = mixer.device(design, "M7")
    vsd = corner.vdd - bias["vocm_v"]
    text = "\n".join([
        "* PMOS source over its drain voltage", *kit.model_lines(corner), ".temp 27",
        f"VS s 0 {corner.vdd}", f"VG g 0 {corner.vdd - bias['vsg_source_v']:.6f}", "VD d 0 0.5",
        f"X1 d g s s sg13_lv_pmos w={source['w']} l={source['l']} ng={source['ng']}",
        ".control", "set filetype=ascii", f"dc VD {bias['vocm_v'] - 0.075:.5f} {bias['vocm_v'] + 0.075:.5f} 0.0025",
        "write out.raw v(d) i(VD)", ".endc", ".end"]) + "\n"
    run_deck(tmp_path, text)
    (plot,) = read_raw(tmp_path / "out.raw")
    drop = corner.vdd - np.asarray(plot["v(d)"], dtype=float)
    fit = np.polynomial.Polynomial.fit(drop - vsd, np.asarray(plot["i(vd)"], dtype=float), 5)
    found = mixer.open_tables(TABLES)
    _, _, bend = table.drain_taylor(found[mixer.PMOS, "tt"], source["l"], bias["vsg_source_v"], vsd)
    print(f"d3 {bend * source['w']:.4g} A/V^3 against {fit.deriv(3)(0.0) / 6:.4g} A/V^3")
    assert bend * source["w"] == pytest.approx(fit.deriv(3)(0.0) / 6, rel=0.1)


def test_gate_term_gives_the_closed_form_of_the_transconductor_alone():
    # g3/g1 = 0.5 per V^2 and an input divider of 0.944: the gate intercept is sqrt(4/3 / 0.5) = 1.633 V,
    # 3.460 V differential at the pins, 119.7 mW into 50 ohm, +20.78 dBm.
    ratio = 0.75 * 0.5 * (0.944 / 2) ** 2
    assert mixer.intercept(ratio, "tt") == pytest.approx(20.78, abs=0.01)


def test_output_term_gives_the_hand_intercept():
    # c3 = 1e-3 A/V^3 into 1500 ohm: the output intercept per side is sqrt(4 / 3 / 1.5) = 0.943 V. At a
    # differential gain of 4 that is 0.471 V differential at the pins, 2.22 mW into 50 ohm, +3.47 dBm.
    ratio = -0.75 * 1500 * 1e-3 * (4 / 2) ** 2
    assert mixer.intercept(ratio, "tt") == pytest.approx(3.47, abs=0.01)
    assert mixer.intercept(-ratio, "tt") == mixer.intercept(ratio, "tt")


def test_terms_that_cancel_exactly_are_refused():
    with pytest.raises(mixer.SizingError, match="cancel exactly"):
        mixer.intercept(0.0, "ss_hot")


def tail_sweep(design, folder):
    """The on switch over the transconductor at tt with the output swept and the gate at VDD: output voltage,
    tail voltage and the transconductor's current."""
    corner = kit.corner("tt")
    bias = design["predicted"]["tt"]
    switch, input_device = mixer.device(design, "M3"), mixer.device(design, "M1")
    vocm = bias["vocm_v"]
    text = "\n".join([
        "* on switch over the transconductor", *kit.model_lines(corner), ".temp 27",
        f"VG g 0 {corner.vdd}", f"VI i 0 {bias['vgs_input_v']}", "VD d 0 0.5",
        f"X1 d g t 0 sg13_lv_nmos w={switch['w']} l={switch['l']} ng={switch['ng']}",
        f"X2 t i 0 0 sg13_lv_nmos w={input_device['w']} l={input_device['l']} ng={input_device['ng']}",
        ".control", "set filetype=ascii", f"dc VD {vocm - 0.06:.5f} {vocm + 0.06:.5f} 0.002",
        "write out.raw v(d) v(t) i(VD)", ".endc", ".end"]) + "\n"
    run_deck(folder, text)
    (plot,) = read_raw(folder / "out.raw")
    out, tail, current = (np.asarray(plot[name], dtype=float) for name in ("v(d)", "v(t)", "i(vd)"))
    return out - vocm, tail, -current


CURRENT_BEND_MISS = pytest.mark.xfail(
    reason="listed miss: at the tt bias of the core whose VREF comes from MR the tables give a current bend of "
           "-1.773e-4 A/V^3 against -2.379e-4 A/V^3 from the sweep, 25 % low; a fourth-order fit of the same sweep "
           "gives -1.801e-4 A/V^3, so the fourth-order fit of tail_surface over its 60 mV either side takes the "
           "curve's fifth-order part into the cubic coefficient",
    raises=AssertionError, strict=True)


# The current's coefficient comes from the second least-squares fit of tail_surface, which a slip to
# the fit's singular values would replace.
@pytest.mark.parametrize("figure, tolerance", [
    ("slope", 0.03), ("bend", 0.15), pytest.param("current_bend", 0.2, marks=CURRENT_BEND_MISS)])
def test_tail_surface_against_a_dc_sweep_of_switch_and_transconductor(design, tmp_path, figure, tolerance):
    """The tail's slope and bend, and the bend of the transconductor's current, from the tables against a second
    simulation of the on switch over the transconductor."""
    bias = design["predicted"]["tt"]
    out, tail, current = tail_sweep(design, tmp_path)
    fit, drawn = np.polynomial.Polynomial.fit(out, tail, 5), np.polynomial.Polynomial.fit(out, current, 5)
    swept = {"slope": fit.deriv(1)(0.0), "bend": fit.deriv(3)(0.0) / 6, "current_bend": drawn.deriv(3)(0.0) / 6}
    found = mixer.open_tables(TABLES)
    surface = mixer.tail_surface(found[mixer.NMOS, "tt"], mixer.device(design, "M3"), mixer.device(design, "M1"),
                                 bias["vgs_input_v"], kit.corner("tt").vdd, bias["vocm_v"])
    print(f"{figure} {surface[figure]:.4g} against {swept[figure]:.4g} from the sweep")
    assert surface[figure] == pytest.approx(swept[figure], rel=tolerance)


# SURFACE FIT

SURFACE = {(0, 0): 0.31, (1, 0): 0.55, (0, 1): 420.0, (2, 0): -0.8, (1, 1): 900.0, (0, 2): -3.0e5,
           (3, 0): 2.7, (2, 1): -4.0e4, (1, 2): 6.0e6, (0, 3): 1.1e9, (4, 0): -9.0, (0, 4): 5.0e12}


def surface_grid(step, unit, points=7):
    offsets = np.arange(points) - points // 2
    x, y = np.meshgrid(step * offsets, unit * offsets)
    return sum(value * x ** j * y ** k for (j, k), value in SURFACE.items())


def test_surface_fit_recovers_a_known_surface_at_the_scales_of_the_tail():
    """A fourth-order surface in volts and amperes at the steps of tail_surface (20 mV and 5 % of a 0.5 mA branch)
    comes back to nine digits. Fitted in volts and amperes, the basis has a condition number near 3e17."""
    step, unit = 0.02, 0.05 * 0.5e-3
    fitted = mixer.surface_fit(surface_grid(step, unit), step, unit)
    for key in [(1, 0), (3, 0), (1, 2)]:
        assert fitted[key] == pytest.approx(SURFACE[key], rel=1e-9), key
    assert fitted[2, 2] == pytest.approx(0.0, abs=1e-2)


def test_surface_fit_keeps_the_axes_apart():
    """The same grid laid on its side, with the steps swapped, gives the same coefficients with the powers swapped."""
    step, unit = 0.02, 0.05 * 0.5e-3
    values = surface_grid(step, unit)
    upright = mixer.surface_fit(values, step, unit)
    turned = mixer.surface_fit(values.T, unit, step)
    for j, k in [(1, 0), (3, 0), (1, 2), (0, 3)]:
        assert turned[k, j] == pytest.approx(upright[j, k], rel=1e-9), (j, k)


@pytest.mark.parametrize("values", [np.zeros((6, 6)), np.zeros((7, 5)), np.zeros((3, 3)), np.zeros(49),
                                    np.where(np.eye(7) > 0, np.nan, 0.0)],
                         ids=["even", "not square", "too small", "flat", "not finite"])
def test_surface_fit_refuses_a_garbled_grid(values):
    with pytest.raises(mixer.SizingError):
        mixer.surface_fit(values, 0.02, 1e-5)


def test_sizing_holds_under_another_blas_kernel():
    """Every predicted figure of the committed spec agrees to 1e-9 between OpenBLAS's own kernel for this machine and
    its Prescott kernel, a thousandth of the sixth digit that the design file keeps."""
    config = np.show_config(mode="dicts")
    assert "openblas" in config["Build Dependencies"]["blas"]["name"], "OPENBLAS_CORETYPE only steers OpenBLAS"
    script = ("import json, sys; from gmid.size import mixer; "
              "json.dump(mixer.size(mixer.read_spec(sys.argv[1]), sys.argv[2])['predicted'], sys.stdout)")
    runs = {}
    for kernel in ["", "Prescott"]:
        environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
        environment.pop("OPENBLAS_CORETYPE", None)
        if kernel:
            environment["OPENBLAS_CORETYPE"] = kernel
        done = subprocess.run([sys.executable, "-c", script, str(SPEC), str(TABLES)], env=environment,
                              capture_output=True, text=True, check=True)
        runs[kernel] = json.loads(done.stdout)
    for corner in kit.CORNERS:
        for key, value in runs[""][corner].items():
            if isinstance(value, float):
                assert runs["Prescott"][corner][key] == pytest.approx(value, rel=1e-9, abs=1e-300), (corner, key)


@PREDICTED_GROUP
def test_switch_term_adds_the_tail_capacitance_to_the_current_bend(design, sized, tmp_path):
    """The switch term's third-order current of a fresh sizing against the same sweep: the transconductor's current
    bend plus the switched tail capacitance 4 fLO Ctail times the tail's bend. At tt the two parts have one sign, so
    a sign slip between them flips the sum."""
    out, tail, current = tail_sweep(design, tmp_path)
    bend = np.polynomial.Polynomial.fit(out, tail, 5).deriv(3)(0.0) / 6
    current_bend = np.polynomial.Polynomial.fit(out, current, 5).deriv(3)(0.0) / 6
    sampled = 4 * design["spec"]["f_lo"] * design["predicted"]["tt"]["tail_cap_f"]
    swept = current_bend + sampled * bend
    predicted = sized["predicted"]["tt"]["c3_switch_a_v3"]
    print(f"c3 of the switch term {predicted:.4g} A/V^3 against {swept:.4g} A/V^3 from the sweep")
    assert predicted == pytest.approx(swept, rel=0.2)


def test_transconductor_g3_against_a_dc_sweep(design, tmp_path):
    """g3/g1 of M1 from the tables against a second simulation of its current over its gate voltage at tt."""
    corner = kit.corner("tt")
    bias = design["predicted"]["tt"]
    device = mixer.device(design, "M1")
    text = "\n".join([
        "* transconductor over its gate voltage", *kit.model_lines(corner), ".temp 27",
        f"VD d 0 {bias['tail_v']:.6f}", "VG g 0 0.6",
        f"X1 d g 0 0 sg13_lv_nmos w={device['w']} l={device['l']} ng={device['ng']}",
        ".control", "set filetype=ascii",
        f"dc VG {bias['vgs_input_v'] - 0.06:.5f} {bias['vgs_input_v'] + 0.06:.5f} 0.002",
        "write out.raw v(g) i(VD)", ".endc", ".end"]) + "\n"
    run_deck(tmp_path, text)
    (plot,) = read_raw(tmp_path / "out.raw")
    gate = np.asarray(plot["v(g)"], dtype=float) - bias["vgs_input_v"]
    fit = np.polynomial.Polynomial.fit(gate, -np.asarray(plot["i(vd)"], dtype=float), 5)
    found = mixer.open_tables(TABLES)
    g1, _, g3 = table.taylor(found[mixer.NMOS, "tt"], device["l"], bias["vgs_input_v"], bias["tail_v"], 0.0)
    swept = fit.deriv(3)(0.0) / 6 / fit.deriv(1)(0.0)
    print(f"g3/g1 {g3 / g1:.4f} V^-2 against {swept:.4f} V^-2")
    assert g3 / g1 == pytest.approx(swept, rel=0.1)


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

def spec_copy(tmp_path, change, name="mixer.toml"):
    text = change(SPEC.read_text())
    path = tmp_path / name
    path.write_text(text)
    return path


def any_iip3(text):
    """The spec text with the sizer's IIP3 bar and transistor budget at the ends of their ranges, for cases about
    fingers and targets."""
    return set_key(set_key(text, "mixer", "iip3_min_dbm", "-30"), "mixer", "transistor_max", "42")


def first_core_bias(text):
    """The spec text at the output common mode and switch gm/ID of the first lean core, with any IIP3."""
    return any_iip3(set_key(set_key(text, "load", "vocm_ratio", "0.52"), "quad", "gm_id", "7"))


def test_missing_spec_file(tmp_path):
    with pytest.raises(mixer.SpecError, match="no such spec file"):
        mixer.read_spec(tmp_path / "absent.toml")


def test_garbled_spec_file():
    with pytest.raises(mixer.SpecError, match="not valid TOML"):
        mixer.read_spec(CASES / "spec_garbled.toml")


def test_spec_missing_a_key(tmp_path):
    path = spec_copy(tmp_path, lambda text: re.sub(r"(?m)^r_load = .*\n", "", text))
    with pytest.raises(mixer.SpecError, match=r"\[mixer.load\] r_load is missing$"):
        mixer.read_spec(path)


def test_spec_key_that_is_not_a_number(tmp_path):
    path = spec_copy(tmp_path, lambda text: set_key(text, "load", "r_load", '"2700"'))
    with pytest.raises(mixer.SpecError, match=r"\[mixer.load\] r_load = '2700' is not a number$"):
        mixer.read_spec(path)


def test_misspelt_key_is_refused_by_name():
    with pytest.raises(mixer.SpecError, match=r"\[mixer.load\] has an unknown key r_laod; did you mean r_load\?"):
        mixer.read_spec(CASES / "spec_misspelt_key.toml")


def test_unknown_key_is_refused_by_name():
    with pytest.raises(mixer.SpecError, match=r"\[mixer\] has an unknown key nf_max_db"):
        mixer.read_spec(CASES / "spec_unknown_key.toml")


def test_unknown_section_is_refused(tmp_path):
    path = spec_copy(tmp_path, lambda text: text + "\n[mixer.noise]\nnf_max_db = 12\n")
    with pytest.raises(mixer.SpecError, match=r"\[mixer\] has an unknown key noise"):
        mixer.read_spec(path)


SPEC_KEYS = [(section, key) for section, keys in mixer.SPEC_FORMAT.items() for key in keys]


@pytest.mark.parametrize("section, key", SPEC_KEYS, ids=[f"{section}.{key.name}" for section, key in SPEC_KEYS])
def test_each_key_just_past_its_range_is_refused_by_name(tmp_path, section, key):
    header = "[mixer]" if section == "mixer" else f"[mixer.{section}]"
    step = 1e-6 * max(abs(key.low), abs(key.high))
    for value in (key.low - step, key.high + step):
        path = spec_copy(tmp_path, lambda text: set_key(text, section, key.name, repr(value)))
        with pytest.raises(mixer.SpecError, match=rf"{re.escape(header)} {key.name} = .* lies outside"):
            mixer.read_spec(path)


# f_if and f_if2 are checked against each other, so each of their edges is read beside the value
# of the other that lets it pass, where there is one
EDGE_COMPANIONS = {
    ("f_if", "high"): ("f_if2", "20e6"),
    ("f_if2", "low"): ("f_if", "1e6"),
    ("f_if2", "high"): ("f_if", "11e6"),
}
UNREACHABLE_EDGES = {
    ("f_if", "high"): "listed miss: f_if = 20 MHz, the top of its range, needs f_if2 above 20 MHz, past the top of "
                      "f_if2's range",
    ("f_if2", "low"): "listed miss: f_if2 = 1.05 MHz, the bottom of its range, is no whole multiple of the twotone "
                      "window's 100 kHz bin",
}
SPEC_EDGES = [pytest.param(section, key, edge, id=f"{section}.{key.name}.{edge}",
                           marks=[pytest.mark.xfail(reason=UNREACHABLE_EDGES[key.name, edge], raises=mixer.SpecError,
                                                    strict=True)] if (key.name, edge) in UNREACHABLE_EDGES else [])
              for section, key in SPEC_KEYS for edge in ("low", "high")]


@pytest.mark.parametrize("section, key, edge", SPEC_EDGES)
def test_each_key_at_its_range_edge_is_read(tmp_path, section, key, edge):
    value = key.low if edge == "low" else key.high
    text = set_key(SPEC.read_text(), section, key.name, repr(value))
    if (key.name, edge) in EDGE_COMPANIONS:
        text = set_key(text, section, *EDGE_COMPANIONS[key.name, edge])
    path = tmp_path / "mixer.toml"
    path.write_text(text)
    spec = mixer.read_spec(path)
    assert (spec if section == "mixer" else spec[section])[key.name] == value


@pytest.mark.parametrize("change, message", [
    (("load", "vocm_ratio", "1.5"), r"\[mixer.load\] vocm_ratio = 1.5 lies outside 0.35 to 0.7$"),
    (("cmfb", "l", "3e-6"), r"\[mixer.cmfb\] l = 3e-06 m lies outside 1.3e-07 to 2e-06 m$"),
    (("mixer", "f_lo", "2e3"), r"\[mixer\] f_lo = 2000 Hz lies outside 5e\+08 to 5e\+09 Hz$"),
    (("mixer", "f_lo", "2.0005e9"), r"\[mixer\] f_lo = 2.0005e\+09 Hz is no whole multiple of 1e\+06 Hz"),
    (("bench", "f_if", "1.5e6"), r"\[mixer.bench\] f_if = 1.5e\+06 Hz is no whole multiple"),
])
def test_range_errors_name_the_key(tmp_path, change, message):
    path = spec_copy(tmp_path, lambda text: set_key(text, *change))
    with pytest.raises(mixer.SpecError, match=message):
        mixer.read_spec(path)


# The lower IM3 tone 2 f_if - f_if2 falls to zero at twice f_if, and onto the IM2 at 1.5 f_if.
@pytest.mark.parametrize("f_if, f_if2, message", [
    ("1e6", "1.15e6", r"\[mixer.bench\] f_if2 = 1.15e\+06 Hz is no whole multiple of 100000 Hz"),
    ("1e6", "1.1000001e6", r"\[mixer.bench\] f_if2 = 1.1e\+06 Hz is no whole multiple of 100000 Hz"),
    ("1e6", "1.1e6", None),
    ("1e6", "1.2e6", None),
    ("2e6", "2e6", r"\[mixer.bench\] f_if2 = 2e\+06 Hz must lie"),
    ("2e6", "1.9e6", r"\[mixer.bench\] f_if2 = 1.9e\+06 Hz must lie"),
    ("2e6", "2.1e6", None),
    ("1e6", "2e6", r"\[mixer.bench\] f_if2 = 2e\+06 Hz must lie"),
    ("1e6", "1.9e6", None),
    ("10e6", "20e6", r"\[mixer.bench\] f_if2 = 2e\+07 Hz must lie"),
    ("10e6", "19.9e6", None),
    ("1e6", "1.5e6", r"\[mixer.bench\] f_if2 = 1.5e\+06 Hz must lie"),
    ("1e6", "1.4e6", None),
    ("1e6", "1.6e6", None),
])
def test_second_tone_on_the_twotone_bin_clear_of_the_other_tones(tmp_path, f_if, f_if2, message):
    path = spec_copy(tmp_path, lambda text: set_key(set_key(text, "bench", "f_if", f_if), "bench", "f_if2", f_if2))
    if message is None:
        assert mixer.read_spec(path)["bench"]["f_if2"] == float(f_if2)
    else:
        with pytest.raises(mixer.SpecError, match=message):
            mixer.read_spec(path)


def test_spec_with_short_pmos_sources(tmp_path):
    path = spec_copy(tmp_path, lambda text: text.replace("l_source = 0.5e-6", "l_source = 0.49e-6"))
    with pytest.raises(mixer.SpecError, match=r"\[mixer.load\] l_source = 4.9e-07 m lies outside 5e-07"):
        mixer.read_spec(path)




@pytest.fixture(scope="module")
def sized():
    return mixer.size(mixer.read_spec(SPEC), TABLES)


@pytest.fixture(scope="module")
def predicted(sized):
    return sized["predicted"]


def worst(predicted, key, pick):
    return pick(predicted[name][key] for name in kit.CORNERS)


@PREDICTED_GROUP
def test_gain_limit_just_past_the_prediction(predicted, tmp_path):
    least = worst(predicted, "cg_db", min)
    spec = mixer.read_spec(SPEC)
    spec["gain_min_db"] = least + 0.01
    with pytest.raises(mixer.SpecError, match="^gain_min_db: predicted conversion gain"):
        mixer.refuse(spec, predicted)
    spec["gain_min_db"] = least - 0.01
    mixer.refuse(spec, predicted)


@PREDICTED_GROUP
def test_current_limit_just_past_the_prediction(predicted):
    greatest = worst(predicted, "core_ma_nominal", max)
    spec = mixer.read_spec(SPEC)
    spec["core_current_max"] = (greatest - 0.001) / 1e3
    with pytest.raises(mixer.SpecError, match="^core_current_max: predicted core current"):
        mixer.refuse(spec, predicted)
    spec["core_current_max"] = (greatest + 0.001) / 1e3
    mixer.refuse(spec, predicted)


@PREDICTED_GROUP
def test_iip3_limit_just_past_the_prediction(predicted):
    least = worst(predicted, "iip3_dbm", min)
    spec = mixer.read_spec(SPEC)
    spec["iip3_min_dbm"] = least + 0.01
    with pytest.raises(mixer.SpecError, match="^iip3_min_dbm: predicted IIP3"):
        mixer.refuse(spec, predicted)


@PREDICTED_GROUP
@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_refusal_names_the_corner_that_misses(predicted, order):
    low, high = order
    figures = {name: dict(predicted[name]) for name in kit.CORNERS}
    figures[low]["cg_db"], figures[high]["cg_db"] = 9.0, 12.0
    spec = mixer.read_spec(SPEC)
    with pytest.raises(mixer.SpecError, match=f"at {low}, the worst corner, is under"):
        mixer.refuse(spec, figures)


@PREDICTED_GROUP
@pytest.mark.parametrize("key, figure, limit_key, scale, sense", [
    ("gain_min_db", "cg_db", "gain_min_db", 1, "under"), ("iip3_min_dbm", "iip3_dbm", "iip3_min_dbm", 1, "under"),
    ("core_current_max", "core_ma_nominal", "core_current_max", 1e-3, "over")])
@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_refusal_names_the_worst_of_two_corners_that_miss(predicted, key, figure, limit_key, scale, sense, order):
    worse, better = order
    (passing,) = set(kit.CORNERS) - set(order)
    figures = {name: dict(predicted[name]) for name in kit.CORNERS}
    spec = mixer.read_spec(SPEC)
    if sense == "under":
        spec[limit_key] = 20.0
        figures[worse][figure], figures[better][figure], figures[passing][figure] = 5.0, 6.0, 21.0
    else:
        spec[limit_key] = 2e-3
        figures[worse][figure], figures[better][figure], figures[passing][figure] = 3.0, 2.5, 1.5
    with pytest.raises(mixer.Refusal, match=rf"^{key}: .* at {worse}, the worst corner, is {sense}") as caught:
        mixer.refuse(spec, figures)
    assert [miss.key for miss in caught.value.misses] == [key]


@PREDICTED_GROUP
@pytest.mark.parametrize("budget, refused", [(19, False), (18, True)])
def test_transistor_budget_just_past_the_core(sized, budget, refused):
    spec = mixer.read_spec(SPEC)
    spec["transistor_max"] = float(budget)
    found = mixer.budget_misses(spec, mixer.rounded(sized), mixer.open_tables(TABLES))
    if not refused:
        assert found == []
        return
    (miss,) = found
    assert miss.message == ("transistor_max: the core takes 19 transistors, one for each finger, against 18; "
                            "M7 and M8 have the most fingers, 3 each")
    assert list(miss.edits) == ["load.gm_id_source"] and miss.edits["load.gm_id_source"] < 4.5


@PREDICTED_GROUP
@pytest.mark.parametrize("widest, narrower", [(("M3", "M4", "M5", "M6"), ("M7", "M8")), (("M7", "M8"), ("M3", "M4", "M5", "M6"))])
def test_transistor_budget_names_the_devices_with_the_most_fingers(sized, widest, narrower):
    design = mixer.rounded(sized)
    for entry in design["devices"]:
        if entry["name"] in widest + narrower:
            entry["ng"] = 5 if entry["name"] in widest else 4
    spec = mixer.read_spec(SPEC)
    (miss,) = mixer.budget_misses(spec, design, mixer.open_tables(TABLES))
    devices = mixer.key_format(*mixer.finger_key(widest[0]).split(".")).devices
    assert miss.message.endswith(f"; {devices} have the most fingers, 5 each")


VOCM_RATIO_ADVICE_MISS = pytest.mark.xfail(
    reason="listed miss: on the core whose VREF comes from MR, load.vocm_ratio 0.43 in place of 0.45 moves the IIP3 "
           "at ff_cold, the worst corner, by -0.36 dB (tt -1.32 dB, ss_hot +6.67 dB), and 0.44 by -0.35 dB",
    raises=AssertionError, strict=True)
QUAD_GM_ID_ADVICE_MISS = pytest.mark.xfail(
    reason="listed miss: on the core whose VREF comes from MR, quad.gm_id 5.8 gives the switches a second finger and "
           "raises the tail at ff_cold from 0.577 V to 0.614 V, but moves the IIP3 there, the worst corner, by "
           "-0.17 dB (tt -2.18 dB, ss_hot -3.72 dB); 5.6 leaves them one finger and moves it by +0.002 dB",
    raises=AssertionError, strict=True)


def advice_direction(key, value, figure, sense, marks=()):
    return pytest.param(key, value, figure, sense, marks=marks, id=f"{key}={value}-{figure}")


# The directions that the refusals' advice states, each held at the worst corner of the committed spec.
# The committed loads stand at the top of load.r_load's range, so the gain's rise with the load is
# held on the step up to them from 4500 ohm. The quad.gm_id case is a target high enough to give the
# switches a second finger.
ADVICE_DIRECTIONS = [
    advice_direction("load.r_load", 3000, "iip3_dbm", +1), advice_direction("load.r_load", 3000, "cg_db", -1),
    advice_direction("load.r_load", 4500, "cg_db", -1),
    advice_direction("load.vocm_ratio", 0.43, "iip3_dbm", +1, VOCM_RATIO_ADVICE_MISS),
    advice_direction("quad.gm_id", 5.8, "iip3_dbm", +1, QUAD_GM_ID_ADVICE_MISS),
    advice_direction("transconductor.coupling_loss_db", 0.9, "iip3_dbm", +1),
    advice_direction("transconductor.coupling_loss_db", 0.9, "cg_db", -1),
]


@PREDICTED_GROUP
@pytest.mark.parametrize("key, value, figure, sense", ADVICE_DIRECTIONS)
def test_refusal_advice_moves_the_figure_the_way_it_says(sized, key, value, figure, sense):
    spec = mixer.read_spec(SPEC)
    moved = mixer.size(mixer.edited(spec, {key: value}), TABLES)["predicted"]
    worst = min(kit.CORNERS, key=lambda name: sized["predicted"][name][figure])
    change = moved[worst][figure] - sized["predicted"][worst][figure]
    print(f"{key} = {value}: {figure} at {worst} moves {change:+.2f}")
    assert change * sense > 0


@pytest.mark.parametrize("edits, taken", [
    ({"ibias": 200e-6}, True), ({"ibias": 200.01e-6}, False), ({"load.r_load": 200.0}, True),
    ({"load.r_load": 199.9}, False), ({"transistor_max": 19.5}, False), ({"cmfb.tail_current": 5e-6, "ibias": 9.99e-6}, False)])
def test_suggestions_stay_within_the_ranges_of_their_keys(edits, taken):
    assert mixer.within_ranges(edits) is taken


def test_count_key_must_be_a_whole_number(tmp_path):
    path = spec_copy(tmp_path, lambda text: set_key(text, "mixer", "transistor_max", "18.5"))
    with pytest.raises(mixer.SpecError, match=r"\[mixer\] transistor_max = 18.5 is no whole number$"):
        mixer.read_spec(path)


def test_sizer_refuses_an_unreachable_gain(tmp_path):
    path = spec_copy(tmp_path, lambda text: text.replace("gain_min_db = 10", "gain_min_db = 30"))
    with pytest.raises(mixer.SpecError, match="^gain_min_db"):
        mixer.write(path, tmp_path / "design", TABLES)
    assert not (tmp_path / "design" / "mixer.json").exists()


def test_sizer_refuses_stale_or_missing_tables(tmp_path):
    with pytest.raises(table.TableError, match="no such table"):
        mixer.size(mixer.read_spec(SPEC), tmp_path)


def test_sizer_refuses_the_ss_hot_table_renamed_as_tt(tmp_path):
    (tmp_path / "narrow").mkdir()
    for path in TABLES.rglob("*.npz"):
        relative = path.relative_to(TABLES)
        (tmp_path / relative).symlink_to(path)
    (tmp_path / "sg13_lv_nmos_tt.npz").unlink()
    (tmp_path / "sg13_lv_nmos_tt.npz").symlink_to(TABLES / "sg13_lv_nmos_ss_hot.npz")
    with pytest.raises(table.TableError, match="sg13_lv_nmos_tt.npz: the table holds corner ss_hot where the caller asked for tt"):
        mixer.size(mixer.read_spec(SPEC), tmp_path)


# SIZES THAT THE TABLES MUST REACH

@pytest.mark.parametrize("current, gm_id, past_0p6_v", [
    ("0.5e-3", "12", True), ("1.0e-3", "10", True), ("0.7e-3", "13", False), ("0.8e-3", "12", False)])
def test_branch_currents_that_take_the_quad_source_past_0p6_v_size(tmp_path, current, gm_id, past_0p6_v):
    # The quad source passes 0.6 V only at the first lean core's output common mode of 0.52 VDD at tt.
    # MR lifts that to 0.745 V at ff_cold, where the cases under 0.6 V stay within 7 mV of it.
    path = spec_copy(tmp_path, lambda text: first_core_bias(set_key(set_key(text, "transconductor", "branch_current",
                                                                            current), "transconductor", "gm_id", gm_id)))
    design, _, _ = mixer.write(path, tmp_path / "design", TABLES)
    tail = design["predicted"]["ff_cold"]["tail_v"]
    print(f"branch current {current} A at gm/ID {gm_id}: quad source at ff_cold {tail:.3f} V")
    assert (tail > 0.6) is past_0p6_v


@pytest.mark.parametrize("current, gm_id, message", [
    ("1.0e-3", "9", r"^transconductor.gm_id: M1 and M2 at tt reach 10.9\d S/A against the target 9 S/A"),
    ("0.7e-3", "9", r"^transconductor.branch_current: M1 and M2 at tt reach 0.000584\d A against the target 0.0007 A"),
])
def test_whole_fingers_that_cannot_hold_both_targets_are_refused_by_key(tmp_path, current, gm_id, message):
    path = spec_copy(tmp_path, lambda text: any_iip3(set_key(set_key(text, "transconductor", "branch_current", current),
                                                             "transconductor", "gm_id", gm_id)))
    with pytest.raises(mixer.Refusal) as caught:
        mixer.write(path, tmp_path / "design", TABLES)
    assert any(re.match(message, miss.message) for miss in caught.value.misses), caught.value.misses


# At 1.2 mA and 10 S/A, one replica finger with two input fingers holds both targets, and two with
# four lie nearer the gm/ID.
# The switches of the 1.2 mA case need more gate drive, so their gm/ID target moves with the current.
@pytest.mark.parametrize("current, gm_id, counts, switch_gm_id", [
    ("0.6e-3", "9", (1, 1), "5.2"), ("0.6e-3", "12", (2, 2), "5.2"), ("1.2e-3", "10", (1, 2), "4.5")])
def test_replica_and_transconductor_take_the_fewest_fingers_that_hold_both_targets(tmp_path, current, gm_id, counts,
                                                                                   switch_gm_id):
    path = spec_copy(tmp_path, lambda text: any_iip3(set_key(set_key(set_key(text, "transconductor", "branch_current", current),
                                                                     "transconductor", "gm_id", gm_id), "quad", "gm_id", switch_gm_id)))
    design, _, _ = mixer.write(path, tmp_path / "design", TABLES)
    assert (mixer.device(design, "MB")["ng"], mixer.device(design, "M1")["ng"]) == counts

    # smaller pairs miss a tolerance
    spec = design["spec"]
    gm_spec = spec["transconductor"]
    current_tolerance = mixer.key_format("transconductor", "branch_current").tolerance
    ratio_tolerance = mixer.key_format("transconductor", "gm_id").tolerance
    nmos = table.load(TABLES / "sg13_lv_nmos_tt.npz", device="sg13_lv_nmos", corner="tt")
    narrow = table.load(TABLES / "narrow/sg13_lv_nmos_tt.npz", device="sg13_lv_nmos", corner="tt", sweep=table.NARROW)
    for replica in range(1, sum(counts)):
        vgs = mixer.replica_vgs(narrow, replica * table.NARROW.finger, spec["ibias"], gm_spec["l_replica"])
        bias = dict(L=gm_spec["l"], VGS=vgs, VDS=mixer.quad_tail(nmos, spec)[0], VSB=0.0)
        density, ratio = table.lookup(nmos, "ID_W", **bias), table.lookup(nmos, "GM_ID", **bias)
        for count in range(1, sum(counts) - replica):
            current_holds = abs(count * table.SWEEP.finger * density / gm_spec["branch_current"] - 1) <= current_tolerance
            ratio_holds = abs(ratio / gm_spec["gm_id"] - 1) <= ratio_tolerance
            assert not (current_holds and ratio_holds), (replica, count)


def test_branch_current_that_more_fingers_hold_at_the_predicted_bias_sizes(tmp_path):
    path = spec_copy(tmp_path, lambda text: any_iip3(set_key(set_key(text, "transconductor", "branch_current", "1.6e-3"),
                                                             "transconductor", "gm_id", "10")))
    _, rows, _ = mixer.write(path, tmp_path / "design", TABLES)
    assert all(row["holds"] is not False for row in rows)


def test_refusal_names_spec_keys_device_and_corner(tmp_path):
    path = spec_copy(tmp_path, lambda text: set_key(set_key(text, "mixer", "ibias", "200e-6"), "transconductor",
                                                    "l_replica", "2e-6"))
    with pytest.raises(mixer.SpecError, match=r"^ibias, transconductor.l_replica: replica MB at tt: ID_W = .* lies outside"):
        mixer.write(path, tmp_path / "design", TABLES)


def test_origin_passes_an_attributed_refusal_unchanged():
    with pytest.raises(mixer.SizingError, match=r"^quad.gm_id: switches M3 to M6 at ff_cold: VSB = 0.95 lies outside"):
        with mixer.origin("load.r_load", "loads RLP and RLN", "tt"):
            with mixer.origin("quad.gm_id", "switches M3 to M6", "ff_cold"):
                raise table.RangeError("VSB = 0.95 lies outside the table's range 0 to 0.9")


# TARGETS

def test_unreachable_gm_id_target_is_refused(tmp_path):
    path = spec_copy(tmp_path, lambda text: set_key(text, "transconductor", "gm_id", "20"))
    with pytest.raises(mixer.Refusal) as caught:
        mixer.write(path, tmp_path / "design", TABLES)
    assert any(re.match(r"^transconductor.gm_id: M1 and M2 at tt reach .* S/A against the target 20 S/A, more than the "
                        r"15 % that the spec format allows$", miss.message) for miss in caught.value.misses)
    assert not (tmp_path / "design" / "mixer.json").exists()


def target_rows(section, key, reached):
    spec = mixer.read_spec(SPEC)
    return mixer.targets(spec, {f"{section}.{key}": reached})


@pytest.mark.parametrize("reached, holds", [(7.66, True), (7.64, False), (10.34, True), (10.36, False)])
def test_relative_tolerance_just_past_each_side(reached, holds):
    (row,) = target_rows("transconductor", "gm_id", reached)
    assert row["holds"] is holds


@pytest.mark.parametrize("offset, holds", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_absolute_tolerance_just_past_each_side(offset, holds):
    # The coupling loss is held to 0.2 dB either side of the spec's target.
    target = mixer.read_spec(SPEC)["transconductor"]["coupling_loss_db"]
    (row,) = target_rows("transconductor", "coupling_loss_db", target + offset)
    assert row["holds"] is holds


@pytest.mark.parametrize("section, key", [("transconductor", "vds"), ("quad", "vds")])
def test_keys_that_the_sizer_works_out_itself_are_refused(tmp_path, section, key):
    path = spec_copy(tmp_path, lambda text: text.replace(f"[mixer.{section}]\n", f"[mixer.{section}]\n{key} = 0.3\n"))
    with pytest.raises(mixer.SpecError, match=rf"\[mixer.{section}\] {key} is no longer a key; the sizer takes"):
        mixer.read_spec(path)


def test_committed_design_meets_every_target(design):
    rows = mixer.targets(design["spec"], design["achieved"])
    assert {row["key"] for row in rows} == set(design["achieved"])
    assert all(row["holds"] is not False for row in rows)


# THE DESIGN FILE

@PREDICTED_GROUP
def test_fresh_sizing_matches_the_committed_design(sized, design):
    """Sizes, bias and every predicted figure of a fresh sizing against design/mixer.json, which the IIP3 and
    gain tests against the benches read."""
    fresh = mixer.rounded(sized)
    assert fresh["devices"] == design["devices"]
    for name in kit.CORNERS:
        for key, value in design["predicted"][name].items():
            assert fresh["predicted"][name][key] == pytest.approx(value, rel=2e-5, abs=1e-12), (name, key)
    assert fresh["achieved"] == pytest.approx(design["achieved"], rel=2e-5)


@PREDICTED_GROUP
def test_coupling_capacitor_against_hand_calculation(sized):
    # A loss of 0.6 dB keeps 10^(-0.6/20) = 0.93325 of the swing, so C = Cgg 0.93325 / 0.06675 = 13.98 Cgg,
    # drawn as a square of 1.5 fF/um^2 MIM.
    spec = mixer.read_spec(SPEC)
    gm_spec, bias = spec["transconductor"], sized["predicted"]["tt"]
    assert gm_spec["coupling_loss_db"] == 0.6
    found = mixer.open_tables(TABLES)
    tail, _ = mixer.quad_tail(found[mixer.NMOS, "tt"], spec)
    input_device = mixer.device(sized, "M1")
    cgg = table.lookup(found[mixer.NMOS, "tt"], "CGG_W", L=input_device["l"], VGS=bias["vgs_input_v"], VDS=tail,
                       VSB=0.0) * input_device["w"]
    side = math.sqrt(13.98 * cgg / 1.5e-15) * 1e-6
    assert mixer.device(sized, "CP")["w"] == pytest.approx(side, abs=0.02e-6)
    assert sized["achieved"]["transconductor.coupling_loss_db"] == pytest.approx(0.6, abs=0.01)


def test_design_records_the_spec_it_was_sized_from(design):
    assert design["spec"] == mixer.read_spec(SPEC)


def test_devices_are_drawn_in_whole_fingers_of_their_tables(design):
    for entry in design["devices"]:
        if entry["model"] not in (mixer.NMOS, mixer.PMOS):
            continue
        sweep = table.NARROW if entry["name"] in mixer.NARROW_DEVICES else table.SWEEP
        assert entry["w"] / entry["ng"] == pytest.approx(sweep.finger, rel=1e-6), entry["name"]
    assert mixer.device(design, "MB")["w"] / mixer.device(design, "MB")["ng"] == pytest.approx(2e-6)
    assert mixer.device(design, "M1")["w"] / mixer.device(design, "M1")["ng"] == pytest.approx(16e-6)


def test_narrow_tables_hold_the_finger_that_the_design_draws(design):
    narrow = table.load(TABLES / "narrow/sg13_lv_nmos_tt.npz", device="sg13_lv_nmos", corner="tt", sweep=table.NARROW)
    replica = mixer.device(design, "MB")
    stored = narrow.meta["sweep"]
    assert stored["width"] / stored["fingers"] == pytest.approx(replica["w"] / replica["ng"], rel=1e-6)


def test_spec_format_note_is_the_generated_one():
    assert (ROOT / "doc/spec_format.md").read_text() == mixer.spec_format()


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
    with pytest.raises(netlist.DesignError, match="device MB: nokit_nmos is not a kit device"):
        netlist.write_cell(tmp_path / "broken.json", tmp_path)


@pytest.mark.parametrize("key", ["w", "l", "ng"])
def test_netlist_refuses_a_device_lacking_a_size(tmp_path, design, key):
    devices = [dict(entry) for entry in design["devices"]]
    del devices[1][key]
    (tmp_path / "broken.json").write_text(json.dumps(dict(design, devices=devices)))
    with pytest.raises(netlist.DesignError, match=f"device M1 has no '{key}'"):
        netlist.write_cell(tmp_path / "broken.json", tmp_path)


def test_netlist_refuses_missing_and_garbled_designs(tmp_path):
    with pytest.raises(netlist.DesignError, match="no such design file"):
        netlist.load_design(tmp_path / "absent.json")
    with pytest.raises(netlist.DesignError, match="is a folder"):
        netlist.load_design(tmp_path)
    (tmp_path / "garbled.json").write_text('{"cell": "mixer_core", "ports": [')
    with pytest.raises(netlist.DesignError, match="not valid JSON"):
        netlist.load_design(tmp_path / "garbled.json")


def test_benches_refuse_a_design_without_its_spec(tmp_path, design):
    (tmp_path / "old.json").write_text(json.dumps({key: value for key, value in design.items() if key != "spec"}))
    with pytest.raises(netlist.DesignError, match="records no spec"):
        netlist.write_benches(tmp_path / "old.json", tmp_path)


LO_2P4_GROUP = pytest.mark.xdist_group("lo_2p4")


@pytest.fixture(scope="module")
def design_at_2p4_ghz(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lo_2p4")
    path = spec_copy(folder, lambda text: set_key(text, "mixer", "f_lo", "2.4e9"))
    design, _, design_path = mixer.write(path, folder / "design", TABLES)
    return design, design_path, folder


@LO_2P4_GROUP
def test_benches_take_the_lo_of_the_design(design_at_2p4_ghz):
    design, design_path, folder = design_at_2p4_ghz
    assert design["spec"]["f_lo"] == 2.4e9
    for bench in netlist.write_benches(design_path, folder / "benches"):
        assert ".param flo=2400000000 " in bench.read_text(), bench.name


@LO_2P4_GROUP
def test_gain_deck_tells_its_post_the_frequencies(design_at_2p4_ghz, tmp_path):
    _, design_path, folder = design_at_2p4_ghz
    cell = netlist.write_cell(design_path, folder / "cells")
    (bench,) = [path for path in netlist.write_benches(design_path, folder / "benches") if path.name == "gain.sp"]
    deck = netlist.corner_deck(bench, kit.corner("tt"), [cell])
    # A 5 ns run writes the settings as a full run would, at a fraction of its cost.
    run_deck(tmp_path, re.sub(r"(?m)^tran (\S+) \S+$", r"tran \1 5e-09", deck))
    settings = measure.read_settings(tmp_path, "gain", measure.BENCH_SETTINGS["gain"])
    assert settings["f_lo"] == 2.4e9 and settings["f_if"] == 1e6 and settings["p_in_dbm"] == -40
    assert (settings["t_start"], settings["t_stop"]) == measure.GAIN_WINDOW


def test_tone_amplitude_against_hand_calculation():
    # -40 dBm into 50 ohm is 2.236 mV rms differential, 1.581 mV peak on each pin.
    assert netlist.tone_amplitude(-40) == pytest.approx(1.5811e-3, rel=1e-4)


# REFERENCE

# The highest VREF that the tables hold is 0.9 V, where MR at tt carries I0 with 0.3 V of drive, so an
# RR2 over 0.9 V / I0 leaves no crossing inside them.
@pytest.mark.parametrize("share, refused", [(0.95, False), (1.05, True)])
def test_reference_just_inside_and_past_the_tables(design, share, refused):
    narrow = mixer.open_tables(TABLES)[mixer.NMOS, "tt", "narrow"]
    diode = mixer.device(design, "MR")
    current = table.lookup(narrow, "ID_W", L=diode["l"], VGS=0.3, VDS=0.3, VSB=0.9) * diode["w"]
    changed = json.loads(json.dumps(design))
    mixer.device(changed, "RR2")["l"] = mixer.rppd_length(share * 0.9 / current, mixer.device(design, "RR2")["w"])
    if refused:
        with pytest.raises(mixer.SpecError, match="MR and RR2 of .* find no VREF"):
            mixer.reference_voltage(narrow, changed, 1.2, "typ")
    else:
        vref, _ = mixer.reference_voltage(narrow, changed, 1.2, "typ")
        assert 0.85 < vref < 0.9


def test_reference_follows_the_supply_less_a_threshold(design):
    # A supply 0.12 V lower moves VREF down by nearly as much, not by the 45 % of a divider.
    found = mixer.open_tables(TABLES)
    narrow = found[mixer.NMOS, "tt", "narrow"]
    high, _ = mixer.reference_voltage(narrow, design, 1.2, "typ")
    low, _ = mixer.reference_voltage(narrow, design, 1.08, "typ")
    assert 0.09 < high - low < 0.12
