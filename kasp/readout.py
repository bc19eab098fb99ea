import re
import sys
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

from kasp.blocks.romcol import BITS, WORDS
from kasp.romcode import CODE, CodeError, read_ascii, read_code
from kasp.runs import run_file

WORDLINES = [f"v(wl{word})" for word in range(WORDS)]
OUTPUTS = [f"v(q{bit})" for bit in range(BITS)]
COLUMNS = ["time", "v(vdd)", *WORDLINES, "v(sae)", *OUTPUTS]
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
HALF = 0.5
HIGH = 0.9
LOW = 0.1


class ReadoutError(ValueError):
    pass


@dataclass
class Cycle:
    word: int
    start: float
    end: float


def read_waveforms(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by lower-case name."""
    path = Path(path)
    lines = read_ascii(path, ReadoutError).splitlines()
    names = [name.lower() for name in lines[0].split()] if lines else []
    if not names or NUMBER.fullmatch(names[0]):
        raise ReadoutError(f"{path}: the first line is not a header of vector names")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ReadoutError(f"{path}: column {', '.join(repeated)} appears more than once")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ReadoutError(f"{path}: no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    blank = None
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            blank = blank or number
            continue
        if blank:
            raise ReadoutError(f"{path}, line {blank}: blank line inside the data")
        if len(fields) != len(names):
            raise ReadoutError(f"{path}, line {number}: {len(fields)} values under {len(names)} names")
        for name, field in zip(names, fields):
            if not NUMBER.fullmatch(field):
                raise ReadoutError(f"{path}, line {number}: {field!r} under {name} is not a number")
            columns[name].append(float(field))

    times = columns["time"]
    if len(times) < 2:
        raise ReadoutError(f"{path}: {len(times)} rows of samples, at least 2 are needed")
    for row in range(1, len(times)):
        if times[row] < times[row - 1]:
            raise ReadoutError(f"{path}: time runs backwards in data row {row + 1}")
    return columns


def value_at(times, values, time):
    index = bisect_left(times, time)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    if times[index] == time:
        return values[index]
    fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def crossings(times, values, supply, rising_only=False):
    """Times at which a signal passes half the supply, linear between samples."""
    found = []
    for index in range(1, len(times)):
        before = values[index - 1] - HALF * supply[index - 1]
        after = values[index] - HALF * supply[index]
        if before < 0 <= after or (not rising_only and after < 0 <= before):
            step = times[index] - times[index - 1]
            found.append(times[index - 1] + step * before / (before - after))
    return found


def cycles(columns):
    """One cycle for each wordline rising edge, up to the next edge or the end of the data."""
    times, supply = columns["time"], columns["v(vdd)"]
    edges = sorted((time, word) for word, name in enumerate(WORDLINES)
                   for time in crossings(times, columns[name], supply, rising_only=True))
    if not edges:
        raise ReadoutError("no wordline rises through half of VDD")

    found = []
    for number, (start, word) in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else times[-1]
        wordline = columns[WORDLINES[word]]

        # judge the pattern once the wordline is fully up, so that a falling
        # neighbour whose edge coincides with this one is not counted as high
        up = next((index for index in range(bisect_left(times, start), len(times))
                   if wordline[index] >= HIGH * supply[index]), None)
        if up is None:
            raise ReadoutError(f"WL{word} rises at {start * 1e9:.3f} ns but never reaches 90 % of VDD")
        high = [other for other, name in enumerate(WORDLINES)
                if other != word and columns[name][up] >= HALF * supply[up]]
        if high:
            raise ReadoutError(f"the wordlines are not one-hot at {start * 1e9:.3f} ns: WL{word} and "
                               + ", ".join(f"WL{other}" for other in high) + " are high")
        if times[up] > end:
            raise ReadoutError(f"WL{word} reaches 90 % of VDD only after its cycle at {start * 1e9:.3f} ns ends")
        found.append(Cycle(word, start, end))
    return found


def judge(columns, code):
    """Correct word count, worst read time in seconds (None without any Q edge),
    the unsettled bits and one diagnostic line for each judged cycle."""
    times, supply = columns["time"], columns["v(vdd)"]
    judged = cycles(columns)[1:]
    words = sorted(cycle.word for cycle in judged)
    if words != list(range(WORDS)):
        raise ReadoutError(f"the judged cycles read words {[cycle.word for cycle in judged]}, "
                           f"each of the {WORDS} words is needed exactly once")
    edges = [crossings(times, columns[name], supply) for name in OUTPUTS]

    correct = 0
    worst = None
    unsettled = []
    lines = []
    for cycle in judged:
        vdd = value_at(times, supply, cycle.end)
        bits = []
        for bit, name in enumerate(OUTPUTS):
            level = value_at(times, columns[name], cycle.end)
            if level > HIGH * vdd:
                bits.append(1)
            elif level < LOW * vdd:
                bits.append(0)
            else:
                bits.append(None)
                unsettled.append(f"Q[{bit}] of word {cycle.word} at {level:.3f} V")
        expected = [(code[cycle.word] >> bit) & 1 for bit in range(BITS)]
        correct += bits == expected

        if None in bits:
            read = "".join("x" if bit is None else str(bit) for bit in reversed(bits))
        else:
            read = f"{sum(bit << position for position, bit in enumerate(bits)):02x}"
        last = max((time for found in edges for time in found if cycle.start < time <= cycle.end),
                   default=None)
        if last is None:
            timing = "no Q edge"
        else:
            timing = f"{(last - cycle.start) * 1e9:.3f} ns"
            worst = max(worst, last - cycle.start) if worst is not None else last - cycle.start
        lines.append(f"word {cycle.word} code {code[cycle.word]:02x} read {read} {timing}")
    return correct, worst, unsettled, lines


def sae_to_q(columns):
    """Worst time in seconds from SAE rising through half of VDD to the last Q
    bit that changes in the same cycle, over the judged cycles (None without
    any Q edge). A Q edge in a cycle before its SAE has risen fails."""
    times, supply = columns["time"], columns["v(vdd)"]
    senses = crossings(times, columns["v(sae)"], supply, rising_only=True)
    edges = [crossings(times, columns[name], supply) for name in OUTPUTS]
    worst = None
    for cycle in cycles(columns)[1:]:
        moved = sorted(time for found in edges for time in found if cycle.start < time <= cycle.end)
        if not moved:
            continue
        sense = next((time for time in senses if cycle.start < time <= cycle.end), None)
        if sense is None or moved[0] < sense:
            raise ReadoutError(f"Q changes at {moved[0] * 1e9:.3f} ns in the cycle of word {cycle.word} "
                               "before SAE rises")
        worst = moved[-1] - sense if worst is None else max(worst, moved[-1] - sense)
    return worst


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) > 2:
            raise ReadoutError("usage: python -m kasp.readout [WAVEFORMS] [CODE]")
        waveforms = run_file(args, "read.txt")
        if waveforms is None:
            raise ReadoutError("no waveform file given and SIGNOFF_DIR is not set")
        code = read_code(args[1] if len(args) > 1 else CODE)
        columns = read_waveforms(waveforms)
        correct, worst, unsettled, lines = judge(columns, code)

        for line in lines:
            print(line)
        print(f"words_correct = {correct}")
        if unsettled:
            raise ReadoutError("Q did not settle: " + ", ".join(unsettled))
        if worst is None:
            raise ReadoutError("no Q bit crosses half of VDD in any judged cycle")
        print(f"read_time_ns = {worst * 1e9:.6f}")
        print(f"sae_to_q_ns = {sae_to_q(columns) * 1e9:.6f}")
    except (ReadoutError, CodeError) as error:
        sys.stdout.flush()
        print(f"readout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
