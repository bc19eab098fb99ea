import re
import shutil
import statistics

import klayout.db as kdb
import pytest

from kasp import estimate, flip, latch_inputs, runs
from kasp.blocks import logic
from kasp.blocks.romcol import LATCH_N, PAIR
from conftest import ROOT
from test_romcol_sim import WORDLINE_EDGE_NS, driver_ns, one_run

CHECKS = "tests/cases/romcol_checks.toml"
DRIVER_EDGE_NS = float(re.search(r"\bedge=(\d+)p\b", (ROOT / "benches/driver.sp").read_text())[1]) / 1000


@pytest.fixture(scope="module")
def offsets(built):
    """The flip of each of the 40 mismatch samples of the latch_offset row, in mV."""
    logs = runs.simulate("signoff/romcol.toml", ["latch_offset"], "build/test/latch/offset", corner="tt",
                         cores=2, schematic=False)["latch_offset"]
    assert len(logs) == 40, sorted(logs)
    return [flip.flip(flip.read(text)) * 1e3 for text in logs.values()]


@pytest.fixture(scope="module")
def bias(built):
    logs = runs.simulate(CHECKS, ["latch_bias"], "build/test/latch/bias", corner="tt", at="vdd=1.8", samples=0,
                         schematic=False)
    return {name: values[0] for name, values in
            runs.printed(one_run(logs["latch_bias"]), ["pair_gm_over_id", "latch_vth", "common_v"]).items()}


def test_the_offset_sigma_follows_the_pelgrom_estimate(offsets, bias):
    """The kit's threshold mismatch of the input pair and the cross-coupled nfets; the pfets
    and the parasitics are left out."""
    hand = estimate.latch_offset_sigma(PAIR, LATCH_N, bias["pair_gm_over_id"], bias["latch_vth"]) * 1e3
    assert statistics.stdev(offsets) == pytest.approx(hand, rel=0.35)


def test_the_bias_deck_sees_the_common_mode_of_the_latch_bench(bias):
    assert bias["common_v"] == pytest.approx(1.4713, abs=1e-4)


def test_the_latch_estimate_adds_the_two_differences_in_quadrature():
    """A smaller gain leaves more of the cross-coupled pair's difference at the input."""
    low = estimate.latch_offset_sigma(PAIR, LATCH_N, 1.6, 0.75)
    assert estimate.latch_offset_sigma(PAIR, LATCH_N, 0.8, 0.75) > low
    assert estimate.latch_offset_sigma((2.0, 0.15, 1), LATCH_N, 1.6, 0.75) > low
    pair_alone = 2 ** 0.5 * estimate.threshold_sigma(*PAIR[:2]) / PAIR[2] ** 0.5
    latch_alone = 2 ** 0.5 * estimate.threshold_sigma(*LATCH_N[:2]) / LATCH_N[2] ** 0.5 / (1.6 * 0.75)
    assert low == pytest.approx((pair_alone ** 2 + latch_alone ** 2) ** 0.5, rel=1e-12)


@pytest.mark.parametrize("gm_over_id, vth", [(0.0, 0.75), (1.6, 0.0), (-1.0, 0.75)])
def test_the_latch_estimate_refuses_a_bias_with_no_gain(gm_over_id, vth):
    with pytest.raises(estimate.EstimateError, match="give no gain"):
        estimate.latch_offset_sigma(PAIR, LATCH_N, gm_over_id, vth)


@pytest.fixture(scope="module")
def driver(built):
    """The driver bench and the hand deck, both extracted, at tt and 1.8 V."""
    bench = one_run(runs.simulate("signoff/romcol.toml", ["driver"], "build/test/latch/driver", corner="tt",
                                  at="vdd=1.8", samples=0, schematic=False)["driver"])
    hand = one_run(runs.simulate(CHECKS, ["driver_hand"], "build/test/latch/driver_hand", corner="tt",
                                 at="vdd=1.8", samples=0, schematic=False)["driver_hand"])
    found = runs.printed(hand, ["nfirst_ua", "nsecond_ua", "pfirst_ua", "psecond_ua", "row_ff", "mid_ff"])
    found["vdd"] = 1.8
    delays = runs.printed(bench, ["delay_ns"])["delay_ns"]
    assert len(delays) == 2
    return found, dict(zip(("rise", "fall"), delays))


@pytest.mark.parametrize("edge, first, second", [("rise", "nfirst", "psecond"), ("fall", "pfirst", "nsecond")])
def test_the_extracted_driver_follows_its_hand_delay(driver, edge, first, second):
    """The method of the schematic's driver term, on the extracted driver and row."""
    found, bench = driver
    assert bench[edge] == pytest.approx(driver_ns(found, first, second, DRIVER_EDGE_NS), rel=0.25)


def test_the_driver_bench_has_the_wordline_edge_of_the_read_bench():
    assert DRIVER_EDGE_NS == WORDLINE_EDGE_NS


def width_um(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout.top_cell().bbox().width() / 1000


def test_the_row_strap_is_the_estimate_for_the_built_slice(built):
    """One pi section a slice: the preamplifier's width of met3 at the array's row line width,
    the arrays' own row lines left out of its capacitance."""
    text = (ROOT / "benches/driver_row.inc").read_text()
    found = {name: float(value) for name, value in re.findall(r"\b(strap_ohm|strap_ff)=([0-9.]+)", text)}
    preamp, array = width_um(ROOT / "build/gds/preamp.gds"), width_um(ROOT / "build/gds/rom_array_b0.gds")
    ohm, farad = estimate.row_strap(preamp, array, logic.TRACK_WIDTH / 1000)
    assert found == {"strap_ohm": pytest.approx(ohm, abs=0.005), "strap_ff": pytest.approx(farad * 1e15, abs=5e-4)}
    assert f"row_strap({preamp:g}, {array:g}, {logic.TRACK_WIDTH / 1000:g})" in text


def test_the_strap_is_the_hand_figure_of_the_kit_terms():
    """47 mOhm a square, 12.37 aF/um2 and 40.99 aF/um of met3 to substrate, typed from the
    Magic tech file's extract section."""
    ohm, farad = estimate.metal_line(100.0, 0.33)
    assert ohm == pytest.approx(0.047 * 100 / 0.33, rel=1e-9)
    assert farad == pytest.approx((12.37 * 0.33 + 2 * 40.99) * 100 * 1e-18, rel=1e-9)
    assert estimate.metal_terms("met3", "hrhc")["sheet"] == pytest.approx(0.056)
    assert estimate.metal_terms("met3", "lrlc")["sheet"] == pytest.approx(0.038)


@pytest.mark.parametrize("length, width", [(0.0, 0.33), (10.0, 0.0), (-1.0, 0.33)])
def test_a_line_of_no_size_is_refused(length, width):
    with pytest.raises(estimate.EstimateError, match="has no size"):
        estimate.metal_line(length, width)


@pytest.mark.parametrize("array", [46.2, 47.0, 0.0])
def test_an_array_that_does_not_fit_the_slice_is_refused(array):
    with pytest.raises(estimate.EstimateError, match="does not fit"):
        estimate.row_strap(46.2, array, 0.33)


def test_the_metal_terms_refuse_what_they_cannot_read(monkeypatch):
    from kasp import tech

    with pytest.raises(tech.KitError, match="nokit"):
        estimate.metal_terms("met3", kit="nokit")
    with pytest.raises(estimate.EstimateError, match="not a metal"):
        estimate.metal_terms("poly")
    with pytest.raises(estimate.EstimateError, match="for variant 'nocorner'"):
        estimate.metal_terms("met3", "nocorner")
    real = tech._read

    for old, new, message in (("defaultperimeter   allm3", "defaultperimeter   allm9", "no fringe term"),
                              ("defaultareacap     allm3 metal3 12.37", "defaultareacap     allm3 metal3 x",
                               "unreadable defaultareacap"),
                              ("\nextract\n", "\nextracted\n", "no extract section")):
        monkeypatch.setattr(tech, "_read", lambda path, old=old, new=new: real(path).replace(old, new))
        with pytest.raises(estimate.EstimateError, match=message):
            estimate.metal_terms("met3")


def test_the_committed_latch_inputs_are_the_generated_ones(built):
    out = ROOT / "build/test/latch/inputs"
    shutil.rmtree(out, ignore_errors=True)
    temps = latch_inputs.corners()
    latch_inputs.simulate(out, list(temps), cores=2)
    text = latch_inputs.include(latch_inputs.read_logs(out, temps))
    assert text == (ROOT / latch_inputs.INCLUDE).read_text()


def planted_logs(tmp_path, edit=None, drop=None):
    """A folder of op runs at every corner and supply, each the committed tt 1.8 V log with its title
    and common mode set to that run's; edit changes the text of one run, drop removes one."""
    case = (ROOT / "tests/cases/latch_inputs_op.txt").read_text()
    temps = latch_inputs.corners()
    for corner, temp in temps.items():
        for vdd in latch_inputs.SUPPLIES:
            log = latch_inputs.run_folder(tmp_path, corner, vdd)
            log.parent.mkdir(parents=True)
            text = case.replace("run at tt, 1.8 v, 27 c", f"run at {corner}, {vdd:g} v, {temp:g} c")
            text = text.replace("out_cm = 1.4713228480e+00", f"out_cm = {vdd - 0.33:.4f}")
            if edit and edit[0] == (corner, vdd):
                text = edit[1](text)
            if drop != (corner, vdd):
                log.write_text(text)
    return temps


def test_planted_logs_give_each_run_its_own_row(tmp_path):
    temps = planted_logs(tmp_path)
    points = latch_inputs.read_logs(tmp_path, temps)
    assert len(points) == 9
    assert all(point.out_cm == pytest.approx(point.vdd - 0.33) for point in points)
    text = latch_inputs.include(points)
    assert text.count("abs(temper + 40) < 0.5 && abs({vdd} - 1.62) < 0.001") == 2


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("run at ss, 1.62 v", "run at ff, 1.62 v"), "not ss, 1.62 V"),
    (lambda text: text.replace("run at ss, 1.62 v, 125 c", "run at ss, 1.8 v, 125 c"), "not ss, 1.62 V"),
    (lambda text: text.replace("run at ss, 1.62 v, 125 c", "run at ss, 1.62 v, 27 c"), "not ss, 1.62 V, 125 C"),
    (lambda text: text.replace("Circuit: * run at", "Circuit: * ran at"), "no title line"),
    (lambda text: text.replace("out_cm = 1.2900", "out_cm = 1.62"), "outside the supply"),
    (lambda text: text.replace("out_cm = 1.2900", "out_cm = 0"), "outside the supply"),
    (lambda text: text.replace("out_cm = 1.2900", "out_cm = 1.2900\nout_cm = 1.3"), "2 values of out_cm"),
    (lambda text: text.replace("out_cm = 1.2900", "out_cm = nan"), "printed as 'nan'"),
    (lambda text: text.replace("out_cm = 1.2900", ""), "printed no out_cm"),
])
def test_a_wrong_or_garbled_op_run_is_refused(tmp_path, edit, message):
    temps = planted_logs(tmp_path, edit=(("ss", 1.62), edit))
    with pytest.raises((latch_inputs.InputsError, runs.RunError), match=message):
        latch_inputs.read_logs(tmp_path, temps)


def test_a_missing_op_run_is_refused(tmp_path):
    temps = planted_logs(tmp_path, drop=("ff", 1.98))
    with pytest.raises(latch_inputs.InputsError, match="no op run at ff and 1.98 V"):
        latch_inputs.read_logs(tmp_path, temps)


@pytest.mark.parametrize("title, refused", [("ss, 1.6185 v, 125 c", True), ("ss, 1.6215 v, 125 c", True),
                                            ("ss, 1.6195 v, 125 c", False), ("ss, 1.62 v, 125.6 c", True),
                                            ("ss, 1.62 v, 124.4 c", True), ("ss, 1.62 v, 125.4 c", False)])
def test_a_run_just_past_either_tolerance_is_refused(tmp_path, title, refused):
    edit = (lambda text: text.replace("run at ss, 1.62 v, 125 c", f"run at {title}"))
    temps = planted_logs(tmp_path, edit=(("ss", 1.62), edit))
    if refused:
        with pytest.raises(latch_inputs.InputsError, match="not ss, 1.62 V"):
            latch_inputs.read_logs(tmp_path, temps)
    else:
        assert len(latch_inputs.read_logs(tmp_path, temps)) == 9
