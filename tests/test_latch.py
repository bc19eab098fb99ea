import pytest

from kasp import runs
from conftest import ROOT, run_hdl21

CHECKS = "tests/cases/latch_checks.toml"
CELLS = {"strongarm": "latch", "sr_latch": "latch", "sense_latch": "latch", "wl_driver": "driver"}
SUPPLIES = {"tt": 1.8, "ss": 1.62, "ff": 1.98}


@pytest.fixture(scope="module")
def latches():
    """Every bench of the four cells at tt 1.8 V, ss 1.62 V and ff 1.98 V, by corner."""
    folder = ROOT / "build/test/latch"
    lines = ["import hdl21", "from pathlib import Path"]
    for cell, module in CELLS.items():
        lines += [f"from kasp.schematics.{module} import {cell}",
                  f"with open(Path({str(folder)!r}) / '{cell}.spice', 'w') as out:",
                  f"    hdl21.netlist({cell}(), out, fmt='spice')"]
    folder.mkdir(parents=True, exist_ok=True)
    result = run_hdl21("\n".join(lines))
    assert result.returncode == 0, result.stderr

    found = {}
    for corner, vdd in SUPPLIES.items():
        logs = runs.simulate(CHECKS, ["strongarm", "sr_latch", "sense_latch", "driver"],
                             f"build/test/latch/{corner}", corner=corner, at=f"vdd={vdd}")
        found[corner] = {bench: "".join(texts.values()) for bench, texts in logs.items()}
        found[corner]["vdd"] = vdd
    return found


def one(text, *names):
    return {name: values[-1] for name, values in runs.printed(text, names).items()}


@pytest.mark.parametrize("corner", SUPPLIES)
def test_strongarm_decides_either_sign_of_a_small_input(latches, corner):
    vdd = latches[corner]["vdd"]
    found = one(latches[corner]["strongarm"], "resolve_plus_ps", "high_plus", "low_plus", "resolve_minus_ps",
                "high_minus", "low_minus", "resolve_low_ps")
    assert found["high_plus"] > 0.9 * vdd and found["low_plus"] < 0.1 * vdd, found
    assert found["high_minus"] > 0.9 * vdd and found["low_minus"] < 0.1 * vdd, found
    for name in ("resolve_plus_ps", "resolve_minus_ps", "resolve_low_ps"):
        assert 0 < found[name] < 400, found


@pytest.mark.parametrize("corner", SUPPLIES)
def test_sr_latch_sets_holds_and_resets(latches, corner):
    vdd = latches[corner]["vdd"]
    found = one(latches[corner]["sr_latch"], "q_set", "qb_set", "q_hold_set", "qb_hold_set", "q_reset",
                "qb_reset", "q_hold_reset", "qb_hold_reset")
    for high in ("q_set", "q_hold_set", "qb_reset", "qb_hold_reset"):
        assert found[high] > 0.9 * vdd, found
    for low in ("qb_set", "qb_hold_set", "q_reset", "q_hold_reset"):
        assert found[low] < 0.1 * vdd, found


@pytest.mark.parametrize("corner", SUPPLIES)
def test_sense_latch_follows_each_decision_and_holds_through_the_input_swing(latches, corner):
    vdd = latches[corner]["vdd"]
    found = one(latches[corner]["sense_latch"], "q_first", "delay_one_ps", "q_one_min", "delay_zero_ps",
                "q_zero_max", "q_next")
    assert found["q_first"] < 0.1 * vdd, found
    assert found["q_one_min"] > 0.9 * vdd, found
    assert found["q_zero_max"] < 0.1 * vdd, found
    assert found["q_next"] > 0.9 * vdd, found
    assert 0 < found["delay_one_ps"] < 500 and 0 < found["delay_zero_ps"] < 500, found


@pytest.mark.parametrize("corner", SUPPLIES)
def test_wordline_driver_is_a_non_inverting_buffer(latches, corner):
    found = one(latches[corner]["driver"], "delay_rise_ps", "delay_fall_ps", "out_rise_ps", "out_fall_ps")
    for name, value in found.items():
        assert 0 < value < 300, found
