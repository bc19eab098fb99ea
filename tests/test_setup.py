import subprocess
from pathlib import Path

MAKEFILE = Path(__file__).resolve().parents[1] / "Makefile"
MESSAGE = "hdl21 7.0.0 needs Python 3.11 or 3.12"


def setup_hdl21(folder, python):
    return subprocess.run(["make", "-C", str(folder), "-f", str(MAKEFILE), f"PYTHON={python}",
                           ".venv-hdl21/.installed"], capture_output=True, text=True)


def fake_python(folder, version):
    script = folder / f"python{version}"
    script.write_text(f"#!/bin/sh\necho {version}\n")
    script.chmod(0o755)
    return script


def test_python_3_13_stops_with_the_version_message(tmp_path):
    result = setup_hdl21(tmp_path, fake_python(tmp_path, "3.13"))
    assert result.returncode != 0
    assert MESSAGE in result.stderr
    assert "is 3.13" in result.stderr
    assert not (tmp_path / ".venv-hdl21").exists()


def test_python_3_10_stops_too(tmp_path):
    result = setup_hdl21(tmp_path, fake_python(tmp_path, "3.10"))
    assert result.returncode != 0 and MESSAGE in result.stderr


def test_a_missing_interpreter_stops_with_the_message(tmp_path):
    result = setup_hdl21(tmp_path, tmp_path / "nopython")
    assert result.returncode != 0
    assert MESSAGE in result.stderr and "not found" in result.stderr


def test_python_3_12_passes_the_check(tmp_path):
    # the fake makes no venv, so the install fails later, past the check
    result = setup_hdl21(tmp_path, fake_python(tmp_path, "3.12"))
    assert MESSAGE not in result.stderr
    assert "-m venv" in result.stdout
