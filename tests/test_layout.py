import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import ring  # noqa: E402

SIZES = "build/sizes/lo_core.json"
LEFT_OUT = shutil.ignore_patterns(".git", "build", ".venv*", "__pycache__", ".pytest_cache")


@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=LEFT_OUT)
    (copy / SIZES).parent.mkdir(parents=True)
    if (ROOT / SIZES).is_file():
        shutil.copy(ROOT / SIZES, copy / SIZES)
    else:
        subprocess.run([sys.executable, "-m", "abelo.cli", "size", "--out", SIZES], cwd=copy, check=True)
    return copy


def build_layout(project):
    return subprocess.run([sys.executable, "-m", "layout", SIZES], cwd=project, capture_output=True, text=True)


def test_clean_copy_passes_the_guard_ring_check(project):
    result = build_layout(project)
    assert result.returncode == 0, result.stderr
    assert "cml_stage" in result.stdout and "guard ring closed" in result.stdout


def test_missing_guard_ring_fails_the_build(project):
    patch = ROOT / "tests/faults/no_guard_ring.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True, capture_output=True)
    result = build_layout(project)
    assert result.returncode != 0
    assert "guard ring check: cml_stage: no closed p+ tap ring" in result.stderr


def test_link_check_fails_on_a_longer_link():
    routes = {k: {net: [([(0.0, 0.0), (2.0, 0.0)], "m2")] for net in "pn"} for k in range(8)}
    jogs = dict.fromkeys(routes, 0.0)
    ring.check_links(routes, jogs)
    routes[3]["n"] = [([(0.0, 0.0), (2.1, 0.0)], "m2")]
    with pytest.raises(ValueError, match="link lengths differ"):
        ring.check_links(routes, jogs)
