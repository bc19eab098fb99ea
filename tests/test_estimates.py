import math
import tomllib

import pytest

from kasp import estimate, tech
from conftest import ROOT, extract, signoff_sim

VARS = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())["vars"]


def test_load_resistance_matches_the_sheet_and_head_resistance(built):
    """Two units of 1.41 um by 6.8 um in series at tt and 27 C: the body at
    325 Ohm per square over the model's effective squares, and the head.
    Magic's rc extraction also counts the slot contacts and the wiring, a few
    Ohm a head, so the bench reads about 0.5 % above the model alone."""
    figures = signoff_sim("loads", "--corner", "tt")["tt"]
    hand = 2 * estimate.unit_resistance(1.41, 6.8, 27.0)
    assert estimate.resistor_terms()["sheet"] == 325.0
    for name in ("ra_ohm", "rb_ohm"):
        assert figures[name] == pytest.approx(hand, rel=0.02), (name, figures, hand)


def test_mim_capacitance_matches_area_and_edge_terms_and_wiring(built):
    """Four 5 um units at tt: 2 fF/um2 over the side grown by the model's
    edge adder, and the extracted wiring of the top plate."""
    cell = VARS["cap_cell"]
    capacitors = estimate.read_capacitors(extract("signoff/primitives.toml", cell))
    figures = signoff_sim("caps", "--corner", "tt")["tt"]
    for port, figure in (("CA", "ca_ff"), ("CB", "cb_ff")):
        hand = (4 * estimate.mim_capacitance(5.0, 5.0) + estimate.wiring_capacitance(capacitors, port)) * 1e15
        assert figures[figure] == pytest.approx(hand, rel=0.01), (figure, figures, hand)


def test_mirror_output_is_the_reference_times_the_ratio(built):
    runs = signoff_sim("mirror", "--corner", "tt", "--at", "vdd=1.8")
    assert runs["tt vdd=1.8"]["out_ua"] == pytest.approx(20 * 11, rel=0.03)
    runs = signoff_sim("pmirror_single", "--corner", "tt", "--at", "vdd=1.8")
    assert runs["tt vdd=1.8"]["out_ua"] == pytest.approx(20 * 2, rel=0.03)


def test_resistance_estimate_by_hand_values():
    terms = estimate.resistor_terms()
    width = 1.41 + terms["width_adder"]
    body = 325.0 * (6.8 + 0.247) / width * (1 + 0.514e-3 * -3 + 1.22e-6 * 9)
    head = 345.8312 / (width + 0.1558)
    assert estimate.unit_resistance(1.41, 6.8, 27.0) == pytest.approx(body + head, rel=1e-9)
    assert estimate.unit_resistance(1.41, 6.8, 30.0) < estimate.unit_resistance(1.41, 6.8, 80.0)


def test_estimates_refuse_what_they_cannot_give():
    with pytest.raises(estimate.EstimateError, match="below the range"):
        estimate.unit_resistance(0.35, 4.0)
    with pytest.raises(tech.KitError, match="nokit"):
        estimate.resistor_terms("nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        estimate.mim_capacitance(5.0, 5.0, "nokit")
    with pytest.raises(estimate.EstimateError, match="unreadable"):
        estimate.read_capacitors("C1 CA BOT many\n")


def test_mim_estimate_by_hand_values():
    assert estimate.mim_capacitance(5.0, 5.0) == pytest.approx(2e-15 * 5.15 * 5.15, rel=1e-9)


def test_threshold_mismatch_by_hand_values():
    width, length = 1.875, 0.5
    geometry = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    assert estimate.threshold_sigma(width, length) == pytest.approx(3.356e-3 * geometry / (width * length) ** 0.5,
                                                                    rel=1e-9)


def test_resistor_mismatch_by_hand_values():
    terms = estimate.resistor_terms()
    head = 345.8312 / (1.41 + terms["width_adder"] + 0.1558)
    body = estimate.unit_resistance(1.41, 5.305) - head
    hand = ((body * 0.0206 / (1.41 * 5.305) ** 0.5) ** 2 + (head * 0.063 / 1.41 ** 0.5) ** 2) ** 0.5
    assert estimate.resistor_sigma(1.41, 5.305) == pytest.approx(hand, rel=1e-9)


def test_offset_terms_add_in_quadrature():
    threshold = 2 ** 0.5 * estimate.threshold_sigma(1.875, 0.5) / 40 ** 0.5
    alone = estimate.offset_sigma(1.875, 0.5, 40, 1.41, 5.305, 2, 0.0)
    assert alone == pytest.approx(threshold, rel=1e-9)
    load = 2 ** 0.5 * estimate.resistor_sigma(1.41, 5.305) * 2 ** 0.5 / (2 * estimate.unit_resistance(1.41, 5.305))
    both = estimate.offset_sigma(1.875, 0.5, 40, 1.41, 5.305, 2, 0.05)
    assert both == pytest.approx((threshold ** 2 + (0.05 * load) ** 2) ** 0.5, rel=1e-9)
    assert estimate.offset_sigma(1.875, 0.5, 10, 1.41, 5.305, 2, 0.0) == pytest.approx(2 * alone, rel=1e-9)


def test_mismatch_terms_refuse_a_kit_they_cannot_read(monkeypatch):
    with pytest.raises(tech.KitError, match="nokit"):
        estimate.offset_sigma(1.875, 0.5, 40, 1.41, 5.305, 2, 0.05, kit="nokit")
    real = tech._read

    def without_threshold(path):
        return real(path).replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8 =", "sw_mm_vth0_removed =")

    monkeypatch.setattr(tech, "_read", without_threshold)
    with pytest.raises(estimate.EstimateError, match="nfet threshold mismatch"):
        estimate.threshold_sigma(1.875, 0.5)


def euler_crossing(bitline_f, reference_f, coupling_f, bitline_ohm, reference_ohm, cell_a, bitline_v, reference_v):
    """The two-node circuit stepped in time, as a second calculation of the crossing."""
    step = 1e-14
    bitline, reference, t = bitline_v, reference_v, 0.0
    while bitline > reference:
        into_bitline = (bitline_v - bitline) / bitline_ohm - cell_a
        into_reference = (reference_v - reference) / reference_ohm
        total = bitline_f * reference_f + coupling_f * (bitline_f + reference_f)
        rise_bitline = (into_bitline * (reference_f + coupling_f) + into_reference * coupling_f) / total
        rise_reference = (into_reference * (bitline_f + coupling_f) + into_bitline * coupling_f) / total
        bitline += rise_bitline * step
        reference += rise_reference * step
        t += step
    return t


TWO_NODES = dict(bitline_f=70e-15, reference_f=72e-15, coupling_f=100e-15, bitline_ohm=1600.0, reference_ohm=800.0,
                 cell_a=125e-6, bitline_v=1.8, reference_v=1.7)


@pytest.mark.parametrize("reference_f", [72e-15, 140e-15])
def test_two_node_crossing_without_coupling_is_the_single_node_exponential(reference_f):
    """With 140 fF the two nodes share one time constant of 1600 Ohm x 70 fF."""
    values = dict(TWO_NODES, coupling_f=0.0, reference_f=reference_f)
    hand = 1600.0 * 70e-15 * math.log(0.2 / 0.1)
    assert estimate.two_node_crossing(**values) == pytest.approx(hand, rel=1e-6)


def test_two_node_crossing_follows_the_stepped_circuit():
    assert estimate.two_node_crossing(**TWO_NODES) == pytest.approx(euler_crossing(**TWO_NODES), rel=0.01)


def test_coupling_slows_the_crossing():
    loose = estimate.two_node_crossing(**dict(TWO_NODES, coupling_f=50e-15))
    tight = estimate.two_node_crossing(**dict(TWO_NODES, coupling_f=150e-15))
    assert tight > loose * 1.2


@pytest.mark.parametrize("cell_a, crosses", [(0.1 / 1600 * 1.01, True), (0.1 / 1600 * 0.99, False)])
def test_a_bitline_that_settles_above_its_reference_never_crosses(cell_a, crosses):
    values = dict(TWO_NODES, cell_a=cell_a)
    if crosses:
        assert estimate.two_node_crossing(**values) > 0
    else:
        with pytest.raises(estimate.EstimateError, match="never crosses"):
            estimate.two_node_crossing(**values)


@pytest.mark.parametrize("change", [dict(bitline_v=1.7), dict(bitline_v=1.6), dict(coupling_f=-1e-15),
                                    dict(bitline_ohm=0.0), dict(cell_a="125u"), dict(reference_f=None)])
def test_a_garbled_two_node_input_fails(change):
    with pytest.raises(estimate.EstimateError):
        estimate.two_node_crossing(**dict(TWO_NODES, **change))
