import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"
NO_COMMIT = "git can't tell the commit here"


def make_current(folder, **variables):
    make = shutil.which("make")
    assert make, "make is not on PATH"
    environment = {name: value for name, value in os.environ.items() if not name.startswith("GIT_")}
    environment.update(variables)
    return subprocess.run([make, "-s", "-f", str(MAKEFILE), "current"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def clone(tmp_path):
    folder = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(folder)], check=True, timeout=60)
    return folder


# MAKE CURRENT
def test_current_outside_a_git_tree_fails(tmp_path):
    shutil.copytree(ROOT / "design", tmp_path / "design")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    result = make_current(tmp_path, GIT_CEILING_DIRECTORIES=str(tmp_path.parent))
    assert result.returncode != 0
    assert NO_COMMIT in result.stderr


def test_current_without_git_fails(tmp_path):
    folder = clone(tmp_path)
    empty = tmp_path / "bin"
    empty.mkdir()
    result = make_current(folder, PATH=str(empty))
    assert result.returncode != 0
    assert NO_COMMIT in result.stderr


def test_current_in_a_clean_clone_passes(tmp_path):
    result = make_current(clone(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr


def test_current_with_a_changed_design_file_fails(tmp_path):
    folder = clone(tmp_path)
    with open(folder / "design/bias_gen.toml", "a") as design:
        design.write("\n")
    result = make_current(folder)
    assert result.returncode != 0
    assert "differ from what the tool generates" in result.stdout


def test_current_with_a_staged_design_file_fails(tmp_path):
    folder = clone(tmp_path)
    with open(folder / "design/bias_gen.toml", "a") as design:
        design.write("\n")
    subprocess.run(["git", "add", "design/bias_gen.toml"], cwd=folder, check=True, timeout=60)
    result = make_current(folder)
    assert result.returncode != 0
    assert "differ from what the tool generates" in result.stdout


def test_current_with_an_untracked_netlist_fails(tmp_path):
    folder = clone(tmp_path)
    (folder / "cells/extra.spice").write_text("* extra\n")
    result = make_current(folder)
    assert result.returncode != 0
    assert "cells/extra.spice" in result.stdout
