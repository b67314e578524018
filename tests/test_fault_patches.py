# ------------------------------------------------------------------------
# test_fault_patches.py    every planted fault still applies to the tree
# ------------------------------------------------------------------------
# A fault whose patch no longer applies is never planted, so the sign-off
# reports an error in place of a catch. Each patch named by a [[fault]]
# table of a configuration in signoff/ is dry-run against a copy of the
# files it touches.

import glob
import os
import shutil
import subprocess
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fault_patches():
    found = []
    for config in sorted(glob.glob(os.path.join(ROOT, "signoff", "*.toml"))):
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
        for fault in data.get("fault", []):
            found.append(fault["patch"])
    return found


def touched_files(text):
    names = []
    for line in text.splitlines():
        if line.startswith("+++ "):
            name = line[4:].split("\t")[0].strip()
            names.append(name[2:] if name.startswith("b/") else name)
    return names


def test_configurations_name_faults():
    assert fault_patches(), "no [[fault]] table in signoff/*.toml"


@pytest.mark.parametrize("patch", fault_patches())
def test_patch_applies(patch, tmp_path):
    path = os.path.join(ROOT, patch)
    with open(path) as handle:
        text = handle.read()
    assert text.startswith("Deliberate test bug"), patch
    names = touched_files(text)
    assert names, f"{patch} touches no file"
    for name in names:
        source = os.path.join(ROOT, name)
        assert os.path.isfile(source), f"{patch} patches missing {name}"
        os.makedirs(tmp_path / os.path.dirname(name), exist_ok=True)
        shutil.copy(source, tmp_path / name)
    assert shutil.which("patch"), "patch is not installed"
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", path],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_stale_patch_fails(tmp_path):
    """A patch whose context is gone must not dry-run cleanly."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "block.spice").write_text("XM1 a b c d nfet\n")
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug: a stale context.\n\n"
                     "--- a/cells/block.spice\n+++ b/cells/block.spice\n"
                     "@@ -1 +1 @@\n-XM9 a b c d nfet\n+XM9 a a c d nfet\n")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(stale)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
