from collections import Counter

import pytest

from kasp import cells
from kasp.params import ParameterError
from kasp.primitives.pair import cc_pair, unit_pattern
from layout_nets import Nets

SIZES = [params for generator, params in cells.PRIMITIVES if generator == "cc_pair"] + [
    dict(finger_width=0.42, length=0.15, fingers=4, dummies=1, rows=1),
    dict(finger_width=1.0, length=0.5, fingers=12, dummies=1, rows=2),
]


@pytest.fixture(scope="module", params=SIZES, ids=lambda p: "f{fingers}_r{rows}".format(**p))
def drawn(request):
    cell = cc_pair(**request.param)
    return request.param, Nets(cell)


def test_centroids_coincide_exactly(drawn):
    params, nets = drawn
    gates = nets.gate_nets()
    sums = {}
    for centre, net in gates:
        total = sums.setdefault(net, [0, 0, 0])
        total[0] += centre.x
        total[1] += centre.y
        total[2] += 1
    assert sums["GA"][2] == sums["GB"][2] == params["fingers"]
    assert sums["GA"][:2] == sums["GB"][:2]
    assert sums["VSS"][2] == 2 * params["dummies"] * params["rows"]


def test_equal_drain_stripes(drawn):
    params, nets = drawn
    count = Counter(net for _, net in nets.stripe_nets())
    assert count["DA"] == count["DB"] == params["fingers"] // 2
    assert set(count) == {"DA", "DB", "S"}


def test_rows_end_on_source(drawn):
    _, nets = drawn
    stripes = sorted(nets.stripe_nets(), key=lambda item: (item[0].y, item[0].x))
    by_row = {}
    for centre, net in stripes:
        by_row.setdefault(centre.y, []).append(net)
    for row in by_row.values():
        assert row[0] == row[-1] == "S"


def test_unit_pattern_is_abba_over_its_complement():
    assert unit_pattern(8, 1) == [list("ABBAABBA")]
    assert unit_pattern(12, 2) == [list("ABBAAB"), list("BAABBA")]


def test_thirty_fingers_refused_naming_the_parameter():
    with pytest.raises(ParameterError, match="fingers"):
        cc_pair(fingers=30)


def test_thirty_two_fingers_accepted():
    assert cc_pair(fingers=32).name == "cc_pair_w1875_l500_f32_d2_r1"


@pytest.mark.parametrize("params", [
    dict(finger_width=0.42, length=0.15, fingers=8, dummies=1, rows=2),
    dict(finger_width=0.55, length=0.18, fingers=16, dummies=3, rows=2),
    dict(finger_width=5.0, length=1.0, fingers=4, dummies=2, rows=1),
])
def test_cuts_stay_single_squares(params):
    """Cuts that touch merge into one longer cut, which the kit refuses; narrow
    fingers with the source routed to both sides once did that."""
    from kasp import draw, tech

    cell = cc_pair(**params)
    for name, size in (("licon", "licon_size"), ("mcon", "mcon_size"), ("via", "via_size"),
                       ("via2", "via2_size")):
        for polygon in draw.kdb.Region(cell.begin_shapes_rec(draw.layer(cell, name))).merged().each():
            box = polygon.bbox()
            assert polygon.is_box() and box.width() == box.height() == tech.rule(size), (name, box)
