import math
import tomllib
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from kasp.sizing import Infeasible, SizingError, spice
from kasp.sizing.characterise import POINT_FIELDS, Bias, Point

TARGETS = {"gain": "min", "bandwidth": "min", "noise": "max", "supply": "max"}
UNITS = {"gain": ("V/V", 1.0), "bandwidth": ("MHz", 1e-6), "noise": ("nV/rtHz", 1e9), "supply": ("uA", 1e6)}
VOLTAGES = ("vgs", "vs", "vds", "vdsat", "vth")
GRID_UM = 0.005
PASSES = 3


@dataclass(frozen=True)
class Request:
    limits: str
    mode: str
    finger_width: float
    length: float
    fingers: tuple
    load_width: float
    load_units: int
    reference: float
    tail: float
    tail_guess: float
    input_drop: float
    swing: float
    gain: float
    bandwidth: float
    noise: float
    supply: float
    alpha: float
    cfix: float
    wiring: float

    def target(self, name):
        return getattr(self, name)


def read_request(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing request missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None

    def value(section, key, kind=float):
        try:
            raw = data[section][key] if section else data[key]
        except KeyError:
            raise SizingError(f"{path}: {section + '.' if section else ''}{key} is missing") from None
        try:
            return kind(raw)
        except (TypeError, ValueError):
            raise SizingError(f"{path}: {section}.{key} = {raw!r} is not a {kind.__name__}") from None

    fingers = data.get("pair", {}).get("fingers")
    if not (isinstance(fingers, list) and len(fingers) == 2 and all(isinstance(n, int) for n in fingers)):
        raise SizingError(f"{path}: pair.fingers must be [least, most]")
    request = Request(
        limits=value(None, "limits", str), mode=value(None, "mode", str),
        finger_width=value("pair", "finger_width"), length=value("pair", "length"),
        fingers=tuple(fingers),
        load_width=value("load", "width"), load_units=value("load", "units", int),
        reference=value("bias", "reference_ua") * 1e-6, tail=value("bias", "tail_ua") * 1e-6,
        tail_guess=value("bias", "tail_guess_ua") * 1e-6, input_drop=value("bias", "input_drop"),
        swing=value("targets", "swing"), gain=value("targets", "gain"),
        bandwidth=value("targets", "bandwidth_mhz") * 1e6, noise=value("targets", "noise_nv") * 1e-9,
        supply=value("targets", "supply_ua") * 1e-6,
        alpha=value("output", "alpha"), cfix=value("output", "cfix_ff") * 1e-15,
        wiring=value("output", "wiring_ff_per_finger") * 1e-15)
    if request.mode not in ("power", "bandwidth"):
        raise SizingError(f"{path}: mode = {request.mode!r} must be power or bandwidth")
    for name in ("finger_width", "length", "load_width", "reference", "tail", "tail_guess", "swing",
                 "gain", "bandwidth", "noise", "supply", "cfix"):
        if not getattr(request, name) > 0:
            raise SizingError(f"{path}: {name} must be positive")
    if request.alpha < 0 or request.wiring < 0 or request.load_units < 1:
        raise SizingError(f"{path}: output.alpha and output.wiring_ff_per_finger must be at least 0, "
                          "and load.units at least 1")
    if abs(request.tail / request.reference - round(request.tail / request.reference)) > 1e-9:
        raise SizingError(f"{path}: bias.tail_ua must be a whole multiple of bias.reference_ua")
    return request


# resistor

def nominal(sweeps):
    for sweep in sweeps.values():
        if sweep.case.process == "tt" and sweep.case.res == "nom":
            return sweep
    raise SizingError("the sweeps hold no tt corner with nominal resistors")


def load_length(request, sweeps, resistance):
    """Body length of each unit that gives the load its resistance at tt, on the grid."""
    sweep = nominal(sweeps)
    length = (resistance / request.load_units - sweep.head_ohm) / sweep.ohm_per_um
    if length <= 0:
        raise Infeasible(f"a load of {resistance:.1f} Ohm is below the heads of "
                         f"{request.load_units} units")
    return round(round(length / GRID_UM) * GRID_UM, 6)


def load_resistance(request, sweep, length):
    return request.load_units * sweep.unit_resistance(length)


# device at any width and current

def finger_currents(sweep):
    return sorted(sweep.bias.half_current / point.fingers for point in sweep.points)


def covered(sweep, current):
    currents = finger_currents(sweep)
    return currents[0] * (1 - 1e-9) <= current <= currents[-1] * (1 + 1e-9)


def per_finger(sweep, current):
    """Every quantity of one finger at a finger current, interpolated between
    the swept points. Fingers in parallel share every node, so n fingers at a
    current carry exactly n times one finger at a nth of it."""
    points = sorted(sweep.points, key=lambda point: sweep.bias.half_current / point.fingers)
    currents = [sweep.bias.half_current / point.fingers for point in points]
    if not covered(sweep, current):
        raise SizingError(f"{sweep.case.label}: a finger current of {current * 1e6:.3f} uA lies outside "
                          f"the sweep ({currents[0] * 1e6:.3f} to {currents[-1] * 1e6:.3f} uA)")
    for index, point in enumerate(points):
        if abs(currents[index] - current) <= 1e-9 * current:
            return _scaled(point, 1 / point.fingers)
    upper = next(index for index, value in enumerate(currents) if value > current)
    low, high = points[upper - 1], points[upper]
    fraction = math.log(current / currents[upper - 1]) / math.log(currents[upper] / currents[upper - 1])
    values = {}
    for name in POINT_FIELDS[2:]:
        a = getattr(low, name) / (1 if name in VOLTAGES else low.fingers)
        b = getattr(high, name) / (1 if name in VOLTAGES else high.fingers)
        if name not in VOLTAGES and a > 0 and b > 0:
            values[name] = math.exp(math.log(a) + fraction * math.log(b / a))
        else:
            values[name] = a + fraction * (b - a)
    return Point(1, sweep.finger_width, **values)


def _scaled(point, factor):
    values = {name: getattr(point, name) * (1 if name in VOLTAGES else factor) for name in POINT_FIELDS[2:]}
    return Point(round(point.fingers * factor, 9), point.width_um * factor, **values)


def device(sweep, fingers, half_current):
    unit = per_finger(sweep, half_current / fingers)
    return replace(_scaled(unit, fingers), fingers=fingers, width_um=round(fingers * sweep.finger_width, 6))


# figures of a sizing

@dataclass
class Figures:
    gain: float
    bandwidth: float
    noise: float
    supply: float
    load_ohm: float
    output_common: float
    tail_node: float
    pair_margin: float

    def value(self, name):
        return getattr(self, name)


def replica_fingers(alpha, fingers):
    return max(1, math.floor(alpha * fingers + 0.5)) if alpha > 0 else 0


def figures(request, sweep, point, tail, load_ohm, alpha):
    """Gain, bandwidth and input noise of the pair from its device quantities,
    with the drain wiring, the scaled replica and Cfix on each output."""
    rout = 1 / (1 / load_ohm + point.gds)
    gain = point.gm * rout
    cout = (point.cdd + request.wiring * point.fingers + alpha * (point.cgs + point.cgb + (1 + gain) * point.cgd)
            + request.cfix)
    resistor_noise = 4 * spice.BOLTZMANN * sweep.case.kelvin / load_ohm
    return Figures(
        gain=gain,
        bandwidth=1 / (2 * math.pi * rout * cout),
        noise=math.sqrt(2 * (point.sid + resistor_noise)) / point.gm,
        supply=tail + request.reference,
        load_ohm=load_ohm,
        output_common=sweep.case.vdd - tail * load_ohm / 2,
        tail_node=point.vs,
        pair_margin=point.vds - point.vdsat)


def meets(request, name, value):
    limit = request.target(name)
    return value >= limit if TARGETS[name] == "min" else value <= limit


# worst case and binding target

@dataclass(frozen=True)
class Need:
    fingers: float
    target: str
    case: str


def binding(needs):
    """The need for the most fingers; a tie goes to the first listed."""
    if not needs:
        raise SizingError("no target set a width")
    worst = needs[0]
    for need in needs[1:]:
        if need.fingers > worst.fingers:
            worst = need
    return worst


def worst_figure(request, name, evaluated):
    """The case where a figure lies closest to its target or furthest past it."""
    if not evaluated:
        raise SizingError(f"no case holds a figure for {name}")
    sign = 1 if TARGETS[name] == "min" else -1
    worst = None
    for label, found in evaluated.items():
        value = found.value(name)
        if value != value:
            raise SizingError(f"{name} at {label} is not a number")
        if worst is None or sign * value < sign * worst[1]:
            worst = (label, value)
    return worst


# fixed power

@dataclass
class Solution:
    mode: str
    fingers: int
    fingers_needed: float
    finger_width: float
    length: float
    tail: float
    reference: float
    ratio: int
    resistance: float
    load_width: float
    load_units: int
    load_length: float
    replica_fingers: int
    binding: Need
    figures: dict
    half_current: float
    interpolated: bool = False
    per_case: list = field(default_factory=list)
    tail_binding: str = ""
    tail_rows: int = 0

    @property
    def width_um(self):
        return round(self.fingers * self.finger_width, 6)


def _crossing(request, name, rows):
    """Fingers at which a figure first meets its target, interpolated between
    swept counts."""
    previous = None
    for fingers, value in rows:
        if meets(request, name, value):
            if previous is None:
                return float(fingers)
            last_fingers, last_value = previous
            fraction = (request.target(name) - last_value) / (value - last_value)
            return last_fingers + fraction * (fingers - last_fingers)
        previous = (fingers, value)
    return None


def solve_power(request, sweeps, tail, extra=("bandwidth", "supply"), mode="power"):
    """Least fingers, a multiple of 4, that meet the gain and noise targets at
    every case at a fixed tail current, with R = Vsw / Itail."""
    resistance = request.swing / tail
    length = load_length(request, sweeps, resistance)
    needs = []
    interpolated = any(abs(sweep.bias.half_current - tail / 2) > 1e-9 * tail for sweep in sweeps.values())
    for label, sweep in sweeps.items():
        load = load_resistance(request, sweep, length)
        rows = []
        for point in sweep.points:
            if not covered(sweep, tail / 2 / point.fingers):
                continue
            rows.append((point.fingers, figures(request, sweep, device(sweep, point.fingers, tail / 2), tail,
                                                load, replica_fingers(request.alpha, point.fingers) / point.fingers)))
        if not rows:
            raise Infeasible(f"{label}: a tail of {tail * 1e6:.1f} uA puts every width outside the sweep")
        for name in ("gain", "noise"):
            exact = _crossing(request, name, [(fingers, found.value(name)) for fingers, found in rows])
            if exact is None:
                best = max if TARGETS[name] == "min" else min
                fingers, found = best(rows, key=lambda row: row[1].value(name))
                unit, scale = UNITS[name]
                raise Infeasible(
                    f"infeasible: {name} at {label} needs {request.target(name) * scale:.4g} {unit} at a tail "
                    f"of {tail * 1e6:.1f} uA; the best reached is {found.value(name) * scale:.4g} {unit} at "
                    f"{fingers} fingers, and the sweep ends at {sweep.points[-1].fingers}")
            needs.append(Need(exact, name, label))
    worst = binding(needs)
    fingers = next(point.fingers for point in nominal(sweeps).points if point.fingers >= worst.fingers)
    alpha = replica_fingers(request.alpha, fingers) / fingers
    found = {}
    for label, sweep in sweeps.items():
        found[label] = figures(request, sweep, device(sweep, fingers, tail / 2), tail,
                               load_resistance(request, sweep, length), alpha)
    for name in extra:
        label, value = worst_figure(request, name, found)
        if not meets(request, name, value):
            unit, scale = UNITS[name]
            raise Infeasible(
                f"infeasible: {name} at {label} needs {request.target(name) * scale:.4g} {unit}; the best "
                f"reached is {value * scale:.4g} {unit} at {fingers} fingers and a tail of {tail * 1e6:.1f} uA, "
                f"the least width that meets gain and noise")
    return Solution(mode, fingers, worst.fingers, request.finger_width, request.length, tail,
                    request.reference, round(tail / request.reference), resistance, request.load_width,
                    request.load_units, length, replica_fingers(request.alpha, fingers), worst, found,
                    tail / 2, interpolated)


# fixed bandwidth

@dataclass
class CaseSolution:
    case: str
    width_um: float
    resistance: float
    tail: float
    target: str
    density: str


DENSITIES = 200


def width_at_density(request, sweep, scale, current):
    """Fingers that the bandwidth and the noise each need at a finger current,
    with R = Vsw / Itail. Scale is the load's resistance at this case over its
    value at tt."""
    unit = per_finger(sweep, current)
    load = scale * request.swing / (2 * current)
    rout = 1 / (1 / load + unit.gds)
    gain = unit.gm * rout
    cap = unit.cdd + request.wiring + request.alpha * (unit.cgs + unit.cgb + (1 + gain) * unit.cgd)
    room = 1 / (2 * math.pi * rout * request.bandwidth) - cap
    by_bandwidth = request.cfix / room if room > 0 else math.inf
    by_noise = 2 * (unit.sid + 4 * spice.BOLTZMANN * sweep.case.kelvin / load) / (unit.gm ** 2 * request.noise ** 2)
    return gain, by_bandwidth, by_noise, 1 / (2 * math.pi * rout * cap)


def solve_case_bandwidth(request, sweep, scale):
    """The manual's fixed-bandwidth solution at one case. The gain sets the
    highest current density, and the bandwidth against Cfix sets the width.
    Where the noise needs more width, a lower density can need less current,
    so every density down to the lowest swept is tried and the least tail kept."""
    currents = finger_currents(sweep)
    gain = lambda current: width_at_density(request, sweep, scale, current)[0]
    if gain(currents[0]) < request.gain:
        raise Infeasible(
            f"infeasible: gain at {sweep.case.label} needs {request.gain:.4g} V/V; the best reached is "
            f"{gain(currents[0]):.4g} V/V at the lowest current density swept")
    low, high = currents[0], currents[-1]
    if gain(high) >= request.gain:
        low = high
    else:
        for _ in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if gain(middle) >= request.gain else (low, middle)
    densest = low
    best, best_bandwidth = None, 0.0
    for step in range(DENSITIES + 1):
        current = densest * (currents[0] / densest) ** (step / DENSITIES)
        _, by_bandwidth, by_noise, reach = width_at_density(request, sweep, scale, current)
        best_bandwidth = max(best_bandwidth, reach)
        fingers = max(by_bandwidth, by_noise)
        if math.isinf(fingers):
            continue
        tail = 2 * current * fingers
        if best is None or tail < best[0]:
            target = "bandwidth" if by_bandwidth >= by_noise else "noise"
            best = (tail, fingers, target, "gain" if step == 0 else "least tail")
    if best is None:
        raise Infeasible(
            f"infeasible: bandwidth at {sweep.case.label} needs {request.bandwidth * 1e-6:.4g} MHz; the best "
            f"reached is {best_bandwidth * 1e-6:.4g} MHz, with no Cfix, at any density that meets the gain")
    tail, fingers, target, density = best
    return CaseSolution(sweep.case.label, fingers * sweep.finger_width, request.swing / tail, tail, target,
                        density)


def corner_scales(request, sweeps, resistance):
    length = load_length(request, sweeps, resistance)
    base = load_resistance(request, nominal(sweeps), length)
    return {label: load_resistance(request, sweep, length) / base for label, sweep in sweeps.items()}


def solve_bandwidth(request, sweeps):
    """Per-case solutions of the manual, then the least tail on the mirror's
    grid at which the fixed-power solution also meets the bandwidth."""
    tail = request.tail_guess
    for _ in range(PASSES):
        scales = corner_scales(request, sweeps, request.swing / tail)
        per_case = [solve_case_bandwidth(request, sweep, scales[label]) for label, sweep in sweeps.items()]
        tail = max(found.tail for found in per_case)
    steps = math.ceil(tail / request.reference - 1e-9)
    while True:
        grid = steps * request.reference
        if grid + request.reference > request.supply * (1 + 1e-12):
            raise Infeasible(
                f"infeasible: supply needs {request.supply * 1e6:.4g} uA; the bandwidth needs a tail of "
                f"{tail * 1e6:.1f} uA, {grid * 1e6:.0f} uA on the mirror's grid")
        try:
            solution = solve_power(request, sweeps, grid, extra=("bandwidth",), mode="bandwidth")
            break
        except Infeasible as error:
            if "infeasible: bandwidth" not in str(error):
                raise
            steps += 1
    solution.per_case = per_case
    hardest = max(per_case, key=lambda found: found.tail)
    solution.tail_binding = (f"{hardest.target} at {hardest.case}, which needs {hardest.tail * 1e6:.1f} uA "
                             f"before the tail is set on the grid of {request.reference * 1e6:g} uA")
    return solution


# retarget

def first_biases(request, cases, tail):
    return {case.label: Bias(tail / 2, case.vdd - request.input_drop, case.vdd - request.swing / 2)
            for case in cases}


def retarget_biases(request, sweeps, solution):
    """Half the solved tail, with each drain where the load at that case puts it."""
    return {label: Bias(solution.tail / 2, sweep.case.vdd - request.input_drop,
                        sweep.case.vdd - solution.tail * load_resistance(request, sweep, solution.load_length) / 2)
            for label, sweep in sweeps.items()}


def summary(solution):
    """What the blocks read: the kept sizing, in um, uA and Ohm."""
    return {
        "mode": solution.mode,
        "pair": {"finger_width": solution.finger_width, "length": solution.length,
                 "fingers": solution.fingers, "width_um": solution.width_um},
        "load": {"width": solution.load_width, "length": solution.load_length, "units": solution.load_units,
                 "resistance_ohm": round(solution.resistance, 3)},
        "tail_ua": round(solution.tail * 1e6, 6),
        "reference_ua": round(solution.reference * 1e6, 6),
        "ratio": solution.ratio,
    } | ({"tail_rows": solution.tail_rows} if solution.tail_rows else {})


def record(solution):
    data = summary(solution)
    data["fingers_needed"] = round(solution.fingers_needed, 3)
    data["binding"] = asdict(solution.binding) | {"fingers": round(solution.binding.fingers, 3)}
    data["replica_fingers"] = solution.replica_fingers
    data["interpolated"] = solution.interpolated
    data["predicted"] = {label: {name: float(f"{value:.6g}") for name, value in asdict(found).items()}
                         for label, found in solution.figures.items()}
    if solution.tail_binding:
        data["tail_binding"] = solution.tail_binding
    if solution.per_case:
        data["per_case"] = [{"case": found.case, "width_um": round(found.width_um, 4),
                             "resistance_ohm": round(found.resistance, 3), "tail_ua": round(found.tail * 1e6, 4),
                             "target": found.target, "density": found.density}
                            for found in solution.per_case]
    return data
