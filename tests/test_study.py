import math
import re
from pathlib import Path

import numpy as np
import pytest

from gmid import measure, study

ROOT = Path(__file__).resolve().parent.parent
CELL = (ROOT / "cells/mixer_core.spice").read_text()
VALUES = {"i_branch": 5.8e-4, "gm": 5.1e-3, "v_tail": 0.45, "i_source": 5.8e-4}


def instances(text):
    return {line.split()[0].upper() for line in text.splitlines() if line.split() and line[0] in "XBVIxbvi"}


# VARIANTS

def test_variants_start_with_the_real_core_and_cover_every_choice():
    found = study.variants()
    assert found[0] == ()
    assert len(found) == 2 ** len(study.PARTS) == len(set(found))
    assert study.label(()) == "transconductor+quad+load"
    assert study.label(study.PARTS) == "none"


@pytest.mark.parametrize("part", study.PARTS)
def test_an_ideal_part_replaces_exactly_its_own_devices(part):
    text = study.variant_cell(CELL, (part,), VALUES, 0.528)
    kept = instances(text)
    for name in study.REPLACED[part]:
        assert name not in kept
    others = {name for other in study.PARTS if other != part for name in study.REPLACED[other]}
    assert others <= kept
    assert text.rstrip().endswith(".ends mixer_core")


def test_ideal_transconductor_is_linear_around_the_bias():
    (line, _) = study.ideal_lines("transconductor", VALUES, 0.528)
    assert line == "BM1 TP VSS I={0.00058 + 0.0051*(v(GP)-v(IBIAS))}"


def test_ideal_quad_steers_each_tail_to_the_outputs_that_the_real_switches_reach():
    lines = study.ideal_lines("quad", VALUES, 0.528)
    # M3 OUTN LOP TP, M4 OUTP LON TP, M5 OUTP LOP TN, M6 OUTN LON TN
    assert "BM3 OUTN VSS I={-i(VTP)*v(LOP)/vdd}" in lines
    assert "BM4 OUTP VSS I={-i(VTP)*v(LON)/vdd}" in lines
    assert "BM5 OUTP VSS I={-i(VTN)*v(LOP)/vdd}" in lines
    assert "BM6 OUTN VSS I={-i(VTN)*v(LON)/vdd}" in lines


def test_ideal_load_holds_the_midpoint_at_the_output_common_mode():
    lines = study.ideal_lines("load", VALUES, 0.528)
    assert "VCM CM VSS 0.528" in lines
    assert "IM7 VDD OUTP 0.00058" in lines and "IM8 VDD OUTN 0.00058" in lines


def test_core_without_a_replaced_device_is_refused():
    broken = "\n".join(line for line in CELL.splitlines() if not line.startswith("XM5 "))
    with pytest.raises(study.StudyError, match="lacks XM5"):
        study.variant_cell(broken, ("quad",), VALUES, 0.528)


def test_unknown_part_is_refused():
    with pytest.raises(study.StudyError, match="unknown part"):
        study.ideal_lines("mirror", VALUES, 0.528)


def test_bias_averages_both_lo_states():
    points = {"M1": {"LOP high": {"ids": 1.0, "gm": 2.0, "vds": 0.4}, "LOP low": {"ids": 3.0, "gm": 4.0, "vds": 0.6}},
              "M7": {"LOP high": {"ids": 5.0}, "LOP low": {"ids": 7.0}}}
    assert study.bias(points) == {"i_branch": 2.0, "gm": 3.0, "v_tail": 0.5, "i_source": 6.0}


# IM3 OF A RUN

def twotone_folder(folder, first, second):
    """A run whose output holds IM3 tones of the given amplitudes at 2 f1 - f2 and 2 f2 - f1."""
    f_lo, f_if1, f_if2 = 2e9, 1e6, 1.1e6
    start, stop = measure.TWOTONE_WINDOW
    time = np.arange(0.0, stop + 1e-12, 1e-9)
    out = (0.1 * np.cos(2 * math.pi * f_if1 * time) + 0.1 * np.cos(2 * math.pi * f_if2 * time)
           + first * np.cos(2 * math.pi * (2 * f_if1 - f_if2) * time)
           + second * np.cos(2 * math.pi * (2 * f_if2 - f_if1) * time))
    rf = np.zeros_like(time)
    np.savetxt(Path(folder, "twotone.txt"), np.column_stack([time, rf, time, out]))
    values = {"f_lo": f_lo, "f_if1": f_if1, "f_if2": f_if2, "p_in_dbm": -25, "t_start": start, "t_stop": stop, "slices": 1}
    Path(folder, "twotone.settings").write_text("\n".join(f"{key} = {value:.12e}" for key, value in values.items()) + "\n")


@pytest.mark.parametrize("first, second", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_im3_is_the_larger_tone_in_either_order(tmp_path, first, second):
    twotone_folder(tmp_path, first, second)
    assert abs(study.im3(tmp_path)) == pytest.approx(3e-4, rel=1e-3)


def test_im3_of_a_run_without_waves_is_refused(tmp_path):
    twotone_folder(tmp_path, 1e-4, 2e-4)
    Path(tmp_path, "twotone.txt").unlink()
    with pytest.raises(measure.MeasureError):
        study.im3(tmp_path)


# KNOWN MISMATCH RUNS

DESIGN = ROOT / "design/mixer.json"


@pytest.mark.parametrize("angle, sign", [(0.0, 1), (44.9, 1), (-45.0, 1), (180.0, -1), (-135.0, -1), (135.1, -1)])
def test_phasor_sign_near_0_or_180_degrees(angle, sign):
    assert study.phasor_sign(1e-6 * np.exp(1j * math.radians(angle))) == sign


@pytest.mark.parametrize("angle", [45.1, 90.0, -134.9, -90.0])
def test_phasor_between_is_refused(angle):
    with pytest.raises(study.StudyError, match="has no sign"):
        study.phasor_sign(1e-6 * np.exp(1j * math.radians(angle)))


def test_offset_lines_shift_and_print_the_kit_devices_threshold():
    design = study.netlist.load_design(DESIGN)
    assert study.offset_lines(design, "M3", 1e-3) == ["alter @n.xdut.xm3.nsg13_lv_nmos[delvto]=0.001",
                                                      "print @n.xdut.xm3.nsg13_lv_nmos[delvto] > offset.txt"]
    assert study.offset_lines(design, "M7", 5e-4)[0] == "alter @n.xdut.xm7.nsg13_lv_pmos[delvto]=0.0005"
    with pytest.raises(study.StudyError, match="no device M99"):
        study.offset_lines(design, "M99", 1e-3)


@pytest.mark.parametrize("text, message", [
    (None, "did not print the device's delvto"),
    ("@n.xdut.xm3.nsg13_lv_nmos = x\n", "did not print the device's delvto"),
    ("@n.xdut.xm3.nsg13_lv_nmos[delvto] = 2.000000e-03\n", "applied delvto = 0.002 V where 0.001 V was asked for"),
])
def test_an_offset_that_did_not_reach_the_core_is_refused(tmp_path, text, message):
    if text is not None:
        (tmp_path / "offset.txt").write_text(text)
    with pytest.raises(study.StudyError, match=re.escape(message)):
        study.read_offset(tmp_path, 1e-3)


def test_applied_offset_is_read_back(tmp_path):
    (tmp_path / "offset.txt").write_text("@n.xdut.xm3.nsg13_lv_nmos[delvto] = 1.000000000e-03\n")
    assert study.read_offset(tmp_path, 1e-3) == pytest.approx(1e-3)


def test_proxy_bench_holds_whole_periods_in_its_short_window():
    design = study.netlist.load_design(DESIGN)
    text = study.stimulus_bench(design, "proxy")
    assert ".param ibias=5e-05 fif1=10000000 fif2=11000000" in text
    assert ".csparam t_start=5e-07" in text and ".csparam t_stop=1.5e-06" in text
    assert "tran 1.5e-11 1.5e-06" in text
    for frequency in (1e6, 9e6, 10e6, 11e6, 12e6, 3e6, 4e6, 5e6):
        assert measure.whole_periods(frequency, 1e-6)
    assert study.stimulus_bench(design, "twotone") == (ROOT / "benches/mixer/twotone.sp").read_text().replace(
        "gmid bench from mixer.json", "gmid.study from the design")
    with pytest.raises(study.StudyError, match="unknown stimulus 'noise'"):
        study.stimulus_bench(design, "noise")


def test_ammeters_sit_between_each_drain_and_its_output():
    text = study.ammeter_cell(CELL)
    assert "XM3 D3 LOP TP VSS sg13_lv_nmos" in text and "VA3 OUTN D3 0" in text
    assert "XM4 D4 LON TP VSS sg13_lv_nmos" in text and "VA4 OUTP D4 0" in text
    assert "XM7 D7 PG VDD VDD sg13_lv_pmos" in text and "VA7 D7 OUTP 0" in text
    assert "VA8 D8 OUTN 0" in text
    assert text.rstrip().endswith(".ends mixer_core")


def test_ammeter_cell_refuses_a_core_without_a_device_or_with_a_drain_elsewhere():
    broken = "\n".join(line for line in CELL.splitlines() if not line.startswith("XM6 "))
    with pytest.raises(study.StudyError, match="lacks XM6"):
        study.ammeter_cell(broken)
    moved = CELL.replace("XM7 OUTP PG", "XM7 OUTN PG")
    with pytest.raises(study.StudyError, match="XM7 has its drain on OUTN, not on OUTP"):
        study.ammeter_cell(moved)


def test_imd2_phasor_and_static_offset_of_a_run(tmp_path):
    twotone_folder(tmp_path, 1e-4, 2e-4)
    time_values = np.loadtxt(tmp_path / "twotone.txt")
    time, out = time_values[:, 0], time_values[:, 3]
    out = out + 2e-3 - 5e-6 * np.cos(2 * math.pi * 1e5 * time)
    np.savetxt(tmp_path / "twotone.txt", np.column_stack([time, time_values[:, 1], time, out]))
    phasor = study.imd2_phasor(tmp_path)
    assert abs(phasor) == pytest.approx(5e-6, rel=1e-3) and study.phasor_sign(phasor) == -1
    assert study.static_offset(tmp_path) == pytest.approx(2e-3, rel=1e-3)


def parts_run(folder, floor):
    """A probe file whose IMD2 parts are known, with FLOOR in the 300 kHz bin of M3, M7, PG and the tail.

    Each part then holds FLOOR or half of it at 300 kHz, since M3 and M7 enter no part together."""
    twotone_folder(folder, 1e-4, 2e-4)
    time = np.loadtxt(folder / "twotone.txt")[:, 0]
    envelope = np.cos(2 * math.pi * 1e5 * time)
    bin_300k = floor * np.cos(2 * math.pi * 3e5 * time)

    # M3 to M6 draw 10, 30, 20 and 5 nA of IMD2, M7 and M8 deliver 22 and 18 nA, PG moves by -50 uV.
    levels = {"XM3": 10e-9, "XM4": 30e-9, "XM5": 20e-9, "XM6": 5e-9, "XM7": 22e-9, "XM8": 18e-9}
    columns = [0.3e-3 + level * envelope + (bin_300k if name in ("XM3", "XM7") else 0) for name, level in levels.items()]
    columns += [0.43 - 50e-6 * envelope + bin_300k, 0.42 + bin_300k]
    np.savetxt(folder / "parts.txt", np.column_stack([value for column in columns for value in (time, column)]))


def test_parts_of_the_imd2_currents_at_each_output(tmp_path):
    parts_run(tmp_path, 1e-12)
    found = study.parts(tmp_path, 2.8e-3)
    assert found["core_cm"]["phasor"].real == pytest.approx(0.5 * (50e-9 + 15e-9), rel=1e-3)
    assert found["core_difference"]["phasor"].real == pytest.approx(50e-9 - 15e-9, rel=1e-3)
    assert found["sources_difference"]["phasor"].real == pytest.approx(4e-9, rel=1e-3)
    assert found["pg"]["phasor"].real == pytest.approx(-50e-6, rel=1e-3)
    assert found["pg_current"]["phasor"].real == pytest.approx(2.8e-3 * 50e-6, rel=1e-3)
    assert all(part["resolved"] for name, part in found.items() if name != "tail")

    # The tail holds nothing at the spacing, so it stands under its floor.
    assert not found["tail"]["resolved"]


@pytest.mark.parametrize("margin_db, resolved", [(20.05, True), (19.95, False)])
def test_parts_are_held_to_the_floor_of_their_own_signal(tmp_path, margin_db, resolved):
    # The sources' difference is 4 nA, so a floor just past or short of 20 dB under it decides.
    parts_run(tmp_path, 4e-9 / 10 ** (margin_db / 20))
    found = study.parts(tmp_path, 2.8e-3)
    assert found["sources_difference"]["resolved"] is resolved


def test_parts_of_a_run_without_the_probe_file_are_refused(tmp_path):
    twotone_folder(tmp_path, 1e-4, 2e-4)
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        study.parts(tmp_path, 2.8e-3)
