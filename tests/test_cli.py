import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gmid import cli
from spec_text import set_key

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs/mixer.toml"
DESIGN = ROOT / "design/mixer.json"


def gmid(*args, cwd=ROOT):
    """The tool run as the Makefile runs it, from the repository's own code."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "gmid.cli", *map(str, args)], cwd=cwd, capture_output=True, text=True,
                          env=environment)


def refused(done, message):
    assert done.returncode == 1, done.stdout + done.stderr
    assert message in done.stderr
    assert "Traceback" not in done.stderr


# COMMAND LINE

def test_every_argument_has_a_help_text():
    parser = cli.build_parser()
    (commands,) = [action for action in parser._actions if action.dest == "command"]
    for name, command in commands.choices.items():
        for action in command._actions:
            if action.dest != "help":
                assert action.help, f"gmid {name} {action.dest}"


def test_every_out_names_a_folder():
    parser = cli.build_parser()
    (commands,) = [action for action in parser._actions if action.dest == "command"]
    for name, command in commands.choices.items():
        (out,) = [action for action in command._actions if action.dest == "out"]
        assert out.default.startswith("build/") and not Path(out.default).suffix, name
        assert "folder" in out.help, name


def test_gmid_is_on_path():
    found = shutil.which("gmid")
    assert found, "gmid is not on PATH; make install puts it there"
    done = subprocess.run([found, "--help"], capture_output=True, text=True)
    assert done.returncode == 0 and "tables" in done.stdout and "spec-format" in done.stdout


# DEFAULTS

def test_size_netlist_and_bench_write_under_build_by_default(tmp_path):
    for name in ("specs", "build"):
        (tmp_path / name).mkdir()
    shutil.copy(SPEC, tmp_path / "specs/mixer.toml")
    (tmp_path / "build/tables").symlink_to(ROOT / "build/tables")
    for command in (["size", "specs/mixer.toml"], ["netlist"], ["bench"], ["spec-format"]):
        done = gmid(*command, cwd=tmp_path)
        assert done.returncode == 0, done.stderr
    written = sorted(str(path.relative_to(tmp_path)) for path in (tmp_path / "build/generated").rglob("*") if path.is_file())
    assert written == ["build/generated/benches/mixer/gain.sp", "build/generated/benches/mixer/op.sp",
                       "build/generated/benches/mixer/twotone.sp", "build/generated/cells/mixer_core.spice",
                       "build/generated/design/mixer.json", "build/generated/doc/spec_format.md"]
    assert not (tmp_path / "design").exists() and not (tmp_path / "cells").exists()


# REFUSALS WITHOUT A TRACEBACK

def test_size_out_onto_a_folder_writes_the_design_there(tmp_path):
    done = gmid("size", SPEC, "--out", tmp_path)
    assert done.returncode == 0, done.stderr
    assert json.loads((tmp_path / "mixer.json").read_text())["spec"]["f_lo"] == 2e9
    assert "transconductor.gm_id" in done.stdout


def test_size_out_onto_a_file_is_refused(tmp_path):
    (tmp_path / "mixer.json").write_text("{}")
    refused(gmid("size", SPEC, "--out", tmp_path / "mixer.json"), "is a file; --out takes the folder")


def test_netlist_of_a_device_lacking_its_width_is_refused(tmp_path):
    design = json.loads(DESIGN.read_text())
    del design["devices"][2]["w"]
    (tmp_path / "broken.json").write_text(json.dumps(design))
    refused(gmid("netlist", tmp_path / "broken.json", "--out", tmp_path), "device M2 has no 'w'")


@pytest.mark.parametrize("length", ["0.1", "0.1299", "2.001", "0.13e-6"])
def test_tables_lengths_out_of_range_are_refused_in_um(tmp_path, length):
    refused(gmid("tables", "--lengths", length, "--out", tmp_path), "the lengths are in um")
    assert not list(tmp_path.iterdir())


def test_missing_spec_is_refused():
    refused(gmid("size", "specs/nokit.toml"), "no such spec file")


def test_target_miss_prints_every_target_before_the_refusal(tmp_path):
    spec = tmp_path / "mixer.toml"
    text = SPEC.read_text()
    assert text.count("\ngm_id = 9 ") == 1
    spec.write_text(text.replace("\ngm_id = 9 ", "\ngm_id = 20 "))
    done = gmid("size", spec, "--out", tmp_path / "design")
    refused(done, "transconductor.gm_id: M1 and M2 at tt reach")
    assert "missed" in done.stderr and "load.vocm_ratio" in done.stderr
    assert not (tmp_path / "design").exists()


def test_size_of_a_folder_says_that_it_is_a_folder(tmp_path):
    refused(gmid("size", tmp_path), f"{tmp_path} is a folder; gmid size takes a spec file")


# SIZING REFUSALS

def size_changed(tmp_path, *changes):
    text = SPEC.read_text()
    for change in changes:
        text = set_key(text, *change)
    spec = tmp_path / "mixer.toml"
    spec.write_text(text)
    return gmid("size", spec, "--out", tmp_path / "design")


def suggested_edits(stderr):
    """The spec edits of the refusal's suggestion, as (section, key, value)."""
    block = stderr.split("A spec that sizes", 1)[1]
    found = re.findall(r"(?m)^    \[mixer(?:\.(\w+))?\] (\w+) = (\S+)$", block)
    assert found, stderr
    return [(section or "mixer", key, value) for section, key, value in found]


def limit_row(stderr, key):
    """The figures at tt, ss_hot and ff_cold of one row of the limit table."""
    line = next(line for line in stderr.splitlines() if line.startswith(f"{key} "))
    return dict(zip(["tt", "ss_hot", "ff_cold"], map(float, line.split()[2:5])))


def test_branch_current_between_whole_fingers_names_what_moves_it(tmp_path):
    done = size_changed(tmp_path, ("transconductor", "branch_current", "0.4e-3"))
    refused(done, "transconductor.branch_current: M1 and M2 at tt reach 0.0004589 A against the target 0.0004 A")
    assert re.search(r"At gm/ID 9 a finger carries (\S+) mA at tt, so whole fingers reach \1 mA in 1 finger and "
                     r"\S+ mA in 2 fingers", done.stderr), done.stderr
    assert "ibias times the mirror ratio of M1 to the replica MB" in done.stderr
    assert "It rises with the fingers of M1 and with ibias, and falls as transconductor.gm_id rises" in done.stderr
    assert re.search(r"(?m)^    1 finger of M1, MB in 1, M13 in 2: transconductor.gm_id = \S+, ibias = \S+, "
                     r"cmfb.tail_current = \S+$", done.stderr), done.stderr
    assert not (tmp_path / "design").exists()


def test_branch_current_refusal_suggests_a_spec_that_sizes(tmp_path):
    done = size_changed(tmp_path, ("transconductor", "branch_current", "0.8e-3"))
    refused(done, "transconductor.branch_current: M1 and M2 at tt reach")
    edits = suggested_edits(done.stderr)
    print(done.stderr)
    again = size_changed(tmp_path, ("transconductor", "branch_current", "0.8e-3"), *edits)
    assert again.returncode == 0, again.stderr
    design = json.loads((tmp_path / "design/mixer.json").read_text())
    assert abs(design["predicted"]["tt"]["branch_current_a"] / 0.8e-3 - 1) <= 0.10
    assert sum(entry.get("ng", 0) for entry in design["devices"]) <= design["spec"]["transistor_max"]


def test_tail_current_off_the_mirror_names_the_currents_that_whole_fingers_reach(tmp_path):
    done = size_changed(tmp_path, ("transconductor", "branch_current", "0.8e-3"), ("transconductor", "gm_id", "7.5"),
                        ("mixer", "ibias", "70e-6"))
    refused(done, "refused: cmfb.tail_current: M13 at tt reaches 7e-05 A against the target 5e-05 A")
    assert "M13 mirrors the replica MB, so its current is ibias over MB's 1 finger times its own fingers: " \
           "70.0 uA in 1 finger, 140.0 uA in 2 fingers." in done.stderr


def test_unreachable_gain_names_the_worst_corner_and_prints_every_corner(tmp_path):
    done = size_changed(tmp_path, ("mixer", "gain_min_db", "30"))
    gains = limit_row(done.stderr, "gain_min_db")
    worst = min(gains, key=gains.get)
    refused(done, f"gain_min_db: predicted conversion gain {gains[worst]:.2f} dB at {worst}, the worst corner, is "
                  f"under 30 dB; M1 and M2 into the loads RLP and RLN set it")
    assert worst == "ss_hot"
    assert "No load within the range of load.r_load reaches it at ss_hot." in done.stderr
    assert "No spec that sizes was found" in done.stderr


def test_iip3_refusal_prints_every_limit_and_target_with_the_part_that_sets_it(tmp_path):
    # Raise the bar rather than the load: the committed r_load already sits at the top of its range.
    done = size_changed(tmp_path, ("mixer", "iip3_min_dbm", "2"))
    intercepts = limit_row(done.stderr, "iip3_min_dbm")
    worst = min(intercepts, key=intercepts.get)
    refused(done, f"iip3_min_dbm: predicted IIP3 {intercepts[worst]:.2f} dBm at {worst}, the worst corner, is under "
                  f"2 dBm; the switches M3 to M6 set it")
    assert worst == "ff_cold"
    for key in ("gain_min_db", "core_current_max", "transistor_max", "tail voltage", "spec key at tt",
                "transconductor.gm_id", "quad.gm_id", "load.vocm_ratio"):
        assert re.search(rf"(?m)^{re.escape(key)} ", done.stderr), key
    assert re.search(r"(?m)^    \[mixer.load\] r_load = \d+$", done.stderr), done.stderr


def test_target_refusal_names_the_key_the_devices_and_the_corner(tmp_path):
    done = size_changed(tmp_path, ("transconductor", "gm_id", "20"))
    refused(done, "transconductor.gm_id: M1 and M2 at tt reach")


def test_removed_key_is_refused_with_what_took_its_place(tmp_path):
    text = SPEC.read_text().replace("[mixer.quad]\n", "[mixer.quad]\nvds = 0.5\n")
    spec = tmp_path / "mixer.toml"
    spec.write_text(text)
    refused(gmid("size", spec, "--out", tmp_path / "design"),
            "[mixer.quad] vds is no longer a key; the sizer takes the VDS that the output common mode leaves an on switch")


def test_wide_sources_are_refused_on_the_transistor_budget_by_device(tmp_path):
    done = size_changed(tmp_path, ("load", "gm_id_source", "20"))
    refused(done, "transistor_max: the core takes")
    assert re.search(r"against 19; M7 and M8 have the most fingers, \d+ each", done.stderr), done.stderr
    assert re.search(r"(?m)^    \[mixer.load\] gm_id_source = \S+$", done.stderr), done.stderr


def test_switch_gm_id_out_of_reach_at_the_output_common_mode(tmp_path):
    done = size_changed(tmp_path, ("quad", "gm_id", "7"))
    refused(done, "quad.gm_id, quad.l, load.vocm_ratio: switches M3 to M6 at tt: with the gate at 1.2 V and the drain "
                  "at the output common mode of 0.540 V, an on switch reaches gm/ID")
    assert re.search(r"(?m)^transconductor.gm_id +9 +- ", done.stderr), done.stderr


def test_switch_gm_id_too_low_for_the_gate_drive_at_a_high_output_common_mode(tmp_path):
    done = size_changed(tmp_path, ("quad", "gm_id", "3"), ("load", "vocm_ratio", "0.7"))
    refused(done, "switches M3 to M6 at tt: an on switch at gm/ID 3 needs more gate drive than VDD gives at an output "
                  "common mode of 0.840 V")


# SMALL COMMANDS

def test_bench_help_names_every_bench():
    done = gmid("bench", "--help")
    assert done.returncode == 0 and "op, gain and twotone benches" in " ".join(done.stdout.split())


def test_commands_that_read_a_design_default_to_the_generated_one():
    parser = cli.build_parser()
    for command in ("netlist", "bench", "op-points"):
        assert parser.parse_args([command]).design == "build/generated/design/mixer.json", command
    assert parser.parse_args(["op-points"]).netlist == "build/generated/cells/mixer_core.spice"


def test_table_workers_follow_the_cores_that_gmid_may_run_on():
    if not shutil.which("taskset"):
        pytest.fail("taskset is missing; .ci/run installs util-linux")
    code = "from gmid import sweep; print(sweep.default_workers())"
    done = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", code], capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "1"


def test_update_redraws_the_layout():
    done = subprocess.run(["make", "-n", "update"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "layout" in done.stdout.split("cp build/generated/doc/spec_format.md doc/spec_format.md", 1)[1]
