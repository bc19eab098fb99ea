import json
import re

import klayout.db as kdb
import pytest

from kasp import draw, tech
from kasp.blocks.preamp import floorplan, preamp, primitives, ring_size
from kasp.checks import ring
from kasp.primitives.guard import cell_name as ring_name
from kasp.sizing.design import ANSWER, read_design
from conftest import ROOT, run_hdl21

PORTS = ["INP", "INN", "OUTP", "OUTN", "IBIAS", "VDD", "VSS"]


@pytest.fixture(scope="module")
def block():
    return preamp()


def top_shapes(cell, name):
    return kdb.Region(cell.shapes(draw.layer(cell, name))).merged()


def labelled(cell, metal, text):
    """The merged top-cell shape of a metal under a label."""
    for shape in cell.shapes(draw.layer(cell, metal + ".pin")).each():
        if shape.is_text() and shape.text_string == text:
            point = shape.text_pos
            found = [polygon for polygon in top_shapes(cell, metal).each() if polygon.inside(point)
                     or polygon.bbox().contains(point)]
            assert len(found) == 1, (text, metal, found)
            return found[0]
    pytest.fail(f"no {text} label on {metal}")


def test_every_port_and_the_tail_are_labelled_on_metal_in_the_top_cell(block):
    found = draw.pins(block)
    assert set(PORTS) | {"tail"} <= set(found)
    assert found["tail"] == {"met4"}


def test_the_block_is_a_placement_of_the_schematic_primitives(block):
    children = sorted(block.layout().cell(inst.cell_index).name for inst in block.each_inst())
    expected = sorted([cell.name for cell in primitives(read_design()).values()] + [ring_name(*ring_size())])
    assert children == expected


def test_the_outer_ring_encloses_every_primitive(block):
    _, inner = floorplan(primitives(read_design()))
    for inst in block.each_inst():
        box = inst.bbox()
        if not block.layout().cell(inst.cell_index).name.startswith("guard_p_"):
            assert inner.contains(box.p1) and inner.contains(box.p2)
    layout = block.layout()
    assert ring.block_faults(layout, block, ring.owners(layout, block)) == []


def test_the_outputs_are_routed_alike(block):
    """OUTN and OUTP run in met4 as mirror images about the pair's centre line,
    apart from the tracks' offset at the loads."""
    outn, outp = labelled(block, "met4", "OUTN"), labelled(block, "met4", "OUTP")
    assert outn.area() == outp.area()
    assert outn.perimeter() == outp.perimeter()
    assert (outn.bbox().width(), outn.bbox().height()) == (outp.bbox().width(), outp.bbox().height())
    centre = (outn.bbox().left + outp.bbox().right) / 2
    pair = next(inst.bbox() for inst in block.each_inst()
                if block.layout().cell(inst.cell_index).name.startswith("cc_pair"))
    assert centre == pair.center().x


def test_the_inputs_are_routed_alike(block):
    inp, inn = labelled(block, "met2", "INP"), labelled(block, "met2", "INN")
    assert inp.bbox().height() == inn.bbox().height()
    assert inp.bbox().bottom == inn.bbox().bottom
    assert inp.bbox().width() == inn.bbox().width()


def test_the_schematic_ring_takes_the_layout_box(built):
    netlist = (ROOT / "build/netlist/preamp.spice").read_text()
    rings = re.findall(r"(?im)^\.subckt (guard_p_\w+)", netlist)
    assert rings == [ring_name(*ring_size())]


def test_the_ring_box_is_in_whole_grid_steps():
    width, height = ring_size()
    for value in (width, height):
        assert round(value * 1000) % tech.GRID == 0


def test_another_sizing_is_placed_and_routed(tmp_path):
    """A smaller pair and longer loads still give a block with every pin, both
    ring rules met and outputs routed alike."""
    data = json.loads(ANSWER.read_text())
    data["design"]["pair"]["fingers"] = 32
    data["design"]["load"]["length"] = 6.8
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    other = preamp(path)
    layout = other.layout()
    assert set(PORTS) | {"tail"} <= set(draw.pins(other))
    assert ring.block_faults(layout, other, ring.owners(layout, other)) == []
    outn, outp = labelled(other, "met4", "OUTN"), labelled(other, "met4", "OUTP")
    assert outn.area() == outp.area()
    assert ring_size(path) != ring_size()
