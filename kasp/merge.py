import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_", re.IGNORECASE)
KIT = "sky130_fd_pr__"
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("ad", "pd", "as", "ps")
SWAPPED = ("as", "ps", "ad", "pd")
PERIMETERS = ("pd", "ps")
COUNTS = ("m", "mult")


class MergeError(ValueError):
    pass


@dataclass
class Statement:
    lines: list
    words: list


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict
    texts: dict
    subcircuit: str
    lines: list

    def key(self):
        nets = frozenset((self.drain.lower(), self.source.lower()))
        others = tuple(sorted((name, value) for name, value in self.params.items() if name not in JUNCTION))
        return self.subcircuit, self.model.lower(), self.gate.lower(), self.body.lower(), nets, others


def statements(lines):
    """Logical lines of a netlist, each with the indices of its raw lines."""
    found = []
    for index, raw in enumerate(lines):
        text = re.split(r";|\s\$", raw)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise MergeError(f"line {index + 1}: continuation with nothing before it")
            found[-1].lines.append(index)
            found[-1].words += text[1:].split()
        else:
            found.append(Statement([index], text.split()))
    for statement in found:
        statement.words = " ".join(statement.words).replace(" =", "=").replace("= ", "=").split()
    return found


def instance(statement, subcircuit, subcircuits):
    """The fields of one X line, its parameters checked as numbers with an
    optional SPICE scale (Magic writes a perimeter of 2535.7 um as 2.5357k);
    a Finger for a kit MOSFET, otherwise None."""
    words = statement.words
    line = statement.lines[0] + 1
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    params, texts = {}, {}
    for word in words[len(positional):]:
        name, _, value = word.partition("=")
        number = NUMBER.match(value)
        if not name or not number:
            raise MergeError(f"line {line}: {words[0]} has parameter {word!r}, not name=number")
        if name.lower() in params:
            raise MergeError(f"line {line}: {words[0]} gives {name} twice")
        mantissa, scale = number.groups()
        params[name.lower()] = float(mantissa) * (SCALES[scale.lower()] if scale else 1.0)
        texts[name.lower()] = word
    if len(positional) < 3:
        raise MergeError(f"line {line}: {words[0]} has too few fields: {' '.join(words)!r}")
    model = positional[-1]
    if not model.lower().startswith(KIT) and model.lower() not in subcircuits:
        raise MergeError(f"line {line}: {words[0]} names {model!r}, neither a kit device nor a "
                         f"subcircuit of the netlist")
    if not MOSFET.match(model):
        return None
    if len(positional) != 6:
        raise MergeError(f"line {line}: {words[0]} has {len(positional) - 2} terminals, a MOSFET has 4")
    for name in ("w", "l"):
        if name not in params:
            raise MergeError(f"line {line}: {words[0]} has no {name}")
    return Finger(*positional, params, texts, subcircuit, statement.lines)


def parse(text):
    """Statements of a netlist and its kit MOSFETs, after the checks of the
    subcircuit structure."""
    if not text.strip():
        raise MergeError("the netlist is empty")
    lines = text.splitlines()
    found = statements(lines)
    subcircuits = {statement.words[1].lower() for statement in found
                   if statement.words[0].lower() == ".subckt" and len(statement.words) > 1}
    fingers, stack, opened = [], [], 0
    for statement in found:
        keyword = statement.words[0].lower()
        if keyword == ".subckt":
            if len(statement.words) < 2:
                raise MergeError(f"line {statement.lines[0] + 1}: .subckt without a name")
            stack.append(statement.words[1].lower())
            opened += 1
        elif keyword == ".ends":
            if not stack:
                raise MergeError(f"line {statement.lines[0] + 1}: .ends without a .subckt")
            stack.pop()
        elif keyword[0] == "x":
            finger = instance(statement, stack[-1] if stack else "", subcircuits)
            if finger:
                fingers.append(finger)
    if not opened:
        raise MergeError("the netlist has no .subckt")
    if stack:
        raise MergeError(f"the subcircuit {stack[-1]} has no .ends")
    return lines, fingers


def mosfets(text):
    """Every kit MOSFET of a netlist as a Finger, in order."""
    return parse(text)[1]


def groups(fingers):
    """Fingers that are one device, in order of their first finger. A finger
    that already carries m or mult stays alone."""
    found = {}
    for finger in fingers:
        if any(name in finger.params for name in COUNTS):
            found[id(finger)] = [finger]
        else:
            found.setdefault(finger.key(), []).append(finger)
    return list(found.values())


def merged_line(group):
    """One instance line for like fingers, with m = mult = N.

    The kit's BSIM4 cards (permod = 1) take W * nf from each instance's pd and
    ps and clamp the rest at zero before m multiplies. Each side is therefore
    written as sum(ad) / N and sum(max(pd - W * nf, 0)) / N + W * nf over the
    nets of the first finger, a swapped finger's as and ps counting on the
    drain side. mult = N keeps the mismatch of the whole gate area, as the kit
    divides its sigma by sqrt(l * w * mult).
    """
    first = group[0]
    count = len(group)
    edge = first.params["w"] * first.params.get("nf", 1.0)
    totals = dict.fromkeys(JUNCTION, 0.0)
    for finger in group:
        swapped = finger.drain.lower() != first.drain.lower()
        for name, side in zip(JUNCTION, SWAPPED if swapped else JUNCTION):
            value = finger.params.get(name, 0.0)
            totals[side] += max(value - edge, 0.0) if name in PERIMETERS else value
    values = {name: total / count + (edge if name in PERIMETERS else 0.0) for name, total in totals.items()}

    words = [first.name, first.drain, first.gate, first.source, first.body, first.model]
    for name, text in first.texts.items():
        words.append(f"{name}={values[name]:.9g}" if name in values else text)
    words += [f"{name}={values[name]:.9g}" for name in values if name not in first.texts]
    words += [f"m={count}", f"mult={count}"]
    return " ".join(words)


def merge(text, source):
    """The netlist with the like fingers of every kit MOSFET merged into one
    instance with m = mult = N, and every other line kept in place."""
    lines, fingers = parse(text)
    output = list(lines)
    for group in groups(fingers):
        if len(group) == 1:
            continue
        first = group[0]
        for finger in group:
            for index in finger.lines:
                output[index] = None
        output[first.lines[0]] = merged_line(group)
    kept = [line for line in output if line is not None]
    return "\n".join([f"* written by kasp.merge from {source}", *kept]) + "\n"


def device_count(fingers):
    return sum(int(finger.params.get("m", 1)) for finger in fingers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasp.merge",
                                     description="Merge the like fingers of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        result = merge(text, args.netlist)
        Path(args.output).write_text(result)
    except OSError as error:
        print(f"merge: cannot {'write' if error.filename == args.output else 'read'} {error.filename}: "
              f"{error.strerror}", file=sys.stderr)
        return 1
    except (UnicodeDecodeError, MergeError) as error:
        print(f"merge {args.netlist}: {error}", file=sys.stderr)
        return 1
    before, after = mosfets(text), mosfets(result)
    print(f"merge {args.netlist}: {len(before)} MOSFET instances into {len(after)} "
          f"({device_count(after)} when each m is counted), written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
