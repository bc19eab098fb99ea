import klayout.db as kdb
import pytest

from kasp import draw, tech
from kasp.blocks import driver, latch, rom_array
from kasp.blocks.romcol import ROW_PITCH
from kasp.checks import ring
from kasp.params import nm
from kasp.primitives.guard import ring_width
from conftest import ROOT
from layout_nets import Wiring
from test_latch_sim import width_um
from test_ring_block import cut

STRONGARM = [name for name, *_ in latch.N_LEFT + latch.P_LEFT]
METALS = ["li", "met1", "met2", "met3", "met4"]


@pytest.fixture(scope="module")
def sense():
    cell, nrow, prow = latch.drawn()
    return cell, {**nrow.devices, **prow.devices}, Wiring(cell)


def merged(cell, name):
    return kdb.Region(cell.begin_shapes_rec(draw.layer(cell, name))).merged()


def mirrored(box):
    return kdb.Box(-box.right, box.bottom, -box.left, box.top)


@pytest.mark.parametrize("name", STRONGARM)
def test_each_strongarm_device_is_the_mirror_image_of_its_twin(sense, name):
    _, devices, _ = sense
    device, twin = devices[name], devices[latch.MIRROR[name]]
    assert twin.diffusion == mirrored(device.diffusion)
    assert twin.flipped != device.flipped
    # each bar runs along y to its own net's track, so only its place along x is mirrored
    for terminal in "GSD":
        box, other = device.pin(terminal).bbox(), twin.pin(terminal).bbox()
        assert (other.left, other.right) == (-box.right, -box.left)


def net_of(wiring, device, terminal):
    layer = "met2" if terminal == "D" else "met1"
    return wiring.net_at(layer, device.pin(terminal).bbox().center())


def area(wiring, net, layer):
    return wiring.l2n.shapes_of_net(net, wiring.layers[layer], True).merged().area()


@pytest.mark.parametrize("name, terminal", [("latch_nn", "D"), ("inp", "D"), ("tail_l", "D")])
def test_each_strongarm_node_has_as_much_metal_as_its_twin_on_every_layer(sense, name, terminal):
    """OUTN and OUTP, xn and xp, and the tail, which the two halves share."""
    _, devices, wiring = sense
    net = net_of(wiring, devices[name], terminal)
    twin = net_of(wiring, devices[latch.MIRROR[name]], terminal)
    for layer in METALS:
        assert area(wiring, net, layer) == area(wiring, twin, layer), layer


def test_the_outputs_and_inner_nodes_are_wired_as_the_schematic_names_them(sense):
    _, devices, wiring = sense
    pairs = [("latch_nn", "D", "latch_np", "G"), ("latch_np", "D", "latch_nn", "G"), ("inp", "D", "latch_nn", "S"),
             ("inn", "D", "latch_np", "S"), ("latch_nn", "D", "set_na", "G"), ("latch_np", "D", "reset_na", "G")]
    for first, one, second, other in pairs:
        assert net_of(wiring, devices[first], one).cluster_id == net_of(wiring, devices[second], other).cluster_id
    assert net_of(wiring, devices["inp"], "G").name == "INP"
    assert net_of(wiring, devices["inn"], "G").name == "INN"
    assert net_of(wiring, devices["tail_l"], "G").name == "SAE"


def labels(cell):
    found = []
    for metal in METALS:
        index = draw.layer(cell, metal + ".pin")
        boxes = [shape.box for shape in cell.shapes(index).each() if shape.is_box()]
        for shape in cell.shapes(index).each():
            if shape.is_text():
                box = next(box for box in boxes if box.contains(shape.text_pos))
                found.append((shape.text_string, metal, box))
    return found


def test_the_latch_is_no_wider_than_the_preamplifier(built, sense):
    assert sense[0].bbox().width() / 1000 <= width_um(ROOT / "build/gds/preamp.gds")


def test_inputs_leave_the_top_edge_and_q_the_bottom_edge_in_met4(sense):
    cell = sense[0]
    bbox = cell.bbox()
    found = {name: (metal, box) for name, metal, box in labels(cell) if name in ("INP", "INN", "Q")}
    assert found["INP"][0] == found["INN"][0] == found["Q"][0] == "met4"
    assert found["INP"][1].top == found["INN"][1].top == bbox.top
    assert found["Q"][1].bottom == bbox.bottom
    assert found["INP"][1].center().x < found["INN"][1].center().x


def test_sae_crosses_the_cell_on_one_met3_line(sense):
    cell, _, wiring = sense
    bbox = cell.bbox()
    sae = sorted((box.left, box) for name, metal, box in labels(cell) if name == "SAE" and metal == "met3")
    assert len(sae) == 2
    left, right = sae[0][1], sae[1][1]
    assert (left.left, right.right) == (bbox.left, bbox.right)
    assert left.center().y == right.center().y
    line = merged(cell, "met3")
    assert any(polygon.bbox().contains(left.center()) and polygon.bbox().contains(right.center())
               for polygon in line.each())
    assert wiring.name_at("met3", left.center()) == "SAE"


@pytest.fixture(scope="module")
def drive():
    return driver.wl_driver()


def test_the_driver_rings_are_centred_on_the_row_pitch_edges(drive):
    """Both rings' bottom and top sides straddle y = 0 and y = the pitch, half a ring width either side."""
    tap = merged(drive, "tap")
    pitch, half = nm(ROW_PITCH, "row_pitch"), ring_width() // 2
    assert [(polygon.bbox().bottom, polygon.bbox().top, polygon.holes()) for polygon in tap.each()] == \
        [(-half, pitch + half, 1)] * 2


def test_in_is_on_the_left_edge_and_out_on_the_right_at_the_row_line(drive):
    found = {name: (metal, box) for name, metal, box in labels(drive)}
    bbox = drive.bbox()
    assert found["IN"][0] == found["OUT"][0] == "met3"
    assert found["IN"][1].left == bbox.left and found["OUT"][1].right == bbox.right
    assert found["OUT"][1].center().y == rom_array.row_y(0)


def stack(cell, count):
    layout = cell.layout()
    top = layout.create_cell("driver_column")
    pitch = nm(ROW_PITCH, "row_pitch")
    for row in range(count):
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(0, row * pitch)))
    top.flatten(-1, True)
    return top


def test_stacked_drivers_share_their_ring_sides_and_keep_every_ring(drive):
    """Sixteen drivers at the pitch: each ring between two rows is one side of both."""
    single = merged(drive, "tap")
    column = stack(driver.wl_driver(), 16)
    tap = merged(column, "tap")
    holes = sum(polygon.holes() for polygon in tap.each())
    assert holes == 2 * 16
    assert tap.area() < 16 * single.area()
    assert ring.ring_faults(column.layout(), column) == []


@pytest.mark.parametrize("make", [lambda: latch.sense_latch(), lambda: driver.wl_driver()])
def test_the_drawn_cells_pass_the_ring_check(make):
    cell = make()
    assert ring.ring_faults(cell.layout(), cell) == []


def ring_box(cell, implant):
    """The tap loop that the implant covers."""
    marked = merged(cell, implant)
    return next(polygon.bbox() for polygon in merged(cell, "tap").each()
                if polygon.holes() and not (kdb.Region(polygon) & marked).is_empty())


@pytest.mark.parametrize("make", [lambda: latch.sense_latch(), lambda: driver.wl_driver()])
def test_a_pfet_outside_the_n_well_is_found(make):
    cell = make()
    box = merged(cell, "nwell").bbox()
    cut(cell, (box.left, box.bottom, box.right, box.top), ("nwell",))
    assert any("outside an n-well" in fault for fault in ring.ring_faults(cell.layout(), cell))


@pytest.mark.parametrize("make", [lambda: latch.sense_latch(), lambda: driver.wl_driver()])
@pytest.mark.parametrize("implant, kind", [("psdm", "nfet"), ("nsdm", "pfet")])
def test_a_broken_ring_of_either_kind_is_found(make, implant, kind):
    cell = make()
    box = ring_box(cell, implant)
    middle = box.center().x
    cut(cell, (middle - 500, box.bottom - 100, middle + 500, box.top + 100), ("tap", "li", "met1", "licon", "mcon"))
    faults = ring.ring_faults(cell.layout(), cell)
    assert any(f"{kind} gates outside" in fault for fault in faults), faults


def test_a_ring_without_implant_is_found():
    cell = driver.wl_driver()
    box = ring_box(cell, "psdm")
    cut(cell, (box.left - 1000, box.bottom - 1000, box.right + 1000, box.top + 1000), ("psdm",))
    assert any("has no implant" in fault for fault in ring.ring_faults(cell.layout(), cell))


@pytest.mark.parametrize("p_width, n_width, kind", [(3000, 1000, "p"), (1000, 3000, "n"), (0, 0, None)])
def test_a_loop_takes_the_implant_that_covers_more_of_it(p_width, n_width, kind):
    ring_region = kdb.Region(kdb.Box(0, 0, 4000, 4000)) - kdb.Region(kdb.Box(500, 500, 3500, 3500))
    implants = {"p": kdb.Region(kdb.Box(0, 0, p_width, 4000)) if p_width else kdb.Region(),
                "n": kdb.Region(kdb.Box(4000 - n_width, 0, 4000, 4000)) if n_width else kdb.Region()}
    assert ring.loop_kind(ring_region, implants) == kind
