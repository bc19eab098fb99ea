import klayout.db as kdb
import pytest

from kasp import cells, tech
from kasp.checks import ring
from kasp.params import ParameterError
from kasp.primitives.mirror import cell_name, mirror, unit_counts, unit_grid, unit_order
from kasp.primitives.mos import FLAVOUR
from layout_nets import Nets, boxes

SIZES = [params for generator, params in cells.PRIMITIVES if generator == "mirror"]
TAIL = dict(device="nfet_01v8", finger_width=1.0, length=3.0, fingers=4, ratio=11, outputs=1, dummies=2, rows=6)


def size_id(params):
    rows = params.get("rows", 1)
    return "{device}_n{ratio}_o{outputs}".format(**params) + (f"_r{rows}" if rows > 1 else "")


def fingers_of(cell, rail):
    """Gate centre, gate net and the drain net beside each finger, row by row
    from the top and left to right in a row."""
    nets = Nets(cell)
    stripes = nets.stripe_nets()
    found = []
    for centre, gate in sorted(nets.gate_nets(), key=lambda item: (-item[0].y, item[0].x)):
        row = [s for s in stripes if s[0].y == centre.y]
        left = max((s for s in row if s[0].x < centre.x), key=lambda s: s[0].x)
        right = min((s for s in row if s[0].x > centre.x), key=lambda s: s[0].x)
        drains = {left[1], right[1]} - {rail}
        found.append((centre, gate, drains.pop() if drains else rail))
    return found


def rows_of(fingers):
    rows = {}
    for finger in fingers:
        rows.setdefault(finger[0].y, []).append(finger)
    return list(rows.values())


def centroids(fingers, rail):
    sums = {}
    for centre, _, drain in fingers:
        if drain != rail:
            total = sums.setdefault(drain, [0, 0, 0])
            total[0] += centre.x
            total[1] += centre.y
            total[2] += 1
    return {drain: (x / count, y / count) for drain, (x, y, count) in sums.items()}


@pytest.fixture(scope="module", params=SIZES, ids=size_id)
def drawn(request):
    cell = mirror(**request.param)
    rail = FLAVOUR[request.param["device"]][2]
    return request.param, cell, rail, fingers_of(cell, rail)


def test_finger_counts_follow_the_ratio(drawn):
    params, _, rail, fingers = drawn
    counts = {}
    for _, _, drain in fingers:
        counts[drain] = counts.get(drain, 0) + 1
    expected = {name: 2 * units for name, units in unit_counts(params["fingers"], params["ratio"],
                                                               params["outputs"]).items()}
    expected[rail] = 2 * params["dummies"] * params.get("rows", 1)
    assert counts == expected


def test_every_active_gate_is_on_the_reference_drain(drawn):
    _, _, rail, fingers = drawn
    assert {gate for _, gate, drain in fingers if drain != rail} == {"IN"}


def test_centroids_coincide_exactly(drawn):
    _, _, rail, fingers = drawn
    centres = centroids(fingers, rail)
    assert len(set(centres.values())) == 1, centres


# the tails that the sizing drew for two other requests: 1:8 in three rows, and 1:10 in one column of eleven
ROWS = [p for p in SIZES if p.get("rows", 1) > 1] + [
    dict(device="pfet_01v8", finger_width=0.5, length=0.5, fingers=2, ratio=4, outputs=2, dummies=1, rows=3),
    dict(device="nfet_01v8", finger_width=2.0, length=3.0, fingers=2, ratio=8, outputs=1, dummies=2, rows=3),
    dict(device="nfet_01v8", finger_width=2.0, length=3.0, fingers=2, ratio=10, outputs=1, dummies=2, rows=11)]


@pytest.mark.parametrize("params", ROWS, ids=size_id)
def test_centroids_of_rows_coincide_in_both_directions(params):
    rail = FLAVOUR[params["device"]][2]
    fingers = fingers_of(mirror(**params), rail)
    assert len(rows_of(fingers)) == params["rows"]
    centres = centroids(fingers, rail)
    assert len(centres) == 1 + params["outputs"]
    assert len(set(centres.values())) == 1, centres


def test_dummies_at_both_ends(drawn):
    params, _, rail, fingers = drawn
    count = params["dummies"]
    rows = rows_of(fingers)
    assert len(rows) == params.get("rows", 1)
    for row in rows:
        for end in (row[:count], row[-count:]):
            assert [(gate, drain) for _, gate, drain in end] == [(rail, rail)] * count


def test_ring_closed_around_every_gate(drawn):
    _, cell, _, _ = drawn
    assert ring.ring_faults(cell.layout(), cell) == []


@pytest.mark.parametrize("params", [p for p in SIZES if p["device"] == "pfet_01v8"],
                         ids=lambda p: "n{ratio}_o{outputs}".format(**p))
def test_pfet_sits_in_the_well_inside_the_n_ring(params):
    cell = mirror(**params)
    wells = boxes(cell, "nwell")
    assert len(wells) == 1
    well = kdb.Region(wells[0])
    tap = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS["tap"])))
    diff = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS["diff"])))
    enclosure = tech.rule("nwell_ntap_enclosure")
    assert (tap.sized(enclosure) - well).is_empty()
    assert (diff.sized(tech.rule("nwell_pdiff_enclosure")) - well).is_empty()


def test_unit_order_is_a_mirror_image():
    order = unit_order(4, 1, 8)
    assert order == order[::-1] and len(order) == 18
    assert unit_order(2, 10, 1) == ["OUT"] * 5 + ["IN"] + ["OUT"] * 5
    assert unit_order(2, 4, 2) == ["OUT1", "OUT2", "OUT1", "OUT2", "IN", "OUT2", "OUT1", "OUT2", "OUT1"]


def test_unit_grid_is_point_symmetric_with_the_reference_in_the_middle():
    grid = unit_grid(4, 11, 1, 6)
    assert len(grid) == 6 and all(len(row) == 4 for row in grid)
    assert all(grid[r][c] == grid[5 - r][3 - c] for r in range(6) for c in range(4))
    assert grid[2][1] == grid[3][2] == "IN"
    assert sum(row.count("IN") for row in grid) == 2
    assert unit_grid(2, 4, 2, 3) == [["OUT1", "OUT2", "OUT1"], ["OUT2", "IN", "OUT2"], ["OUT1", "OUT2", "OUT1"]]


def test_one_row_keeps_the_name_and_rows_add_to_it():
    assert mirror(rows=1).name == mirror().name == "mirror_nfet_w2000_l1000_f2_n10_o1_d2"
    assert cell_name(**TAIL) == "mirror_nfet_w1000_l3000_f4_n11_o1_d2_r6"


def test_rows_bring_the_output_to_the_top_and_the_reference_to_the_left():
    cell = mirror(**TAIL)
    layer = cell.layout().layer(*tech.LAYERS["met3.pin"])
    texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
    pins = {}
    for shape in cell.shapes(layer).each():
        if shape.is_box():
            name, = [text.text_string for text in texts if shape.box.contains(text.text_pos)]
            pins[name] = shape.box
    assert pins["OUT"].top == max(box.top for box in boxes(cell, "met3"))
    diffusion = boxes(cell, "diff")
    assert pins["OUT"].left <= diffusion[0].left and pins["OUT"].right >= max(box.right for box in diffusion)
    assert pins["IN"].left == min(box.left for box in boxes(cell, "tap"))


@pytest.mark.parametrize("params, words", [
    (dict(ratio=17), "largest drawn ratio of 1:16"),
    (dict(ratio=0), "ratio"),
    (dict(fingers=3), "must be even"),
    (dict(fingers=2, ratio=1, outputs=2), "odd count of units"),
    (dict(outputs=0), "outputs"),
    (dict(dummies=0), "dummies"),
    (dict(device="pfet_3v3"), "device"),
    (dict(finger_width=0.4), "below the kit's minimum"),
    (dict(rows=0), "rows"),
    (dict(TAIL, rows=5), "cannot hold the 24 two-finger units"),
    (dict(TAIL, rows=48), "choose a divisor of 24"),
])
def test_parameters_that_cannot_be_drawn_are_refused(params, words):
    with pytest.raises(ParameterError, match=words):
        mirror(**params)


def test_sixteen_accepted():
    assert mirror(ratio=16).name


def test_nokit_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        mirror(kit="nokit")
