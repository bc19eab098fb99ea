import re

import pytest

from kasp import bench_words, estimate, merge, runs
from kasp.blocks.romcol import BITS, LOAD
from kasp.romcode import CODE, read_code
from kasp.timing import ANSWER, SCHEMATIC_ANSWER, bench_delay, committed
from conftest import ROOT, extract, faulted_copy

CHECKS = "tests/cases/romcol_checks.toml"
TEMP = 27.0
# the edge of every WL pin in the read bench
WORDLINE_EDGE_NS = float(re.search(r"\bedge=(\d+)p\b", (ROOT / "benches/read_drive.inc").read_text())[1]) / 1000


def one_run(logs):
    assert len(logs) == 1, sorted(logs)
    return next(iter(logs.values()))


@pytest.fixture(scope="module")
def hand(built):
    """Levels, currents and node admittances at tt 1.8 V and at ss 1.62 V."""
    found = {}
    for corner, vdd in (("tt", 1.8), ("ss", 1.62)):
        logs = runs.simulate(CHECKS, ["hand"], f"build/test/romcol/hand_{corner}", corner=corner, at=f"vdd={vdd}",
                             samples=0)
        text = one_run(logs["hand"])
        names = [f"word_{word}_{name}" for word in (0, 1)
                 for name in ("bitline", "reference", "cell_ua", "reference_cell_ua")]
        names += [f"word_{word}_{name}" for word in (1, 2, "none")
                  for name in ("coupling_ff", "bitline_ff", "reference_ff", "bitline_ohm", "reference_ohm")]
        names += ["nfirst_ua", "psecond_ua", "row_ff", "mid_ff", "pair_gm_us", "pair_cgs_ff", "output_ff",
                  "output_ohm"]
        found[corner] = runs.printed(text, names + ["bias_ua", "tail_ua"], f"hand {corner}")
        found[corner]["vdd"] = vdd
    return found


@pytest.fixture(scope="module")
def read(built):
    """The read bench at tt 1.8 V: its own prints and the readout's."""
    out = "build/test/romcol/read"
    logs = runs.simulate(CHECKS, ["read"], out, corner="tt", at="vdd=1.8", samples=0)
    text = one_run(logs["read"])
    post = (ROOT / out / "spec/read/tt_vdd_1.8/post.log").read_text()
    names = ("driver_ns", "cross_ns", "preamp_ns", "bitline_before", "reference_before", "bitline_after",
             "reference_after")
    found = {name: values[0] for name, values in runs.printed(text, names, "read").items()}
    found.update({name: values[0] for name, values in
                  runs.printed(post, ("read_time_ns", "words_correct"), "readout").items()})
    return found


def load_resistances():
    unit = estimate.unit_resistance(LOAD["width"], LOAD["length"], TEMP)
    return LOAD["units"] * unit, LOAD["units"] * unit / LOAD["ratio"]


def test_each_tail_is_eleven_times_its_bias_current(hand):
    """Twice for each of the eight bits (0x00 and 0xFF selected)."""
    found = hand["tt"]
    assert len(found["tail_ua"]) == len(found["bias_ua"]) == 2 * BITS
    for tail, bias in zip(found["tail_ua"], found["bias_ua"]):
        assert bias == pytest.approx(20.0, rel=0.05)
        assert tail == pytest.approx(11 * bias, rel=0.02)


def test_bitline_levels_are_the_supply_less_the_cell_current_times_the_load(hand):
    data, reference = load_resistances()
    found = hand["tt"]
    vdd = found["vdd"]
    for bit in range(BITS):
        assert found["word_0_bitline"][bit] == pytest.approx(vdd - found["word_0_cell_ua"][bit] * 1e-6 * data, abs=3e-3)
        assert found["word_1_bitline"][bit] == pytest.approx(vdd, abs=1e-3)
        for word in (0, 1):
            drop = found[f"word_{word}_reference_cell_ua"][bit] * 1e-6 * reference
            assert found[f"word_{word}_reference"][bit] == pytest.approx(vdd - drop, abs=3e-3)


def test_the_reference_sits_halfway_between_a_zero_and_a_one(hand):
    found = hand["tt"]
    for bit in range(BITS):
        middle = (found["word_0_bitline"][bit] + found["word_1_bitline"][bit]) / 2
        assert found["word_0_reference"][bit] == pytest.approx(middle, abs=5e-3)


def test_the_swing_at_ss_and_the_lowest_supply_keeps_the_pair_saturated(hand):
    """Design review F1: at most 0.15 V between a 0 and a 1 at ss, 1.62 V."""
    found = hand["ss"]
    for bit in range(BITS):
        assert found["word_1_bitline"][bit] - found["word_0_bitline"][bit] <= 0.15


def crossing_ns(found, read, states=("none",)):
    """The two-node model of the zero-after-one crossing, with the mean of the
    admittances of the given states. The coupling between bitline and reference
    follows the state of the pair, and the nodes cross as the pair passes
    balance, so the model takes the admittances with no word selected, where
    both nodes sit at VDD and the pair is balanced."""
    def mean(name):
        return sum(found[f"word_{state}_{name}"][0] for state in states) / len(states)

    return estimate.two_node_crossing(mean("bitline_ff") * 1e-15, mean("reference_ff") * 1e-15,
                                      mean("coupling_ff") * 1e-15, mean("bitline_ohm"), mean("reference_ohm"),
                                      found["word_0_cell_ua"][1] * 1e-6, read["bitline_before"],
                                      read["reference_before"]) * 1e9


def listed_miss(name):
    rows = (ROOT / "signoff/pending").read_text().split("\n")
    return any(row.split()[:1] == [f"kasp:miss:{name}"] for row in rows)


def driver_ns(found, first="nfirst", second="psecond", edge=WORDLINE_EDGE_NS):
    """Two stages, each charging its node through a half swing at the mean of its
    switching device's current at VDD and at VDD / 2 across it, the node's
    capacitance the mean of the row low and high. A stage starts a quarter of its
    input edge early as its device turns on, and its own edge is twice its delay.
    The row rises through the first nfet and the second pfet, and falls through
    the other two."""
    total = 0.0
    for node, device in (("mid", first), ("row", second)):
        capacitance = sum(found[f"{node}_ff"]) / 2 * 1e-15
        current = sum(found[f"{device}_ua"]) / 2 * 1e-6
        step = capacitance * found["vdd"] / 2 / current * 1e9
        total += step + edge / 4
        edge = 2 * step
    return total


def preamp_ns(found):
    """The output pole, and the input pair's own gate charge delay, Cgs / gm."""
    output = found["output_ohm"][0] * found["output_ff"][0] * 1e-15 * 1e9
    pair = abs(found["pair_cgs_ff"][0]) * 1e-15 / (found["pair_gm_us"][0] * 1e-6) * 1e9
    return output + pair


def test_zero_after_one_crossing_follows_the_two_node_model(hand, read):
    assert read["cross_ns"] == pytest.approx(crossing_ns(hand["tt"], read), rel=0.10)


def test_the_mean_of_the_states_before_and_after_models_the_crossing(hand, read):
    """The model of the first design, with the mean of word 1 (0xFF) and word 2
    (0x55) selected. It holds to 10 % unless it is listed as a miss."""
    model = crossing_ns(hand["tt"], read, states=(1, 2))
    within = read["cross_ns"] == pytest.approx(model, rel=0.10)
    assert within != listed_miss("romcol_crossing_mean_states"), (read["cross_ns"], model)


def test_the_wordline_driver_follows_its_hand_delay(hand, read):
    assert read["driver_ns"] == pytest.approx(driver_ns(hand["tt"]), rel=0.25)


def test_the_preamplifier_follows_its_hand_delay(hand, read):
    assert read["preamp_ns"] == pytest.approx(preamp_ns(hand["tt"]), rel=0.25)


def test_the_least_setup_at_tt_follows_the_hand_estimate(hand, read):
    """Driver, bitline crossing and preamplifier in series up to the moment the
    preamplifier's outputs cross; the latch decides on their sign at SAE's edge,
    its offset and aperture left out, so its resolution adds to SAE to Q and
    not to the setup. The search's step is 25 ps."""
    found = hand["tt"]
    estimate_ns = driver_ns(found) + crossing_ns(found, read) + preamp_ns(found)
    case = next(case for case in committed(answer=SCHEMATIC_ANSWER)["cases"]
                if (case["corner"], case["vdd"]) == ("tt", 1.8))
    assert not case["setup"]["bound"]
    assert case["setup"]["least"] == pytest.approx(estimate_ns, rel=0.2)


def test_the_read_bench_senses_a_zero_below_its_reference(read):
    """The hand deck models bit 1 reading word 2 after word 1, the read that the
    bench measures for the product's code."""
    code = read_code(CODE)
    assert bench_words.zero_after_one(code) == (3, 2, 1)
    assert read["bitline_before"] > read["reference_before"]
    assert read["bitline_after"] < read["reference_after"] - 0.05


def test_read_time_is_the_sense_delay_and_the_latch(read):
    """The read time is the fixed delay from WL to SAE and the sense latch's
    decision and drive (200 to 450 ps in its own bench, across the corners)."""
    delay = bench_delay()
    assert read["words_correct"] == 16
    assert delay + 0.1 < read["read_time_ns"] < delay + 0.6


@pytest.fixture(scope="module")
def starved(built, tmp_path_factory):
    """The dc bench at tt and 1.8 V on the schematic of a copy of the project
    with the planted starved_tails fault."""
    folder = faulted_copy(tmp_path_factory.mktemp("starved_tails"), "starved_tails")
    found = runs.simulate("signoff/romcol.toml", ["dc"], "build/test/starved", corner="tt", at="vdd=1.8",
                          misses=True, root=folder)
    return runs.printed(one_run(found["dc"]), ["tail_ua"], "starved dc")["tail_ua"]


def test_starved_tails_fall_below_the_tail_current_row(starved):
    """Design review C2: with no bias every tail reads far below 198 uA, so the
    row fails before any read is simulated."""
    assert len(starved) == len(bench_words.dc_words(read_code(CODE))) * BITS
    assert max(starved) < 198 / 10


@pytest.fixture(scope="module")
def extracted_read(built):
    """The read bench at ss and 1.62 V on the column's merged extracted
    netlist, written as make merged writes it."""
    extracted = extract("signoff/romcol.toml", "romcol", defines=["merged="])
    merged = ROOT / "build/merged/romcol.spice"
    merged.parent.mkdir(parents=True, exist_ok=True)
    merged.write_text(merge.merge(extracted, "build/extracted/romcol.spice"))
    logs = runs.simulate("signoff/romcol.toml", ["read"], "build/test/romcol/extracted", corner="ss", at="vdd=1.62",
                         samples=0, schematic=False)
    text = one_run(logs["read"])
    return {name: values[0] for name, values in runs.printed(text, ("driver_ns", "cross_ns", "preamp_ns"),
                                                              "extracted read").items()}


def test_the_extracted_setup_follows_the_read_benchs_terms(extracted_read):
    """The setup searched on the extracted column at ss and 1.62 V against the
    driver, the crossing and the preamplifier that the read bench prints on
    the same netlist, in series up to the outputs' crossing."""
    case = next(case for case in committed(answer=ANSWER)["cases"] if (case["corner"], case["vdd"]) == ("ss", 1.62))
    estimate_ns = sum(extracted_read.values())
    assert case["setup"]["least"] == pytest.approx(estimate_ns, rel=0.2)
