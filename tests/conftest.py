"""pytest set-up"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


def listed_misses():
    """Keys of the project's listed misses in signoff/pending."""
    from pdbgr.coredeck import listed_misses as keys

    return {"project:miss:" + key for key in keys(ROOT / "signoff/pending", "project:miss:")}


def judge_listed(key, failures):
    """A failing case passes only while its miss is listed, and a listed miss must still fail."""
    import pytest

    listed = key in listed_misses()
    if failures and listed:
        pytest.xfail(f"listed miss {key}: {'; '.join(failures)}")
    if failures:
        pytest.fail(f"{'; '.join(failures)} (not listed as {key} in signoff/pending)")
    if listed:
        pytest.fail(f"{key} is listed in signoff/pending but the case passes; remove the row")


def pytest_configure(config):
    config.addinivalue_line("markers", "quick: a single short ngspice run, kept in the quick selection")
