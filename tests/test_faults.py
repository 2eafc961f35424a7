"""Planted fault patches"""

import subprocess
import tomllib

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def planted():
    names = set()
    for config in (ROOT / "signoff").glob("*.toml"):
        data = tomllib.loads(config.read_text())
        names |= {fault.get("patch") for fault in data.get("fault", [])}
    return names


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(patch):
    head = "\n".join(patch.read_text().splitlines()[:3]).lower()
    assert "deliberate test bug" in head


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_is_planted(patch):
    assert str(patch.relative_to(ROOT)) in planted()
