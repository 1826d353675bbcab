import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def tracked_copy(tmp_path):
    """A copy of the tracked sources, so a test can patch it."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    copy = tmp_path / "weldo"
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    return copy


@pytest.fixture
def project_copy(tmp_path):
    """A copy of the tracked sources with its drawn blocks built."""
    copy = tracked_copy(tmp_path)
    subprocess.run(["make", "layout"], cwd=copy, check=True, capture_output=True, text=True)
    return copy


def apply_patch(copy, patch):
    subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=copy, check=True,
                   capture_output=True, text=True)


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ))
