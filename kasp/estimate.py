import math
import re
from dataclasses import dataclass

from kasp import tech

JUNCTION = ["cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs",
            "cgdo", "cf"]
GATE = ["toxe", "epsrox", "dlc", "dwc", "cgso", "cgdo", "cf"]
EPSILON_0 = 8.854187e-12


class EstimateError(ValueError):
    pass


@dataclass
class Device:
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    ad: float
    pd: float
    as_: float
    ps: float


def read_netlist(text):
    """Devices and capacitors of a flat extracted netlist."""
    devices, capacitors = [], read_capacitors(text)
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) > 5 and "nfet" in words[5]:
            values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line))
            try:
                devices.append(Device(*words[1:5], *(float(values[key]) for key in
                                                      ("w", "l", "ad", "pd", "as", "ps"))))
            except KeyError as missing:
                raise EstimateError(f"device {words[0]} has no {missing.args[0]}") from None
    if not devices:
        raise EstimateError("no nfet in the netlist")
    return devices, capacitors


def read_capacitors(text):
    """Wiring capacitors of a flat extracted netlist, as (net, net, farad)."""
    capacitors = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise EstimateError(f"capacitor line without a value: {line!r}")
        try:
            capacitors.append((words[1], words[2], float(words[3])))
        except ValueError:
            raise EstimateError(f"capacitor value unreadable: {line!r}") from None
    return capacitors


def wiring_capacitance(capacitors, net):
    """All wiring capacitance in F from a net to the other nets."""
    return sum(value for a, b, value in capacitors if net in (a, b) and a != b)


def model_bin(width_um, length_um, corner="tt", kit=tech.KIT, scale=None):
    """Junction and overlap parameters of the nfet_01v8 model bin that holds
    a finger of this width and length, in SI units."""
    scale = scale or {"sw_nsd_pw_cj": 1.35e-3, "sw_func_nsd_pw_cj": 1.0, "sw_func_tox_lv_ratio": 1.0}
    return _bin_values(width_um, length_um, JUNCTION, scale, kit)


def gate_bin(width_um, length_um, kit=tech.KIT):
    """Oxide and overlap parameters of the same bin, in SI units."""
    return _bin_values(width_um, length_um, GATE, {"sw_func_tox_lv_ratio": 1.0}, kit)


def _bin_values(width_um, length_um, keys, scale, kit):
    for values in tech.model_cards("nfet_01v8", kit):
        lmin, lmax = float(values["lmin"]), float(values["lmax"])
        wmin, wmax = float(values["wmin"]), float(values["wmax"])
        if lmin <= length_um * 1e-6 < lmax and wmin <= width_um * 1e-6 < wmax:
            return {key: _evaluate(values[key], scale) for key in keys}
    raise EstimateError(f"no nfet_01v8 bin holds w = {width_um} um, l = {length_um} um")


def _evaluate(text, scale):
    expression = text.strip("{}'")
    for name, value in scale.items():
        expression = re.sub(rf"\b{name}\b", repr(value), expression)
    if not re.fullmatch(r"[-+*/0-9.eE ()]+", expression):
        raise EstimateError(f"cannot evaluate model value {text!r}")
    return float(eval(expression, {"__builtins__": {}}))


def drain_capacitance(devices, capacitors, net, reverse_volts, params):
    """Capacitance of a drain net to AC ground in F: junctions under reverse
    bias, gate overlap and fringe of every finger on the net, and all wiring
    capacitance that touches the net."""
    p = params
    area = (1 + reverse_volts / p["pbs"]) ** -p["mjs"] * p["cjs"]
    side = (1 + reverse_volts / p["pbsws"]) ** -p["mjsws"] * p["cjsws"]
    gate_edge = (1 + reverse_volts / p["pbswgs"]) ** -p["mjswgs"] * p["cjswgs"]
    total = 0.0
    fingers = 0
    for device in devices:
        for terminal, junction, perimeter in ((device.drain, device.ad, device.pd),
                                              (device.source, device.as_, device.ps)):
            if terminal != net or device.drain == device.source:
                continue
            width = device.w * 1e-6
            total += area * junction * 1e-12
            total += side * max(perimeter * 1e-6 - width, 0.0)
            total += gate_edge * width
            total += (p["cgdo"] + p["cf"]) * width
            fingers += 1
    if not fingers:
        raise EstimateError(f"no device has a drain or source on {net}")
    return total + wiring_capacitance(capacitors, net)


def gate_capacitance(devices, capacitors, net, params):
    """Capacitance of a gate net to AC ground in F with every channel inverted
    and its drain and source at AC ground: the oxide over the effective gate
    area, the source and drain overlaps with their fringe, and all wiring
    capacitance that touches the net."""
    p = params
    oxide = p["epsrox"] * EPSILON_0 / p["toxe"]
    total = 0.0
    gates = [device for device in devices if device.gate == net]
    if not gates:
        raise EstimateError(f"no device has its gate on {net}")
    for device in gates:
        width = device.w * 1e-6 - 2 * p["dwc"]
        length = device.l * 1e-6 - 2 * p["dlc"]
        total += oxide * width * length
        total += (p["cgso"] + p["cgdo"] + 2 * p["cf"]) * width
    return total + wiring_capacitance(capacitors, net)


def _number(pattern, text, what):
    match = re.search(pattern, text)
    if not match:
        raise EstimateError(f"{what} not found in the kit's models")
    return float(match.group(1))


def _corner_value(name, text, what):
    """A corner parameter of the form {nominal+corner_factor*shift}, with the
    corner factor of 1 that sign-off and the sizing decks set."""
    match = re.search(rf"{name} = \{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}", text)
    if not match:
        raise EstimateError(f"{what} not found in the kit's models")
    return float(match.group(1)) + float(match.group(2))


def resistor_terms(kit=tech.KIT, res="nom", process="tt"):
    """Values of the res_high_po model at a corner: sheet and head resistance,
    the width and length adders, and the body temperature coefficients."""
    folder = tech.kit_root(kit) / "libs.tech/combined/continuous"
    model = tech._read(folder / "models_resistors.spice")
    start = model.find(".subckt  sky130_fd_pr__res_high_po ")
    if start < 0:
        raise EstimateError("res_high_po not found in the kit's models")
    body = model[start:model.find(".ends", start)]
    corner = tech._read(folder / f"parameters_res_{res}.spice")
    polycd = _corner_value("sw_polycd", tech._read(folder / f"parameters_fet_{process}.spice"), "poly bias")
    return {
        "sheet": _corner_value("sw_sky130_fd_pr__res_high_po_rs", corner, "sheet resistance"),
        "head_scale": _corner_value("sw_poly_head_res", corner, "head scale"),
        "head": _number(r"rhead_ps = ([0-9.]+)", body, "head resistance"),
        "width_adder": (_number(r"rbody_dw = \{([-0-9.]+)\+sw_polycd", body, "body width adder")
                        + _number(r"rbody_dw = \{[-0-9.]+\+sw_polycd\*([0-9.e]+)\}", body, "poly bias scale")
                        * polycd),
        "length_adder": _number(r"leff = \{l\+([0-9.]+)\}", body, "body length adder"),
        "head_width_adder": _number(r"rhead_model w = \{weff\+([0-9.]+)\}", body, "head width adder"),
        "tc1": _number(r"tc1sky130_fd_pr__res_generic_pobody\s*=\s*([-0-9.e]+)", model, "tc1"),
        "tc2": _number(r"tc2sky130_fd_pr__res_generic_pobody\s*=\s*([-0-9.e]+)", model, "tc2"),
        "tnom": _number(r"tc2sky130_fd_pr__res_generic_pobody\}\s*tnom = ([0-9.]+)", body, "tnom"),
    }


def unit_resistance(width_um, length_um, temp=27.0, kit=tech.KIT, res="nom", process="tt"):
    """Resistance in Ohm of one res_high_po unit at a corner: the body's
    squares at the sheet resistance, and the head of both contacts. Widths
    under 0.69 um, which the model narrows further, are refused."""
    if width_um < 0.69:
        raise EstimateError(f"width {width_um} um is below the range of this estimate")
    t = resistor_terms(kit, res, process)
    width = width_um + t["width_adder"]
    rise = temp - t["tnom"]
    body = t["sheet"] * (length_um + t["length_adder"]) / width * (1 + t["tc1"] * rise + t["tc2"] * rise ** 2)
    return body + head_resistance(width_um, t)


def head_resistance(width_um, terms):
    """Both contact heads of one res_high_po unit, from resistor_terms."""
    return terms["head"] * terms["head_scale"] / (width_um + terms["width_adder"] + terms["head_width_adder"])


def mim_capacitance(width_um, length_um, kit=tech.KIT):
    """Capacitance in F of one cap_mim_m3_1 at the nominal corner: the area
    term, over the drawn size grown by the model's edge adder."""
    corner = tech._read(tech.kit_root(kit) / "libs.tech/combined/continuous/parameters_cap_nom.spice")
    area = _number(r"sw_cap_mim_ca = \{([0-9.e-]+)\+", corner, "MIM area capacitance")
    adder = _number(r"sw_cap_mim_dw = \{([0-9.e-]+)\+", corner, "MIM edge adder") * 1e6
    return area * (width_um + adder) * (length_um + adder)


def mismatch_terms(kit=tech.KIT):
    """Pelgrom coefficients of the kit: the nfet_01v8 threshold (V um) with the
    geometry factor of its delvto, and the res_high_po body and head sheets
    (relative, over um and over the root of um)."""
    folder = tech.kit_root(kit) / "libs.tech/combined/continuous"
    global_text = tech._read(folder / "models_global.spice")
    fets = tech._read(folder / "models_fet.spice")
    start = fets.find(".subckt  sky130_fd_pr__nfet_01v8  ")
    if start < 0:
        raise EstimateError("nfet_01v8 not found in the kit's models")
    body = fets[start:fets.find(".ends", start)]
    factor = re.search(r"\+ delvto = \{swx_vth\*([-+*/0-9.()wl ]+)\}", body)
    if not factor:
        raise EstimateError("the nfet_01v8 threshold geometry factor not found in the kit's models")
    return {
        "vth": _number(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8 = ([0-9.e+-]+)", global_text, "nfet threshold mismatch"),
        "vth_geometry": factor.group(1),
        "body": _number(r"sw_mm_sky130_fd_pr__res_high_po = ([0-9.e+-]+)", global_text, "resistor body mismatch"),
        "head": _number(r"sw_mm_sky130_fd_pr__res_generic_po_head = ([0-9.e+-]+)", global_text,
                        "resistor head mismatch"),
    }


def threshold_sigma(width_um, length_um, kit=tech.KIT):
    """Threshold sigma in V of one finger of nfet_01v8."""
    terms = mismatch_terms(kit)
    geometry = re.sub(r"\bw\b", repr(width_um), terms["vth_geometry"])
    geometry = re.sub(r"\bl\b", repr(length_um), geometry)
    return terms["vth"] * _evaluate(geometry, {}) / (width_um * length_um) ** 0.5


def threshold_difference(width_um, length_um, fingers, kit=tech.KIT):
    """Sigma in V of the threshold difference of two like devices of nfet_01v8."""
    return 2 ** 0.5 * threshold_sigma(width_um, length_um, kit) / fingers ** 0.5


def resistor_sigma(width_um, length_um, temp=27.0, kit=tech.KIT, res="nom", process="tt"):
    """Resistance sigma in Ohm of one res_high_po unit: body and head drawn
    independently, each over the drawn size as the kit's model takes it."""
    terms = mismatch_terms(kit)
    total = unit_resistance(width_um, length_um, temp, kit, res, process)
    head = head_resistance(width_um, resistor_terms(kit, res, process))
    body = total - head
    return ((body * terms["body"] / (width_um * length_um) ** 0.5) ** 2
            + (head * terms["head"] / width_um ** 0.5) ** 2) ** 0.5


def offset_sigma(finger_width, length, fingers, load_width, load_length, load_units, id_over_gm,
                 temp=27.0, kit=tech.KIT, res="nom", process="tt"):
    """Input offset sigma in V of a resistor-loaded pair: the threshold
    difference of the two devices, and the load difference referred to the
    input through Id/gm."""
    device = threshold_sigma(finger_width, length, kit) / fingers ** 0.5
    load = resistor_sigma(load_width, load_length, temp, kit, res, process) * load_units ** 0.5
    resistance = load_units * unit_resistance(load_width, load_length, temp, kit, res, process)
    return 2 ** 0.5 * (device ** 2 + (id_over_gm * load / resistance) ** 2) ** 0.5


def two_node_crossing(bitline_f, reference_f, coupling_f, bitline_ohm, reference_ohm, cell_a, bitline_v,
                      reference_v):
    """Time in s at which a bitline, pulled down by a cell current stepped on at
    t = 0, falls through its reference. Each node has its load to the supply and
    its capacitance to ground, and the two are joined by the coupling capacitance,
    so the reference is dragged down with the bitline. The nodes start at
    bitline_v and reference_v, and the reference's own cell current is constant."""
    values = dict(bitline_f=bitline_f, reference_f=reference_f, coupling_f=coupling_f, bitline_ohm=bitline_ohm,
                  reference_ohm=reference_ohm, cell_a=cell_a)
    wrong = [name for name, value in values.items() if not (isinstance(value, (int, float)) and value >= 0)]
    if wrong or bitline_f + coupling_f <= 0 or reference_f + coupling_f <= 0 or not bitline_ohm or not reference_ohm:
        raise EstimateError(f"two-node model: {', '.join(wrong) or 'a node'} is not a positive number")
    if bitline_v <= reference_v:
        raise EstimateError("two-node model: the bitline starts at or below its reference")

    # dv/dt = A v + C^-1 (-cell_a, 0) in deviations from the start, A = -C^-1 G
    c11, c12, c22 = bitline_f + coupling_f, -coupling_f, reference_f + coupling_f
    det = c11 * c22 - c12 * c12
    g1, g2 = 1 / bitline_ohm, 1 / reference_ohm
    a = [[-c22 * g1 / det, c12 * g2 / det], [c12 * g1 / det, -c11 * g2 / det]]

    # settled deviations, and the eigenvalues of A, which are real and negative for an RC pair
    final = [-cell_a * bitline_ohm, 0.0]
    trace, product = a[0][0] + a[1][1], a[0][0] * a[1][1] - a[0][1] * a[1][0]
    root = (trace * trace / 4 - product) ** 0.5
    fast, slow = trace / 2 - root, trace / 2 + root
    if bitline_v + final[0] >= reference_v + final[1]:
        raise EstimateError("two-node model: the bitline settles above its reference and never crosses it")

    # v(t) = final + P exp(D t) P^-1 (0 - final), by the projectors of the two eigenvalues
    # equal eigenvalues leave A a multiple of the identity (no coupling, equal time constants)
    start = [-final[0], -final[1]]
    if root <= 1e-12 * -trace:
        weights = [start, [0.0, 0.0]]
    else:
        weights = []
        for own, other in ((fast, slow), (slow, fast)):
            projector = [[(a[i][j] - other * (i == j)) / (own - other) for j in range(2)] for i in range(2)]
            weights.append([sum(projector[i][j] * start[j] for j in range(2)) for i in range(2)])

    def gap(t):
        bitline = final[0] + weights[0][0] * math.exp(fast * t) + weights[1][0] * math.exp(slow * t)
        reference = final[1] + weights[0][1] * math.exp(fast * t) + weights[1][1] * math.exp(slow * t)
        return bitline_v + bitline - reference_v - reference

    step = -1 / fast / 50
    t = 0.0
    while gap(t + step) > 0:
        t += step
        if t > -40 / slow:
            raise EstimateError("two-node model: no crossing within 40 time constants")
    low, high = t, t + step
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gap(middle) > 0 else (low, middle)
    return (low + high) / 2


def metal_terms(layer="met3", variant="", kit=tech.KIT):
    """Sheet resistance in Ohm per square of a metal, and its area (F/um2) and
    fringe (F/um) capacitance to substrate, from the extract section of the
    kit's Magic tech file. The variant "" is the nominal style, and "hrhc" or
    "lrlc" a corner of the resistance and the capacitance."""
    text = tech._read(tech.kit_root(kit) / "libs.tech/magic/sky130A.tech")
    start = text.find("\nextract\n")
    if start < 0:
        raise EstimateError("no extract section in the Magic tech file")
    section = text[start:text.find("\nend\n", start)]
    names = {"met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4", "met5": "m5"}
    if layer not in names:
        raise EstimateError(f"layer {layer!r} is not a metal the estimate reads")
    short, plane = names[layer], "metal" + layer[-1]

    # the first statement of each kind that the variant takes, as Magic reads them
    keys = {("resist", f"(all{short})/{plane}"): "sheet", ("defaultareacap", f"all{short}"): "area",
            ("defaultperimeter", f"all{short}"): "fringe"}
    chosen, found = True, {}
    for line in section.splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            chosen = words[1] == "*" or f"({variant})" in words[1].split(",")
        elif chosen and len(words) >= 3 and keys.get(tuple(words[:2])) not in (None, *found):
            column = 2 if words[0] == "resist" else 3
            try:
                found[keys[tuple(words[:2])]] = float(words[column])
            except (IndexError, ValueError):
                raise EstimateError(f"unreadable {words[0]} of {layer} in the Magic tech file: {line.strip()!r}") \
                    from None
    missing = [key for key in keys.values() if key not in found]
    if missing:
        raise EstimateError(f"{layer} has no {' or '.join(missing)} term for variant {variant!r} "
                            f"in the Magic tech file")

    # milliohm per square, aF/um2 and aF/um
    return {"sheet": found["sheet"] / 1000, "area": found["area"] * 1e-18, "fringe": found["fringe"] * 1e-18}


def metal_line(length_um, width_um, layer="met3", variant="", kit=tech.KIT):
    """Resistance in Ohm and capacitance in F of a straight metal line over
    field: its squares at the sheet resistance, and its area and the fringe of
    both long sides to substrate. The ends, which join other metal, are left
    out."""
    if not (length_um > 0 and width_um > 0):
        raise EstimateError(f"a line of {length_um} um by {width_um} um has no size")
    terms = metal_terms(layer, variant, kit)
    return (terms["sheet"] * length_um / width_um,
            (terms["area"] * width_um + 2 * terms["fringe"]) * length_um)


def row_strap(slice_um, array_um, width_um, layer="met3", variant="", kit=tech.KIT):
    """Resistance in Ohm and capacitance in F of a row's strap across one bit
    slice. The extracted array holds its own row line's capacitance but no
    resistance, so the resistance runs over the whole slice and the
    capacitance over the gap between two arrays."""
    if not 0 < array_um < slice_um:
        raise EstimateError(f"an array of {array_um} um does not fit a slice of {slice_um} um")
    resistance = metal_line(slice_um, width_um, layer, variant, kit)[0]
    capacitance = metal_line(slice_um - array_um, width_um, layer, variant, kit)[1]
    return resistance, capacitance


def latch_offset_sigma(pair, latch_n, gm_over_id, latch_vth, kit=tech.KIT):
    """Input offset sigma in V of a StrongARM latch from its input pair and
    cross-coupled nfets, each size (finger width um, length um, fingers). The
    pair's threshold difference is at the input. That of the cross-coupled
    nfets is divided by the gain from the input to xp and xn at the moment
    those nfets turn on, when xp and xn have fallen by a threshold: the
    pair's gm / Id times that threshold (B. Razavi, "The StrongARM latch",
    IEEE Solid-State Circuits Magazine, 2015)."""
    if not (gm_over_id > 0 and latch_vth > 0):
        raise EstimateError(f"gm / Id of {gm_over_id} /V and a threshold of {latch_vth} V give no gain")

    pair_v, latch_v = (threshold_difference(*size, kit=kit) for size in (pair, latch_n))
    return (pair_v ** 2 + (latch_v / (gm_over_id * latch_vth)) ** 2) ** 0.5
