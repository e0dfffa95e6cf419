import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from gmid import kit, measure, netlist
from gmid.sweep import simulate

ROOT = Path(__file__).resolve().parent.parent
F_LO = 2.4e9


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    # The test sets the twotone keys itself rather than rely on those of the committed design.
    design = json.loads((ROOT / "design/mixer.json").read_text())
    design["spec"]["f_lo"] = F_LO
    design["spec"]["bench"].update(f_if2=1.1e6, twotone_tone_dbm=-25.0)
    folder = tmp_path_factory.mktemp("lo_2p4")
    (folder / "mixer.json").write_text(json.dumps(design))
    return {path.stem: path for path in netlist.write_benches(folder / "mixer.json", folder / "benches")}


def test_benches_written(benches):
    assert list(benches) == ["op", "gain", "twotone"]


def test_twotone_deck_takes_the_lo_and_both_tones(benches):
    text = benches["twotone"].read_text()
    assert ".param flo=2400000000 " in text
    assert re.search(r"(?m)^\.param .*fif1=1000000 fif2=1100000$", text)

    # -25 dBm into 50 ohm is 17.78 mV peak differential, 8.891 mV on each pin
    assert re.search(r"(?m)^\.param pin=-25 arf=0\.0088914$", text)
    for pin, sign in (("P", ""), ("N", "-")):
        assert f"VRF{pin}1 RF{pin} RF{pin}_MID sin(0 {{{sign}arf}} {{flo+fif1}} 0 0 {{360*(flo+fif1)*torigin}})" in text
        assert f"VRF{pin}2 RF{pin}_MID 0 sin(0 {{{sign}arf}} {{flo+fif2}} 0 0 {{360*(flo+fif2)*torigin}})" in text
    assert ".param torigin=0" in text.splitlines()


def test_rf_benches_take_their_own_setting(benches):
    twotone, gain = benches["twotone"].read_text().splitlines(), benches["gain"].read_text().splitlines()
    assert twotone[1] == ".option reltol=1e-05"
    assert "tran 1.5e-11 1.1e-05" in twotone
    assert not [line for line in gain if "reltol" in line]
    assert "tran 1e-11 1.2e-06" in gain


@pytest.mark.parametrize("bench, saved", [("op", "i(vdd) i(vbias) v(outp) v(outn) v(xdut.vref)"),
                                          ("gain", "v(rfp) v(rfn) v(outp) v(outn)"),
                                          ("twotone", "v(rfp) v(rfn) v(outp) v(outn)")])
def test_deck_saves_only_what_its_post_reads(benches, bench, saved):
    lines = benches[bench].read_text().splitlines()
    control = lines.index(".control")
    (save,) = [index for index, line in enumerate(lines) if line.startswith("save ")]
    (tran,) = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert control < save < tran
    assert lines[save] == f"save {saved}"


def short_run(folder, text):
    folder.mkdir()
    # A 5 ns run writes the settings and the waveforms as a full run would, at a fraction of its cost.
    (folder / "deck.sp").write_text(re.sub(r"(?m)^tran (\S+) \S+$", r"tran \1 5e-09", text))
    simulate(folder / "deck.sp")
    return folder


def test_twotone_deck_on_the_schematic(benches, tmp_path):
    deck = netlist.corner_deck(benches["twotone"], kit.corner("tt"), [ROOT / "cells/mixer_core.spice"])
    folder = short_run(tmp_path / "saved", deck)
    settings = measure.read_settings(folder, "twotone", measure.BENCH_SETTINGS["twotone"])
    assert settings == {"f_lo": F_LO, "f_if1": 1e6, "f_if2": 1.1e6, "p_in_dbm": -25,
                        "t_start": measure.TWOTONE_WINDOW[0], "t_stop": measure.TWOTONE_WINDOW[1], "slices": 1}

    # pins in antiphase, each with both tones
    time, waves = measure.read_waves(folder / "twotone.txt", ("rf", "out"))
    expected = 2 * netlist.tone_amplitude(-25) * sum(np.sin(2 * math.pi * (F_LO + f_if) * time) for f_if in (1e6, 1.1e6))
    assert np.max(np.abs(waves["rf"] - expected)) < 1e-6

    # The save line leaves the written waveforms as they were.
    plain = short_run(tmp_path / "plain", re.sub(r"(?m)^save .*\n", "", deck))
    assert (plain / "twotone.txt").read_text() == (folder / "twotone.txt").read_text()


# OPERATING POINT OF THE RF BENCHES

@pytest.mark.parametrize("bench", ["gain", "twotone"])
@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_operating_point_converges_without_gmin_stepping(bench, corner, tmp_path):
    deck = netlist.corner_deck(ROOT / f"benches/mixer/{bench}.sp", kit.corner(corner), [ROOT / "cells/mixer_core.spice"])
    deck = deck.replace("\n.control\n", "\n.option klu\n.control\n", 1)
    deck = re.sub(r"(?m)^tran .*$", "op", deck)
    deck = re.sub(r"(?m)^(print|wrdata) .*\n", "", deck)
    (tmp_path / "deck.sp").write_text(deck)
    log = simulate(tmp_path / "deck.sp")
    assert not re.search(r"singular matrix|gmin stepping|source stepping", log, re.IGNORECASE)


def test_starting_guess_holds_the_ports_at_the_predicted_bias(benches):
    design = json.loads((ROOT / "design/mixer.json").read_text())
    vgs = max(design["predicted"][name]["vgs_input_v"] for name in kit.CORNERS) + netlist.GUESS_ABOVE
    drop = design["spec"]["vdd"] - design["predicted"]["tt"]["vocm_v"]
    for bench in ("gain", "twotone"):
        text = benches[bench].read_text()
        assert f".nodeset v(IBIAS)={vgs:.4g} v(OUTP)={{vdd-{drop:.3g}}} v(OUTN)={{vdd-{drop:.3g}}}" in text
    assert ".nodeset" not in benches["op"].read_text()


def test_starting_guess_refuses_a_design_without_its_bias():
    with pytest.raises(netlist.DesignError, match="predicted bias of a corner"):
        netlist.starting_guess({"spec": {"vdd": 1.2}})


@pytest.mark.parametrize("highest", ["tt", "ss_hot"])
def test_starting_guess_takes_the_highest_replica_voltage_of_the_corners(highest):
    predicted = {name: {"vgs_input_v": 0.6, "vocm_v": 0.5} for name in kit.CORNERS}
    predicted[highest]["vgs_input_v"] = 0.65
    lines = netlist.starting_guess({"predicted": predicted, "spec": {"vdd": 1.2}})
    assert lines[-1] == ".nodeset v(IBIAS)=0.69 v(OUTP)={vdd-0.7} v(OUTN)={vdd-0.7}"
