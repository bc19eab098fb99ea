import math

import pytest

from kasp import timing
from kasp.blocks.romcol import WORDS
from kasp.timing import Edge, Trial, TimingError, fixed_delay, judge_run, least_passing, worst
from conftest import ROOT
from test_readout import SENSE, Bench
from test_romcol_sim import WORDLINE_EDGE_NS


def threshold(at, seen=None):
    """A trial that passes from at upwards, noting every value it is given."""
    def trial(value):
        if seen is not None:
            seen.append(value)
        return Trial(value, value >= at, 1.0 + value)
    return trial


def test_the_search_finds_a_threshold_within_its_step_in_steps_plus_two_trials():
    seen = []
    edge = least_passing(threshold(0.73, seen), low=0.2, high=1.8, steps=6)
    assert len(seen) == 8
    assert seen[:2] == [1.8, 0.2]
    assert edge.resolution == pytest.approx(0.025)
    assert 0.73 <= edge.least < 0.73 + edge.resolution
    assert not edge.bound
    assert edge.passing_trial().read_time_ns == pytest.approx(1.0 + edge.least)


@pytest.mark.parametrize("at", [0.2 + 0.025 * 4 - 1e-9, 0.2 + 0.025 * 4 + 1e-9])
def test_a_threshold_just_either_side_of_a_step_lands_on_either_side(at):
    edge = least_passing(threshold(at), low=0.2, high=1.8, steps=6)
    expected = 0.3 if at < 0.3 else 0.325
    assert edge.least == pytest.approx(expected)


def test_a_case_that_never_passes_fails_after_one_trial():
    seen = []
    with pytest.raises(TimingError, match="never passes"):
        least_passing(threshold(5.0, seen), low=0.2, high=1.8, steps=6)
    assert seen == [1.8]


def test_a_case_that_always_passes_gives_a_bound_at_the_bottom():
    seen = []
    edge = least_passing(threshold(-1.0, seen), low=0.2, high=1.8, steps=6)
    assert (edge.least, edge.bound, len(seen)) == (0.2, True, 2)


def test_a_negative_range_is_searched_like_any_other():
    edge = least_passing(threshold(-0.41), low=-0.8, high=1.0, steps=6)
    assert -0.41 <= edge.least < -0.41 + edge.resolution


@pytest.mark.parametrize("low, high, steps", [(1.0, 1.0, 6), (1.8, 0.2, 6), (0.2, 1.8, 0),
                                              (math.nan, 1.8, 6), (0.2, math.inf, 6)])
def test_a_garbled_range_fails(low, high, steps):
    with pytest.raises(TimingError, match="needs low < high"):
        least_passing(threshold(0.5), low=low, high=high, steps=steps)


@pytest.mark.parametrize("first, second", [(0.61, 0.74), (0.74, 0.61)])
def test_the_worst_setup_is_the_greatest_in_either_order(first, second):
    edges = {("tt", 1.8): Edge(first, False, 0.025), ("ss", 1.62): Edge(second, False, 0.025)}
    name, edge = worst(edges)
    assert edge.least == 0.74
    assert name == (("tt", 1.8) if first == 0.74 else ("ss", 1.62))


def test_the_worst_of_nothing_fails():
    with pytest.raises(TimingError):
        worst({})


@pytest.mark.parametrize("setup, delay", [(0.6, 0.85), (0.6001, 0.86), (0.5999, 0.85), (1.05, 1.30)])
def test_the_fixed_delay_is_the_setup_and_margin_rounded_up_to_ten_ps(setup, delay):
    assert fixed_delay(setup, margin_ns=0.25) == pytest.approx(delay)


@pytest.mark.parametrize("setup", [0.0, -0.3, math.nan, math.inf])
def test_a_setup_that_cannot_set_the_delay_fails(setup):
    with pytest.raises(TimingError):
        fixed_delay(setup)


def test_the_hold_search_starts_where_the_wordline_is_just_long_enough():
    parameters, limits = timing.searches(0.9)["hold"]
    assert limits["low"] == pytest.approx(timing.SHORTEST_WORDLINE_NS - 0.9)
    assert parameters(-0.2) == {"sae_delay": 0.9, "hold": -0.2}


def test_the_shortest_wordline_reaches_the_supply_in_the_bench():
    """A wordline shorter than its own edge never reaches VDD, and the readout
    needs it at 90 % to know the word."""
    assert WORDLINE_EDGE_NS < timing.SHORTEST_WORDLINE_NS <= WORDLINE_EDGE_NS + 0.05


@pytest.mark.parametrize("name", ["sae_high", "sae_low"])
def test_the_width_searches_reach_below_the_bench_edge_with_a_short_sae_edge(name):
    parameters, limits = timing.searches(0.98)[name]
    assert parameters(0.05) == {"sae_delay": 0.98, name: 0.05, "sae_edge": timing.WIDTH_EDGE_NS}
    assert limits["low"] == timing.WIDTH_EDGE_NS < 0.1
    assert "sae_edge" not in timing.searches(0.98)["hold"][0](0.1)


@pytest.fixture
def run_folder(tmp_path):
    """A sweep run as signoff leaves it: its log and its waveforms."""
    bench = Bench()
    bench.write(tmp_path / "read.txt")
    (tmp_path / "run.log").write_text(f"stop_ns = {bench.end / 1000:.6e}\n")
    return tmp_path


def test_a_whole_run_reads_every_word(run_folder):
    assert judge_run(run_folder, Bench().code) == (16, pytest.approx(2.0, abs=1e-6), pytest.approx(1.0, abs=1e-6))


def test_a_good_read_with_q_before_sae_fails(tmp_path):
    bench = Bench(slow={(6, 1): SENSE - 400})
    bench.write(tmp_path / "read.txt")
    (tmp_path / "run.log").write_text(f"stop_ns = {bench.end / 1000:.6e}\n")
    with pytest.raises(TimingError, match="before SAE rises"):
        judge_run(tmp_path, bench.code)


def test_a_misread_with_q_before_sae_fails_the_trial_without_a_figure(tmp_path):
    bench = Bench(slow={(6, 1): SENSE - 400})
    bench.write(tmp_path / "read.txt")
    (tmp_path / "run.log").write_text(f"stop_ns = {bench.end / 1000:.6e}\n")
    code = list(bench.code)
    code[9] ^= 0x10
    assert judge_run(tmp_path, tuple(code))[::2] == (15, None)


def test_a_run_whose_waveforms_stop_before_the_transient_fails(run_folder):
    waveforms = run_folder / "read.txt"
    lines = waveforms.read_text().splitlines()
    waveforms.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TimingError, match="before the transient's stop"):
        judge_run(run_folder, Bench().code)


@pytest.mark.parametrize("damage", ["no log", "no stop", "failure", "no waveforms", "garbled", "empty"])
def test_a_broken_run_fails(run_folder, damage):
    log, waveforms = run_folder / "run.log", run_folder / "read.txt"
    if damage == "no log":
        log.unlink()
    elif damage == "no stop":
        log.write_text("cross_ns = 2.7e-01\n")
    elif damage == "failure":
        log.write_text(log.read_text() + "Error: measure  crossing  (TRAN) : FAILED\n")
    elif damage == "no waveforms":
        waveforms.unlink()
    elif damage == "garbled":
        lines = waveforms.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 3)
        waveforms.write_text("\n".join(lines) + "\n")
    else:
        waveforms.write_text("")
    with pytest.raises(TimingError):
        judge_run(run_folder, Bench().code)


def test_a_run_that_signoff_refuses_fails(tmp_path):
    with pytest.raises(TimingError, match="failed"):
        timing.read_runs("tt", 1.8, {"sae_delay": 0.73}, "out", Bench().code, root=tmp_path)


def test_a_wrong_word_counts_against_the_run(run_folder):
    code = list(Bench().code)
    code[9] ^= 0x10
    assert judge_run(run_folder, tuple(code))[0] == 15


def answer(delay=1.1, setup=0.85, sampled=0.9, hold=None, sae_low=None):
    """A small answer of one case, ss at 1.62 V, as characterise writes it."""
    row = {"corner": "ss", "vdd": 1.62, "setup": dict(least=setup, bound=False), "setup_read_time_ns": 1.2,
           "setup_sae_to_q_ns": 0.35, "read_time_ns": 1.45, "sae_to_q_ns": delay and 1.45 - delay}
    if hold:
        row["hold"] = hold
    if sae_low:
        row["sae_low"] = sae_low
    return {"sae_delay_ns": delay, "margin_ns": 0.25, "cases": [row],
            "samples": {"corner": "ss", "vdd": 1.62, "count": 8, "setup": dict(least=sampled, bound=False)}}


def report_rows(text, case="ss, 1.62 V"):
    return [line.strip("- ").strip() for line in text.split(f"* - {case}")[1].splitlines()[1:8]]


def test_the_report_sets_the_schematic_beside_and_marks_bounds_and_searches_left_out():
    text = timing.report(answer(sae_low=dict(least=0.02, bound=True)),
                         answer(setup=0.5, sampled=0.575, hold=dict(least=-0.86, bound=True)))
    assert report_rows(text) == ["0.850 (0.500)", "0.350 (0.350)", "not searched (at most -0.860)",
                                 "not searched (not searched)", "at most 0.020 (not searched)", "1.450 (1.450)",
                                 "0.350 (0.350)"]


@pytest.mark.parametrize("setup, sampled, share", [(0.725, 0.8, 30), (0.8, 0.725, -30), (0.5, 0.6, 40)])
def test_the_report_gives_the_share_of_the_margin_that_the_samples_take(setup, sampled, share):
    assert timing.margin_used(answer(setup=setup, sampled=sampled)) == pytest.approx(share / 100)
    text = timing.report(answer(setup=setup, sampled=sampled), answer())
    assert f"takes {share} % of the 0.25 ns margin" in text


def test_a_report_of_answers_at_two_delays_fails():
    with pytest.raises(TimingError, match="not the schematic's"):
        timing.report(answer(delay=0.98), answer(delay=0.75))


def test_a_report_missing_a_case_of_the_schematic_fails():
    schematic = answer()
    schematic["cases"][0]["corner"] = "tt"
    with pytest.raises(TimingError, match="no case ss"):
        timing.report(answer(), schematic)


@pytest.fixture(scope="module")
def answers():
    return {name: timing.committed(answer=path) for name, path in
            (("extracted", timing.ANSWER), ("schematic", timing.SCHEMATIC_ANSWER))}


def test_the_committed_answers_hold_every_case_searched(answers):
    for result in answers.values():
        assert [(case["corner"], case["vdd"]) for case in result["cases"]] == timing.CASES
        for case in result["cases"]:
            assert not case["setup"]["bound"]
            assert all(name in case for name in ("hold", "sae_high", "sae_low"))
        assert (result["samples"]["corner"], result["samples"]["vdd"]) == timing.SAMPLE_CASE
        assert result["samples"]["count"] == timing.SAMPLES
        assert len(result["samples"]["words"]) == len(result["samples"]["setup"]["trials"])


def test_the_committed_delay_follows_from_the_extracted_setups(answers):
    extracted = answers["extracted"]
    setups = [case["setup"]["least"] for case in extracted["cases"]]
    assert extracted["worst_setup"][2] == max(setups)
    assert extracted["sae_delay_ns"] == timing.delay_after_extraction(max(setups),
                                                                      extracted["samples"]["setup"]["least"])


def test_the_read_bench_senses_at_the_committed_delay(answers):
    """The extracted column sets the delay, and the schematic is searched at it."""
    assert timing.bench_delay() == pytest.approx(answers["extracted"]["sae_delay_ns"], abs=1e-9)
    assert answers["schematic"]["sae_delay_ns"] == answers["extracted"]["sae_delay_ns"]


def test_no_sample_misreads_at_or_above_the_sampled_setup(answers):
    for result in answers.values():
        samples = result["samples"]
        failing = [trial["value"] for trial in samples["words"] if min(trial["words"]) < WORDS]
        assert all(value < samples["setup"]["least"] for value in failing)


def test_sae_to_q_is_the_read_time_less_the_delay_in_every_committed_read(answers):
    """Two measures of one run: SAE rising to the last Q, and WL rising to the
    last Q less the delay between the pins' 50 % points."""
    for result in answers.values():
        for case in result["cases"]:
            assert case["sae_to_q_ns"] == pytest.approx(case["read_time_ns"] - result["sae_delay_ns"], abs=1e-3)
            assert case["setup_sae_to_q_ns"] == pytest.approx(case["setup_read_time_ns"] - case["setup"]["least"],
                                                              abs=1e-3)


def test_the_committed_report_is_the_generated_one(answers):
    assert (ROOT / timing.REPORT).read_text() == timing.report(answers["extracted"], answers["schematic"])


@pytest.mark.parametrize("text, message", [("", "0 times"), (".param sae_delay=0.7n\n.param sae_delay=0.8n\n",
                                                              "2 times")], ids=["none", "twice"])
def test_a_bench_without_one_delay_fails(tmp_path, text, message):
    (tmp_path / "benches").mkdir()
    (tmp_path / timing.DRIVE).write_text(text)
    with pytest.raises(TimingError, match=message):
        timing.bench_delay(tmp_path)


@pytest.mark.parametrize("nominal, sample, delay", [
    (0.5, 0.5, 0.75), (0.505, 0.5, 0.76), (0.45, 0.65, 0.75), (0.45, 0.655, 0.76),
    (0.45, 0.68, 0.78), (0.58, 0.65, 0.83),
], ids=["nominal_at", "nominal_past", "sample_at", "sample_past", "sample_decides", "nominal_decides"])
def test_the_delay_after_extraction_covers_both_setups_with_their_margins(nominal, sample, delay):
    assert timing.delay_after_extraction(nominal, sample) == pytest.approx(delay, abs=1e-9)


def test_a_garbled_extracted_setup_cannot_set_the_delay():
    with pytest.raises(TimingError):
        timing.delay_after_extraction(0.5, math.nan)


def fake_signoff(tmp_path, monkeypatch, names):
    """signoff sim that leaves a good run in each named folder of the sweep."""
    def run(command, cwd, capture_output, text):
        out = command[command.index("--out") + 1]
        for name in names:
            folder = tmp_path / out / "spec" / timing.BENCH / name
            folder.mkdir(parents=True)
            bench = Bench()
            bench.write(folder / "read.txt")
            (folder / "run.log").write_text(f"stop_ns = {bench.end / 1000:.6e}\n")

        class Result:
            returncode = 0
            stdout = stderr = ""
        return Result()
    monkeypatch.setattr(timing.subprocess, "run", run)


def test_the_samples_come_back_in_sample_order(tmp_path, monkeypatch):
    names = [f"ss_vdd_1.62_sample_{index}" for index in (10, 2, 1)]
    fake_signoff(tmp_path, monkeypatch, names)
    seen = []
    original = timing.judge_run
    monkeypatch.setattr(timing, "judge_run", lambda folder, code: seen.append(folder.name) or original(folder, code))
    found = timing.read_runs("ss", 1.62, {"sae_delay": 0.75}, "out", Bench().code, root=tmp_path, schematic=False,
                             samples=3)
    assert [correct for correct, _, _ in found] == [16, 16, 16]
    assert seen == [names[2], names[1], names[0]]


@pytest.mark.parametrize("count", [2, 4])
def test_a_missing_or_extra_sample_fails(tmp_path, monkeypatch, count):
    fake_signoff(tmp_path, monkeypatch, [f"ss_sample_{index}" for index in range(1, count + 1)])
    with pytest.raises(TimingError, match="expected 3 runs"):
        timing.read_runs("ss", 1.62, {"sae_delay": 0.75}, "out", Bench().code, root=tmp_path, schematic=False,
                         samples=3)
