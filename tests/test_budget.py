from pathlib import Path

import pytest

from gmid import budget, kit
from gmid.sweep import SweepError, check_log

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = {"cg_db": 13.0, "iip3_dbm": 0.5, "im2_dbv": -130.0}


def result(**change):
    return dict(REFERENCE, **change)


# ACCEPTANCE OF A STEP

@pytest.mark.parametrize("change, expected", [
    ({"cg_db": 13.049}, True),
    ({"cg_db": 13.051}, False),
    ({"cg_db": 12.951}, True),
    ({"cg_db": 12.949}, False),
    ({"iip3_dbm": 0.799}, True),
    ({"iip3_dbm": 0.801}, False),
    ({"iip3_dbm": 0.201}, True),
    ({"iip3_dbm": 0.199}, False),
    ({"im2_dbv": -120.01}, True),
    ({"im2_dbv": -120.0}, False),
    ({"im2_dbv": -119.99}, False),
])
def test_step_holds_each_tolerance_of_the_twotone_study(change, expected):
    assert budget.holds(result(**change), REFERENCE, "twotone") is expected


def test_gain_bench_is_held_to_the_gain_alone():
    assert budget.holds(result(iip3_dbm=5.0, im2_dbv=-90.0), REFERENCE, "gain") is True
    assert budget.holds(result(cg_db=13.06), REFERENCE, "gain") is False


@pytest.mark.parametrize("order", [(10e-12, 20e-12, 30e-12), (30e-12, 20e-12, 10e-12)])
def test_largest_holding_step_in_either_order(order):
    verdicts = {10e-12: result(), 20e-12: result(iip3_dbm=0.7), 30e-12: result(iip3_dbm=0.9)}
    results = [verdicts[step] for step in order]
    assert budget.largest_holding(list(order), results, REFERENCE, "twotone") == 20e-12


def test_no_holding_step_gives_none():
    assert budget.largest_holding([20e-12, 40e-12], [result(cg_db=14), result(im2_dbv=-100)], REFERENCE, "twotone") is None


def test_a_result_without_a_figure_is_not_taken_as_holding():
    with pytest.raises(KeyError):
        budget.holds({"cg_db": 13.0, "iip3_dbm": 0.5}, REFERENCE, "twotone")


# DECKS AND NETLISTS

def test_deck_sets_the_largest_step_and_the_reference_options():
    bench = ROOT / "benches/mixer/twotone.sp"
    cells = [ROOT / "cells/mixer_core.spice"]
    plain = budget.deck(bench, kit.corner("tt"), cells, 20e-12)
    tight = budget.deck(bench, kit.corner("tt"), cells, budget.REFERENCE_STEP, reference=True)
    assert "tran 2e-11 1.1e-05 0 2e-11" in plain.splitlines()
    assert budget.REFERENCE_OPTIONS not in plain
    assert "tran 5e-12 1.1e-05 0 5e-12" in tight.splitlines()
    assert budget.REFERENCE_OPTIONS in tight.splitlines()


def test_deck_without_a_plain_tran_line_is_refused(tmp_path):
    bench = tmp_path / "odd.sp"
    bench.write_text("odd bench\n.control\ntran 1e-11 1e-6 0 1e-11\n.endc\n.end\n")
    with pytest.raises(budget.BudgetError, match="one tran line"):
        budget.deck(bench, kit.corner("tt"), [], 20e-12)


def test_transistors_count_fingers_of_a_schematic_and_lines_of_an_extracted_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt core A B VSS\nXM1 A B VSS VSS sg13_lv_nmos w=48u l=0.5u ng=3\n"
                         "XM2 B A VSS VSS sg13_lv_pmos w=16u l=0.13u ng=1\nXR1 A B VSS rppd w=1u l=5u\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt core A B VSS\nX0 A B VSS VSS sg13_lv_nmos w=16u l=0.5u\n"
                         "X1 A B VSS VSS sg13_lv_nmos w=16u l=0.5u\nR0 A B 3.2\nC0 A VSS 1f\n.ends\n")
    assert budget.transistors(schematic) == 4
    assert budget.transistors(extracted) == 2


def test_missing_netlist_fails(tmp_path, capsys):
    assert budget.main(["cost", str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


# LOGS

def test_singular_first_operating_point_passes_once_gmin_stepping_converged():
    log = ("Warning: singular matrix:  check node n.xdut.xm6.nsg13_lv_nmos#NOI\n\nNote: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n")
    assert "singular" not in budget.recovered(log)


def test_singular_matrix_without_recovery_still_fails(tmp_path):
    log = "Warning: singular matrix:  check node n.xdut.xm6.nsg13_lv_nmos#NOI\n\nNote: Starting dynamic gmin stepping\n"
    assert "singular matrix" in budget.recovered(log)
    with pytest.raises(SweepError, match="singular matrix"):
        check_log(budget.recovered(log), tmp_path / "deck.sp", 0)
