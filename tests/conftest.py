import json
import os
from pathlib import Path

import pytest

from abelo import cli

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "tests" / "cases" / "gmid"


@pytest.fixture(scope="session")
def block_sizes_file(tmp_path_factory):
    """The LO core sized once from the committed table slice through the command line, as make sizes does."""
    out = tmp_path_factory.mktemp("sizes") / "lo_core.json"
    jobs = len(os.sched_getaffinity(0))
    assert cli.main(["size", "--freq", "500e6", "--tables", str(SLICE), "--out", str(out), "--jobs", str(jobs)]) == 0
    return out


@pytest.fixture(scope="session")
def block_sizes(block_sizes_file):
    return json.loads(block_sizes_file.read_text())
