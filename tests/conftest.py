import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"

sys.path.insert(0, str(Path(__file__).resolve().parent))


def run_hdl21(code):
    """Run a snippet in the schematic venv; a missing venv is a failure."""
    if not HDL21_PYTHON.exists():
        pytest.fail(f"{HDL21_PYTHON} is missing: run make setup")
    return subprocess.run([str(HDL21_PYTHON), "-c", code], cwd=ROOT, capture_output=True,
                          text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin",
                                          "PDK_ROOT": __import__("os").environ.get("PDK_ROOT", "")})
