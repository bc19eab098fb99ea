import re
import tomllib

import pytest

from kasp import build, cells, draw
from conftest import ROOT, run_hdl21

IDS = [f"{g}-{i}" for i, (g, _) in enumerate(cells.PRIMITIVES)]


def subcircuit_ports(text):
    ports = {}
    for match in re.finditer(r"(?m)^\.SUBCKT (\S+)\s*\n\+ ([^\n]*)", text):
        ports[match[1]] = match[2].split()
    return ports


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    result = run_hdl21(f"from kasp.build import netlists\nfrom pathlib import Path\nnetlists(Path({str(folder)!r}))")
    assert result.returncode == 0, result.stderr
    ports = {}
    for path in folder.glob("*.spice"):
        found = subcircuit_ports(path.read_text())
        assert found, f"no subcircuit header in {path.name}"
        ports.update(found)
    return ports


@pytest.mark.parametrize("generator, params", cells.PRIMITIVES, ids=IDS)
def test_netlist_ports_equal_layout_pins(netlists, generator, params):
    cell = build.generator(generator)(**params)
    pins = draw.pins(cell)
    assert cell.name in netlists
    ports = netlists[cell.name]
    assert len(ports) == len(set(ports))
    assert set(ports) == set(pins)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_schematic_port_equals_its_pin(kind):
    cell = build.generator("guard")(8.0, 6.0, kind)
    result = run_hdl21("import sys, hdl21\nfrom kasp.build import generator\n"
                       f"hdl21.netlist(generator('guard', 'schematic')(8.0, 6.0, {kind!r}), sys.stdout, fmt='spice')")
    assert result.returncode == 0, result.stderr
    assert subcircuit_ports(result.stdout) == {cell.name: list(draw.pins(cell))}


def test_signed_off_cells_are_the_built_cells():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    built = [build.generator(g)(**p).name for g, p in cells.PRIMITIVES]
    assert config["library"]["cells"] == built
