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


@pytest.fixture(scope="session")
def built():
    """Every layout and netlist of the signed-off cells, built into build/ as make does."""
    from kasp import build

    build.layouts(ROOT / "build" / "gds")
    result = run_hdl21(f"from kasp.build import netlists\nfrom pathlib import Path\n"
                       f"netlists(Path({str(ROOT / 'build' / 'netlist')!r}))")
    assert result.returncode == 0, result.stderr
    return ROOT


def faulted_copy(folder, fault):
    """A copy of the project in folder with the planted fault tests/faults/<fault>.patch applied
    and its schematic netlists written again."""
    import os
    import shutil

    for name in ("kasp", "blocks", "benches", "signoff", "tests/cases", "tests/faults"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    patch = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                           cwd=folder, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    netlist = subprocess.run([str(HDL21_PYTHON), "-m", "kasp.build", "netlist", "build/netlist"], cwd=folder,
                             capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(folder)))
    assert netlist.returncode == 0, netlist.stderr
    return folder


def extract(config, cell, root=ROOT, defines=()):
    """The text of the extracted netlist that signoff extract writes for one cell of a configuration,
    with entries of its [vars] set as NAME=VALUE."""
    options = [word for define in defines for word in ("-D", define)]
    result = subprocess.run(["signoff", "extract", *options, config, cell], cwd=root, capture_output=True, text=True)
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    assert result.returncode == 0 and netlist.exists(), result.stdout + result.stderr
    return netlist.read_text()


def signoff_sim(bench, *options):
    """Figures that one bench of the primitives prints on the extracted cell, by run."""
    import re

    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", bench, *options], cwd=ROOT,
                            capture_output=True, text=True)
    runs = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"{bench} (\S+(?: vdd=\S+)?): (.*)$", line)
        if match:
            runs[match[1]] = {name: float(value.split("..")[0]) for name, value in
                              re.findall(r"(\w+)=([-0-9.e+]+(?:\.\.[-0-9.e+]+)?)", match[2])}
    assert runs, result.stdout + result.stderr
    return runs


@pytest.fixture(scope="session")
def sizing_request():
    """The preamplifier's sizing request, its limits file found from the root."""
    import dataclasses

    from kasp.sizing import solve

    request = solve.read_request(ROOT / "blocks/preamp/sizing.toml")
    return dataclasses.replace(request, limits=str(ROOT / request.limits))


@pytest.fixture(scope="session")
def sizing_cases(sizing_request):
    from kasp.sizing import spice

    return spice.cases(sizing_request.limits)


@pytest.fixture(scope="session")
def sizing_sweeps(sizing_cases):
    """The committed retarget sweeps, from which the final solution is solved."""
    from kasp.sizing import characterise

    return characterise.read_table(ROOT / "tests/cases/sizing/power_retarget.csv", sizing_cases)
