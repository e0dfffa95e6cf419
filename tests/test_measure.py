import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gmid import measure
from gmid.measure import MeasureError

F_LO = 2e9
F_IF = 1e6
P_IN_DBM = -40.0
RF_AMPLITUDE = math.sqrt(2 * measure.R_REFERENCE * 1e-3 * 10 ** (P_IN_DBM / 10))
OUT_AMPLITUDE = 14.1e-3
PACKAGE_ROOT = Path(measure.__file__).resolve().parent.parent


def write_waves(path, time, *columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def write_settings(folder, bench, **values):
    lines = [f"{name} = {value:.12e}" for name, value in values.items()]
    Path(folder, f"{bench}.settings").write_text("\n".join(lines) + "\n")


def gain_settings(folder, f_lo=F_LO, p_in_dbm=P_IN_DBM, f_if=F_IF, start=measure.GAIN_WINDOW[0], stop=measure.GAIN_WINDOW[1]):
    write_settings(folder, "gain", f_lo=f_lo, f_if=f_if, p_in_dbm=p_in_dbm, t_start=start, t_stop=stop)


def op_settings(folder, step_at=measure.OP_STEP_AT, stop=measure.OP_STOP, f_lo=F_LO):
    write_settings(folder, "op", f_lo=f_lo, t_step=step_at, t_stop=stop)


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


# WHOLE PERIODS

@pytest.mark.parametrize("cycles", [0.8, 1.8, 1.2, 0.4, 1 + 2e-6, 1 - 2e-6, 1000 + 2e-3])
def test_window_of_broken_periods_is_refused(cycles):
    assert not measure.whole_periods(1e6, cycles / 1e6)


@pytest.mark.parametrize("cycles", [1, 2, 1 + 0.5e-6, 1 - 0.5e-6, 1000 + 0.5e-3])
def test_window_of_whole_periods_is_taken(cycles):
    assert measure.whole_periods(1e6, cycles / 1e6)


@pytest.mark.parametrize("cycles", [0.8, 1.8])
def test_tone_over_a_broken_period(cycles):
    time = np.linspace(0, 2e-6, 20001)
    values = np.sin(2 * math.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.tone(time, values, 1e6, 0, cycles * 1e-6)


# NUMERICAL FLOOR

def spurs(time, frequency, offsets, levels, scale):
    return sum(scale * level * np.cos(2 * math.pi * (frequency + offset / 1e-6) * time + offset)
               for offset, level in zip(offsets, levels))


FLOOR_PATTERNS = {
    "one_sided": (1e6, (2, 3, 4, 5, 6, 7), (1, 1, 2, 3, 8, 9), 2.5),
    "dc_bin_left_out": (2e6, (2, 3, 4, 5, 6, 7), (1, 1, 2, 3, 8, 9), 2.5),
    "both_sides": (20e6, (2, 3, 4, 5, 6, 7, -2, -3, -4, -5, -6, -7), (1, 1, 1, 2, 2, 3, 4, 5, 8, 9, 9, 9), 3.5),
}


@pytest.mark.parametrize("pattern", FLOOR_PATTERNS)
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("margin_db, taken", [(20.05, True), (19.95, False)])
def test_tone_against_the_floor_beside_it(pattern, order, margin_db, taken):
    frequency, offsets, levels, median = FLOOR_PATTERNS[pattern]
    scale = 1e-5
    time = np.linspace(0, 1.5e-6, 60001)
    floor = median * scale
    amplitude = floor * 10 ** (margin_db / 20)
    values = 0.3 + amplitude * np.sin(2 * math.pi * frequency * time) + spurs(time, frequency, offsets, levels[::order], scale)
    assert measure.numerical_floor(time, values, frequency, 0.5e-6, 1.5e-6) == pytest.approx(floor, rel=1e-6)
    if taken:
        found = measure.clear_tone(time, values, frequency, 0.5e-6, 1.5e-6, "test")
        assert abs(found) == pytest.approx(amplitude, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match=re.escape(f"test tone at {frequency:g} Hz") + ".* numerical floor of .* 20 dB margin"):
            measure.clear_tone(time, values, frequency, 0.5e-6, 1.5e-6, "test")


def test_absent_tone_on_a_silent_waveform():
    time = np.linspace(0, 1.5e-6, 15001)
    with pytest.raises(MeasureError, match="-inf dBV"):
        measure.clear_tone(time, np.zeros(time.shape), 1e6, 0.5e-6, 1.5e-6, "test")


# BENCH SETTINGS

def test_settings_as_ngspice_prints_them(tmp_path):
    (tmp_path / "op.settings").write_text("f_lo = 2.400000000000e+09\n\nt_step = 8.000000000000e-07\n"
                                         "t_stop = 1.100000000000e-06\n")
    settings = measure.read_settings(tmp_path, "op", measure.BENCH_SETTINGS["op"])
    assert settings == {"f_lo": 2.4e9, "t_step": 0.8e-6, "t_stop": 1.1e-6}


GOOD_GAIN_SETTINGS = ["f_lo = 2.000000000000e+09", "f_if = 1.000000000000e+06", "p_in_dbm = -4.00000000000e+01",
                      "t_start = 2.000000000000e-07", "t_stop = 1.200000000000e-06"]

BAD_GAIN_SETTINGS = {
    "no_equals": (["f_lo 2.000000000000e+09"] + GOOD_GAIN_SETTINGS[1:], "line 1: not a name = number"),
    "unit_after_value": (GOOD_GAIN_SETTINGS[:1] + ["f_if = 1 MHz"] + GOOD_GAIN_SETTINGS[2:], "line 2: not a name = number"),
    "word_for_value": (GOOD_GAIN_SETTINGS[:2] + ["p_in_dbm = low"] + GOOD_GAIN_SETTINGS[3:], "line 3: p_in_dbm is not a number"),
    "empty_value": (GOOD_GAIN_SETTINGS[:3] + ["t_start ="] + GOOD_GAIN_SETTINGS[4:], "line 4: not a name = number"),
    "not_a_number": (GOOD_GAIN_SETTINGS[:4] + ["t_stop = nan"], "line 5: t_stop is not finite"),
    "infinite": (["f_lo = inf"] + GOOD_GAIN_SETTINGS[1:], "line 1: f_lo is not finite"),
    "missing_key": (GOOD_GAIN_SETTINGS[:2] + GOOD_GAIN_SETTINGS[3:], "no p_in_dbm"),
    "misspelt_key": (GOOD_GAIN_SETTINGS + ["f_rf = 2.001000000000e+09"], "line 6: f_rf is not a setting of the gain bench"),
    "key_of_another_bench": (GOOD_GAIN_SETTINGS + ["t_step = 8.000000000000e-07"], "line 6: t_step is not a setting"),
    "duplicate_key": (GOOD_GAIN_SETTINGS + ["f_lo = 2.400000000000e+09"], "line 6: f_lo is given twice"),
    "empty_file": ([], "no f_lo, f_if, p_in_dbm, t_start, t_stop"),
}


@pytest.fixture(scope="module")
def gain_waves_2g0(tmp_path_factory):
    return gain_waves(tmp_path_factory.mktemp("gain_2g0"), F_LO)


@pytest.fixture(scope="module")
def gain_waves_2g4(tmp_path_factory):
    return gain_waves(tmp_path_factory.mktemp("gain_2g4"), 2.4e9)


def gain_waves(folder, f_lo, out_amplitude=OUT_AMPLITUDE, f_if=F_IF, stop=measure.GAIN_WINDOW[1]):
    rng = np.random.default_rng(11)
    time = np.linspace(0, stop, round(stop / 1e-11) + 1)
    rf = RF_AMPLITUDE * np.sin(2 * math.pi * (f_lo + f_if) * time) + rng.normal(0, 1e-6, time.size)
    out = out_amplitude * np.sin(2 * math.pi * f_if * time + 1.0) + rng.normal(0, 1e-6, time.size)
    write_waves(folder / "gain.txt", time, rf, out)
    return folder / "gain.txt"


def bench_folder(folder, waves):
    folder.mkdir(exist_ok=True)
    (folder / waves.name).symlink_to(waves)
    return folder


@pytest.mark.parametrize("case", BAD_GAIN_SETTINGS)
def test_gain_refuses_bad_settings(tmp_path, gain_waves_2g0, case):
    lines, message = BAD_GAIN_SETTINGS[case]
    folder = bench_folder(tmp_path / "run", gain_waves_2g0)
    (folder / "gain.settings").write_text("".join(line + "\n" for line in lines))
    with pytest.raises(MeasureError, match=f"gain.settings.*{message}"):
        measure.gain_figures(folder)


def test_gain_without_settings(tmp_path, gain_waves_2g0):
    folder = bench_folder(tmp_path / "run", gain_waves_2g0)
    with pytest.raises(MeasureError, match="gain.settings: no settings file"):
        measure.gain_figures(folder)


def test_op_refuses_a_setting_of_the_gain_bench(tmp_path):
    (tmp_path / "op.settings").write_text("f_lo = 2e9\nt_step = 8e-7\nt_stop = 1.1e-6\nf_if = 1e6\n")
    with pytest.raises(MeasureError, match="op.settings, line 4: f_if is not a setting of the op bench"):
        measure.op_figures(tmp_path)


# GAIN FIGURE

@pytest.fixture(params=[F_LO, 2.4e9], ids=["lo_2g0", "lo_2g4"])
def gain_run(request, tmp_path, gain_waves_2g0, gain_waves_2g4):
    waves = gain_waves_2g0 if request.param == F_LO else gain_waves_2g4
    folder = bench_folder(tmp_path / "run", waves)
    gain_settings(folder, request.param)
    return folder


def test_gain_against_hand_calculation(gain_run):
    figures = measure.gain_figures(gain_run)
    assert figures["cg_db"] == pytest.approx(20 * math.log10(14.1 / 3.16228), abs=0.02)
    assert figures["pin_dbm"] == pytest.approx(-40, abs=0.02)


@pytest.mark.parametrize("written, declared", [(2.4e9, F_LO), (F_LO, 2.4e9)])
def test_gain_refuses_settings_of_another_lo(tmp_path, gain_waves_2g0, gain_waves_2g4, written, declared):
    folder = bench_folder(tmp_path / "run", gain_waves_2g0 if written == F_LO else gain_waves_2g4)
    gain_settings(folder, declared)
    with pytest.raises(MeasureError, match=re.escape(f"RF input tone at {declared + F_IF:.6g} Hz") + ".* floor"):
        measure.gain_figures(folder)


def test_gain_takes_its_window_and_intermediate_frequency_from_the_settings(tmp_path):
    gain_waves(tmp_path, 2.4e9, f_if=2e6, stop=1.1e-6)
    gain_settings(tmp_path, 2.4e9, f_if=2e6, start=0.1e-6, stop=1.1e-6)
    assert measure.gain_figures(tmp_path)["cg_db"] == pytest.approx(20 * math.log10(14.1 / 3.16228), abs=0.02)
    gain_settings(tmp_path, 2.4e9, f_if=2e6, start=0.1e-6, stop=1.0995e-6)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.gain_figures(tmp_path)


def test_gain_refuses_an_absent_output_tone(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    gain_waves(folder, F_LO, out_amplitude=0.0)
    gain_settings(folder)
    with pytest.raises(MeasureError, match="IF output tone at 1e\\+06 Hz .* floor"):
        measure.gain_figures(folder)


@pytest.mark.parametrize("offset_db, taken", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_gain_holds_the_declared_input_level(tmp_path, gain_waves_2g0, offset_db, taken):
    folder = bench_folder(tmp_path / "run", gain_waves_2g0)
    gain_settings(folder, p_in_dbm=P_IN_DBM + offset_db)
    if taken:
        assert measure.gain_figures(folder)["pin_dbm"] == pytest.approx(P_IN_DBM, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match=re.escape(f"RF input measures -40.000 dBm, {-offset_db:+.3f} dB from")):
            measure.gain_figures(folder)


def test_gain_of_a_missing_or_garbled_file(tmp_path):
    gain_settings(tmp_path)
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.gain_figures(tmp_path)
    (tmp_path / "gain.txt").write_text("0 1 0 2\n0.5 x 0.5 3\n")
    with pytest.raises(MeasureError, match="garbled"):
        measure.gain_figures(tmp_path)
    (tmp_path / "gain.txt").write_text("\n".join("%g %g" % (k, k) for k in range(40)))
    with pytest.raises(MeasureError, match="columns"):
        measure.gain_figures(tmp_path)


def test_truncated_gain_waveform(tmp_path):
    gain_settings(tmp_path)
    time = np.linspace(0, 1.1e-6, 110001)
    write_waves(tmp_path / "gain.txt", time, np.sin(2 * math.pi * (F_LO + F_IF) * time), np.sin(2 * math.pi * F_IF * time))
    with pytest.raises(MeasureError, match="short of the window"):
        measure.gain_figures(tmp_path)


# TWOTONE TONES

F_IF2 = 1.1e6
TWOTONE_DBM = -25.0


def level(dbv):
    return 10 ** (dbv / 20)


def uneven_grid(stop, shortest, longest, seed):
    """Random steps with a sample on each edge of the window, where ngspice has an LO breakpoint."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, round(1.2 * stop / (0.5 * (shortest + longest))))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.union1d(time[time < stop - shortest], [measure.TWOTONE_WINDOW[0], stop])


def tone_sum(time, tones, noise, seed):
    """Cosines of (frequency, level in dBV, phase in rad) plus white noise of the given deviation."""
    values = sum(level(dbv) * np.cos(2 * math.pi * frequency * time + phase) for frequency, dbv, phase in tones)
    return values + np.random.default_rng(seed).normal(0, noise, time.size)


def rf_tones(f_lo, first_dbm=TWOTONE_DBM, second_dbm=TWOTONE_DBM - 0.3):
    # dBV of a peak amplitude is dBm into 50 ohm less 10 dB
    return [(f_lo + F_IF, first_dbm - 10, 0.4), (f_lo + F_IF2, second_dbm - 10, -1.0)]


def out_tones(first_im3=-60.0, second_im3=-70.0, im2=-80.0):
    return [(F_IF, -20.0, 0.3), (F_IF2, -22.0, -0.8), (2 * F_IF - F_IF2, first_im3, 1.2),
            (2 * F_IF2 - F_IF, second_im3, 2.0), (F_IF2 - F_IF, im2, -2.0)]


def test_twotone_levels_and_phases_on_uneven_samples():
    start, stop = measure.TWOTONE_WINDOW
    time = uneven_grid(stop, 25e-12, 55e-12, seed=5)
    for tones in (rf_tones(F_LO), out_tones()):
        values = tone_sum(time, tones, 1e-6, seed=6)
        found = measure.tones(time, values, [frequency for frequency, _, _ in tones], start, stop)
        for (frequency, dbv, phase), amplitude in zip(tones, found):
            assert measure.dbv(amplitude) == pytest.approx(dbv, abs=0.1), frequency
            assert math.degrees(np.angle(amplitude * np.exp(-1j * phase))) == pytest.approx(0, abs=1), frequency


def test_twotone_window_must_hold_whole_periods_of_every_tone():
    time = np.linspace(0, 11e-6, 110001)
    values = np.cos(2 * math.pi * F_IF * time) + np.cos(2 * math.pi * F_IF2 * time)
    assert len(measure.tones(time, values, [F_IF, F_IF2], 1e-6, 11e-6)) == 2
    with pytest.raises(MeasureError, match=re.escape("whole periods of 1.1e+06 Hz")):
        measure.tones(time, values, [F_IF, F_IF2], 1e-6, 6e-6)


# TWOTONE FIGURES

# A 100 MHz LO keeps these waveform files small; the figures do not depend on the LO.
TWOTONE_LO = 100e6


def twotone_settings(folder, p_in_dbm=TWOTONE_DBM, f_if2=F_IF2, start=measure.TWOTONE_WINDOW[0],
                     stop=measure.TWOTONE_WINDOW[1], **values):
    values = {"f_lo": TWOTONE_LO, "f_if1": F_IF, "f_if2": f_if2, "p_in_dbm": p_in_dbm, "t_start": start, "t_stop": stop,
              "slices": 1, **values}
    write_settings(folder, "twotone", **{name: value for name, value in values.items() if value is not None})


def twotone_run(folder, outputs=None, stop=measure.TWOTONE_WINDOW[1], **settings):
    folder.mkdir(exist_ok=True)
    time = uneven_grid(stop, 0.2e-9, 0.6e-9, seed=9)
    rf = tone_sum(time, rf_tones(TWOTONE_LO), 1e-7, seed=10)
    out = tone_sum(time, out_tones() if outputs is None else outputs, 1e-7, seed=11)
    write_waves(folder / "twotone.txt", time, rf, out)
    twotone_settings(folder, **settings)
    return folder


@pytest.fixture(scope="module")
def twotone_waves(tmp_path_factory):
    return twotone_run(tmp_path_factory.mktemp("twotone")) / "twotone.txt"


@pytest.mark.parametrize("order", ["first_larger", "second_larger"])
def test_twotone_against_hand_calculation(tmp_path, order):
    first, second = (-60.0, -70.0) if order == "first_larger" else (-70.0, -60.0)
    figures = measure.twotone_figures(twotone_run(tmp_path, out_tones(first_im3=first, second_im3=second)))

    # The larger IM3 at 0.9 MHz sits beside the -20 dBV output of the -25 dBm input,
    # IIP3 = -25 + (-20 + 60) / 2 = -5 dBm. At 1.2 MHz it sits beside the -22 dBV output
    # of the -25.3 dBm input, IIP3 = -25.3 + (-22 + 60) / 2 = -6.3 dBm.
    assert figures["iip3_dbm"] == pytest.approx(-5.0 if order == "first_larger" else -6.3, abs=0.02)

    # CG = ((-20 + 35) + (-22 + 35.3)) / 2 = 14.15 dB. The -80 dBV IM2 is -70 dBm into 50 ohm,
    # IIP2 = 2 * -25.15 + 70 + 14.15 = 33.85 dBm.
    assert figures["cg2_db"] == pytest.approx(14.15, abs=0.02)
    assert figures["im2_dbv"] == pytest.approx(-80.0, abs=0.02)
    assert figures["iip2_nominal_dbm"] == pytest.approx(33.85, abs=0.05)
    assert figures["pin_dbm"] == pytest.approx(-25.15, abs=0.02)
    assert list(figures) == ["iip3_dbm", "cg2_db", "im2_dbv", "iip2_nominal_dbm", "pin_dbm", "floor_dbv"]


@pytest.mark.parametrize("order", ["first_larger", "second_larger"])
def test_twotone_takes_the_larger_im3_by_magnitude_at_quadrature_phases(tmp_path, order):
    # The larger IM3 at +pi/2 or -pi/2 has almost no real part, so a choice by the real part would take
    # the smaller tone and read the IIP3 5 dB high.
    tones = out_tones(first_im3=-60.0, second_im3=-70.0) if order == "first_larger" else \
        out_tones(first_im3=-70.0, second_im3=-60.0)
    larger = 2 if order == "first_larger" else 3
    tones[larger] = (tones[larger][0], tones[larger][1], math.pi / 2 if order == "first_larger" else -math.pi / 2)
    figures = measure.twotone_figures(twotone_run(tmp_path, tones))
    assert figures["iip3_dbm"] == pytest.approx(-5.0 if order == "first_larger" else -6.3, abs=0.02)


@pytest.mark.parametrize("declared, refused", [(-24.81, None), (-24.79, "second"), (-25.49, None), (-25.51, "first")])
def test_twotone_holds_the_declared_input_level(tmp_path, twotone_waves, declared, refused):
    folder = bench_folder(tmp_path / "run", twotone_waves)
    twotone_settings(folder, p_in_dbm=declared)
    if refused is None:
        assert measure.twotone_figures(folder)["pin_dbm"] == pytest.approx(-25.15, abs=0.02)
    else:
        with pytest.raises(MeasureError, match=f"{refused} RF input measures .* dB from the {declared:g} dBm"):
            measure.twotone_figures(folder)


# Content planted in the floor bins at 300, 400 and 500 kHz, the highest at 300 kHz
FLOOR_DBV = -120.0
FLOOR_TONES = [(3e5, FLOOR_DBV, 0.1), (4e5, FLOOR_DBV - 6, 0.7), (5e5, FLOOR_DBV - 12, -0.4)]


def test_twotone_floor_is_the_highest_of_its_bins_in_either_order(tmp_path):
    low_first = [(3e5, -131.0, 0.1), (4e5, -127.0, 0.7), (5e5, -123.0, -0.4)]
    high_first = [(3e5, -123.0, 0.1), (4e5, -127.0, 0.7), (5e5, -131.0, -0.4)]
    for name, planted in (("low_first", low_first), ("high_first", high_first)):
        folder = twotone_run(tmp_path / name, out_tones() + planted)
        assert measure.twotone_figures(folder)["floor_dbv"] == pytest.approx(-123.0, abs=0.02)


@pytest.mark.parametrize("which", ["first", "second"])
@pytest.mark.parametrize("excess_db, taken", [(0.05, True), (-0.05, False)])
def test_twotone_im3_against_the_runs_own_floor(tmp_path, which, excess_db, taken):
    margin = measure.TWOTONE_MARGINS_DB["im3"]
    level = FLOOR_DBV + margin + excess_db
    tones = out_tones(first_im3=level, second_im3=level - 3) if which == "first" else out_tones(first_im3=level - 3, second_im3=level)
    notes = []
    figures = measure.twotone_figures(twotone_run(tmp_path, tones + FLOOR_TONES), notes=notes)

    # The larger IM3 sits beside the -20 dBV output of the -25 dBm input or the -22 dBV output of the
    # -25.3 dBm input, IIP3 = Pin + (Pout - PIM3) / 2.
    first = -25.0 + (-20.0 - level) / 2
    second = -25.3 + (-22.0 - level) / 2
    assert figures["floor_dbv"] == pytest.approx(FLOOR_DBV, abs=0.02)
    if taken:
        assert figures["iip3_dbm"] == pytest.approx(first if which == "first" else second, abs=0.02)
        assert not notes
    else:
        # Both tones are held at the margin, and the lower of their intercepts is the bound.
        bound = min(-25.0 + (-20.0 - FLOOR_DBV - margin) / 2, -25.3 + (-22.0 - FLOOR_DBV - margin) / 2)
        assert figures["iip3_dbm"] == pytest.approx(bound, abs=0.02)
        assert figures["iip3_dbm"] <= (first if which == "first" else second)
        assert len(notes) == 1 and "iip3_dbm is a bound: the IIP3 is at least" in notes[0]


@pytest.mark.parametrize("excess_db, taken", [(0.05, True), (-0.05, False)])
def test_twotone_im2_against_the_runs_own_floor(tmp_path, excess_db, taken):
    margin = measure.TWOTONE_MARGINS_DB["im2"]
    im2 = FLOOR_DBV + margin + excess_db
    folder = twotone_run(tmp_path, out_tones(im2=im2) + FLOOR_TONES)
    notes = []
    figures = measure.twotone_figures(folder, notes=notes)
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=0.02)

    # The hand figure is 33.85 dBm at an IM2 of -80 dBV, and the IIP2 falls 1 dB for each dB of IM2.
    if taken:
        assert figures["im2_dbv"] == pytest.approx(im2, abs=0.02) and not notes
        assert figures["iip2_nominal_dbm"] == pytest.approx(33.85 - (im2 + 80), abs=0.05)
    else:
        bound = 33.85 - (FLOOR_DBV + margin + 80)
        assert "im2_dbv" not in figures
        assert figures["iip2_nominal_dbm"] == pytest.approx(bound, abs=0.05)
        assert figures["iip2_nominal_dbm"] < 33.85 - (im2 + 80)
        assert len(notes) == 1 and f"the IM2 at 100000 Hz is {im2:.2f} dBV, less than {margin:g} dB above the run's numerical " \
            f"floor of {FLOOR_DBV:.1f}" in notes[0]
        assert f"the IIP2 is at least {bound:.1f} dBm" in notes[0]
    figures = measure.twotone_figures(folder, floor_check=False)
    assert figures["im2_dbv"] == pytest.approx(im2, abs=0.02)
    assert "iip2_nominal_dbm" not in figures


@pytest.mark.parametrize("excess_db", [-30.0, -15.0, -0.1, 0.1, 10.0])
def test_twotone_never_prints_an_iip2_above_the_bound_of_its_floor(tmp_path, excess_db):
    margin = measure.TWOTONE_MARGINS_DB["im2"]
    folder = twotone_run(tmp_path, out_tones(im2=FLOOR_DBV + margin + excess_db) + FLOOR_TONES)
    figures = measure.twotone_figures(folder, notes=[])
    bound = 33.85 - (figures["floor_dbv"] + margin + 80)
    assert figures["iip2_nominal_dbm"] <= bound + 1e-9


def test_twotone_refuses_a_run_with_nothing_in_its_floor_bins(tmp_path):
    # An output that is exactly zero, as a broken deck can write, leaves no floor to hold any tone to.
    folder = twotone_run(tmp_path, out_tones())
    data = np.loadtxt(folder / "twotone.txt")
    np.savetxt(folder / "twotone.txt", np.column_stack([data[:, 0], data[:, 1], data[:, 0], np.zeros(len(data))]))
    with pytest.raises(MeasureError, match="nothing at all in its floor bins at 300000, 400000, 500000 Hz"):
        measure.twotone_figures(folder, notes=[])


def test_bound_without_a_list_for_notes_is_refused(tmp_path):
    folder = twotone_run(tmp_path, out_tones(im2=FLOOR_DBV) + FLOOR_TONES)
    with pytest.raises(MeasureError, match="iip2_nominal_dbm is a bound"):
        measure.twotone_figures(folder)


def test_twotone_post_prints_the_bound_with_a_note(tmp_path):
    folder = twotone_run(tmp_path, out_tones(im2=FLOOR_DBV) + FLOOR_TONES)
    done = subprocess.run([sys.executable, "-m", "gmid.measure", "twotone", str(folder)], capture_output=True, text=True,
                          cwd=PACKAGE_ROOT)
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert "im2_dbv" not in printed
    assert float(printed["iip2_nominal_dbm"]) == pytest.approx(33.85 - (FLOOR_DBV + measure.TWOTONE_MARGINS_DB["im2"] + 80),
                                                               abs=0.05)
    assert float(printed["floor_dbv"]) == pytest.approx(FLOOR_DBV, abs=0.02)
    assert "note: the IM2 at 100000 Hz" in done.stderr and "at least" in done.stderr


def test_twotone_refuses_an_if_output_under_its_floor(tmp_path):
    tones = [(F_IF, FLOOR_DBV + 19.9, 0.3)] + out_tones()[1:] + FLOOR_TONES
    with pytest.raises(MeasureError, match="first IF output tone at 1e\\+06 Hz .* run's numerical floor .* absent or buried"):
        measure.twotone_figures(twotone_run(tmp_path, tones))


def test_twotone_ignores_intermodulation_in_the_bins_beside_its_tones(tmp_path):
    # Fifth- and seventh-order products beside the IM3 tones, as a strongly driven core makes them.
    products = [(8e5, -75.0, 0.3), (1.3e6, -76.0, 0.4), (7e5, -82.0, 0.5), (1.4e6, -83.0, 0.6)]
    figures = measure.twotone_figures(twotone_run(tmp_path, out_tones() + products))
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=0.02)


# With tones n and n + 1 spacings up, 3 f_if1 - 2 f_if2 reaches the 500 kHz bin at n = 7, and no
# product under order six reaches a floor bin from n = 8.
@pytest.mark.parametrize("f_if1, f_if2, product", [(0.5e6, 0.6e6, "500000 Hz holds the product 1 f_if1 +0 f_if2 of order 1"),
                                                    (0.6e6, 0.7e6, "500000 Hz holds the product 2 f_if1 -1 f_if2 of order 3"),
                                                    (0.7e6, 0.8e6, "500000 Hz holds the product 3 f_if1 -2 f_if2 of order 5")])
def test_floor_bin_reached_by_a_low_order_product_is_refused(f_if1, f_if2, product):
    with pytest.raises(MeasureError, match=re.escape(product)):
        measure.floor_frequencies(f_if1, f_if2, 10e-6)


@pytest.mark.parametrize("f_if1, f_if2, length, bins", [(0.8e6, 0.9e6, 10e-6, [3e5, 4e5, 5e5]),
                                                         (1.0e6, 1.1e6, 10e-6, [3e5, 4e5, 5e5]),
                                                         (10e6, 11e6, 1e-6, [3e6, 4e6, 5e6])])
def test_floor_bins_reached_only_from_order_six(f_if1, f_if2, length, bins):
    assert measure.floor_frequencies(f_if1, f_if2, length) == pytest.approx(bins)


def twotone_broken(folder, waves, case):
    if case == "missing_file":
        twotone_settings(folder)
    elif case == "garbled_file":
        twotone_settings(folder)
        (folder / "twotone.txt").write_text("0 1 0 2\n0.5 x 0.5 3\n")
    elif case == "truncated_waveform":
        twotone_run(folder, stop=10.5e-6)
        twotone_settings(folder)
    elif case == "broken_periods":
        (folder / "twotone.txt").symlink_to(waves)
        twotone_settings(folder, stop=6e-6)
    elif case == "no_f_if2":
        (folder / "twotone.txt").symlink_to(waves)
        twotone_settings(folder, f_if2=None)
    elif case == "tones_collide":
        (folder / "twotone.txt").symlink_to(waves)
        twotone_settings(folder, f_if2=1.5e6)


TWOTONE_FAULTS = {
    "missing_file": "no waveform file",
    "garbled_file": "garbled",
    "truncated_waveform": "short of the window",
    "broken_periods": re.escape("whole periods of 1.011e+08 Hz"),
    "no_f_if2": "twotone.settings: no f_if2",
    "tones_collide": "do not give five separate positive output tones",
}


@pytest.mark.parametrize("case", TWOTONE_FAULTS)
def test_twotone_refuses_a_broken_run(tmp_path, twotone_waves, capsys, case):
    folder = tmp_path / "run"
    folder.mkdir()
    twotone_broken(folder, twotone_waves, case)
    with pytest.raises(MeasureError, match=TWOTONE_FAULTS[case]):
        measure.twotone_figures(folder)
    assert measure.main(["twotone", str(folder)]) == 1
    assert re.search(TWOTONE_FAULTS[case], capsys.readouterr().err)


def test_twotone_post_script(tmp_path, twotone_waves, capsys):
    folder = bench_folder(tmp_path / "run", twotone_waves)
    twotone_settings(folder)
    assert measure.main(["twotone", str(folder)]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    floor = printed.pop("floor_dbv")
    assert printed == pytest.approx({"iip3_dbm": -5.0, "cg2_db": 14.15, "im2_dbv": -80.0, "iip2_nominal_dbm": 33.85,
                                     "pin_dbm": -25.15}, abs=0.05)
    assert floor < -130
    assert measure.main(["noise", str(folder)]) == 2
    assert "gain|op|twotone" in capsys.readouterr().err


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


def test_overshoot_and_settling_against_hand_calculation():
    # A 10 mV half sine over 100 ns, then a -2 mV half sine over the next 100 ns: the response goes 2 mV past
    # its final value after a 10 mV peak, 20 %. It leaves the 2 % band of 0.2 mV for the last time where
    # 2 sin(pi t / 100 ns) falls to 0.2, 100 ns (1 - asin(0.1) / pi) = 96.81 ns into the second half sine.
    time = np.linspace(1e-6, 3e-6, 20001)
    after = time - 2e-6
    values = 0.6 + np.where((after >= 0) & (after < 100e-9), 0.01 * np.sin(math.pi * after / 100e-9), 0.0) \
        + np.where((after >= 100e-9) & (after < 200e-9), -0.002 * np.sin(math.pi * (after - 100e-9) / 100e-9), 0.0)
    response = measure.step_response(time, values, 2e-6)
    assert response["peak"] == pytest.approx(0.01, rel=1e-4)
    assert response["overshoot_pct"] == pytest.approx(20.0, abs=0.05)
    assert response["settle_s"] == pytest.approx(196.81e-9, abs=0.2e-9)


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

def op_common_mode(time, vocm, step_at):
    return vocm * np.clip(time / measure.OP_RAMP, 0, 1) + bump(time, 1, 0.3, step_at)


def op_waves(path, supply=3.2e-3, vocm=0.63, vref=0.54, step_at=measure.OP_STEP_AT, stop=measure.OP_STOP, f_lo=F_LO):
    time = np.linspace(0, stop, round(stop / 1e-11) + 1)
    ramp = np.clip(time / measure.OP_RAMP, 0, 1)
    ripple = 0.02 * np.sin(2 * math.pi * f_lo * time)
    common = op_common_mode(time, vocm, step_at) + 0.005 * np.sin(2 * math.pi * 2 * f_lo * time)
    # The reference carries LO ripple of its own, which the post must average out as for the outputs.
    reference = vref * ramp + 0.01 * np.sin(2 * math.pi * f_lo * time)
    write_waves(path / "op.txt", time, (supply - 50e-6) * ramp, 50e-6 * ramp, common + ripple, common - ripple, reference)


@pytest.mark.parametrize("f_lo, step_at", [(F_LO, measure.OP_STEP_AT), (F_LO, 0.7e-6), (2.4e9, measure.OP_STEP_AT)])
def test_op_figures_against_hand_calculation(tmp_path, f_lo, step_at):
    op_waves(tmp_path, supply=3.2e-3, vocm=0.63, vref=0.54, step_at=step_at, f_lo=f_lo)
    op_settings(tmp_path, step_at=step_at, f_lo=f_lo)
    figures = measure.op_figures(tmp_path)
    assert figures["core_ma"] == pytest.approx(3.2, abs=1e-6)
    assert figures["vocm_err_mv"] == pytest.approx((0.63 - 0.54) * 1e3, abs=0.05)

    # ripple-free response
    time = np.linspace(0, measure.OP_STOP, 110001)
    expected = measure.step_response(time, op_common_mode(time, 0.63, step_at), step_at)
    assert expected["overshoot_pct"] > 5
    assert figures["overshoot_pct"] == pytest.approx(expected["overshoot_pct"], abs=0.1)
    assert figures["settle_ns"] == pytest.approx(expected["settle_s"] * 1e9, abs=2)


def test_common_mode_error_takes_its_sign_from_the_output_against_vref(tmp_path):
    op_waves(tmp_path, vocm=0.50, vref=0.53)
    op_settings(tmp_path)
    assert measure.op_figures(tmp_path)["vocm_err_mv"] == pytest.approx(-30, abs=0.05)


def test_op_run_short_of_its_stop_time(tmp_path):
    op_waves(tmp_path)
    op_settings(tmp_path, stop=measure.OP_STOP + 0.1e-6)
    with pytest.raises(MeasureError, match="short of the window"):
        measure.op_figures(tmp_path)


def test_op_post_script_refuses_a_missing_file(tmp_path, capsys):
    assert measure.main(["op", str(tmp_path)]) == 1
    assert "op.settings: no settings file" in capsys.readouterr().err
    op_settings(tmp_path)
    assert measure.main(["op", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err
    assert measure.main(["noise", str(tmp_path)]) == 2


# POST SCRIPTS AS SIGN-OFF RUNS THEM

@pytest.fixture(scope="module")
def run_folder(tmp_path_factory, gain_waves_2g0):
    folder = bench_folder(tmp_path_factory.mktemp("run"), gain_waves_2g0)
    gain_settings(folder)
    op_waves(folder)
    op_settings(folder)
    return folder


def post(arguments, cwd, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "PYTHONPATH")}
    environment["PYTHONPATH"] = str(PACKAGE_ROOT)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "gmid.measure", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures_printed(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


@pytest.mark.parametrize("bench", ["op", "gain"])
def test_post_reads_the_run_folder_from_signoff(tmp_path, run_folder, bench):
    done = post([bench], cwd=tmp_path, signoff_dir=run_folder)
    printed = figures_printed(done)
    expected = measure.op_figures(run_folder) if bench == "op" else measure.gain_figures(run_folder)
    assert printed.keys() == expected.keys()
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("bench", ["op", "gain"])
def test_post_folder_argument_wins_over_signoff(tmp_path, run_folder, bench):
    empty = tmp_path / "empty"
    empty.mkdir()
    done = post([bench, str(run_folder)], cwd=tmp_path, signoff_dir=empty)
    assert set(figures_printed(done)) == {"op": {"core_ma", "vocm_err_mv", "overshoot_pct", "settle_ns"},
                                          "gain": {"cg_db", "pin_dbm"}}[bench]


@pytest.mark.parametrize("bench", ["op", "gain"])
def test_post_without_a_run_folder(tmp_path, bench):
    done = post([bench], cwd=tmp_path)
    assert done.returncode == 1
    assert done.stderr.startswith("error: ") and f"{bench}.settings: no settings file" in done.stderr
    assert "Traceback" not in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("arguments", [["noise"], [], ["gain", "a", "b"]], ids=["unknown", "none", "too_many"])
def test_post_with_a_wrong_bench(tmp_path, run_folder, arguments):
    done = post(arguments, cwd=tmp_path, signoff_dir=run_folder)
    assert done.returncode == 2
    assert done.stderr.startswith("usage: ") and "Traceback" not in done.stderr
    assert done.stdout == ""


def test_schematic_studies_keep_the_least_margin(tmp_path):
    # An IM2 25 dB over its floor is a figure at the studies' 20 dB and a bound at the bench's margin.
    folder = twotone_run(tmp_path, out_tones(im2=FLOOR_DBV + 25.0) + FLOOR_TONES)
    assert measure.STUDY_MARGINS_DB["im2"] < 25.0 < measure.TWOTONE_MARGINS_DB["im2"]
    assert "im2_dbv" in measure.twotone_figures(folder, notes=[], margins=measure.STUDY_MARGINS_DB)
    assert "im2_dbv" not in measure.twotone_figures(folder, notes=[])
