import shutil
import subprocess
import sys

import pytest

from kasp import merge, runs, tech
from kasp.sizing import spice
from conftest import ROOT, extract

CASES = ROOT / "tests" / "cases"
FINGERS = CASES / "merge_fingers.spice"
FOLDER = ROOT / "build" / "merge_test"
NOMINAL = dict(corner="tt", at="vdd=1.8", samples=0, schematic=False)


@pytest.fixture(scope="module")
def fingers():
    text = FINGERS.read_text()
    return text, merge.merge(text, "tests/cases/merge_fingers.spice")


def by_name(text):
    return {(finger.subcircuit, finger.name): finger for finger in merge.mosfets(text)}


def junctions(text):
    """Area and perimeter beyond the gate edge on each net, every m counted."""
    totals = {}
    for finger in merge.mosfets(text):
        count = finger.params.get("m", 1)
        for net, area, perimeter in ((finger.drain, "ad", "pd"), (finger.source, "as", "ps")):
            key = (finger.subcircuit, net)
            area_sum, perimeter_sum = totals.get(key, (0.0, 0.0))
            totals[key] = (area_sum + count * finger.params[area],
                           perimeter_sum + count * max(finger.params[perimeter] - finger.params["w"], 0))
    return totals


def test_like_fingers_become_one_instance(fingers):
    devices = by_name(fingers[1])
    first = devices["fingers", "X0"]
    assert (first.params["m"], first.params["mult"]) == (3, 3)
    assert ("fingers", "X1") not in devices and ("fingers", "X2") not in devices
    assert (first.drain, first.source) == ("D", "S")


def test_fingers_on_another_gate_or_length_stay_apart(fingers):
    devices = by_name(fingers[1])
    assert "m" not in devices["fingers", "X3"].params
    assert "m" not in devices["fingers", "X4"].params
    assert "+ l=1" in fingers[1].splitlines()


def test_fingers_of_another_subcircuit_stay_apart(fingers):
    devices = by_name(fingers[1])
    assert "m" not in devices["load", "X2"].params
    assert devices["load", "X0"].params["m"] == 2


def test_swapped_finger_lands_on_the_drain_side(fingers):
    merged = by_name(fingers[1])["fingers", "X0"].params
    # X2 is swapped, so its as=0.3 ps=2.6 join X0's ad=0.6 pd=4.0 on D
    assert merged["ad"] == pytest.approx((0.6 + 0 + 0.3) / 3)
    assert merged["pd"] == pytest.approx((3.0 + 0 + 1.6) / 3 + 1)
    assert merged["as"] == pytest.approx(0.15)
    assert merged["ps"] == pytest.approx(1.3)


def test_junction_totals_are_kept(fingers):
    before, after = junctions(fingers[0]), junctions(fingers[1])
    assert before.keys() == after.keys()
    for key in before:
        assert after[key] == pytest.approx(before[key]), key


def test_other_lines_are_kept_in_order(fingers):
    text, merged = fingers
    lines = merged.splitlines()
    assert lines[0] == "* written by kasp.merge from tests/cases/merge_fingers.spice"
    others = [line for line in text.splitlines() if not line.startswith("X")]
    assert [line for line in lines[1:] if not line.startswith("X")] == others
    assert "X5 G2 B B sky130_fd_pr__res_high_po_1p41 l=5.305" in lines


def test_merged_fingers_simulate_as_the_fingers(fingers, tmp_path):
    """Drain and source capacitance at 0.9 V in the kit's models, where the
    whole drain junction sits on one of the merged fingers."""
    shutil.copy(FINGERS, tmp_path)
    renamed = fingers[1].replace(".subckt fingers ", ".subckt fingers_merged ")
    (tmp_path / "merged.spice").write_text(renamed.replace(".subckt load ", ".subckt load_merged "))
    title, body = (CASES / "merge_junction.sp").read_text().split("\n", 1)
    header = spice.model_header(spice.Case("tt", "tt", 27.0, "nom", "nom", 1.8))
    output = spice.run(f"{title}\n{header}\n{body}", tmp_path, "merge_junction")
    found = {name: values[0] for name, values in runs.printed(
        output, ["drain_ff", "drain_merged_ff", "source_ff", "source_merged_ff"]).items()}
    assert found["drain_ff"] > 1
    assert found["drain_merged_ff"] == pytest.approx(found["drain_ff"], rel=1e-6)
    assert found["source_merged_ff"] == pytest.approx(found["source_ff"], rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5\n", "no .subckt"),
    (".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5\n", "no .ends"),
    (".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends\n.ends\n", "without a .subckt"),
    (".subckt a D G S B\nX0 sky130_fd_pr__nfet_01v8\n.ends\n", "too few fields"),
    (".subckt a D G S B\nX0 D G S sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends\n", "3 terminals"),
    (".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=half\n.ends\n", "not name=number"),
    (".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 ad\n.ends\n", "not name=number"),
    (".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ps=2.5x\n.ends\n", "not name=number"),
    (".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ps=2.5kk\n.ends\n", "not name=number"),
    (".subckt a D G S B\nX0 D G S B\n.ends\n", "neither a kit device"),
    (".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 l=0.5\n.ends\n", "no w"),
    ("+ w=1\n.subckt a D\n.ends\n", "continuation"),
], ids=["empty", "no_subckt", "no_ends", "stray_ends", "few_fields", "three_terminals", "word_value",
        "bare_word", "unknown_scale", "two_scales", "unknown_subcircuit", "no_width", "continuation_first"])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge(text, "case")


@pytest.mark.parametrize("value, number", [("2.5357k", 2535.7), ("1.5meg", 1.5e6), ("3u", 3e-6), ("2F", 2e-15),
                                           ("4e-1m", 4e-4), ("289.06439", 289.06439)])
def test_scaled_values_are_read(value, number):
    text = f".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 as={value}\n.ends\n"
    assert merge.mosfets(text)[0].params["as"] == pytest.approx(number, rel=1e-12)


def test_scaled_junctions_are_summed():
    fingers = "".join(f"X{index} D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 as={value} ps={value}\n"
                      for index, value in enumerate(("2.5k", "500")))
    merged = merge.mosfets(merge.merge(f".subckt a D G S B\n{fingers}.ends\n", "case"))[0]
    assert merged.params["as"] == pytest.approx(1500)
    assert merged.params["ps"] == pytest.approx((2500 - 1 + 500 - 1) / 2 + 1)


def cli(*paths):
    return subprocess.run([sys.executable, "-m", "kasp.merge", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_writes_the_merged_netlist(tmp_path):
    result = cli(FINGERS, tmp_path / "merged.spice")
    assert result.returncode == 0, result.stderr
    assert "8 MOSFET instances into 5" in result.stdout
    assert (tmp_path / "merged.spice").read_text().startswith(f"* written by kasp.merge from {FINGERS}\n")


def test_cli_fails_on_a_missing_or_garbled_netlist(tmp_path):
    missing = cli(tmp_path / "none.spice", tmp_path / "out.spice")
    assert missing.returncode == 1 and "cannot read" in missing.stderr
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=half\n.ends\n")
    result = cli(garbled, tmp_path / "out.spice")
    assert result.returncode == 1 and "not name=number" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.fixture(scope="module")
def preamp(built):
    """Magic's netlist of the preamplifier and its merged copy, the latter
    simulated through a copy of signoff/preamp.toml in build/merge_test that
    names it as the extracted netlist."""
    extracted = extract("signoff/preamp.toml", "preamp")
    merged = merge.merge(extracted, "build/extracted/preamp.spice")
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    (FOLDER / "preamp.spice").write_text(merged)
    config = (ROOT / "signoff/preamp.toml").read_text()
    cell = 'ports = "INP INN OUTP OUTN IBIAS VDD VSS"\n'
    assert config.count(cell) == 1
    (FOLDER / "preamp.toml").write_text(config.replace(cell, cell + 'extracted = "build/merge_test/preamp.spice"\n'))
    return extracted, merged


def test_preamp_keeps_gate_width_and_wiring(preamp):
    extracted, merged = preamp
    assert len(merge.mosfets(merged)) < len(merge.mosfets(extracted)) / 10

    def widths(text):
        totals = {}
        for finger in merge.mosfets(text):
            totals[finger.model] = totals.get(finger.model, 0) + finger.params["w"] * finger.params.get("m", 1)
        return totals

    def wiring(text):
        return sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("C"))

    assert widths(merged).keys() == widths(extracted).keys()
    for model, width in widths(extracted).items():
        assert widths(merged)[model] == pytest.approx(width), model
    assert wiring(extracted) > 0
    assert wiring(merged) == pytest.approx(wiring(extracted))


def test_preamp_figures_are_kept(preamp):
    figures = {}
    for name, config in (("magic", "signoff/preamp.toml"), ("merged", FOLDER / "preamp.toml")):
        found = runs.simulate(config, ["ac", "op"], FOLDER / name, **NOMINAL)
        (ac,), (op,) = found["ac"].values(), found["op"].values()
        figures[name] = {**{key: values[0] for key, values in runs.printed(ac, ["gain", "bw_mhz"]).items()},
                         "supply_ua": runs.printed(op, ["supply_ua"])["supply_ua"][0]}
    for key, value in figures["magic"].items():
        assert figures["merged"][key] == pytest.approx(value, rel=0.005), (key, figures)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_the_kit_takes_the_drawn_width_off_each_perimeter(device):
    """The merge subtracts W, which equals the model's junction width only
    while dwj (which defaults to dwc) is zero in every bin."""
    for card in tech.model_cards(device):
        assert float(card.get("dwj", card["dwc"])) == 0, card["lmin"]
