import math
import re
import sys
from dataclasses import dataclass

from kasp.runs import run_file
from kasp.sizing.spice import FAILURE

RANGE = re.compile(r"^flip range (\S+) (\S+) steps (\S+)\s*$")
TRIAL = re.compile(r"^flip trial (\S+) q (\S+) vdd (\S+)\s*$")
# a decision is Q past a tenth of the supply from either rail; the deck prints six digits
RAIL = 0.1
DIGITS = 1e-5


class FlipError(ValueError):
    pass


@dataclass
class Search:
    low: float
    high: float
    steps: int
    trials: list


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlipError(f"{what} printed as {text!r}") from None
    if not math.isfinite(value):
        raise FlipError(f"{what} printed as {text!r}")
    return value


def read(text):
    """The range and the trials, each (difference V, Q V, supply V), that a
    latch_offset run printed; any other line that starts with 'flip' is garbled."""
    found = None
    trials = []
    for line in text.splitlines():
        if FAILURE.match(line):
            raise FlipError(f"ngspice reported {line.strip()!r}")
        if not line.startswith("flip"):
            continue
        match = RANGE.match(line)
        if match:
            if found is not None:
                raise FlipError("the range is printed twice")
            steps = _number(match[3], "steps")
            if steps != int(steps) or steps < 1:
                raise FlipError(f"steps printed as {match[3]!r}")
            found = (_number(match[1], "low end"), _number(match[2], "high end"), int(steps))
            continue
        match = TRIAL.match(line)
        if not match:
            raise FlipError(f"garbled line {line.strip()!r}")
        if found is None:
            raise FlipError("a trial is printed before the range")
        trials.append(tuple(_number(match[index], name)
                            for index, name in ((1, "difference"), (2, "Q"), (3, "supply"))))
    if found is None:
        raise FlipError("no range printed")
    low, high, steps = found
    if not low < high:
        raise FlipError(f"the range {low} to {high} V is empty")
    return Search(low, high, steps, trials)


def decision(q, supply, at):
    """True for Q high, the decision of INP above INN."""
    if supply <= 0:
        raise FlipError(f"supply printed as {supply} V")
    if q > (1 - RAIL) * supply:
        return True
    if q < RAIL * supply:
        return False
    raise FlipError(f"Q is {q:.4g} V of {supply:.4g} V at {at * 1e3:.4g} mV, no decision")


def _same(a, b, scale):
    return abs(a - b) <= DIGITS * max(abs(a), abs(b), scale)


def flip(search):
    """The difference at which the decision flips, in V, as the middle of the
    last bracket: the two ends must decide apart, and each further trial must
    sit at the middle of the bracket that the trials before it left."""
    expected = search.steps + 2
    if len(search.trials) < expected:
        raise FlipError(f"{len(search.trials)} of {expected} trials printed, the run was cut short")
    if len(search.trials) > expected:
        raise FlipError(f"{len(search.trials)} trials printed, {expected} expected")
    scale = search.high - search.low
    (first, q_first, v_first), (second, q_second, v_second) = search.trials[:2]
    if not (_same(first, search.low, scale) and _same(second, search.high, scale)):
        raise FlipError("the first two trials are not the ends of the range")
    if decision(q_first, v_first, first) or not decision(q_second, v_second, second):
        raise FlipError(f"no flip between {search.low * 1e3:.4g} and {search.high * 1e3:.4g} mV")
    low, high = search.low, search.high
    for at, q, supply in search.trials[2:]:
        if not _same(at, (low + high) / 2, scale):
            raise FlipError(f"a trial at {at * 1e3:.6g} mV is not the middle of {low * 1e3:.6g} to {high * 1e3:.6g} mV")
        if decision(q, supply, at):
            high = at
        else:
            low = at
    return (low + high) / 2


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) > 1:
            raise FlipError("usage: python -m kasp.flip [RUN_LOG]")
        log = run_file(args, "run.log")
        if log is None:
            raise FlipError("no run log given and SIGNOFF_DIR is not set")
        if not log.is_file():
            raise FlipError(f"{log} is missing")
        print(f"offset_mv = {flip(read(log.read_text(errors='replace'))) * 1e3:.4f}")
    except FlipError as error:
        sys.stdout.flush()
        print(f"flip: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
