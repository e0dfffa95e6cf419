import math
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
    values = {"f_lo": f_lo, "f_if1": f_if1, "f_if2": f_if2, "p_in_dbm": -25, "t_start": start, "t_stop": stop}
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
