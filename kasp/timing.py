import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from kasp import readout, runs
from kasp.blocks.romcol import WORDS
from kasp.romcode import read_code

ROOT = runs.ROOT
CONFIG = "blocks/romcol/timing.toml"
BENCH = "sweep"
ANSWER = "blocks/romcol/timing.json"
SCHEMATIC_ANSWER = "blocks/romcol/timing_schematic.json"
REPORT = "doc/timing_report.rst"
DRIVE = "benches/read_drive.inc"
CASES = [(corner, vdd) for corner in ("tt", "ss", "ff") for vdd in (1.62, 1.8, 1.98)]

# a wordline of the bench's 100 ps edges must stay up this long, 20 ps above its top, for the
# readout to see it at 90 % of VDD and know which word is selected
SHORTEST_WORDLINE_NS = 0.12

# the fixed delay carries this margin over the worst setup without mismatch, for the mismatch of
# the other corners and for the crossings, which are not searched
MARGIN_NS = 0.25

# the setup is searched again in the sign-off's samples at the slowest case; the worst sample
# keeps this margin
SAMPLE_MARGIN_NS = 0.1
SAMPLE_CASE = ("ss", 1.62)
SAMPLES = 8

# SAE edge of the width searches, short enough that a pulse of 20 ps still reaches the supply;
# the other searches keep the bench's 100 ps
WIDTH_EDGE_NS = 0.02

# SAE runs from 50 % of WL to 50 % of SAE, on the pins; every value is in ns
SETUP = dict(low=0.2, high=1.8, steps=6)
SAE_HIGH = dict(low=WIDTH_EDGE_NS, high=1.0, steps=6)
SAE_LOW = dict(low=WIDTH_EDGE_NS, high=1.0, steps=6)
HOLD_STEPS = 6
HOLD_HIGH = 1.0


class TimingError(RuntimeError):
    pass


@dataclass
class Trial:
    value: float
    passed: bool
    read_time_ns: float | None
    sae_to_q_ns: float | None = None


@dataclass
class Edge:
    """The least passing value of a search. With bound set the search passed at
    the bottom of its range, so the true figure is at most that value."""
    least: float
    bound: bool
    resolution: float
    trials: list = field(default_factory=list)

    def passing_trial(self):
        return next(trial for trial in self.trials if trial.value == self.least and trial.passed)


def least_passing(trial, low, high, steps):
    """Bisect for the least value in [low, high] at which trial passes, taking a
    trial to pass at every value above one at which it passes. trial returns a
    Trial; the search makes exactly steps + 2 trials, or 1 when the top fails."""
    if not (math.isfinite(low) and math.isfinite(high) and low < high) or steps < 1:
        raise TimingError(f"a search needs low < high and a step or more, got {low}, {high}, {steps}")
    trials = [trial(high)]
    if not trials[-1].passed:
        raise TimingError(f"fails at the top of the search, {high:.4f} ns, so it never passes in range")
    trials.append(trial(low))
    if trials[-1].passed:
        return Edge(low, True, (high - low) / 2 ** steps, trials)

    passing, failing = high, low
    for _ in range(steps):
        middle = (passing + failing) / 2
        trials.append(trial(middle))
        if trials[-1].passed:
            passing = middle
        else:
            failing = middle
    return Edge(passing, False, (high - low) / 2 ** steps, trials)


def worst(edges):
    """The greatest least value of several searches, by case name."""
    if not edges:
        raise TimingError("no search to take the worst of")
    name = max(edges, key=lambda case: edges[case].least)
    return name, edges[name]


def fixed_delay(setup_ns, margin_ns=MARGIN_NS):
    """The worst setup and the margin, rounded up to 10 ps."""
    if not (math.isfinite(setup_ns) and setup_ns > 0):
        raise TimingError(f"a setup of {setup_ns} ns cannot set the delay")
    return math.ceil(round((setup_ns + margin_ns) * 100, 6)) / 100


def judge_run(folder, code):
    """Words read correctly, the worst read time and the worst SAE to Q in ns
    (None when no Q moved) of one run of the sweep bench. A run that stops
    before the end of its transient, or whose waveforms or log cannot be read,
    fails, and so does a run that reads every word with a Q edge before SAE."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise TimingError(f"{folder}: no run.log")
    try:
        stop_ns = runs.printed(log.read_text(), ["stop_ns"], str(log))["stop_ns"][-1]
        columns = readout.read_waveforms(folder / "read.txt")
        if columns["time"][-1] < stop_ns * 1e-9 - 1e-12:
            raise TimingError(f"{folder}: the waveforms end at {columns['time'][-1] * 1e9:.3f} ns, "
                              f"before the transient's stop at {stop_ns:.3f} ns")
        correct, worst_time, _, _ = readout.judge(columns, code)
    except (runs.RunError, readout.ReadoutError) as error:
        raise TimingError(str(error)) from None
    try:
        sense = readout.sae_to_q(columns)
    except readout.ReadoutError as error:
        # a trial that misreads may move Q in a cycle before SAE, and only a good read needs the figure
        if correct == WORDS:
            raise TimingError(f"{folder}: {error}") from None
        sense = None
    return (correct, None if worst_time is None else worst_time * 1e9, None if sense is None else sense * 1e9)


def read_runs(corner, vdd, values, out, code, root=ROOT, schematic=True, samples=0, cores=1):
    """Reads of every word at a corner and supply, one a mismatch sample in the
    sign-off's own seeds or one without mismatch, in order of their folders."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"vdd={vdd}",
               "--samples", str(samples), "--out", str(out), "-j", str(cores)]
    if schematic:
        command.append("--schematic")
    for name, value in values.items():
        command += ["--at", f"{name}={value:.4f}n"]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise TimingError("signoff is not on PATH") from None
    if result.returncode:
        raise TimingError(f"{' '.join(command)} failed (exit {result.returncode}): {result.stdout[-1000:]}"
                          f"{result.stderr[-1000:]}")
    folders = sorted((path for path in (Path(root) / out / "spec" / BENCH).glob("*") if path.is_dir()),
                     key=lambda path: [int(part) if part.isdigit() else part for part in path.name.split("_")])
    expected = samples or 1
    if len(folders) != expected:
        raise TimingError(f"{out}: expected {expected} run{'s' if expected > 1 else ''} of {BENCH}, "
                          f"found {len(folders)}")
    return [judge_run(folder, code) for folder in folders]


def searches(delay_ns):
    """Each search at the fixed delay: its deck parameters for a value, and its range."""
    width_edge = {"sae_edge": WIDTH_EDGE_NS}
    return {
        "hold": (lambda value: {"sae_delay": delay_ns, "hold": value},
                 dict(low=SHORTEST_WORDLINE_NS - delay_ns, high=HOLD_HIGH, steps=HOLD_STEPS)),
        "sae_high": (lambda value: {"sae_delay": delay_ns, "sae_high": value, **width_edge}, SAE_HIGH),
        "sae_low": (lambda value: {"sae_delay": delay_ns, "sae_low": value, **width_edge}, SAE_LOW),
    }


def search(corner, vdd, name, parameters, limits, out, code, root=ROOT, schematic=True):
    count = iter(range(2 + limits["steps"]))

    def trial(value):
        folder = Path(out) / f"{corner}_{vdd}" / name / str(next(count))
        correct, read_time, sense = read_runs(corner, vdd, parameters(value), folder, code, root, schematic)[0]
        return Trial(value, correct == WORDS, read_time, sense)

    return least_passing(trial, **limits)


def sampled_search(out, code, root=ROOT, schematic=True, samples=SAMPLES, cores=1):
    """The setup at the slowest case in the sign-off's samples; a trial passes
    only when every sample reads every word, so its edge is the worst sample's.
    Returns the edge and the words that each sample read at each trial."""
    corner, vdd = SAMPLE_CASE
    count = iter(range(2 + SETUP["steps"]))
    words = []

    def trial(value):
        found = read_runs(corner, vdd, {"sae_delay": value}, Path(out) / "samples" / str(next(count)), code, root,
                          schematic, samples=samples, cores=cores)
        words.append({"value": value, "words": [correct for correct, _, _ in found]})
        times = [read_time for _, read_time, _ in found]
        senses = [sense for _, _, sense in found]
        return Trial(value, all(correct == WORDS for correct, _, _ in found), None if None in times else max(times),
                     None if None in senses else max(senses))

    return least_passing(trial, **SETUP), words


def characterise(out, code, cores, root=ROOT, schematic=False, setup_only=False):
    """Setup at every case without mismatch and at the slowest case in the
    samples, then hold, SAE widths and one read at the fixed delay. On the
    extracted column the delay follows from the setups; on the schematic the
    searches run at the read bench's delay, so that both netlists are compared
    at one delay. With setup_only, the hold and the widths are left out."""
    with ThreadPoolExecutor(cores) as pool:
        sampled = pool.submit(sampled_search, out, code, root, schematic, SAMPLES, max(1, cores // 2))
        pending = {case: pool.submit(search, *case, "setup", lambda value: {"sae_delay": value}, SETUP, out,
                                     code, root, schematic) for case in CASES}
        setup = {case: job.result() for case, job in pending.items()}
        sample_edge, sample_words = sampled.result()
        worst_case, worst_setup = worst(setup)
        for name, edge in (("every", worst_setup), ("the samples'", sample_edge)):
            if edge.bound:
                raise TimingError(f"{name} setup passes at the bottom of its search, {SETUP['low']} ns; lower it")
        delay = bench_delay(root) if schematic else delay_after_extraction(worst_setup.least, sample_edge.least)

        chosen = {} if setup_only else searches(delay)
        jobs = {(case, name): pool.submit(search, *case, name, parameters, limits, out, code, root, schematic)
                for case in CASES for name, (parameters, limits) in chosen.items()}
        reads = {case: pool.submit(read_runs, *case, {"sae_delay": delay}, Path(out) / f"{case[0]}_{case[1]}"
                                   / "fixed", code, root, schematic) for case in CASES}
        found = {key: job.result() for key, job in jobs.items()}
        fixed = {case: job.result()[0] for case, job in reads.items()}

    table = []
    for case in CASES:
        correct, read_time, sense = fixed[case]
        if correct != WORDS:
            raise TimingError(f"{case[0]} {case[1]} V reads {correct} words right at the fixed delay")
        least = setup[case].passing_trial()
        row = {"corner": case[0], "vdd": case[1], "read_time_ns": read_time, "sae_to_q_ns": sense,
               "setup": asdict(setup[case]), "setup_read_time_ns": least.read_time_ns,
               "setup_sae_to_q_ns": least.sae_to_q_ns}
        row.update({name: asdict(found[case, name]) for name in chosen})
        table.append(row)
    return {"netlist": "schematic" if schematic else "extracted", "sae_delay_ns": delay, "margin_ns": MARGIN_NS,
            "sample_margin_ns": SAMPLE_MARGIN_NS, "width_edge_ns": WIDTH_EDGE_NS,
            "shortest_wordline_ns": SHORTEST_WORDLINE_NS, "worst_setup": [*worst_case, worst_setup.least],
            "samples": {"corner": SAMPLE_CASE[0], "vdd": SAMPLE_CASE[1], "count": SAMPLES,
                        "setup": asdict(sample_edge), "words": sample_words},
            "cases": table}


def delay_after_extraction(nominal_ns, worst_sample_ns):
    """The least fixed delay that covers the worst setup without mismatch with
    its margin and the worst sample's with its own."""
    return max(fixed_delay(nominal_ns), fixed_delay(worst_sample_ns, SAMPLE_MARGIN_NS))


def margin_used(result):
    """The share of the margin over the setup without mismatch at the sampled
    case that the worst sample takes."""
    samples = result["samples"]
    case = next(row for row in result["cases"] if (row["corner"], row["vdd"]) == (samples["corner"], samples["vdd"]))
    return (samples["setup"]["least"] - case["setup"]["least"]) / result["margin_ns"]


def figure(edge):
    if edge is None:
        return "not searched"
    value = f"{edge['least']:.3f}"
    return f"at most {value}" if edge["bound"] else value


def report(extracted, schematic):
    """The column document's timing table, each figure of the extracted column
    with the schematic's beside it in parentheses."""
    if extracted["sae_delay_ns"] != schematic["sae_delay_ns"]:
        raise TimingError(f"the extracted answer's delay, {extracted['sae_delay_ns']} ns, is not the schematic's, "
                          f"{schematic['sae_delay_ns']} ns")
    rows = {(row["corner"], row["vdd"]): row for row in schematic["cases"]}
    delay = extracted["sae_delay_ns"]
    lines = [f".. generated by python -m kasp.timing from {ANSWER} and {SCHEMATIC_ANSWER}; do not edit",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - corner, supply",
             "     - least setup (ns)",
             "     - SAE to Q at the least setup (ns)",
             "     - least WL hold (ns)",
             "     - least SAE high (ns)",
             "     - least SAE low (ns)",
             f"     - read time at {delay:.2f} ns (ns)",
             f"     - SAE to Q at {delay:.2f} ns (ns)"]
    for row in extracted["cases"]:
        other = rows.get((row["corner"], row["vdd"]))
        if other is None:
            raise TimingError(f"the schematic's answer has no case {row['corner']}, {row['vdd']} V")
        pairs = [(figure(row["setup"]), figure(other["setup"])),
                 (f"{row['setup_sae_to_q_ns']:.3f}", f"{other['setup_sae_to_q_ns']:.3f}"),
                 (figure(row.get("hold")), figure(other.get("hold"))),
                 (figure(row.get("sae_high")), figure(other.get("sae_high"))),
                 (figure(row.get("sae_low")), figure(other.get("sae_low"))),
                 (f"{row['read_time_ns']:.3f}", f"{other['read_time_ns']:.3f}"),
                 (f"{row['sae_to_q_ns']:.3f}", f"{other['sae_to_q_ns']:.3f}")]
        lines.append(f"   * - {row['corner']}, {row['vdd']:.2f} V")
        lines += [f"     - {mine} ({theirs})" for mine, theirs in pairs]

    for name, result in (("extracted column", extracted), ("schematic", schematic)):
        samples = result["samples"]
        case = f"{samples['corner']} and {samples['vdd']:.2f} V"
        lines += ["", f"On the {name}, the least setup in the {samples['count']} mismatch samples at {case} is "
                      f"{figure(samples['setup'])} ns, which takes {100 * margin_used(result):.0f} % of the "
                      f"{result['margin_ns']:.2f} ns margin over the setup without mismatch there."]
    return "\n".join(lines) + "\n"


def committed(root=ROOT, answer=ANSWER):
    """The committed answer of the searches on the extracted column or, with
    SCHEMATIC_ANSWER, on the schematic."""
    return json.loads((Path(root) / answer).read_text())


def bench_delay(root=ROOT):
    """The fixed WL-to-SAE delay in ns that the read bench applies."""
    path = Path(root) / DRIVE
    found = re.findall(r"\bsae_delay=([0-9.]+)n\b", path.read_text())
    if len(found) != 1:
        raise TimingError(f"{path} sets sae_delay {len(found)} times, not once")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasp.timing")
    parser.add_argument("--out", default="build/timing")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--setup-only", action="store_true", help="leave out the hold and the SAE widths")
    parser.add_argument("--schematic", action="store_true",
                        help=f"search the schematic at the read bench's delay, into {SCHEMATIC_ANSWER}")
    args = parser.parse_args(argv)
    answer = SCHEMATIC_ANSWER if args.schematic else ANSWER
    try:
        result = characterise(args.out, read_code(), args.cores, schematic=args.schematic,
                              setup_only=args.setup_only)
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    generator = "python -m kasp.timing" + (" --schematic" if args.schematic else "")
    Path(answer).write_text(json.dumps({"generated_by": generator, **result}, indent=1) + "\n")
    print(f"sae_delay_ns = {result['sae_delay_ns']}")
    print(f"worst_setup_ns = {result['worst_setup'][2]}")
    print(f"worst_sample_setup_ns = {result['samples']['setup']['least']}")
    other = Path(ANSWER if args.schematic else SCHEMATIC_ANSWER)
    if other.exists() and not args.setup_only:
        try:
            pair = (result, committed(answer=other)) if not args.schematic else (committed(answer=other), result)
            Path(args.report).write_text(report(*pair))
        except TimingError as error:
            print(f"timing: no report: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
