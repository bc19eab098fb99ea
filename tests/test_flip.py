import os
import subprocess
import sys

import pytest

from kasp import flip
from kasp.flip import FlipError
from conftest import ROOT

SAMPLE = ROOT / "tests/cases/flip_sample.txt"


def bisection(offset, low=-0.1, high=0.1, steps=12, supply=1.8, q_high=None, q_low=2.6e-7):
    """The lines that benches/latch_offset.sp prints for a latch that decides
    high above offset, in the deck's own six digits."""
    q_high = supply if q_high is None else q_high
    lines = [f"flip range {low:g} {high:g} steps {steps}"]

    def trial(at):
        lines.append(f"flip trial {at:.6g} q {q_high if at > offset else q_low:g} vdd {supply:g}")
        return at > offset

    trial(low)
    trial(high)
    for _ in range(steps):
        middle = (low + high) / 2
        if trial(float(f"{middle:.6g}")):
            high = float(f"{middle:.6g}")
        else:
            low = float(f"{middle:.6g}")
    return "\n".join(lines) + "\n"


def offset_of(text):
    return flip.flip(flip.read(text))


@pytest.mark.parametrize("offset", [-0.0999, -0.0123, 0.0, 0.0317, 0.0999])
def test_the_flip_is_found_within_the_last_step(offset):
    """Just inside each end of the range too; twelve halvings of 200 mV leave 49 uV."""
    assert offset_of(bisection(offset)) == pytest.approx(offset, abs=0.2 / 2 ** 12)


def test_the_committed_sample_gives_its_bisection():
    """Sample 1 of a 40-sample run of an earlier drawing, cut to ngspice's header and the lines
    around each trial; its last bracket runs from -10.4004 mV to -10.3516 mV."""
    assert offset_of(SAMPLE.read_text()) == pytest.approx((-0.0104004 - 0.0103516) / 2, abs=1e-7)


@pytest.mark.parametrize("offset", [-0.2, 0.15])
def test_no_flip_inside_the_range_is_an_error(offset):
    with pytest.raises(FlipError, match="no flip between -100 and 100 mV"):
        offset_of(bisection(offset))


def test_a_latch_that_decides_backwards_at_the_ends_is_an_error():
    text = bisection(0.0).replace("q 1.8 vdd", "q HIGH vdd").replace("q 2.6e-07 vdd", "q 1.8 vdd")
    text = text.replace("q HIGH vdd", "q 2.6e-07 vdd")
    with pytest.raises(FlipError, match="no flip"):
        offset_of(text)


@pytest.mark.parametrize("kept", [0, 1, 2, 13])
def test_a_run_cut_short_is_an_error(kept):
    lines = bisection(0.01).splitlines()
    with pytest.raises(FlipError, match="cut short"):
        offset_of("\n".join(lines[:1 + kept]))


def test_extra_trials_are_an_error():
    text = bisection(0.01)
    with pytest.raises(FlipError, match="15 trials printed, 14 expected"):
        offset_of(text + text.splitlines()[-1] + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("flip trial 0 q", "flip trial zero q"), "difference printed as 'zero'"),
    (lambda text: text.replace("flip trial 0 q", "flip trial nan q"), "difference printed as 'nan'"),
    (lambda text: text.replace("flip trial 0 q", "flip trail 0 q"), "garbled line"),
    (lambda text: text.replace("steps 12", "steps 1.5"), "steps printed as '1.5'"),
    (lambda text: text.replace("flip range", "flip rnge"), "garbled line"),
    (lambda text: "\n".join(line for line in text.splitlines() if "range" not in line), "before the range"),
    (lambda text: text.replace("flip range -0.1 0.1", "flip range 0.1 -0.1"), "is empty"),
    (lambda text: text + "flip range -0.1 0.1 steps 12\n", "printed twice"),
    (lambda text: text.replace("vdd 1.8", "vdd 0", 1), "supply printed as 0"),
    (lambda text: "Error: no such vector decided\n" + text, "ngspice reported"),
    (lambda text: "", "no range printed"),
])
def test_a_garbled_log_is_an_error(damage, message):
    with pytest.raises(FlipError, match=message):
        offset_of(damage(bisection(0.0)))


def test_a_trial_off_the_middle_of_its_bracket_is_an_error():
    text = bisection(0.01).replace("flip trial 0.05 q", "flip trial 0.06 q")
    with pytest.raises(FlipError, match="not the middle"):
        offset_of(text)


@pytest.mark.parametrize("q, decided", [(1.8 * 0.9 + 1e-3, True), (1.8 * 0.1 - 1e-3, False)])
def test_q_just_past_a_tenth_of_the_supply_from_a_rail_is_a_decision(q, decided):
    assert flip.decision(q, 1.8, 0.0) is decided


@pytest.mark.parametrize("q", [1.8 * 0.9 - 1e-3, 1.8 * 0.1 + 1e-3, 0.9])
def test_q_between_the_rails_is_no_decision(q):
    with pytest.raises(FlipError, match="no decision"):
        flip.decision(q, 1.8, 0.0)


def test_an_unresolved_trial_fails_the_search():
    text = bisection(0.01).replace("flip trial 0.025 q 1.8", "flip trial 0.025 q 0.9")
    with pytest.raises(FlipError, match="no decision"):
        offset_of(text)


def run_main(args, env=None):
    return subprocess.run([sys.executable, "-m", "kasp.flip", *args], cwd=ROOT, capture_output=True, text=True,
                          env=env)


def test_the_script_prints_the_offset_in_millivolts(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(bisection(0.0317))
    result = run_main([], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split(" = ")
    assert name == "offset_mv" and float(value) == pytest.approx(31.7, abs=0.05)


@pytest.mark.parametrize("args, message", [(["missing.log"], "is missing"), (["a", "b"], "usage"),
                                           ([], "SIGNOFF_DIR is not set")])
def test_the_script_fails_without_a_log(args, message):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_main(args, env=env)
    assert result.returncode == 1 and message in result.stderr
    assert "offset_mv" not in result.stdout


def test_the_script_fails_on_a_garbled_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(bisection(0.01).replace("flip trial 0 q", "flip trial 0 q ???"))
    result = run_main([str(log)])
    assert result.returncode == 1 and "garbled" in result.stderr and "offset_mv" not in result.stdout
