import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from gmid import kit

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


# Twice the branch current with loads a third smaller. The switches then need more gate drive, so
# their gm/ID target moves with it, and the design gives up IIP3 at ss_hot, so the sizer's IIP3 bar does.
CHANGES = {"branch_current = 0.6e-3": "branch_current = 1.2e-3", "r_load = 3300": "r_load = 2200",
           "gm_id = 5.6": "gm_id = 4.5", "iip3_min_dbm = 0": "iip3_min_dbm = -5"}


@pytest.mark.bench_runs(1)
def test_designer_loop_as_written_on_a_changed_spec(project_copy):
    spec = project_copy / "specs/mixer.toml"
    text = spec.read_text()
    for old, new in CHANGES.items():
        assert text.count(f"\n{old}\n") == 1, old
        text = text.replace(f"\n{old}\n", f"\n{new}\n")
    spec.write_text(text)
    printed = []
    for command in designer_loop():
        done = subprocess.run(["bash", "-c", command], cwd=project_copy, capture_output=True, text=True)
        print(f"$ {command}\n{done.stdout}{done.stderr}")
        assert done.returncode == 0, command
        printed.append(done.stdout)
    update, diff, sim = printed
    assert "transconductor.branch_current" in update and "wrote build/generated/design/mixer.json" in update
    assert "design/mixer.json" in diff and "cells/mixer_core.spice" in diff

    corner = re.search(r"--corner (\S+)", designer_loop()[-1]).group(1)
    assert corner in kit.CORNERS
    gain = float(re.search(rf"gain {corner}: cg_db=(\S+?),", sim).group(1))
    design = json.loads((project_copy / "design/mixer.json").read_text())
    assert design["spec"]["transconductor"]["branch_current"] == 1.2e-3 and design["spec"]["load"]["r_load"] == 2200
    predicted = design["predicted"][corner]["cg_db"]
    print(f"branch current 1.2 mA, r_load 2200 ohm, {corner}: predicted {predicted:.2f} dB, schematic bench {gain:.2f} dB")
    assert abs(predicted - gain) <= 1.5
