import math
import os
import re
import subprocess
from pathlib import Path

from kasp.sizing.spice import FAILURE

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class RunError(RuntimeError):
    pass


def run_file(args, name):
    """The file that a bench's post script reads: its first argument, else name in the
    run folder that signoff gives in SIGNOFF_DIR, else None."""
    if args:
        return Path(args[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    return None


def printed(text, names, label="run"):
    """Every value that a run printed under each name, in order. A name that
    is never printed, or is printed with no finite number, fails, and so does
    any error line of ngspice."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        if FAILURE.match(line):
            raise RunError(f"{label}: ngspice reported {line.strip()!r}")
        match = FIGURE.match(line)
        if not match or match[1] not in found:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RunError(f"{label}: {match[1]} printed as {match[2]!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{label}: {match[1]} printed as {match[2]!r}")
        found[match[1]].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise RunError(f"{label}: printed no {', '.join(missing)}")
    return found


def simulate(config, benches, out, corner=None, at=None, samples=None, cores=1,
             misses=False, root=ROOT, schematic=True):
    """Run benches with signoff sim, on the schematic or on the extracted
    netlist, and return the log of every run, by bench and then by run folder
    (tt_vdd_1.8, tt_sample_3). With misses, a missed row is expected (a
    planted fault), but a run that measured nothing still fails."""
    command = ["signoff", "sim", str(config), *benches, "--out", str(out), "-j", str(cores)]
    if schematic:
        command.append("--schematic")
    if corner:
        command += ["--corner", corner]
    if at:
        command += ["--at", at]
    if samples is not None:
        command += ["--samples", str(samples)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("signoff is not on PATH") from None
    missed_only = (misses and result.returncode == 1 and re.search(r"(?m)^row \S+, missed", result.stdout)
                   and "not measured" not in result.stdout)
    if result.returncode and not missed_only:
        raise RunError(f"{' '.join(command)} failed (exit {result.returncode}): {result.stdout[-2000:]}"
                       f"{result.stderr[-2000:]}")
    runs = {}
    for bench in benches:
        logs = sorted((Path(root) / out / "spec" / bench).glob("*/run.log"))
        if not logs:
            raise RunError(f"signoff sim left no run of {bench} in {out}")
        runs[bench] = {log.parent.name: log.read_text() for log in logs}
    return runs
