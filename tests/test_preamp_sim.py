import math
import statistics
import subprocess
import sys

import pytest

from kasp import estimate, runs, tech
from kasp.sizing import characterise, spice
from kasp.sizing.design import TAIL_LENGTH, read_design
from conftest import ROOT, extract, faulted_copy

CHECKS = "tests/cases/preamp_checks.toml"
NOMINAL = dict(corner="tt", at="vdd=1.8")
NO_MISMATCH = dict(NOMINAL, samples=0)
TEMP = 27.0
OUTPUT_LOAD = 50e-15
SAMPLES = 40


def figures(logs, *names):
    """Figures of the one run of a bench."""
    assert len(logs) == 1, sorted(logs)
    (label, text), = logs.items()
    return runs.printed(text, names, label)


@pytest.fixture(scope="module")
def nominal(built):
    found = runs.simulate(CHECKS, ["op", "ac", "noise", "psrr", "devices"], "build/test/preamp/nominal",
                          **NO_MISMATCH)
    return {
        "op": figures(found["op"], "supply_ua", "tail_ua", "pair_margin_mv", "tail_margin_mv"),
        "ac": figures(found["ac"], "gain", "bw_mhz"),
        "noise": figures(found["noise"], "vn_nv"),
        "psrr": figures(found["psrr"], "psrr_db", "supply_diff", "supply_gain_p", "supply_gain_n"),
        "devices": {name: values[0] for name, values in figures(
            found["devices"], "id", "gm", "gds", "cdd", "capbd", "cgdo", "vdsat", "tail_id", "tail_gm", "outn",
            "tail").items()},
    }


@pytest.fixture(scope="module")
def design():
    return read_design()


def load_resistance(design, length=None):
    return design.load_units * estimate.unit_resistance(design.load_width, length or design.load_length, TEMP)


def output_resistance(design, devices, length=None):
    return 1 / (1 / load_resistance(design, length) + design.fingers * devices["gds"])


def test_gain_is_gm_times_the_output_resistance(nominal, design):
    devices = nominal["devices"]
    hand = design.fingers * devices["gm"] * output_resistance(design, devices)
    assert len(nominal["ac"]["gain"]) == 3
    for gain in nominal["ac"]["gain"]:
        assert gain == pytest.approx(hand, rel=0.05)


def test_a_balanced_stage_prints_three_equal_gains(nominal):
    differential, outp, outn = nominal["ac"]["gain"]
    assert outp == pytest.approx(differential, rel=1e-4)
    assert outn == pytest.approx(differential, rel=1e-4)


def test_bandwidth_is_the_output_pole(nominal, design):
    devices = nominal["devices"]
    drain = design.fingers * (devices["cdd"] + devices["capbd"] + devices["cgdo"])
    hand = 1 / (2 * math.pi * output_resistance(design, devices) * (OUTPUT_LOAD + drain))
    assert nominal["ac"]["bw_mhz"][0] * 1e6 == pytest.approx(hand, rel=0.10)


def test_noise_follows_the_characterised_drain_noise(nominal, design, sizing_sweeps):
    point = sizing_sweeps["tt_1.80"].point(design.fingers)
    thermal = 4 * spice.BOLTZMANN * (TEMP + 273.15) / load_resistance(design)
    hand = math.sqrt(2 * (point.sid + thermal) / point.gm ** 2)
    assert nominal["noise"]["vn_nv"][0] * 1e-9 == pytest.approx(hand, rel=0.15)


def test_supply_is_the_reference_and_its_mirrored_tail(nominal, design):
    assert nominal["op"]["supply_ua"][0] == pytest.approx(design.reference_ua * (1 + design.ratio), rel=0.03)
    assert nominal["op"]["tail_ua"][0] == pytest.approx(nominal["op"]["supply_ua"][0] - design.reference_ua)


def test_replica_margin_equals_the_devices_own(nominal):
    """The op bench reads vdsat on a replica; xdut's own device gives the same margin."""
    devices = nominal["devices"]
    own = (devices["outn"] - devices["tail"] - devices["vdsat"]) * 1e3
    for margin in nominal["op"]["pair_margin_mv"]:
        assert margin == pytest.approx(own, abs=1.0)


def test_the_pole_split_reads_an_unequal_output_load(built, nominal, design):
    """The output_pole_match figure: 1.5 fF more on one output reads under the
    row's 2 %, 2 fF over it, on either output, near dC / (C_out + dC / 2)."""
    found = runs.simulate(CHECKS, ["pole_split"], "build/test/preamp/pole_split", **NO_MISMATCH)
    split = {name: values[0] for name, values in figures(
        found["pole_split"], "split_none", "split_p_under", "split_p_over", "split_n_over").items()}
    devices = nominal["devices"]
    output = OUTPUT_LOAD + design.fingers * (devices["cdd"] + devices["capbd"] + devices["cgdo"])
    extra = 2e-15
    assert split["split_none"] < 0.01
    assert split["split_p_under"] < 2 < split["split_p_over"]
    assert split["split_n_over"] == pytest.approx(split["split_p_over"], rel=1e-3)
    assert split["split_p_over"] == pytest.approx(extra / (output + extra / 2) * 100, rel=0.15)


def test_supply_rejection_is_floored_not_infinite(nominal):
    psrr = nominal["psrr"]
    assert 190 < psrr["psrr_db"][0] <= 200
    assert psrr["supply_gain_p"][0] == pytest.approx(psrr["supply_gain_n"][0], rel=1e-6)


@pytest.fixture(scope="module")
def extracted_gain(built):
    extract("signoff/preamp.toml", "preamp")
    found = runs.simulate(CHECKS, ["ac"], "build/test/preamp/extracted", schematic=False, **NO_MISMATCH)
    return figures(found["ac"], "gain")["gain"]


@pytest.fixture(scope="module")
def half_load(built, tmp_path_factory):
    """The ac and psrr benches on the extracted netlist of a copy of the project
    with the planted half_length_load fault (layout and schematic twin), at tt."""
    folder = faulted_copy(tmp_path_factory.mktemp("half_length_load"), "half_length_load")
    (folder / "build/gds").mkdir()
    write = subprocess.run([sys.executable, "-c", "from kasp.blocks.preamp import preamp\n"
                            "preamp().layout().write('build/gds/preamp.gds')"],
                           cwd=folder, capture_output=True, text=True)
    assert write.returncode == 0, write.stderr
    extract("signoff/preamp.toml", "preamp", folder)
    found = runs.simulate(CHECKS, ["ac", "psrr"], "build/test/half_load", misses=True, root=folder,
                          schematic=False, **NO_MISMATCH)
    return {"ac": figures(found["ac"], "gain"),
            "psrr": figures(found["psrr"], "psrr_db", "supply_diff", "supply_gain_p", "supply_gain_n")}


def test_half_length_load_parts_the_gains(nominal, extracted_gain, half_load, design):
    """On the extracted netlist, twice the gain at OUTP falls by the load's own
    ratio (design review C4, about 0.59 for two units with their heads), and
    OUTN's stays."""
    nominal_gain = extracted_gain[0]
    devices = nominal["devices"]
    half = math.floor(design.load_length * 1000 / 2 / tech.GRID) * tech.GRID / 1000
    ratio = output_resistance(design, devices, half) / output_resistance(design, devices)
    differential, outp, outn = half_load["ac"]["gain"]
    assert outp / nominal_gain == pytest.approx(ratio, rel=0.05)
    assert 0.55 < outp / nominal_gain < 0.65
    assert outn / nominal_gain == pytest.approx(1, rel=0.03)
    assert differential == pytest.approx((outp + outn) / 2, rel=0.01)
    assert outp < 4 < differential


def test_half_length_load_gives_a_finite_supply_rejection(half_load):
    psrr = half_load["psrr"]
    assert psrr["psrr_db"][0] < 120
    assert psrr["supply_diff"][0] == pytest.approx(abs(psrr["supply_gain_p"][0] - psrr["supply_gain_n"][0]),
                                                   rel=0.05)


def sample_values(bench, name, samples, out):
    found = runs.simulate(CHECKS, [bench], out, samples=samples, cores=2, **NOMINAL)[bench]
    # a row of the bench without mismatch adds a nominal run, which is left out
    return {label: runs.printed(text, [name], label)[name][0] for label, text in found.items()
            if "_sample_" in label}


@pytest.fixture(scope="module")
def offsets(built):
    return sample_values("offset", "offset_mv", SAMPLES, "build/test/preamp/offset")


def test_the_offset_null_matches_a_fine_sweep_of_the_same_sample(offsets):
    """Sample draws follow the sample's number, so the fine sweep's first two
    samples are the bench's first two."""
    fine = sample_values("offset_fine", "fine_mv", 2, "build/test/preamp/offset_fine")
    assert len(fine) == 2
    for label, value in fine.items():
        assert offsets[label] == pytest.approx(value, abs=0.05)
    assert len(offsets) == SAMPLES
    assert len(set(offsets.values())) == SAMPLES


def test_offset_sigma_matches_pelgrom(offsets, nominal, design):
    devices = nominal["devices"]
    hand = estimate.offset_sigma(design.finger_width, design.length, design.fingers, design.load_width,
                                 design.load_length, design.load_units, devices["id"] / devices["gm"], TEMP)
    sigma = statistics.stdev(offsets.values()) * 1e-3
    assert sigma == pytest.approx(hand, rel=0.35)


def test_supply_spread_matches_pelgrom(nominal, design):
    """The supply's spread is the tail mirror's threshold mismatch, reference
    against output, through the reference's gm/Id (design review F6)."""
    supply = sample_values("op", "supply_ua", SAMPLES, "build/test/preamp/supply")
    assert len(supply) == SAMPLES
    finger = estimate.threshold_sigma(design.tail_finger_width, TAIL_LENGTH)
    reference = finger / design.tail_fingers ** 0.5
    output = finger / (design.tail_fingers * design.ratio) ** 0.5
    devices = nominal["devices"]
    hand = design.tail_ua * devices["tail_gm"] / devices["tail_id"] * math.hypot(reference, output)
    assert statistics.stdev(supply.values()) == pytest.approx(hand, rel=0.35)
