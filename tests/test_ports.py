import json
import re

import pytest

from kasp import cells, draw
from kasp.primitives.mos import mos
from kasp.primitives.pair import cc_pair
from conftest import run_hdl21

GENERATORS = {"cc_pair": cc_pair, "mos": mos}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    result = run_hdl21(f"from kasp.build import netlists\nfrom pathlib import Path\nnetlists(Path({str(folder)!r}))")
    assert result.returncode == 0, result.stderr
    ports = {}
    for path in folder.glob("*.spice"):
        text = path.read_text()
        match = re.search(r"(?m)^\.SUBCKT (\S+)\s*\n\+ ([^\n]*)", text)
        assert match, f"no subcircuit header in {path.name}"
        ports[match[1]] = match[2].split()
    return ports


@pytest.mark.parametrize("generator, params", cells.PRIMITIVES,
                         ids=[f"{g}-{i}" for i, (g, _) in enumerate(cells.PRIMITIVES)])
def test_netlist_ports_equal_layout_pins(netlists, generator, params):
    cell = GENERATORS[generator](**params)
    pins = draw.pins(cell)
    assert cell.name in netlists
    ports = netlists[cell.name]
    assert len(ports) == len(set(ports))
    assert set(ports) == set(pins)


def test_signed_off_cells_are_the_built_cells():
    import tomllib
    from pathlib import Path

    config = tomllib.loads((Path(__file__).parent.parent / "signoff/primitives.toml").read_text())
    built = [GENERATORS[g](**p).name for g, p in cells.PRIMITIVES]
    assert config["library"]["cells"] == built
