import math

import numpy as np
import pytest

from gmid import measure
from gmid.measure import MeasureError

F_LO = 2e9


def write_waves(path, time, *columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


# TONE LEVELS

@pytest.mark.parametrize("amplitude", [1e-3, 0.2])
def test_tone_level_of_a_synthetic_sine(amplitude):
    time = np.linspace(0, 2e-6, 40001)
    values = amplitude * np.sin(2 * math.pi * 1e6 * time + 0.3) + 0.01 * np.sin(2 * math.pi * 7e6 * time)
    found = measure.tone(time, values, 1e6, 0.5e-6, 1.5e-6)
    assert 20 * math.log10(abs(found) / amplitude) == pytest.approx(0, abs=0.1)


def test_tone_on_uneven_samples():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, 1.5e-6], rng.uniform(0, 1.5e-6, 600000)]))
    values = 3e-3 * np.cos(2 * math.pi * 2.001e9 * time)
    found = measure.tone(time, values, 2.001e9, 0.5e-6, 1.5e-6)
    assert 20 * math.log10(abs(found) / 3e-3) == pytest.approx(0, abs=0.1)


def test_window_must_hold_whole_periods():
    time = np.linspace(0, 2e-6, 20001)
    values = np.sin(2 * math.pi * 1e6 * time)
    measure.tone(time, values, 1e6, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.tone(time, values, 1e6, 0.5e-6, 1.5e-6 + 1e-9)


def test_window_past_the_end_of_the_waveform():
    time = np.linspace(0, 1.5e-6, 15001)
    values = np.sin(2 * math.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="short of the window"):
        measure.tone(time, values, 1e6, 0.5e-6 + 1e-9, 1.5e-6 + 1e-9)


def test_sampling_just_past_the_limit():
    frequency = 1e6
    dense = np.linspace(0, 2e-6, 18)
    measure.tone(dense, np.sin(2 * math.pi * frequency * dense), frequency, 0, 2e-6)
    sparse = np.linspace(0, 2e-6, 16)
    with pytest.raises(MeasureError, match="too sparse"):
        measure.tone(sparse, np.sin(2 * math.pi * frequency * sparse), frequency, 0, 2e-6)


# GAIN FIGURE

def test_gain_against_hand_calculation(tmp_path):
    time = np.linspace(0, 1.2e-6, 480001)
    rf = 3.1623e-3 * np.sin(2 * math.pi * (F_LO + 1e6) * time)
    out = 14.1e-3 * np.sin(2 * math.pi * 1e6 * time + 1.0)
    write_waves(tmp_path / "gain.txt", time, rf, out)
    figures = measure.gain_figures(tmp_path)
    assert figures["cg_db"] == pytest.approx(20 * math.log10(14.1 / 3.1623), abs=0.02)
    assert figures["pin_dbm"] == pytest.approx(-40, abs=0.02)


def test_gain_of_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.gain_figures(tmp_path)
    (tmp_path / "gain.txt").write_text("0 1 0 2\n0.5 x 0.5 3\n")
    with pytest.raises(MeasureError, match="garbled"):
        measure.gain_figures(tmp_path)
    (tmp_path / "gain.txt").write_text("\n".join("%g %g" % (k, k) for k in range(40)))
    with pytest.raises(MeasureError, match="columns"):
        measure.gain_figures(tmp_path)


def test_truncated_gain_waveform(tmp_path):
    time = np.linspace(0, 1.1e-6, 440001)
    write_waves(tmp_path / "gain.txt", time, np.sin(2 * math.pi * (F_LO + 1e6) * time), np.sin(2 * math.pi * 1e6 * time))
    with pytest.raises(MeasureError, match="short of the window"):
        measure.gain_figures(tmp_path)


# STEP RESPONSE

def bump(time, sign, ring, at=2e-6):
    after = np.clip(time - at, 0, None)
    shape = np.exp(-after / 20e-9) - np.exp(-after / 5e-9)
    tail = ring * np.exp(-after / 60e-9) * np.sin(2 * math.pi * after / 200e-9)
    return sign * 0.01 * (shape - tail) * (time >= at)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_picks_the_larger_excursion_in_either_sense(sign):
    time = np.linspace(1e-6, 3e-6, 20001)
    response = measure.step_response(time, 0.6 + bump(time, sign, 0.0), 2e-6)
    assert np.sign(response["peak"]) == sign
    assert response["overshoot_pct"] < 1
    assert 50e-9 < response["settle_s"] < 200e-9


def test_overshoot_of_a_ringing_response():
    time = np.linspace(1e-6, 3e-6, 20001)
    plain = measure.step_response(time, 0.6 + bump(time, 1, 0.0), 2e-6)
    ringing = measure.step_response(time, 0.6 + bump(time, 1, 1.0), 2e-6)
    assert ringing["overshoot_pct"] > plain["overshoot_pct"] + 5
    assert ringing["settle_s"] > plain["settle_s"]


def test_response_that_does_not_settle():
    time = np.linspace(1e-6, 3e-6, 20001)
    values = 0.6 + 0.01 * np.sin(2 * math.pi * time / 100e-9) * (time >= 2e-6)
    with pytest.raises(MeasureError, match="does not settle"):
        measure.step_response(time, values, 2e-6)


def test_step_with_nothing_after_it():
    time = np.linspace(1e-6, 2e-6, 1001)
    with pytest.raises(MeasureError, match="too few samples"):
        measure.step_response(time, np.full(time.shape, 0.6), 2e-6)


# OP FIGURES

def op_waves(path, supply=3.2e-3, vocm=0.63, vdd=1.2):
    time = np.linspace(0, measure.OP_STOP, 110001)
    ramp = np.clip(time / measure.OP_RAMP, 0, 1)
    ripple = 0.02 * np.sin(2 * math.pi * F_LO * time)
    common = vocm * ramp + bump(time, 1, 0.3, measure.OP_STEP_AT)
    write_waves(path / "op.txt", time, (supply - 50e-6) * ramp, 50e-6 * ramp, vdd * ramp, common + ripple, common - ripple)


def test_op_figures_against_hand_calculation(tmp_path):
    op_waves(tmp_path, supply=3.2e-3, vocm=0.63)
    figures = measure.op_figures(tmp_path)
    assert figures["core_ma"] == pytest.approx(3.2, abs=1e-6)
    assert figures["vocm_err_mv"] == pytest.approx((0.63 - 0.52 * 1.2) * 1e3, abs=0.05)
    assert figures["overshoot_pct"] > 5
    assert 50 < figures["settle_ns"] < 600


def test_op_post_script_refuses_a_missing_file(tmp_path, capsys):
    assert measure.main(["op", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err
    assert measure.main(["noise", str(tmp_path)]) == 2
