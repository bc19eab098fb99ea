import pytest

from kasp.primitives.guard import guard
from kasp.params import ParameterError
from kasp.primitives.mos import mos
from kasp.primitives.pair import cc_pair


@pytest.mark.parametrize("generator, params, words", [
    (cc_pair, dict(finger_width=-1.0), "finger_width must be positive"),
    (cc_pair, dict(finger_width="wide"), "finger_width must be a number"),
    (cc_pair, dict(finger_width=1.0001), "not on the 5 nm grid"),
    (cc_pair, dict(length=0.1), "below the kit's minimum"),
    (cc_pair, dict(length=0.0), "length must be positive"),
    (cc_pair, dict(finger_width=0.415), "finger_width = 0.415 um is below the kit's minimum 0.42"),
    (cc_pair, dict(length=20.2), "beyond the kit's model bins"),
    (cc_pair, dict(fingers=0), "fingers"),
    (cc_pair, dict(fingers=34), "multiple of 4"),
    (cc_pair, dict(fingers=32.0), "fingers"),
    (cc_pair, dict(dummies=0), "dummies"),
    (cc_pair, dict(rows=3), "rows"),
    (mos, dict(fingers=3), "even count"),
    (mos, dict(device="pfet_3v3"), "device"),
    (guard, dict(inner_width=-2.0), "inner_width must be positive"),
    (guard, dict(kind="x"), "ring kind"),
])
def test_garbled_parameter_refused(generator, params, words):
    with pytest.raises(ParameterError, match=words):
        generator(**params)


def test_smallest_drawn_sizes_accepted():
    assert cc_pair(finger_width=0.42, length=0.15, fingers=4, dummies=1).name
    assert mos(finger_width=0.42, length=0.15, fingers=2).name


def test_strap_refuses_a_diagonal():
    from kasp import draw

    cell = draw.new_layout().create_cell("strap")
    assert draw.strap(cell, "met2", (0, 0), (0, 1000), 300).width() == 300
    with pytest.raises(draw.DrawError, match="neither horizontal nor vertical"):
        draw.strap(cell, "met2", (0, 0), (1000, 1000), 300)
