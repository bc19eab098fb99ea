import argparse
import json
import sys
from pathlib import Path

from kasp import tech
from kasp.sizing import Infeasible, SizingError, characterise, check, design, drawn, report, solve, spice

MODES = ("power", "bandwidth")


PRODUCT = "blocks/preamp/sizing.toml"
TABLES = "tests/cases/sizing"


def generated(request_path, tables=TABLES):
    if str(request_path) == PRODUCT and str(tables) == TABLES:
        return f"by make size (python -m kasp.sizing {request_path}); do not edit"
    return f"by python -m kasp.sizing {request_path} --tables {tables}; do not edit"


def solve_mode(request, mode, sweeps):
    if mode == "power":
        return solve.solve_power(request, sweeps, request.tail)
    return solve.solve_bandwidth(request, sweeps)


def _matches(sweeps, biases, request, fingers, path):
    for label, bias in biases.items():
        sweep = sweeps[label]
        found = sweep.bias
        if not spice.same_bias(found, bias, 1e-6):
            raise SizingError(f"{path} is stale: {label} was swept at {found.half_current * 1e6:.3f} uA with "
                              f"the drain at {found.drain:.6f} V, the solution asks for "
                              f"{bias.half_current * 1e6:.3f} uA and {bias.drain:.6f} V")
        if (sweep.finger_width, sweep.length) != (request.finger_width, request.length) or \
                [point.fingers for point in sweep.points] != fingers:
            raise SizingError(f"{path} is stale: {label} was not swept over the request's fingers and size")


def size(request_path, tables, run_folder, jobs=2, from_tables=False, simulate=True, kit=tech.KIT):
    """Characterise, solve, retarget once and solve again in both modes, draw
    each final solution, then check it in ngspice. The requested mode's
    infeasibility stops the run; the other mode's is kept in its result."""
    request = solve.read_request(request_path)
    cases = spice.cases(request.limits)
    fingers = characterise.finger_counts(*request.fingers)
    tables, run_folder = Path(tables), Path(run_folder)

    swept = []

    def sweeps(mode, stage, biases):
        # a stage biased exactly as an earlier one reuses its sweep and writes no table
        for earlier, found in swept:
            if all(spice.same_bias(earlier[label], bias) for label, bias in biases.items()):
                return found
        found = _sweeps(mode, stage, biases)
        swept.append((biases, found))
        return found

    def _sweeps(mode, stage, biases):
        path = tables / f"{mode}_{stage}.csv"
        if from_tables:
            found = characterise.read_table(path, cases)
            _matches(found, biases, request, fingers, path)
            return found
        found = characterise.characterise(cases, biases, request.finger_width, request.length, fingers,
                                          request.load_width, run_folder, jobs, kit, f"{mode}_{stage}")
        characterise.write_table(found, path, f"generated {generated(request_path, tables)}")

        # solve from the table as written, so that the committed tables reproduce the answer exactly
        return characterise.read_table(path, cases)

    def solved(mode):
        tail = request.tail if mode == "power" else request.tail_guess
        first = sweeps(mode, "first", solve.first_biases(request, cases, tail))
        opening = solve_mode(request, mode, first)
        retarget = sweeps(mode, "retarget", solve.retarget_biases(request, first, opening))
        final = solve_mode(request, mode, retarget)

        # the drawing tries every row count, so the design it starts from may name any
        final.tail_rows = drawn.tail_rows(design.design_of(solve.summary(final) | {"tail_rows": 1}), kit)
        print(f"solve {mode}: {final.fingers} fingers of {final.finger_width} um, tail {final.tail * 1e6:.1f} uA "
              f"in {final.tail_rows} rows, R {final.resistance:.1f} Ohm, bound by {final.binding.target} at "
              f"{final.binding.case}", file=sys.stderr, flush=True)
        return opening, retarget, final

    # both modes are solved, and only the requested one may stop the run
    outcomes = {}
    for mode in MODES:
        try:
            outcomes[mode] = solved(mode)
        except Infeasible as error:
            outcomes[mode] = error
    if isinstance(outcomes[request.mode], Infeasible):
        other = next(mode for mode in MODES if mode != request.mode)
        raise Infeasible(f"{outcomes[request.mode]}\nthe {other} mode, not requested: {outcome(outcomes[other])}")

    simulations = []

    def checked(retarget, solution):
        # both modes often land on one sizing from one sweep, which is simulated once
        key = (solution.fingers, solution.tail, solution.load_length, solution.replica_fingers)
        for earlier, sweeps_used, simulated in simulations:
            if earlier == key and sweeps_used is retarget:
                return simulated
        simulated = check.check(request, retarget, solution, run_folder / "check", jobs, kit)
        simulations.append((key, retarget, simulated))
        return simulated

    results = {}
    for mode, result in outcomes.items():
        if isinstance(result, Infeasible):
            results[mode] = result
            continue
        opening, retarget, final = result
        results[mode] = (opening, final, checked(retarget, final) if simulate else None)
    return request, results


def outcome(result):
    """One line on a mode's result, for a run that another mode stopped."""
    if isinstance(result, Infeasible):
        return str(result)
    final = result[-1]
    return (f"solved, {final.fingers} fingers of {final.finger_width:g} um, a tail of {final.tail * 1e6:g} uA "
            f"and {final.resistance:.1f} Ohm, bound by {final.binding.target} at {final.binding.case}")


def answer(request_path, request, results, tables=TABLES):
    data = {"generated": generated(request_path, tables), "request": str(request_path),
            "design": solve.summary(results[request.mode][1])}
    for mode, result in results.items():
        if isinstance(result, Infeasible):
            data[mode] = {"infeasible": str(result)}
            continue
        opening, final, simulated = result
        entry = {"first": solve.summary(opening), "solution": solve.record(final)}
        if simulated is not None:
            entry["check"] = {label: {"gain": float(f"{found.gain:.6g}"),
                                      "bw_mhz": float(f"{found.bandwidth * 1e-6:.6g}"),
                                      "vn_nv": float(f"{found.noise * 1e9:.6g}")}
                              for label, found in simulated.items()}
        data[mode] = entry
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasp.sizing")
    parser.add_argument("request", type=Path)
    parser.add_argument("--tables", type=Path, default=Path(TABLES))
    parser.add_argument("--run", type=Path, default=Path("build/sizing"))
    parser.add_argument("--json", type=Path)
    parser.add_argument("--report", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--from-tables", action="store_true")
    args = parser.parse_args(argv)
    try:
        request, results = size(args.request, args.tables, args.run, args.jobs, args.from_tables,
                                simulate=not args.from_tables)
    except (SizingError, tech.KitError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    data = answer(args.request, request, results, args.tables)
    text = json.dumps(data, indent=2) + "\n"
    if args.json:
        args.json.write_text(text)
    else:
        sys.stdout.write(text)
    if args.report:
        if args.from_tables:
            print("sizing: the report needs the check, which --from-tables leaves out", file=sys.stderr)
            return 1
        args.report.write_text(report.write(request, data))
    return 0
