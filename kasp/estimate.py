import re
from dataclasses import dataclass

from kasp import tech

JUNCTION = ["cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs",
            "cgdo", "cf"]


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
    devices, capacitors = [], []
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
        elif kind == "C":
            if len(words) < 4:
                raise EstimateError(f"capacitor line without a value: {line!r}")
            try:
                capacitors.append((words[1], words[2], float(words[3])))
            except ValueError:
                raise EstimateError(f"capacitor value unreadable: {line!r}") from None
    if not devices:
        raise EstimateError("no nfet in the netlist")
    return devices, capacitors


def model_bin(width_um, length_um, corner="tt", kit=tech.KIT, scale=None):
    """Junction and overlap parameters of the nfet_01v8 model bin that holds
    a finger of this width and length, in SI units."""
    scale = scale or {"sw_nsd_pw_cj": 1.35e-3, "sw_func_nsd_pw_cj": 1.0, "sw_func_tox_lv_ratio": 1.0}
    for values in tech.model_cards("nfet_01v8", kit):
        lmin, lmax = float(values["lmin"]), float(values["lmax"])
        wmin, wmax = float(values["wmin"]), float(values["wmax"])
        if lmin <= length_um * 1e-6 < lmax and wmin <= width_um * 1e-6 < wmax:
            return {key: _evaluate(values[key], scale) for key in JUNCTION}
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
    total += sum(value for a, b, value in capacitors if net in (a, b) and a != b)
    return total
