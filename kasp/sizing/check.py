import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kasp import tech
from kasp.sizing import SizingError, solve, spice

FIGURES = ("gain", "bw_mhz", "vn_nv")


@dataclass
class Simulated:
    gain: float
    bandwidth: float
    noise: float


def _fingers(prefix, drain, gate, source, count, width, length):
    return [spice.finger(f"x{prefix}{index}", drain, gate, source, "0", width, length) for index in range(count)]


def _load(prefix, top, bottom, units, width, length):
    resistor = f"sky130_fd_pr__res_high_po_{tech.res_code(round(width * 1000))}"
    nets = [top] + [f"{prefix}_{index}" for index in range(1, units)] + [bottom]
    return [f"x{prefix}{index} {nets[index]} {nets[index + 1]} 0 {resistor} l={length}" for index in range(units)]


def check_deck(request, solution, case, replica_length=None, kit=tech.KIT):
    """Resistor-loaded pair of a sizing in ngspice .ac and .noise, with its
    loads as res_high_po units, Cfix and the scaled replica on each output."""
    width, length = solution.finger_width, solution.length
    lines = [f"* resistor-loaded pair of the {solution.mode} sizing at {case.label}",
             spice.model_header(case, kit),
             f"vsupply vdd 0 {case.vdd}",
             f"vcommon common 0 {case.vdd - request.input_drop:.6f}",
             "vdiff diff 0 0 ac 1",
             "einp inp common diff 0 0.5",
             "einn inn common diff 0 -0.5",
             f"itail tail 0 {solution.tail:.9g}"]
    lines += _fingers("ma", "outp", "inp", "tail", solution.fingers, width, length)
    lines += _fingers("mb", "outn", "inn", "tail", solution.fingers, width, length)
    for side in "pn":
        lines += _load(f"rl{side}", "vdd", f"out{side}", solution.load_units, solution.load_width,
                       solution.load_length)
        lines.append(f"cfix{side} out{side} 0 {request.cfix + request.wiring * solution.fingers:.6g}")
    if solution.replica_fingers:
        share = solution.replica_fingers / solution.fingers
        lines.append(f"ireplica replica_tail 0 {solution.tail * share:.9g}")
        lines += _fingers("mra", "replica_p", "outp", "replica_tail", solution.replica_fingers, width, length)
        lines += _fingers("mrb", "replica_n", "outn", "replica_tail", solution.replica_fingers, width, length)
        for side in "pn":
            lines += _load(f"rr{side}", "vdd", f"replica_{side}", solution.load_units, solution.load_width,
                           replica_length)
    lines += [".control",
              "set num_threads=1",
              "ac dec 40 100k 100g",
              "let response = mag(v(outp) - v(outn))",
              "meas ac low find response at=100k",
              "let gain = low",
              "let edge = low / sqrt(2)",
              "meas ac corner when response=$&edge fall=1",
              "let bw_mhz = corner / 1e6",
              "print gain bw_mhz",
              "noise v(outp, outn) vdiff lin 1 10meg 10meg",
              "let vn_nv = noise1.inoise_spectrum * 1e9",
              "print vn_nv",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def parse_check(text, label):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
            if words[0] in found:
                raise SizingError(f"{label}: {words[0]} printed twice")
            found[words[0]] = spice.numbers(words[2:], line)[0]
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SizingError(f"{label}: the check printed no {', '.join(missing)}")
    return Simulated(found["gain"], found["bw_mhz"] * 1e6, found["vn_nv"] * 1e-9)


def replica_length(request, sweeps, solution):
    if not solution.replica_fingers:
        return None
    share = solution.replica_fingers / solution.fingers
    return solve.load_length(request, sweeps, solution.resistance / share)


def check(request, sweeps, solution, folder, jobs=2, kit=tech.KIT):
    """Simulated gain, bandwidth and noise of a sizing at every case."""
    length = replica_length(request, sweeps, solution)
    folder = Path(folder)

    def one(sweep):
        case = sweep.case
        text = spice.run(check_deck(request, solution, case, length, kit), folder / solution.mode / case.label,
                         "check")
        found = parse_check(text, case.label)
        predicted = solution.figures[case.label]
        print(f"check {solution.mode} {case.label}: gain {predicted.gain:.3f} solved, {found.gain:.3f} simulated; "
              f"bandwidth {predicted.bandwidth * 1e-6:.1f} and {found.bandwidth * 1e-6:.1f} MHz; noise "
              f"{predicted.noise * 1e9:.3f} and {found.noise * 1e9:.3f} nV/rtHz", file=sys.stderr, flush=True)
        return case.label, found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, sweeps.values()))
