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
REPORT = "doc/timing_report.rst"
DRIVE = "benches/read_drive.inc"
CASES = [(corner, vdd) for corner in ("tt", "ss", "ff") for vdd in (1.62, 1.8, 1.98)]

# the wordline must stay up this long for the readout to see it at 90 % of VDD
SHORTEST_WORDLINE_NS = 0.3

# the setup is searched with the cycle at sae_delay + 1 ns, as the bench gives it; the extracted
# column's slower preamplifier and bitline wiring and the samples' mismatch are not searched, so
# the fixed delay carries this margin over the worst setup found
MARGIN_NS = 0.25

# after extraction the setup is searched again at the slowest case, without mismatch and in the
# sign-off's samples; the worst sample keeps this margin, the nominal setup the margin above
SAMPLE_MARGIN_NS = 0.1
EXTRACTED_CASE = ("ss", 1.62)
EXTRACTED_SAMPLES = 8
EXTRACTED_ANSWER = "blocks/romcol/timing_extracted.json"

# SAE runs from 50 % of WL to 50 % of SAE, on the pins; every value is in ns
SETUP = dict(low=0.2, high=1.8, steps=6)
SAE_HIGH = dict(low=0.1, high=1.0, steps=5)
SAE_LOW = dict(low=0.1, high=1.0, steps=5)
HOLD_STEPS = 6
HOLD_HIGH = 1.0


class TimingError(RuntimeError):
    pass


@dataclass
class Trial:
    value: float
    passed: bool
    read_time_ns: float | None


@dataclass
class Edge:
    """The least passing value of a search. With bound set the search passed at
    the bottom of its range, so the true figure is at most that value."""
    least: float
    bound: bool
    resolution: float
    trials: list = field(default_factory=list)

    def read_time_ns(self):
        return next(trial.read_time_ns for trial in self.trials if trial.value == self.least and trial.passed)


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
    """Words read correctly and the worst read time in ns (None when no Q
    moved) of one run of the sweep bench. A run that stops before the end of its
    transient, or whose waveforms or log cannot be read, fails."""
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
    return correct, None if worst_time is None else worst_time * 1e9


def read_once(corner, vdd, values, out, code, root=ROOT):
    """One read of every word of the schematic at a corner and supply, with deck parameters in ns."""
    return read_runs(corner, vdd, values, out, code, root)[0]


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
    return {
        "hold": (lambda value: {"sae_delay": delay_ns, "hold": value},
                 dict(low=SHORTEST_WORDLINE_NS - delay_ns, high=HOLD_HIGH, steps=HOLD_STEPS)),
        "sae_high": (lambda value: {"sae_delay": delay_ns, "sae_high": value}, SAE_HIGH),
        "sae_low": (lambda value: {"sae_delay": delay_ns, "sae_low": value}, SAE_LOW),
    }


def search(corner, vdd, name, parameters, limits, out, code, root=ROOT):
    count = iter(range(2 + limits["steps"]))

    def trial(value):
        correct, read_time = read_once(corner, vdd, parameters(value), Path(out) / f"{corner}_{vdd}" / name
                                       / str(next(count)), code, root)
        return Trial(value, correct == WORDS, read_time)

    return least_passing(trial, **limits)


def characterise(out, code, cores, root=ROOT, setup_only=False):
    """Setup at every case, the fixed delay from the worst, then hold, SAE widths and
    the read time at that delay. With setup_only, the hold and the widths are left out."""
    with ThreadPoolExecutor(cores) as pool:
        pending = {case: pool.submit(search, *case, "setup", lambda value: {"sae_delay": value}, SETUP, out,
                                     code, root) for case in CASES}
        setup = {case: job.result() for case, job in pending.items()}
        worst_case, worst_setup = worst(setup)
        if worst_setup.bound:
            raise TimingError(f"every setup passes at the bottom of its search, {SETUP['low']} ns; lower it")
        delay = fixed_delay(worst_setup.least)

        chosen = {} if setup_only else searches(delay)
        jobs = {(case, name): pool.submit(search, *case, name, parameters, limits, out, code, root)
                for case in CASES for name, (parameters, limits) in chosen.items()}
        reads = {case: pool.submit(read_once, *case, {"sae_delay": delay}, Path(out) / f"{case[0]}_{case[1]}"
                                   / "fixed", code, root) for case in CASES}
        found = {key: job.result() for key, job in jobs.items()}
        fixed = {case: job.result() for case, job in reads.items()}

    table = []
    for case in CASES:
        correct, read_time = fixed[case]
        if correct != WORDS:
            raise TimingError(f"{case[0]} {case[1]} V reads {correct} words right at the fixed delay")
        row = {"corner": case[0], "vdd": case[1], "read_time_ns": read_time, "setup": asdict(setup[case]),
               "setup_read_time_ns": setup[case].read_time_ns()}
        row.update({name: asdict(found[case, name]) for name in chosen})
        table.append(row)
    return {"sae_delay_ns": delay, "margin_ns": MARGIN_NS, "worst_setup": [*worst_case, worst_setup.least],
            "cases": table}


def delay_after_extraction(nominal_ns, worst_sample_ns):
    """The least fixed delay that covers the extracted setup without mismatch
    with the schematic's margin and the worst sample's with its own."""
    return max(fixed_delay(nominal_ns), fixed_delay(worst_sample_ns, SAMPLE_MARGIN_NS))


def extracted_setup(out, code, cores, root=ROOT, samples=EXTRACTED_SAMPLES):
    """Setup searches on the extracted column at its slowest case, without
    mismatch and over the samples; a trial of the latter passes only when every
    sample reads every word, so its edge is the worst sample's."""
    corner, vdd = EXTRACTED_CASE
    counts = {"nominal": iter(range(2 + SETUP["steps"])), "mismatch": iter(range(2 + SETUP["steps"]))}
    passes = []

    def nominal(value):
        correct, read_time = read_runs(corner, vdd, {"sae_delay": value}, Path(out) / "nominal"
                                       / str(next(counts["nominal"])), code, root, schematic=False)[0]
        return Trial(value, correct == WORDS, read_time)

    def sampled(value):
        found = read_runs(corner, vdd, {"sae_delay": value}, Path(out) / "mismatch" / str(next(counts["mismatch"])),
                          code, root, schematic=False, samples=samples, cores=max(1, cores - 1))
        passes.append({"value": value, "words": [correct for correct, _ in found]})
        times = [read_time for _, read_time in found]
        return Trial(value, all(correct == WORDS for correct, _ in found),
                     None if None in times else max(times))

    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(least_passing, trial, **SETUP)
                for name, trial in (("nominal", nominal), ("mismatch", sampled))}
        edges = {name: job.result() for name, job in jobs.items()}
    for name, edge in edges.items():
        if edge.bound:
            raise TimingError(f"the {name} setup passes at the bottom of its search, {SETUP['low']} ns; lower it")
    return {"corner": corner, "vdd": vdd, "samples": samples, "nominal": asdict(edges["nominal"]),
            "mismatch": asdict(edges["mismatch"]), "sample_words": passes,
            "delay_needed_ns": delay_after_extraction(edges["nominal"].least, edges["mismatch"].least)}


def report(result):
    """The table of the column's document."""
    def figure(edge):
        if edge is None:
            return "not searched"
        value = f"{edge['least']:.3f}"
        return f"at most {value}" if edge["bound"] else value

    lines = [f".. generated by python -m kasp.timing from {ANSWER}; do not edit",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - corner, supply",
             "     - least setup (ns)",
             "     - setup + SAE to Q (ns)",
             "     - least WL hold (ns)",
             "     - least SAE high (ns)",
             "     - least SAE low (ns)",
             f"     - read time at {result['sae_delay_ns']:.2f} ns (ns)"]
    for row in result["cases"]:
        lines += [f"   * - {row['corner']}, {row['vdd']:.2f} V",
                  f"     - {figure(row['setup'])}",
                  f"     - {row['setup_read_time_ns']:.3f}",
                  f"     - {figure(row.get('hold'))}",
                  f"     - {figure(row.get('sae_high'))}",
                  f"     - {figure(row.get('sae_low'))}",
                  f"     - {row['read_time_ns']:.3f}"]
    return "\n".join(lines) + "\n"


def committed(root=ROOT, answer=ANSWER):
    """The committed answer of the searches, on the schematic or, with
    EXTRACTED_ANSWER, of the extracted search."""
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
    parser.add_argument("--json", default=ANSWER)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--setup-only", action="store_true", help="leave out the hold and the SAE widths")
    parser.add_argument("--extracted", action="store_true",
                        help=f"search the setup of the extracted column at {EXTRACTED_CASE[0]}, {EXTRACTED_CASE[1]} V "
                             f"alone, without mismatch and in {EXTRACTED_SAMPLES} samples, into {EXTRACTED_ANSWER}")
    args = parser.parse_args(argv)
    if args.extracted:
        try:
            result = extracted_setup(args.out, read_code(), args.cores)
        except TimingError as error:
            print(f"timing: {error}", file=sys.stderr)
            return 1
        Path(EXTRACTED_ANSWER).write_text(json.dumps({"generated_by": "python -m kasp.timing --extracted",
                                                      **result}, indent=1) + "\n")
        print(f"setup_nominal_ns = {result['nominal']['least']}")
        print(f"setup_worst_sample_ns = {result['mismatch']['least']}")
        print(f"delay_needed_ns = {result['delay_needed_ns']}")
        return 0
    try:
        result = characterise(args.out, read_code(), args.cores, setup_only=args.setup_only)
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    result = {"generated_by": "python -m kasp.timing", **result}
    Path(args.json).write_text(json.dumps(result, indent=1) + "\n")
    Path(args.report).write_text(report(result))
    print(f"sae_delay_ns = {result['sae_delay_ns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
