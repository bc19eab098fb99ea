import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

from kasp import tech
from kasp.sizing import SizingError, spice

DEVICE = "m.x1.msky130_fd_pr__nfet_01v8"
OP_VALUES = ["id", "vgs", "vds", "vdsat", "vth", "gm", "gds", "cgs", "cgd", "cgb", "cdd", "capbd",
             "cgso", "cgdo", "cgbo"]
NOISE_HZ = 10e6
RESISTOR_LENGTHS = (2.0, 20.0)


@dataclass
class Point:
    """One swept width: totals of all fingers in SI units, voltages of one finger."""
    fingers: int
    width_um: float
    vgs: float
    vs: float
    vds: float
    vdsat: float
    vth: float
    gm: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    sid: float

    @property
    def cdd(self):
        return self.cdb + self.cgd


@dataclass
class Bias:
    half_current: float
    gate: float
    drain: float


@dataclass
class Sweep:
    case: spice.Case
    bias: Bias
    finger_width: float
    length: float
    points: list
    head_ohm: float
    ohm_per_um: float

    def unit_resistance(self, length_um):
        """One res_high_po unit of the load width at this corner and temperature."""
        return self.head_ohm + self.ohm_per_um * length_um

    def point(self, fingers):
        for point in self.points:
            if point.fingers == fingers:
                return point
        raise SizingError(f"{self.case.label}: {fingers} fingers were not swept")


def finger_counts(least, most, step=4):
    if least < step or least % step or most < least:
        raise SizingError(f"finger range {least} to {most} must hold multiples of {step} from {step} up")
    return list(range(least, most + 1, step))


def sweep_deck(case, bias, finger_width, length, fingers, load_width, kit=tech.KIT):
    resistor = f"sky130_fd_pr__res_high_po_{tech.res_code(round(load_width * 1000))}"
    values = " ".join(f"$&{name}" for name in OP_VALUES)
    loop = "\n".join([
        f"foreach n {' '.join(str(count) for count in fingers)}",
        f"let current = {bias.half_current:.9g} / $n",
        "alter is dc = $&current",
        "op",
        *(f"let {name} = @{DEVICE}[{name}]" for name in OP_VALUES),
        "let vs = v(s)",
        f"echo \"point $n $&vs {values}\"",
        f"noise v(sense) vg lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "let density = noise1.onoise_spectrum",
        "echo \"noise $n $&density\"",
        "destroy all",
        "end",
    ])
    return f"""* width sweep of one nfet_01v8 finger at {case.label}
{spice.model_header(case, kit)}
vd d 0 {bias.drain:.6f}
vg g 0 {bias.gate:.6f} ac 1
vb b 0 0
is s 0 {bias.half_current:.9g}
cs s 0 1
hsense sense 0 vd 1
{spice.finger("x1", "d", "g", "s", "b", finger_width, length)}
vshort rshort 0 1
xshort rshort 0 0 {resistor} l={RESISTOR_LENGTHS[0]}
vlong rlong 0 1
xlong rlong 0 0 {resistor} l={RESISTOR_LENGTHS[1]}
.control
set num_threads=1
op
let short = -1 / i(vshort)
let long = -1 / i(vlong)
echo "resistor $&short $&long"
destroy all
{loop}
echo "sweep done"
.endc
.end
"""


def parse_sweep(text, case, bias, finger_width, length, fingers):
    """Points of a sweep from what ngspice printed; a missing, repeated or
    unreadable line fails."""
    resistor, rows, noise, done = None, {}, {}, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "resistor":
            if len(words) != 3 or resistor is not None:
                raise SizingError(f"{case.label}: garbled resistor line {line!r}")
            resistor = spice.numbers(words[1:], line)
        elif words[0] == "point":
            if len(words) != 3 + len(OP_VALUES):
                raise SizingError(f"{case.label}: garbled sweep line {line!r}")
            count = int(spice.numbers(words[1:2], line)[0])
            rows[count] = dict(zip(["vs", *OP_VALUES], spice.numbers(words[2:], line)))
        elif words[0] == "noise":
            if len(words) != 3:
                raise SizingError(f"{case.label}: garbled noise line {line!r}")
            noise[int(spice.numbers(words[1:2], line)[0])] = spice.numbers(words[2:], line)[0]
        elif line.strip() == "sweep done":
            done = True
    if resistor is None or not done:
        raise SizingError(f"{case.label}: truncated ngspice output (resistor or end of sweep missing)")
    missing = [count for count in fingers if count not in rows or count not in noise]
    if missing:
        raise SizingError(f"{case.label}: truncated ngspice output, no figures at {missing} fingers")
    points = []
    for count in fingers:
        op = rows[count]
        if op["id"] <= 0 or op["gm"] <= 0 or noise[count] <= 0:
            raise SizingError(f"{case.label}: {count} fingers gave a non-positive id, gm or noise")
        points.append(Point(
            fingers=count, width_um=round(count * finger_width, 6),
            vgs=op["vgs"], vs=op["vs"], vds=op["vds"], vdsat=op["vdsat"], vth=op["vth"],
            gm=count * op["gm"], gds=count * op["gds"],
            cgs=count * (op["cgso"] - op["cgs"]),
            cgd=count * (op["cgdo"] - op["cgd"]),
            cgb=count * (op["cgbo"] - op["cgb"]),
            cdb=count * (op["cdd"] + op["capbd"] + op["cgd"]),
            sid=count * noise[count] ** 2))
    short, long = resistor
    per_um = (long - short) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
    return Sweep(case, bias, finger_width, length, points, short - per_um * RESISTOR_LENGTHS[0], per_um)


def characterise(cases, biases, finger_width, length, fingers, load_width, folder, jobs=2,
                 kit=tech.KIT, stage="sweep"):
    """One sweep a case, each ngspice run in a folder of its own."""
    tech.kit_root(kit)
    folder = Path(folder)

    def one(case):
        bias = biases[case.label]
        print(f"characterise {stage} {case.label}: {len(fingers)} widths at "
              f"{bias.half_current * 1e6:.2f} uA, drain at {bias.drain:.3f} V", file=sys.stderr, flush=True)
        deck = sweep_deck(case, bias, finger_width, length, fingers, load_width, kit)
        text = spice.run(deck, folder / stage / case.label, "sweep")
        return parse_sweep(text, case, bias, finger_width, length, fingers)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return {sweep.case.label: sweep for sweep in pool.map(one, cases)}


# tables

POINT_FIELDS = [field.name for field in fields(Point)]
BIAS_FIELDS = ["half_current", "gate", "drain"]
SWEEP_FIELDS = (["case"] + BIAS_FIELDS + ["finger_width", "length", "head_ohm", "ohm_per_um", "fingers"] +
                POINT_FIELDS[2:])


def write_table(sweeps, path, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        out.write(f"# {note}\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(SWEEP_FIELDS)
        for sweep in sweeps.values():
            bias = sweep.bias
            head = [sweep.case.label, f"{bias.half_current:.9g}", f"{bias.gate:.6f}", f"{bias.drain:.6f}",
                    f"{sweep.finger_width:g}", f"{sweep.length:g}", f"{sweep.head_ohm:.7g}",
                    f"{sweep.ohm_per_um:.7g}"]
            for point in sweep.points:
                writer.writerow(head + [point.fingers] + [f"{getattr(point, name):.7g}" for name in POINT_FIELDS[2:]])


def read_table(path, cases):
    """Sweeps of a table, each matched to its case by label."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"characterisation table missing: {path}")
    known = {case.label: case for case in cases}
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != SWEEP_FIELDS:
        raise SizingError(f"{path}: the columns are not those of a sweep table")
    sweeps = {}
    for number, row in enumerate(reader, start=2):
        if row["case"] not in known:
            raise SizingError(f"{path}: row {number} names a case {row['case']!r} that the limits do not hold")
        if None in row or None in row.values():
            raise SizingError(f"{path}: row {number} has the wrong number of fields")
        try:
            bias = Bias(*(float(row[name]) for name in BIAS_FIELDS))
            fingers = int(row["fingers"])
            width = float(row["finger_width"])
            point = Point(fingers, round(fingers * width, 6), *(float(row[name]) for name in POINT_FIELDS[2:]))
            sweep = sweeps.setdefault(row["case"], Sweep(known[row["case"]], bias, width, float(row["length"]),
                                                         [], float(row["head_ohm"]), float(row["ohm_per_um"])))
        except ValueError as error:
            raise SizingError(f"{path}: row {number} is unreadable ({error})") from None
        sweep.points.append(point)
    if not sweeps:
        raise SizingError(f"{path} holds no sweep")
    missing = [label for label in known if label not in sweeps]
    if missing:
        raise SizingError(f"{path} holds no sweep for {', '.join(missing)}")
    return sweeps
