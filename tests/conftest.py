# ============================================================================
# conftest.py    shared fixtures of the tests
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def post_figures():
    """Run a post command on a folder: exit status, printed figures, stderr."""

    def run(module, folder):
        result = subprocess.run(
            [sys.executable, "-m", module], cwd=ROOT,
            env={**os.environ, "SIGNOFF_DIR": str(folder)},
            capture_output=True, text=True)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return result.returncode, figures, result.stderr

    return run
