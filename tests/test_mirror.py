import klayout.db as kdb
import pytest

from kasp import cells, tech
from kasp.checks import ring
from kasp.params import ParameterError
from kasp.primitives.mirror import mirror, unit_counts, unit_order
from kasp.primitives.mos import FLAVOUR
from layout_nets import Nets, boxes

SIZES = [params for generator, params in cells.PRIMITIVES if generator == "mirror"]


def fingers_of(cell, rail):
    """Gate centre, gate net and the drain net beside each finger, left to right."""
    nets = Nets(cell)
    stripes = sorted(nets.stripe_nets(), key=lambda item: item[0].x)
    found = []
    for centre, gate in sorted(nets.gate_nets(), key=lambda item: item[0].x):
        left = max((s for s in stripes if s[0].x < centre.x), key=lambda s: s[0].x)
        right = min((s for s in stripes if s[0].x > centre.x), key=lambda s: s[0].x)
        drains = {left[1], right[1]} - {rail}
        found.append((centre, gate, drains.pop() if drains else rail))
    return found


@pytest.fixture(scope="module", params=SIZES,
                ids=lambda p: "{device}_n{ratio}_o{outputs}".format(**p))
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
    expected[rail] = 2 * params["dummies"]
    assert counts == expected


def test_every_active_gate_is_on_the_reference_drain(drawn):
    _, _, rail, fingers = drawn
    assert {gate for _, gate, drain in fingers if drain != rail} == {"IN"}


def test_centroids_coincide_exactly(drawn):
    _, _, rail, fingers = drawn
    sums = {}
    for centre, _, drain in fingers:
        if drain != rail:
            total = sums.setdefault(drain, [0, 0])
            total[0] += centre.x
            total[1] += 1
    centres = {drain: total / count for drain, (total, count) in sums.items()}
    assert len(set(centres.values())) == 1, centres


def test_dummies_at_both_ends(drawn):
    params, _, rail, fingers = drawn
    count = params["dummies"]
    for end in (fingers[:count], fingers[-count:]):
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


@pytest.mark.parametrize("params, words", [
    (dict(ratio=17), "largest drawn ratio of 1:16"),
    (dict(ratio=0), "ratio"),
    (dict(fingers=3), "must be even"),
    (dict(fingers=2, ratio=1, outputs=2), "odd count of units"),
    (dict(outputs=0), "outputs"),
    (dict(dummies=0), "dummies"),
    (dict(device="pfet_3v3"), "device"),
    (dict(finger_width=0.4), "below the kit's minimum"),
])
def test_parameters_that_cannot_be_drawn_are_refused(params, words):
    with pytest.raises(ParameterError, match=words):
        mirror(**params)


def test_sixteen_accepted():
    assert mirror(ratio=16).name


def test_nokit_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        mirror(kit="nokit")
