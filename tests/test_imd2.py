import math
from pathlib import Path

import pytest

from gmid import imd2, kit, netlist, study
from gmid.imd2 import Mismatch, ModelError
from gmid.size import mixer
from pools import ngspice_workers

ROOT = Path(__file__).resolve().parent.parent
DESIGN = netlist.load_design(ROOT / "design/mixer.json")

# Transconductor of the committed core at tt, from design/mixer.json
GM, G2, DIVIDER, DELIVERED = 5.10062e-3, 1.37466e-2, 0.966052, 0.962424


@pytest.fixture(scope="module")
def found():
    return mixer.open_tables(ROOT / "build/tables")


# IIP2 CONSTANT

def test_constant_against_hand_calculation():
    # 4 * 0.962424 * 5.10062e-3 / (pi * 0.966052 * 1.37466e-2) = 0.47041, -6.550 dB, and the pins'
    # 20 log10(a) + 16.021 dBm puts the constant at +9.47 dBm.
    assert imd2.constant_dbm(GM, G2, DIVIDER, DELIVERED) == pytest.approx(9.471, abs=0.005)
    assert imd2.PIN_DBM_OF_AMPLITUDE == pytest.approx(16.0206, abs=1e-4)


def test_constant_agrees_with_the_thesis_form_of_eq_4_65():
    # The thesis gives the differential gate amplitude 8 gm / (eta_nom pi g2 Delta) with eta_nom = 0.5
    # and Delta = 2 eps, which is twice our gate amplitude 4 gm / (pi g2 eps).
    epsilon = 0.01
    delta = 2 * epsilon
    differential = 8 * GM / (0.5 * math.pi * G2 * delta)
    power_dbm = 10 * math.log10(differential ** 2 / 2 / 50 / 1e-3)
    assert imd2.iip2_dbm(epsilon, GM, G2, 1.0, 1.0) == pytest.approx(power_dbm, abs=1e-9)


def test_iip2_falls_20_db_per_decade_and_6_db_per_doubling():
    first = imd2.iip2_dbm(1e-3, GM, G2, DIVIDER, DELIVERED)
    assert first - imd2.iip2_dbm(1e-2, GM, G2, DIVIDER, DELIVERED) == pytest.approx(20.0, abs=1e-9)
    assert first - imd2.iip2_dbm(2e-3, GM, G2, DIVIDER, DELIVERED) == pytest.approx(6.0206, abs=1e-4)
    assert imd2.iip2_dbm(-1e-3, GM, G2, DIVIDER, DELIVERED) == pytest.approx(first)
    assert imd2.iip2_dbm(0.0, GM, G2, DIVIDER, DELIVERED) == math.inf


def test_mismatch_for_50_and_70_dbm_lies_a_decade_apart():
    constant = imd2.constant_dbm(GM, G2, DIVIDER, DELIVERED)
    for target in (50.0, 70.0):
        epsilon = 10 ** ((constant - target) / 20)
        assert imd2.iip2_dbm(epsilon, GM, G2, DIVIDER, DELIVERED) == pytest.approx(target)
    assert 10 ** ((constant - 50) / 20) == pytest.approx(10 * 10 ** ((constant - 70) / 20))
    assert 10 ** ((constant - 50) / 20) == pytest.approx(9.4e-3, rel=0.01)


@pytest.mark.parametrize("gm, g2, divider, delivered", [(0.0, G2, DIVIDER, DELIVERED), (GM, 0.0, DIVIDER, DELIVERED),
                                                         (GM, G2, -1.0, DELIVERED), (GM, G2, DIVIDER, 0.0)])
def test_constant_refuses_a_meaningless_transconductor(gm, g2, divider, delivered):
    with pytest.raises(ModelError, match="the IIP2 constant needs"):
        imd2.constant_dbm(gm, g2, divider, delivered)


# EFFECTIVE MISMATCH

@pytest.mark.parametrize("mismatch, expected", [
    (Mismatch(duty_p=1e-3), 1e-3),
    (Mismatch(duty_n=2e-3), 2e-3),
    (Mismatch(sources=3e-3), -3e-3),
    (Mismatch(duty_p=1e-3, duty_n=-1e-3, g2=0.1), 0.05 * 2e-3),
    (Mismatch(duty_p=-1e-3, duty_n=1e-3, g2=0.1), -0.05 * 2e-3),
    (Mismatch(duty_p=1e-3, duty_n=-1e-3, amplitude=0.02), 0.02 * 2e-3),
    (Mismatch(g2=0.1, amplitude=0.02, current=0.05), 0.0),
])
def test_effective_mismatch_terms(mismatch, expected):
    assert imd2.effective(mismatch) == pytest.approx(expected, abs=1e-15)


def test_static_mismatch_takes_the_current_and_not_the_second_order_mismatch():
    mismatch = Mismatch(duty_p=1e-3, duty_n=-1e-3, g2=0.4, current=0.1, sources=2e-3)
    assert imd2.effective_static(mismatch) == pytest.approx(0.05 * 2e-3 - 2e-3)
    assert imd2.effective(mismatch) == pytest.approx(0.2 * 2e-3 - 2e-3)


@pytest.mark.parametrize("epsilon, g2, sign", [(1e-3, G2, -1), (-1e-3, G2, 1), (1e-3, -G2, 1), (0.0, G2, 0)])
def test_imd2_sign(epsilon, g2, sign):
    assert imd2.imd2_sign(epsilon, g2) == sign


def test_static_offset_of_a_weak_source_on_outp_pulls_outp_low():
    # 0.5 % less current from the OUTP source, 0.58 mA branches and 1349 ohm: -3.91 mV.
    offset = imd2.static_offset_v(Mismatch(sources=-5e-3), 0.58e-3, 1349.0)
    assert offset == pytest.approx(-5e-3 * 0.58e-3 * 1349.0)


# KNOWN OFFSETS

@pytest.mark.parametrize("device, field, sign", [("M3", "duty_p", 1), ("M4", "duty_p", -1), ("M5", "duty_n", -1),
                                                 ("M6", "duty_n", 1)])
def test_switch_duty_of_the_pulse_lo(device, field, sign):
    # 10 mV on one switch, 30 ps edges at 1.2 V: each crossing moves 0.125 ps, four of them 0.5 ps of
    # the 500 ps period.
    mismatch = imd2.switch_duty(device, 0.01, 30e-12, 1.2, 2e9)
    assert getattr(mismatch, field) == pytest.approx(sign * 1e-3)
    assert imd2.effective(mismatch) == pytest.approx(sign * 1e-3)


def test_switch_duty_refuses_another_device():
    with pytest.raises(ModelError, match="M7 is not a switch"):
        imd2.switch_duty("M7", 0.01, 30e-12, 1.2, 2e9)


@pytest.mark.parametrize("device, sign", [("M7", -1), ("M8", 1)])
def test_weak_source_mismatch_against_its_gm_over_id(found, device, sign):
    predicted = DESIGN["predicted"]["tt"]
    mismatch = imd2.offset_mismatch(DESIGN, found, "tt", device, 1e-3)

    # A 1 mV higher threshold takes gm/ID times 1 mV off the current, 0.48 % at gm/ID 4.8.
    source = imd2.devices_of(DESIGN)[device]
    pmos = found["sg13_lv_pmos", "tt"]
    gm_id = float(mixer.tables.evaluate(pmos, "GM_ID", source["l"], predicted["vsg_source_v"],
                                        1.2 - predicted["vocm_v"], 0.0))
    assert mismatch.sources == pytest.approx(sign * gm_id * 1e-3, rel=0.02)
    assert mismatch.duty_p == mismatch.duty_n == 0


def test_input_offset_gives_no_imd2_without_switch_mismatch(found):
    mismatch = imd2.offset_mismatch(DESIGN, found, "tt", "M1", 1e-2)
    assert mismatch.current < 0 and mismatch.g2 != 0
    assert imd2.effective(mismatch) == 0
    assert imd2.prediction(DESIGN, found, "tt", "M1", 1e-2)["iip2_dbm"] == math.inf


def test_offset_on_an_unknown_or_passive_device_is_refused(found):
    with pytest.raises(ModelError, match="no device M99"):
        imd2.offset_mismatch(DESIGN, found, "tt", "M99", 1e-3)
    with pytest.raises(ModelError, match="neither a switch"):
        imd2.offset_mismatch(DESIGN, found, "tt", "M13", 1e-3)


def test_unknown_corner_is_refused(found):
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        imd2.offset_mismatch(DESIGN, found, "nokit", "M3", 1e-3)


# KNOWN MISMATCH ON THE SCHEMATIC

# The runs take the short proxy of the twotone bench, whose IIP2 agreed with the twotone bench's
# within 0.7 dB in each case of the study in the IIP2 note.
CORNERS = list(kit.CORNERS)

MODEL_MISSES = {
    ("tt", "M3"): "the switch offset's IMD2 arises in the switching pair itself; the simulated IIP2 lies about 27 dB "
                  "under the direct leakage of the transconductor's IMD2",
    ("ss_hot", "M3"): "the simulated IIP2 lies 26 to 28 dB under the model, with the opposite sign, since the core's "
                      "common-mode IMD2 changes sign at ss_hot",
    ("ff_cold", "M3"): "the simulated IIP2 lies about 25 dB under the direct leakage of the transconductor's IMD2",
    ("ss_hot", "M7"): "the common-mode IMD2 that the sources carry comes from the quad and the sources and changes sign "
                      "at ss_hot, so the model reads 15 dB high with the wrong sign",
    ("ff_cold", "M7"): "the model reads 2.0 to 2.1 dB high, since the transconductor's g2 that it takes does not set "
                       "the common-mode IMD2",
    ("tt", "M7"): "the model reads 4.6 dB high at the 0.5 mV offset, +62.2 against +57.6 dBm in the run, on the core "
                  "whose VREF follows the threshold; the cause is not found",
}
SLOPE_MISSES = {
    ("ss_hot", "M3"): "the switch's IMD2 grows faster than its offset at ss_hot, 21.2 dB over the decade",
    ("ff_cold", "M3"): "the IMD2 of the smaller offset lies under the run's floor at ff_cold on the core whose VREF "
                       "follows the threshold, so the run gives no slope",
}
STATIC_MISSES = {
    (corner, "M3"): "direct leakage of the pulse LO gives 30 to 60 % of the simulated offset; the on-resistance "
                    "that the offset raises adds indirect leakage, which the model leaves out"
    for corner in CORNERS
}


def known_runs(corner, device):
    """Marks of the tests that read the offset runs of one corner and device, which share an xdist group."""
    return [pytest.mark.xdist_group(f"imd2_{corner}_{device}"), pytest.mark.bench_runs(len(study.OFFSETS[device]))]


def cases(misses, devices=("M3", "M7")):
    params = []
    for corner in CORNERS:
        for device in devices:
            marks = known_runs(corner, device)
            if (corner, device) in misses:
                marks.append(pytest.mark.xfail(raises=AssertionError, strict=True, reason=misses[corner, device]))
            params.append(pytest.param(corner, device, marks=marks))
    return params


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    found = {}

    def rows(corner, device, sizes=None):
        """The runs of one corner and device at each offset of SIZES, or of OFFSETS, started by the first test
        of this worker that reads them."""
        sizes = tuple(sizes or study.OFFSETS[device])
        if (corner, device, sizes) not in found:
            found[corner, device, sizes] = study.known_mismatch(
                ROOT / "design/mixer.json", ROOT / "cells/mixer_core.spice", [corner], "proxy",
                tmp_path_factory.mktemp(f"imd2_{corner}_{device}"), ngspice_workers(len(sizes)), ROOT / "build/tables",
                offsets={device: sizes})
        return found[corner, device, sizes]

    return rows


@pytest.mark.parametrize("corner, device", cases(MODEL_MISSES))
def test_model_iip2_within_2_db_of_the_run_with_its_sign(known, corner, device):
    for row in known(corner, device):
        run, model = row["simulated"], row["model"]
        assert run["resolved"], run["notes"]
        assert abs(run["iip2_dbm"] - model["iip2_dbm"]) <= 2.0, (row["delvto_v"], run["iip2_dbm"], model["iip2_dbm"])
        assert run["sign"] == model["sign"], (row["delvto_v"], run["phase_deg"])


@pytest.mark.parametrize("corner, device", cases(SLOPE_MISSES))
def test_iip2_falls_20_db_over_the_decade_of_offset(known, corner, device):
    small, large = known(corner, device)
    assert large["delvto_v"] == pytest.approx(10 * small["delvto_v"])
    assert small["simulated"]["resolved"] and large["simulated"]["resolved"]
    assert small["model"]["iip2_dbm"] - large["model"]["iip2_dbm"] == pytest.approx(20.0, abs=0.1)
    assert small["simulated"]["iip2_dbm"] - large["simulated"]["iip2_dbm"] == pytest.approx(20.0, abs=1.0)


# Each offset of the input device is a test of its own, so that xdist spreads their runs.
@pytest.mark.bench_runs(1)
@pytest.mark.parametrize("corner, delvto", [(corner, delvto) for corner in CORNERS for delvto in study.OFFSETS["M1"]])
def test_input_offset_leaves_the_imd2_under_the_runs_floor(known, corner, delvto):
    (row,) = known(corner, "M1", [delvto])
    assert row["model"]["iip2_dbm"] == math.inf
    assert not row["simulated"]["resolved"], (row["delvto_v"], row["simulated"]["iip2_dbm"])
    assert "is a bound" in row["simulated"]["notes"][0]


@pytest.mark.parametrize("corner, device", cases(STATIC_MISSES))
def test_static_offset_within_a_fifth_of_the_run(known, corner, device):
    for row in known(corner, device):
        assert row["model"]["offset_v"] == pytest.approx(row["simulated"]["offset_v"], rel=0.2), row["delvto_v"]
