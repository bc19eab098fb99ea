import re
import subprocess

import pytest

from kasp import estimate, tech
from conftest import ROOT, extract

CASES = ROOT / "tests" / "cases"
CELL = "cc_pair_w1000_l500_f8_d2_r1"
PARAMS = {"cjs": 1e-3, "mjs": 0.5, "pbs": 1.0, "cjsws": 1e-10, "mjsws": 0.0, "pbsws": 1.0,
          "cjswgs": 2e-10, "mjswgs": 0.0, "pbswgs": 1.0, "cgdo": 3e-10, "cf": 0.0}


def test_each_finger_counts_on_the_terminal_that_touches_the_net():
    devices, capacitors = estimate.read_netlist((CASES / "drain_terminals.spice").read_text())
    # at zero bias: area 1e-3 F/m2, side 1e-10 F/m beyond the gate edge, gate edge 2e-10 and
    # overlap 3e-10 F/m; X0 by its drain (0.2 um2, 2 um), X1 by its source (0.2 um2, 2 um)
    finger = 1e-3 * 0.2e-12 + 1e-10 * 1e-6 + 2e-10 * 1e-6 + 3e-10 * 1e-6
    expected = 2 * finger + 1e-15 + 2e-15
    assert estimate.drain_capacitance(devices, capacitors, "DA", 0.0, PARAMS) == pytest.approx(expected)
    assert estimate.drain_capacitance(devices, capacitors, "DB", 0.0, PARAMS) == pytest.approx(
        finger + 1e-15 + 4e-15)


def test_reverse_bias_lowers_the_area_term():
    devices, capacitors = estimate.read_netlist((CASES / "drain_terminals.spice").read_text())
    low = estimate.drain_capacitance(devices, [], "DA", 3.0, PARAMS)
    high = estimate.drain_capacitance(devices, [], "DA", 0.0, PARAMS)
    assert high - low == pytest.approx(2 * 0.2e-12 * 1e-3 * (1 - 0.5))


def test_garbled_netlists_fail():
    with pytest.raises(estimate.EstimateError, match="no nfet"):
        estimate.read_netlist("Cw0 DA 0 1e-15\n")
    with pytest.raises(estimate.EstimateError, match="has no ad"):
        estimate.read_netlist("X0 DA GA S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n")
    with pytest.raises(estimate.EstimateError, match="unreadable"):
        estimate.read_netlist("X0 DA G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\nC1 DA 0 fF\n")
    devices, capacitors = estimate.read_netlist((CASES / "drain_terminals.spice").read_text())
    with pytest.raises(estimate.EstimateError, match="no device"):
        estimate.drain_capacitance(devices, capacitors, "GA", 1.0, PARAMS)


@pytest.mark.parametrize("lookup, keys, key, value", [
    (estimate.model_bin, estimate.JUNCTION, "cjs", 1.35e-3),
    (estimate.gate_bin, estimate.GATE, "toxe", 4.148e-9),
])
def test_model_bin_lookup(lookup, keys, key, value):
    params = lookup(1.0, 0.5)
    assert set(params) == set(keys)
    assert params[key] == pytest.approx(value)
    with pytest.raises(estimate.EstimateError, match="no nfet_01v8 bin"):
        lookup(1.0, 1000.0)
    with pytest.raises(tech.KitError, match="nokit"):
        lookup(1.0, 0.5, kit="nokit")


def test_bench_drain_capacitance_matches_the_hand_calculation(built):
    """The pair bench at tt against the junctions, overlap and wiring of the
    extracted one-row pair, computed from the model card's values."""
    devices, capacitors = estimate.read_netlist(extract("signoff/primitives.toml", CELL))
    params = estimate.model_bin(1.0, 0.5)
    reverse = 1.8 - 0.37
    hand = {net: estimate.drain_capacitance(devices, capacitors, net, reverse, params) * 1e15
            for net in ("DA", "DB")}

    sim = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "pair_row", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True)
    line = re.search(r"pair_row tt: drain_a_ff=([-0-9.e+]+), drain_b_ff=([-0-9.e+]+)", sim.stdout)
    assert line, sim.stdout + sim.stderr
    bench = {"DA": float(line[1]), "DB": float(line[2])}
    for net in ("DA", "DB"):
        assert bench[net] == pytest.approx(hand[net], rel=0.1), (net, bench, hand)


GATE = {"toxe": 4e-9, "epsrox": 4.0, "dlc": 0.01e-6, "dwc": 0.05e-6, "cgso": 2e-10, "cgdo": 3e-10, "cf": 1e-11}


def test_gate_capacitance_counts_oxide_overlaps_and_wiring():
    devices, capacitors = estimate.read_netlist((CASES / "drain_terminals.spice").read_text())
    # two fingers on GA, each 0.9 um by 0.48 um of oxide at 4 x 8.854 pF/m over 4 nm, with
    # overlaps of 2e-10 and 3e-10 F/m and a fringe of 1e-11 F/m on each side over 0.9 um
    finger = 4 * 8.854187e-12 / 4e-9 * 0.9e-6 * 0.48e-6 + (2e-10 + 3e-10 + 2e-11) * 0.9e-6
    assert estimate.gate_capacitance(devices, capacitors, "GA", GATE) == pytest.approx(2 * finger)
    assert estimate.gate_capacitance(devices, capacitors, "GB", GATE) == pytest.approx(finger)


def test_a_gate_net_with_no_device_fails():
    devices, capacitors = estimate.read_netlist((CASES / "drain_terminals.spice").read_text())
    with pytest.raises(estimate.EstimateError, match="no device has its gate on DA"):
        estimate.gate_capacitance(devices, capacitors, "DA", GATE)
