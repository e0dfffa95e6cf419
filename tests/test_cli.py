import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gmid import cli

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
    refused(done, "transconductor.gm_id: the sizer reached")
    assert "missed" in done.stderr and "cmfb.r_divider" in done.stderr
    assert not (tmp_path / "design").exists()
