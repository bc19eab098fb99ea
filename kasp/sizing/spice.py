import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kasp import tech
from kasp.primitives.mos import finger_junction
from kasp.sizing import SizingError

CONTINUOUS = "libs.tech/combined/continuous"
COMBINED = "libs.tech/combined"
SWITCHES = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
          "models_capacitors"]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE = {"nom": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
FAILURE = re.compile(r"^\s*(error\b|.*fatal error|.*simulation\(s\) aborted|"
                     r"warning from checkvalid|.*no such (vector|variable)|.*timestep too small)",
                     re.IGNORECASE)
BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Case:
    corner: str
    process: str
    temp: float
    res: str
    cap: str
    vdd: float

    @property
    def label(self):
        return f"{self.corner}_{self.vdd:.2f}"

    @property
    def kelvin(self):
        return self.temp + 273.15


def cases(limits_path):
    """Every corner of a limits file at every supply that its rows name."""
    path = Path(limits_path)
    if not path.is_file():
        raise SizingError(f"limits file missing: {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    supplies = set()
    for row in limits.get("spec", []):
        at = row.get("at", {}).get("vdd")
        if at is not None:
            supplies.update(at if isinstance(at, list) else [at])
    found = []
    for corner in limits.get("corner", []):
        try:
            name, process, temp = corner["name"], corner["process"], float(corner["temp"])
        except KeyError as missing:
            raise SizingError(f"{path}: a corner has no {missing.args[0]}") from None
        if process not in PROCESSES:
            raise SizingError(f"{path}: corner {name} has an unknown process {process!r}")
        res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
        for value in (res, cap):
            if value not in PASSIVE:
                raise SizingError(f"{path}: corner {name} has an unknown passive corner {value!r}")
        for vdd in sorted(supplies or {float(corner["vdd"])}):
            found.append(Case(name, process, temp, res, cap, float(vdd)))
    if not found:
        raise SizingError(f"{path} names no corner")
    return found


def model_header(case, kit=tech.KIT):
    """Model lines of a corner from the kit's continuous files, as the
    specification's corner pairs them: the process with its own res and cap."""
    root = tech.kit_root(kit)
    res, res_mix = PASSIVE[case.res]
    cap, cap_mix = PASSIVE[case.cap]
    files = [f"{CONTINUOUS}/parameters_fet_{case.process}.spice",
             f"{CONTINUOUS}/parameters_res_{res}.spice",
             f"{CONTINUOUS}/parameters_cap_{cap}.spice"]
    files += [f"{CONTINUOUS}/{name}.spice" for name in MODELS]
    files += [f"{COMBINED}/corners/{case.process}.spice",
              f"{COMBINED}/corners/{case.process}/specialized_cells.spice",
              f"{COMBINED}/rescap/res_{res_mix}__cap_{cap_mix}.spice",
              f"{COMBINED}/rescap/res_{res_mix}__cap_{cap_mix}__lin.spice"]
    lines = [SWITCHES]
    for name in files:
        path = root / name
        if not path.is_file():
            raise SizingError(f"model file missing: {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {case.temp:g}")
    return "\n".join(lines)


def finger(name, drain, gate, source, body, width, length):
    """One nfet_01v8 finger with the junction of an inner cc_pair finger."""
    junction = finger_junction(width, length)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1 "
            f"ad={junction['ad']} as={junction['as']} pd={junction['pd']} ps={junction['ps']}")


def same_bias(one, other, tolerance=1e-9):
    return (abs(one.half_current - other.half_current) <= tolerance * other.half_current
            and abs(one.gate - other.gate) <= tolerance and abs(one.drain - other.drain) <= tolerance)


def run(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder and return what it printed.
    Any error line of ngspice voids the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)

    # home is the run folder, so that no user .spiceinit reaches the run
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, env=dict(os.environ, HOME=str(folder.resolve())))
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode:
        raise SizingError(f"ngspice failed on {folder / name}.sp (exit {result.returncode}): "
                          f"{_tail(output)}")
    for line in output.splitlines():
        if FAILURE.match(line):
            raise SizingError(f"ngspice reported {line.strip()!r} in {folder / name}.sp")
    return output


def _tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:])


def numbers(fields, line):
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise SizingError(f"unreadable number in ngspice line {line!r}") from None
