import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gmid import measure, slices
from gmid.measure import MeasureError
from gmid.slices import Slice, SliceError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 0.5e-9


# PLAN

def test_plan_of_the_twotone_window():
    pieces = slices.plan(1e-6, 11e-6, 4, 0.4e-6, 0.1e-6, PERIOD)
    assert [piece.origin for piece in pieces] == pytest.approx([0.6e-6, 3.1e-6, 5.6e-6, 8.1e-6])
    assert [piece.begin for piece in pieces] == pytest.approx([1e-6, 3.5e-6, 6e-6, 8.5e-6])
    assert [piece.end for piece in pieces] == pytest.approx([3.5e-6, 6e-6, 8.5e-6, 11e-6])
    assert [piece.stop for piece in pieces] == pytest.approx([3.6e-6, 6.1e-6, 8.6e-6, 11e-6])


def test_plan_refuses_a_start_between_lo_periods():
    with pytest.raises(SliceError, match="not a whole number of LO periods"):
        slices.plan(1e-6, 11e-6, 4, 0.4e-6 + 0.1e-9, 0.1e-6, PERIOD)


@pytest.mark.parametrize("overlap, refused", [(2.4999e-6, False), (2.5e-6, True), (0.0, True)])
def test_plan_refuses_an_overlap_that_does_not_fit(overlap, refused):
    if refused:
        with pytest.raises(SliceError, match="does not fit"):
            slices.plan(1e-6, 11e-6, 4, 0.4e-6, overlap)
    else:
        assert len(slices.plan(1e-6, 11e-6, 4, 0.4e-6, overlap)) == 4


def test_one_slice_is_the_whole_window_after_its_early_start():
    (piece,) = slices.plan(1e-6, 11e-6, 1, 0.4e-6, 0.1e-6, PERIOD)
    assert (piece.origin, piece.begin, piece.end, piece.stop) == pytest.approx((0.6e-6, 1e-6, 11e-6, 11e-6))


# DECKS

def test_slice_deck_moves_the_origin_the_span_and_the_count():
    text = (ROOT / "benches/mixer/twotone.sp").read_text()
    piece = Slice(2, 5.6e-6, 6e-6, 8.5e-6, 8.6e-6)
    deck = slices.slice_deck(text, piece, "/run/header.spice", "/run/cells.spice", 4)
    lines = deck.splitlines()
    assert lines[0].endswith(", slice 2")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param torigin=5.6e-06" in lines
    assert ".csparam slices=4" in lines
    step = next(line.split()[1] for line in text.splitlines() if line.startswith("tran "))
    assert f"tran {step} 3e-06 4e-07 {step}" in lines
    assert lines[lines.index(f"tran {step} 3e-06 4e-07 {step}") + 1] == slices.ITERATIONS_LINE


@pytest.mark.parametrize("line, message", [
    (".param torigin=0", "torigin"),
    (".csparam slices=1", "slices=1"),
    ("tran ", "tran STEP STOP"),
])
def test_slice_deck_refuses_a_bench_without_its_hooks(line, message):
    text = "\n".join(kept for kept in (ROOT / "benches/mixer/twotone.sp").read_text().splitlines()
                     if not kept.startswith(line))
    with pytest.raises(SliceError, match=message):
        slices.slice_deck(text, Slice(0, 0.6e-6, 1e-6, 3.5e-6, 3.6e-6), "h", "n", 4)


# JOINS

def wave(time, offset=0.0):
    return 1e-3 * np.sin(2 * math.pi * 1e6 * time) + 2e-4 * np.cos(2 * math.pi * 3.3e6 * time + 0.4) + offset


def parts_of(pieces, offsets, seed=5):
    generator = np.random.default_rng(seed)
    parts = []
    for piece, offset in zip(pieces, offsets):
        grid = np.arange(piece.origin, piece.stop + 0.5e-9, 1e-9)
        grid = np.concatenate([grid[:1], np.sort(grid[1:-1] + generator.uniform(-0.3e-9, 0.3e-9, len(grid) - 2)),
                               [piece.stop]])
        grid = grid[grid >= piece.begin - 1e-15]
        grid[0] = piece.begin
        parts.append((grid, {"rf": wave(grid), "out": wave(grid, offset)}))
    return parts


def test_join_measures_a_step_planted_at_one_join():
    pieces = slices.plan(1e-6, 5e-6, 4, 0.4e-6, 0.1e-6, PERIOD)
    time, rf, out, steps = slices.join(pieces, parts_of(pieces, [0.0, 0.0, 40e-6, 40e-6]))
    assert steps == pytest.approx([0.0, -40e-6, 0.0], abs=1e-9)
    assert time[0] == pytest.approx(1e-6) and time[-1] == pytest.approx(5e-6)
    assert np.all(np.diff(time) > 0)
    assert out[time < 2.9e-6] == pytest.approx(wave(time[time < 2.9e-6]), abs=1e-12)
    assert out[time > 3.1e-6] == pytest.approx(wave(time[time > 3.1e-6], 40e-6), abs=1e-12)


def test_join_without_steps_matches_the_unsliced_wave():
    pieces = slices.plan(1e-6, 5e-6, 4, 0.4e-6, 0.1e-6, PERIOD)
    time, rf, out, steps = slices.join(pieces, parts_of(pieces, [0.0] * 4))
    assert steps == pytest.approx([0.0] * 3, abs=1e-9)
    assert out == pytest.approx(wave(time), abs=1e-12)


def test_read_slice_refuses_a_short_slice(tmp_path):
    piece = Slice(0, 0.6e-6, 1e-6, 3.5e-6, 3.6e-6)
    local = np.linspace(0.4e-6, 2.95e-6, 200)
    np.savetxt(tmp_path / "twotone.txt", np.column_stack([local, wave(local), local, wave(local)]))
    with pytest.raises(SliceError, match="short of"):
        slices.read_slice(tmp_path, piece)


# POST OF A JOINED RUN

def joined_folder(tmp_path, steps, places=None, count=4):
    from tests.test_measure import FLOOR_TONES, out_tones, twotone_run
    folder = twotone_run(tmp_path / "run", out_tones() + FLOOR_TONES, slices=count)
    places = [3.5e-6, 6e-6, 8.5e-6][:count - 1] if places is None else places
    (folder / "twotone.joins").write_text(json.dumps({"steps_v": steps, "at_s": places}) + "\n")
    return folder


def test_joins_add_their_bound_to_the_floor(tmp_path):
    from tests.test_measure import FLOOR_DBV
    floor = 10 ** (FLOOR_DBV / 20)
    folder = joined_folder(tmp_path, [0.0, 3 * floor, 0.0])
    figures = measure.twotone_figures(folder, notes=[])

    # A step at the middle of the window puts 2 d / pi into the 100 kHz bin.
    assert figures["floor_dbv"] == pytest.approx(measure.dbv(floor * (1 + 6 / math.pi)), abs=0.02)
    assert figures["join_step_uv"] == pytest.approx(3e6 * floor)


@pytest.mark.parametrize("steps", [[2e-6, -5e-6, 0.0], [-5e-6, 2e-6, 0.0]])
def test_join_bound_sums_every_join_by_its_place(tmp_path, steps):
    settings = {"slices": 4, "t_start": 1e-6, "t_stop": 11e-6}
    folder = joined_folder(tmp_path, steps)
    bound, found = measure.join_floor(folder, settings)
    weights = {3.5e-6: math.sin(math.pi / 4), 6e-6: 1.0}
    expected = 2 / math.pi * sum(abs(step) * weights[place] for step, place in zip(steps, (3.5e-6, 6e-6)))
    assert bound == pytest.approx(expected)
    assert max(map(abs, found)) == pytest.approx(5e-6)


def test_a_step_past_the_im2_margin_makes_the_iip2_a_bound(tmp_path):
    from tests.test_measure import FLOOR_DBV, FLOOR_TONES, out_tones, twotone_run
    margin = measure.TWOTONE_MARGINS_DB["im2"]
    im2 = FLOOR_DBV + margin + 3.0
    for name, step in (("clear", 0.0), ("buried", 10 ** (FLOOR_DBV / 20))):
        folder = twotone_run(tmp_path / name, out_tones(im2=im2) + FLOOR_TONES, slices=4)
        (folder / "twotone.joins").write_text(json.dumps({"steps_v": [0.0, step, 0.0], "at_s": [3.5e-6, 6e-6, 8.5e-6]}))
        notes = []
        figures = measure.twotone_figures(folder, notes=notes)
        assert ("im2_dbv" in figures) is (name == "clear")
        assert bool(notes) is (name == "buried")


@pytest.mark.parametrize("case, message", [
    ("missing", "no joins file"),
    ("garbled", "garbled joins file"),
    ("short", "2 steps for a run of 4 slices"),
    ("outside", "outside the window"),
    ("count", "declares 2.5 slices"),
])
def test_post_refuses_broken_joins(tmp_path, case, message):
    if case == "count":
        folder = joined_folder(tmp_path, [0.0], count=2.5, places=[6e-6])
    else:
        folder = joined_folder(tmp_path, [0.0, 1e-6, 0.0])
    if case == "missing":
        (folder / "twotone.joins").unlink()
    elif case == "garbled":
        (folder / "twotone.joins").write_text('{"steps_v": [0.0, "x"')
    elif case == "short":
        (folder / "twotone.joins").write_text(json.dumps({"steps_v": [0.0, 1e-6], "at_s": [3.5e-6, 6e-6]}))
    elif case == "outside":
        (folder / "twotone.joins").write_text(json.dumps({"steps_v": [0.0, 1e-6, 0.0], "at_s": [3.5e-6, 6e-6, 12e-6]}))
    with pytest.raises(MeasureError, match=message):
        measure.twotone_figures(folder, notes=[])


# RUN OF A SMALL CIRCUIT

SMALL_BENCH = """small sliced bench
.param flo=100000000 tedge=1e-10
VLOP LOP 0 pulse(0 1 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
.param torigin=0
VRF RF 0 sin(0 1m {flo+1e6} 0 0 {360*(flo+1e6)*torigin})
XDUT RF LOP OUT small
.csparam f_lo={flo}
.csparam t_start=1e-06
.csparam t_stop=5e-06
.csparam slices=1
.control
save v(rf) v(out)
tran 1e-10 5e-06
print f_lo t_start t_stop slices > twotone.settings
wrdata twotone.txt v(rf) v(out)
.endc
.end
"""

SMALL_CELL = """.subckt small RF LO OUT
R1 RF MID 1k
S1 MID OUT LO 0 sw
.model sw sw vt=0.5 vh=0.1 ron=100 roff=1meg
C1 OUT 0 10p
R2 OUT 0 10k
.ends
"""


def test_sliced_run_of_a_small_circuit_matches_the_whole_run(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(SMALL_BENCH)
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text(SMALL_CELL)
    whole = tmp_path / "whole"
    slices.run_slices([SMALL_BENCH.replace("small sliced bench", f"small sliced bench\n.include {tmp_path}/cells.spice")],
                      whole)
    steps = slices.sliced_run(bench, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 4, 0.4e-6, 0.1e-6)
    assert len(steps) == 3 and max(map(abs, steps)) < 1e-7

    time, waves = measure.read_waves(tmp_path / "twotone.txt", ("rf", "out"))
    reference_time, reference = measure.read_waves(whole / "slice0/twotone.txt", ("rf", "out"))
    joined = measure.tone(time, waves["out"], 1e6, 1e-6, 5e-6)
    unsliced = measure.tone(reference_time, reference["out"], 1e6, 1e-6, 5e-6)
    assert abs(joined - unsliced) < 1e-3 * abs(unsliced)
    assert json.loads((tmp_path / "twotone.joins").read_text())["at_s"] == pytest.approx([2e-6, 3e-6, 4e-6])
    settings = measure.read_settings(tmp_path, "twotone", ("f_lo", "t_start", "t_stop", "slices"))
    assert settings["slices"] == 4


def test_a_failing_slice_fails_the_run(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(SMALL_BENCH.replace("XDUT RF LOP OUT small", "XDUT RF LOP OUT missing_cell"))
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text(SMALL_CELL)
    with pytest.raises(Exception, match="ngspice failed"):
        slices.sliced_run(bench, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 4, 0.4e-6, 0.1e-6)


def test_command_needs_the_sign_off_environment(tmp_path):
    done = subprocess.run([sys.executable, "-m", "gmid.slices", str(ROOT / "benches/mixer/twotone.sp")],
                          capture_output=True, text=True, cwd=ROOT, env={"PATH": "/usr/bin:/bin",
                                                                         "PYTHONPATH": str(ROOT)})
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
