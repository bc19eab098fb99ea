import klayout.db as kdb
import pytest

from kasp import draw, tech
from kasp.blocks.column import romcol
from kasp.blocks.romcol import BITS, PORTS, WORDS
from conftest import ROOT
from layout_nets import Wiring

LOADS = "res_array_w2850_l2300_u2_d1_ratio2"
# the array's bitline and reference run in met2 this far either side of its centre line
LINE_OFFSET = 1200
PROBE_HEIGHT = 100


@pytest.fixture(scope="module")
def column():
    return romcol()


@pytest.fixture(scope="module")
def wiring(column):
    return Wiring(column)


def instances(top, prefix):
    """Names and boxes of the instances of a cell, left to right."""
    found = [(inst.cell.name, inst.bbox()) for inst in top.each_inst() if inst.cell.name.startswith(prefix)]
    return sorted(found, key=lambda item: item[1].left)


def own(top, layer):
    return kdb.Region(top.shapes(draw.layer(top, layer))).merged()


def flat(top, layer):
    return kdb.Region(top.begin_shapes_rec(draw.layer(top, layer)))


def drawn(top, wiring, net, layer):
    """The shapes of a net on a layer that the top cell draws itself."""
    return own(top, layer) & wiring.l2n.shapes_of_net(net, wiring.layers[layer], True)


def inside(polygon):
    return next(kdb.Region(polygon).decompose_trapezoids_to_region().each()).bbox().center()


def test_every_port_is_labelled_once_on_metal_and_the_placed_cells_carry_no_labels(column):
    labels = []
    for metal in draw.METALS:
        for shape in column.shapes(draw.layer(column, metal + ".pin")).each():
            if shape.is_text():
                labels.append(shape.text_string)
    assert sorted(labels) == sorted(PORTS)

    for name, (metal, box) in draw.pin_boxes(column).items():
        assert (kdb.Region(box) - flat(column, metal)).is_empty(), name

    pin_layers = [name for name in tech.LAYERS if name.endswith(".pin")]
    labelled = [(cell.name, layer) for cell in column.layout().each_cell() if cell.cell_index() != column.cell_index()
                for layer in pin_layers if any(shape.is_text() for shape in cell.shapes(draw.layer(cell, layer)).each())]
    assert labelled == []


def test_inputs_are_at_the_left_edge_and_q_at_the_bottom_edge_in_bit_order(column):
    outline = column.bbox()
    found = draw.pin_boxes(column)
    inputs = [f"WL{word}" for word in range(WORDS)] + ["SAE", "IBIAS"]
    outputs = [f"Q{bit}" for bit in range(BITS)]
    centres = [found[name][1].center().x for name in outputs]
    assert centres == sorted(set(centres))
    assert found["VDD"][0] == "met4"

    off_edge = {name: found[name][1].left for name in inputs if found[name][1].left != outline.left}
    off_edge.update({name: found[name][1].bottom for name in outputs if found[name][1].bottom != outline.bottom})
    assert off_edge == {}, f"outline {outline}"


def test_each_port_is_a_net_of_its_own(column, wiring):
    found = {name: wiring.name_at(metal, box.center()) for name, (metal, box) in draw.pin_boxes(column).items()}
    assert found == {name: name for name in PORTS}


def test_each_slice_stacks_loads_array_preamplifier_and_latch_on_its_centre_line(column):
    loads = instances(column, LOADS)
    arrays = instances(column, "rom_array_b")
    preamps = instances(column, "preamp")
    latches = instances(column, "sense_latch")
    assert [name for name, _ in arrays] == [f"rom_array_b{bit}" for bit in range(BITS)]
    assert len(loads) == len(preamps) == len(latches) == BITS

    middles = []
    for (_, load), (_, array), (_, pre), (_, latch) in zip(loads, arrays, preamps, latches):
        assert load.bottom >= array.top and array.bottom >= pre.top and pre.bottom >= latch.top
        middle = (array.left + array.right) / 2
        for box in (load, pre):
            assert abs((box.left + box.right) / 2 - middle) <= tech.GRID, (box, middle)
        assert latch.left < middle < latch.right
        middles.append(middle)
    assert len({right - left for left, right in zip(middles, middles[1:])}) == 1


def test_the_bitline_and_the_reference_are_mirror_images(column, wiring):
    for name, box in instances(column, "rom_array_b"):
        middle = box.center().x
        nets = [wiring.net_at("met2", kdb.Point(middle + side * LINE_OFFSET, box.bottom + PROBE_HEIGHT))
                for side in (-1, 1)]
        assert nets[0].cluster_id != nets[1].cluster_id, name
        assert [net.name for net in nets] == ["", ""], name

        flip = kdb.Trans(kdb.Trans.M90, 2 * middle, 0)
        for layer in ("met2", "met3", "met4"):
            bitline, reference = (drawn(column, wiring, net, layer) for net in nets)
            assert bitline.area() == reference.area(), (name, layer)
            difference = bitline.transformed(flip) ^ reference
            assert difference.is_empty(), (name, layer, [polygon.bbox() for polygon in difference.each()])


def test_the_preamplifier_outputs_carry_equal_met4_down_to_the_latch(column, wiring):
    metal = own(column, "met4")
    for (_, pre), (_, latch) in zip(instances(column, "preamp"), instances(column, "sense_latch")):
        span = pre + latch
        wires = [polygon for polygon in metal.each() if polygon.bbox().inside(span)
                 and polygon.bbox().overlaps(pre) and polygon.bbox().overlaps(latch)]
        assert len(wires) == 2, pre

        nets = [wiring.net_at("met4", inside(wire)) for wire in wires]
        assert nets[0].cluster_id != nets[1].cluster_id, pre
        assert [net.name for net in nets] == ["", ""], pre
        outn, outp = (drawn(column, wiring, net, "met4") for net in nets)
        assert outn.area() == outp.area(), pre


def test_a_new_code_changes_only_the_contacts_of_the_arrays(column):
    other = romcol(code=ROOT / "tests/cases/code_second.hex")
    changed = [name for name in tech.LAYERS if not (flat(column, name) ^ flat(other, name)).is_empty()]
    assert changed == ["licon"]


def test_an_unknown_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        romcol(kit="nokit")


def test_each_preamplifier_reaches_the_ground_bus_in_met4(column, wiring):
    metal, bus = draw.pin_boxes(column)["VSS"]
    assert metal == "met4" and bus.width() > 0.95 * column.bbox().width()
    for _, pre in instances(column, "preamp"):
        ring = pre.bottom + 330
        crossing = own(column, "met4") & kdb.Region(kdb.Box(pre.left, ring - 1, pre.right, ring + 1))
        names = {wiring.name_at("met4", polygon.bbox().center()) for polygon in crossing.each()}
        assert "VSS" in names, pre
