from pathlib import Path

import pytest

from gmid import budget, kit, measure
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


# ACCURACY STUDY

def test_im2_limit_against_hand_calculation():
    # IIP2 = 2 Pin - PIM2 + CG, so +50 dBm at -20 dBm tones and 11 dB of gain gives -79 dBm, a peak of
    # sqrt(2 x 50 ohm x 10^-7.9 mW) = 35.5 uV, -89.0 dBV.
    assert measure.dbv(budget.im2_limit(-20.0, 11.0)) == pytest.approx(-89.0, abs=0.01)
    assert measure.dbv(budget.im2_limit(-25.0, 11.0)) == pytest.approx(-99.0, abs=0.01)


def proxy(cg_db=11.0, iip3_dbm=10.0, im2=1e-6, im3=(3e-5, 2e-5), bins=1e-8, pin_dbm=-25.0):
    return {"cg_db": cg_db, "iip3_dbm": iip3_dbm, "im2": im2, "im3": im3, "bins": bins, "pin_dbm": pin_dbm}


def test_errors_are_phasor_differences():
    reference = proxy(im2=1e-6, im3=(3e-5, 2e-5))
    run = proxy(im2=1e-6j, im3=(3e-5, 2e-5 + 4e-7), bins=1e-9)
    errors = budget.compare(run, reference)
    assert errors["im2_error_dbv"] == pytest.approx(measure.dbv(2 ** 0.5 * 1e-6))
    assert errors["im3_error_dbv"] == pytest.approx(measure.dbv(4e-7))
    assert errors["im2_over_bins_db"] == pytest.approx(measure.dbv(2 ** 0.5 * 1e-6) + 180)
    assert errors["im3_over_bins_db"] == pytest.approx(measure.dbv(4e-7) + 180)


def test_larger_im3_error_is_taken_in_either_order():
    reference = proxy(im3=(3e-5, 2e-5))
    for im3 in ((3e-5 + 1e-7, 2e-5 + 5e-7), (3e-5 + 5e-7, 2e-5 + 1e-7)):
        assert budget.compare(proxy(im3=im3), reference)["im3_error_dbv"] == pytest.approx(measure.dbv(5e-7))


def limit_run(error_db):
    """A run whose IM2 error lies ERROR_DB above its limit."""
    reference = proxy(im2=0.0)
    limit = budget.im2_limit(budget.IM2_RULE_TONE_DBM, 11.0) * 10 ** (-budget.IM2_ERROR_BELOW_DB / 20)
    return budget.compare(proxy(im2=limit * 10 ** (error_db / 20)), reference)


@pytest.mark.parametrize("change, expected", [
    ({"cg_db": 11.049}, True), ({"cg_db": 11.051}, False), ({"cg_db": 10.951}, True), ({"cg_db": 10.949}, False),
    ({"iip3_dbm": 10.299}, True), ({"iip3_dbm": 10.301}, False), ({"iip3_dbm": 9.701}, True), ({"iip3_dbm": 9.699}, False),
])
def test_rf_rules_on_gain_and_iip3(change, expected):
    assert budget.accurate(budget.compare(proxy(**change), proxy())) is expected


@pytest.mark.parametrize("error_db, expected", [(-0.01, True), (0.01, False)])
def test_rf_rule_on_the_im2_error(error_db, expected):
    assert budget.accurate(limit_run(error_db)) is expected


GRID = [(10e-12, 1e-3), (20e-12, 1e-4)]


@pytest.mark.parametrize("counts", [{GRID[0]: 100, GRID[1]: 200}, {GRID[0]: 200, GRID[1]: 100}])
def test_choice_is_the_cheapest_setting_that_holds_everywhere(counts):
    good = limit_run(-5.0)
    errors = {"tt": {GRID[0]: good, GRID[1]: good}, "ss_hot": {GRID[0]: good, GRID[1]: good}}
    assert budget.choose(GRID, errors, counts) == min(counts, key=counts.get)


def test_choice_skips_a_setting_that_fails_at_one_corner():
    good, bad = limit_run(-5.0), limit_run(1.0)
    errors = {"tt": {GRID[0]: good, GRID[1]: good}, "ss_hot": {GRID[0]: bad, GRID[1]: good}}
    assert budget.choose(GRID, errors, {GRID[0]: 100, GRID[1]: 200}) == GRID[1]
    errors["tt"][GRID[1]] = bad
    assert budget.choose(GRID, errors, {GRID[0]: 100, GRID[1]: 200}) is None


@pytest.mark.parametrize("excesses", [(3.0, -4.0), (-4.0, 3.0)])
def test_margin_takes_the_largest_excess_over_the_corners(excesses):
    errors = {corner: {GRID[1]: {"im2_over_bins_db": excess, "im3_over_bins_db": -30.0}}
              for corner, excess in zip(("tt", "ff_cold"), excesses)}
    found = budget.margins(GRID[1], errors)
    assert found["im2"] == pytest.approx(3.0 + measure.TWOTONE_MARGIN_DB)
    assert found["im3"] == measure.TWOTONE_MARGIN_DB


def test_iterations_are_read_from_the_log(tmp_path):
    (tmp_path / "ngspice.log").write_text("Total iterations = 12\nTransient iterations = 540088\n")
    assert budget.iterations(tmp_path) == 540088
    (tmp_path / "ngspice.log").write_text("Transient analysis time = 4.2\n")
    with pytest.raises(budget.BudgetError, match="no count of transient iterations"):
        budget.iterations(tmp_path)


@pytest.mark.parametrize("text", ["20", "20,x", "ps,1e-4"])
def test_garbled_setting_is_refused(text):
    with pytest.raises(budget.BudgetError, match="no setting of the form"):
        budget.setting_of(text)


def test_setting_snaps_to_the_grid():
    assert budget.setting_of("20,1e-4") == (20e-12, 1e-4)
    assert budget.setting_of("20,1e-4") in budget.ACCURACY_GRID


def test_deck_replaces_the_benchs_reltol_and_counts_iterations():
    bench = ROOT / "benches/mixer/twotone.sp"
    text = budget.deck(bench, kit.corner("tt"), [ROOT / "cells/mixer_core.spice"], 20e-12, reltol=3e-4)
    lines = text.splitlines()
    assert [line for line in lines if "reltol" in line] == [".option reltol=0.0003"]
    assert lines[lines.index(next(line for line in lines if line.startswith("tran "))) + 1] == budget.ITERATIONS_LINE


# COST MODEL

def test_projection_against_hand_calculation():
    # 100 s per us at the cheap setting and 200 s at the RF one: op 4.4 us, gain 4.8 us and the fault
    # 3.6 us cost 1,280 s, the twotone 4 x 11.9 us and the calib 4 x 17.4 us cost 23,440 s.
    rows, cpu, wall = budget.projection(100.0, 200.0, 8, 600.0)
    assert cpu == pytest.approx(1280 + 23440)
    assert wall == pytest.approx(600 + 24720 / 8)
    _, _, alone = budget.projection(100.0, 200.0, 1000, 0.0)
    assert alone == pytest.approx((5.5 + 3.0) * 200)


# TWOTONE STUDY

EXTRACTED = """* mixer_core, extracted by Magic
.subckt mixer_core RFP RFN LOP LON OUTP OUTN IBIAS VDD VSS
X22 OUTN__label5xt0 LOP__label2xt1 tp__a_n772_0t1 VSS__label1xt5 sg13_lv_nmos ad=5.44p pd=32.68u w=16u l=0.13u
X24 tn__a_174_0t1 LOP__label2xt0 OUTP__label4xt0 VSS__label1xt6 sg13_lv_nmos ad=5.44p pd=32.68u w=16u l=0.13u
X30 tp LOP__label2xt3 OUTN__label5xt4 VSS__label1xt7 sg13_lv_nmos ad=5.44p pd=32.68u w=16u l=0.13u
X0 OUTP__label4xt2 pg VDD__label0xt3 VDD__label0xt0 sg13_lv_pmos ad=5.44p pd=32.68u w=16u l=0.5u
X1 RFP__label12xt0 gp__a_n1616_n110t1 cap_cmim l=22.44u w=22.44u
.ends
"""


def test_extracted_fingers_are_found_by_their_nets_either_way_round(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED)
    design = netlist_design()
    assert budget.extracted_instances(design, "M3", path) == ["x22", "x30"]
    assert budget.extracted_instances(design, "M5", path) == ["x24"]
    assert budget.extracted_instances(design, "M7", path) == ["x0"]
    with pytest.raises(budget.BudgetError, match="no instance has the gate, drain and source nets of M4"):
        budget.extracted_instances(design, "M4", path)
    with pytest.raises(budget.BudgetError, match="no transistor RLP"):
        budget.extracted_instances(design, "RLP", path)


def netlist_design():
    from gmid import netlist
    return netlist.load_design(ROOT / "design/mixer.json")


def test_offset_bench_alters_every_finger_and_prints_them_back(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED)
    bench, count = budget.offset_bench(ROOT / "benches/mixer/twotone.sp", tmp_path, netlist_design(), "M3", 0.01, path)
    lines = bench.read_text().splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert count == 2
    assert lines[tran - 3:tran] == ["alter @n.xdut.x22.nsg13_lv_nmos[delvto]=0.01",
                                    "alter @n.xdut.x30.nsg13_lv_nmos[delvto]=0.01",
                                    "print @n.xdut.x22.nsg13_lv_nmos[delvto] @n.xdut.x30.nsg13_lv_nmos[delvto] > offset.txt"]


@pytest.mark.parametrize("printed, refused", [
    ("@n.xdut.x22.nsg13_lv_nmos[delvto] = 1.000000e-02\n@n.xdut.x30.nsg13_lv_nmos[delvto] = 1.000000e-02\n", False),
    ("@n.xdut.x22.nsg13_lv_nmos[delvto] = 1.000000e-02\n", True),
    ("@n.xdut.x22.nsg13_lv_nmos[delvto] = 1.000000e-02\n@n.xdut.x30.nsg13_lv_nmos[delvto] = 0.000000e+00\n", True),
    (None, True),
])
def test_applied_offsets_must_match_every_finger(tmp_path, printed, refused):
    if printed is not None:
        (tmp_path / "offset.txt").write_text(printed)
    if refused:
        with pytest.raises(budget.BudgetError, match="fingers at 0.01 V were asked for"):
            budget.applied_offsets(tmp_path, 2, 0.01)
    else:
        budget.applied_offsets(tmp_path, 2, 0.01)


def test_own_deck_keeps_the_benchs_step_and_reltol():
    text = budget.own_deck(ROOT / "benches/mixer/twotone.sp", kit.corner("tt"), ROOT / "cells/mixer_core.spice")
    bench = (ROOT / "benches/mixer/twotone.sp").read_text()
    tran = next(line for line in bench.splitlines() if line.startswith("tran "))
    lines = text.splitlines()
    assert lines[lines.index(tran) + 1] == budget.ITERATIONS_LINE
    assert [line for line in lines if "reltol" in line] == [line for line in bench.splitlines() if "reltol" in line]


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_takes_the_least_worst_iip3_error_in_either_order(order):
    settings = GRID if order == 0 else GRID[::-1]
    small, large = limit_run(-5.0), limit_run(-5.0)
    small["iip3_error_db"], large["iip3_error_db"] = 0.4, -0.9
    errors = {"tt": {GRID[0]: small, GRID[1]: limit_run(-5.0)}, "ff_cold": {GRID[0]: limit_run(-5.0), GRID[1]: large}}
    assert budget.nearest(settings, errors) == GRID[0]


def test_nearest_skips_a_setting_past_the_im2_rule():
    good, bad = limit_run(-5.0), limit_run(0.5)
    good["iip3_error_db"] = 0.9
    errors = {"tt": {GRID[0]: bad, GRID[1]: good}}
    assert budget.nearest(GRID, errors) == GRID[1]
    assert budget.nearest(GRID[:1], errors) is None


def test_run_all_takes_an_earlier_run_of_the_same_deck_only(tmp_path, monkeypatch):
    for name, text in (("same", "deck A\n"), ("changed", "deck B\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "deck.sp").write_text(text)
        (tmp_path / name / "cost.json").write_text('{"wall_s": 1.0, "cpu_s": 2.0}\n')
    fresh = []
    monkeypatch.setattr(budget, "ProcessPoolExecutor", lambda max_workers: FakePool())
    monkeypatch.setattr(budget, "run", lambda folder, text: fresh.append(Path(folder).name) or {"wall_s": 3.0, "cpu_s": 4.0})
    costs = budget.run_all([tmp_path / "same", tmp_path / "changed"], ["deck A\n", "deck C\n"], 2, reuse=True)
    assert costs == [{"wall_s": 1.0, "cpu_s": 2.0}, {"wall_s": 3.0, "cpu_s": 4.0}]
    assert fresh == ["changed"]
    fresh.clear()
    budget.run_all([tmp_path / "same"], ["deck A\n"], 1)
    assert fresh == ["same"]


class FakePool:
    def __enter__(self):
        return self

    def __exit__(self, *error):
        return False

    def map(self, function, *arguments):
        return map(function, *arguments)
