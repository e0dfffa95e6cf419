import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from gmid import kit
from spec_text import set_key

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/tables"
COPIED = ["gmid", "specs", "design", "cells", "benches", "doc", "signoff", "layout", "Makefile", "pyproject.toml", "README.md"]


def designer_loop():
    """The commands of the README's section on designing a changed mixer, as written."""
    text = (ROOT / "README.md").read_text()
    section = text.split("## Designing a changed mixer", 1)[1].split("\n## ", 1)[0]
    blocks = re.findall(r"```\n(.*?)```", section, re.DOTALL)
    assert len(blocks) == 1, "the section holds one block of commands"
    return [line for line in blocks[0].splitlines() if line.strip()]


def test_readme_names_the_loop_commands():
    commands = designer_loop()
    assert commands[0] == "make update"
    assert any(command.startswith("signoff sim signoff/mixer.toml ") for command in commands)


@pytest.fixture(scope="module")
def project_copy(tmp_path_factory):
    copy = tmp_path_factory.mktemp("designer") / "project"
    copy.mkdir()
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    git = ["git", "-c", "user.name=pytest", "-c", "user.email=pytest@localhost"]
    subprocess.run(git + ["init", "-q"], cwd=copy, check=True)
    subprocess.run(git + ["add", "."], cwd=copy, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "project as committed"], cwd=copy, check=True)

    # Tables copied after the sources are newer than them, so make does not sweep again.
    shutil.copytree(TABLES, copy / "build/tables", ignore=shutil.ignore_patterns("runs"))
    now = time.time()
    for path in (copy / "build/tables").rglob("*.npz"):
        os.utime(path, (now, now))
    return copy


# Twice the branch current with loads of under half the size. The switches then need more gate drive,
# so their gm/ID target moves with it. The design gives up IIP3 at ss_hot and takes 25 transistors,
# more than the core's share of the whole mixer, so the sizer's IIP3 bar and transistor budget move too.
CHANGES = {"branch_current = 0.6e-3": "branch_current = 1.2e-3", "r_load = 5000": "r_load = 2200",
           "gm_id = 5.2": "gm_id = 4.5", "iip3_min_dbm = 0": "iip3_min_dbm = -5",
           "transistor_max = 19": "transistor_max = 25"}


def run_loop(project):
    printed = []
    for command in designer_loop():
        done = subprocess.run(["bash", "-c", command], cwd=project, capture_output=True, text=True)
        print(f"$ {command}\n{done.stdout}{done.stderr}")
        assert done.returncode == 0, command
        printed.append(done.stdout)
    return printed


def loop_gain(project, sim):
    corner = re.search(r"--corner (\S+)", designer_loop()[-1]).group(1)
    assert corner in kit.CORNERS
    gain = float(re.search(rf"gain {corner}: cg_db=(\S+?),", sim).group(1))
    design = json.loads((project / "design/mixer.json").read_text())
    return corner, gain, design


@pytest.fixture
def fresh_copy(project_copy):
    """The project copy with its committed views, as the loop leaves them for the next test."""
    yield project_copy
    subprocess.run(["git", "checkout", "-q", "--", "."], cwd=project_copy, check=True)


@pytest.mark.bench_runs(1)
def test_designer_loop_on_0p8_ma_branches_after_the_refusal(fresh_copy):
    """Branches of 0.8 mA, refused first, then sized in one run of the loop with the edits that the refusal
    suggests."""
    spec = fresh_copy / "specs/mixer.toml"
    spec.write_text(set_key(spec.read_text(), "transconductor", "branch_current", "0.8e-3"))
    refused = subprocess.run(["make", "update"], cwd=fresh_copy, capture_output=True, text=True)
    print(refused.stdout + refused.stderr)
    assert refused.returncode != 0
    assert "refused: transconductor.branch_current: M1 and M2 at tt reach" in refused.stderr
    block = refused.stderr.split("A spec that sizes", 1)[1]
    edits = re.findall(r"(?m)^    \[mixer(?:\.(\w+))?\] (\w+) = (\S+)$", block)
    assert edits, refused.stderr
    text = spec.read_text()
    for section, key, value in edits:
        text = set_key(text, section or "mixer", key, value)
    spec.write_text(text)

    update, diff, sim = run_loop(fresh_copy)
    assert "wrote build/generated/design/mixer.json" in update and "design/mixer.json" in diff
    assert (fresh_copy / "build/gds/mixer_core.gds").stat().st_mtime > spec.stat().st_mtime
    corner, gain, design = loop_gain(fresh_copy, sim)
    predicted = design["predicted"]
    assert abs(predicted["tt"]["branch_current_a"] / 0.8e-3 - 1) <= 0.10
    print(f"branch current 0.8 mA with {', '.join(f'{key} = {value}' for _, key, value in edits)}: "
          f"{sum(entry.get('ng', 0) for entry in design['devices'])} transistors, least predicted gain "
          f"{min(predicted[name]['cg_db'] for name in kit.CORNERS):.2f} dB, least predicted IIP3 "
          f"{min(predicted[name]['iip3_dbm'] for name in kit.CORNERS):+.2f} dBm, {corner}: predicted "
          f"{predicted[corner]['cg_db']:.2f} dB, schematic bench {gain:.2f} dB")
    assert abs(predicted[corner]["cg_db"] - gain) <= 1.5


@pytest.mark.bench_runs(1)
def test_designer_loop_as_written_on_a_changed_spec(fresh_copy):
    spec = fresh_copy / "specs/mixer.toml"
    text = spec.read_text()
    for old, new in CHANGES.items():
        assert text.count(f"\n{old}\n") == 1, old
        text = text.replace(f"\n{old}\n", f"\n{new}\n")
    spec.write_text(text)
    update, diff, sim = run_loop(fresh_copy)
    assert "transconductor.branch_current" in update and "wrote build/generated/design/mixer.json" in update
    assert "design/mixer.json" in diff and "cells/mixer_core.spice" in diff

    corner, gain, design = loop_gain(fresh_copy, sim)
    assert design["spec"]["transconductor"]["branch_current"] == 1.2e-3 and design["spec"]["load"]["r_load"] == 2200
    predicted = design["predicted"][corner]["cg_db"]
    print(f"branch current 1.2 mA, r_load 2200 ohm, {corner}: predicted {predicted:.2f} dB, schematic bench {gain:.2f} dB")
    assert abs(predicted - gain) <= 1.5
