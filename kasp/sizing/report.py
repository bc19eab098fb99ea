import tomllib
from pathlib import Path

from kasp.sizing import SizingError, solve

ROWS = [("gain", "ac.gain"), ("bandwidth", "ac.bw_mhz"), ("noise", "noise.vn_nv"), ("supply", "op.supply_ua")]


def _table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _bounds(limits_path):
    path = Path(limits_path)
    if not path.is_file():
        raise SizingError(f"limits file missing: {path}")
    bounds = {}
    for row in tomllib.loads(path.read_text()).get("spec", []):
        if "min" in row:
            bounds[row["figure"]] = f"at least {row['min']:g}"
        elif "max" in row:
            bounds[row["figure"]] = f"at most {row['max']:g}"
    return bounds


def _percent(simulated, predicted):
    return f"{(simulated / predicted - 1) * 100:+.2f} %"


def _mode(title, entry, description):
    lines = [title, "-" * len(title), "", description, ""]
    if "infeasible" in entry:
        lines.append(f"This mode has no solution that can be drawn, and the run goes on because the other mode "
                     f"was requested. The solver stopped with: {entry['infeasible']}")
        return "\n".join(lines) + "\n"
    solution, first = entry["solution"], entry["first"]
    lines.append(_table(
        ["pass", "fingers", "W (um)", "tail (uA)", "R at tt (Ohm)", "unit length (um)"],
        [[name, found["pair"]["fingers"], f"{found['pair']['width_um']:g}", f"{found['tail_ua']:g}",
          f"{found['load']['resistance_ohm']:.1f}", f"{found['load']['length']:g}"]
         for name, found in (("first sweep", first), ("after the retarget", solution))]))
    binding = solution["binding"]
    lines.append(f"The width is set by {binding['target']} at {binding['case']}, which needs "
                 f"{binding['fingers']:.2f} fingers before rounding to a multiple of 4.")
    if "tail_binding" in solution:
        lines.append(f"The tail is set by {solution['tail_binding']}.")
    if solution["interpolated"]:
        lines.append("The final figures are interpolated between swept finger currents, because the tail "
                     "moved after the retarget.")
    lines.append("")
    if "per_case" in solution:
        lines.append("Each case solved alone, as in the manual, gives these sizes before the tail is set "
                     "on the mirror's grid:")
        lines.append("")
        lines.append(_table(["case", "W (um)", "R at tt (Ohm)", "tail (uA)", "width set by", "density set by"],
                            [[found["case"], f"{found['width_um']:.2f}", f"{found['resistance_ohm']:.1f}",
                              f"{found['tail_ua']:.2f}", found["target"], found["density"]]
                             for found in solution["per_case"]]))
    rows = []
    for label, predicted in solution["predicted"].items():
        simulated = entry["check"][label]
        rows.append([label,
                     f"{predicted['gain']:.3f}", f"{simulated['gain']:.3f}",
                     _percent(simulated["gain"], predicted["gain"]),
                     f"{predicted['bandwidth'] * 1e-6:.1f}", f"{simulated['bw_mhz']:.1f}",
                     _percent(simulated["bw_mhz"], predicted["bandwidth"] * 1e-6),
                     f"{predicted['noise'] * 1e9:.3f}", f"{simulated['vn_nv']:.3f}",
                     _percent(simulated["vn_nv"], predicted["noise"] * 1e9)])
    lines.append("Predicted and simulated figures of the final solution at each case:")
    lines.append("")
    lines.append(_table(["case", "gain", "check", "diff", "BW (MHz)", "check", "diff", "noise (nV/rtHz)",
                         "check", "diff"], rows))
    rows = [[label, f"{predicted['load_ohm']:.1f}", f"{predicted['output_common']:.3f}",
             f"{predicted['tail_node']:.3f}", f"{predicted['pair_margin'] * 1e3:.0f}",
             f"{predicted['supply'] * 1e6:.1f}"]
            for label, predicted in solution["predicted"].items()]
    lines.append("Bias of the final solution at each case, from the retarget sweep:")
    lines.append("")
    lines.append(_table(["case", "load (Ohm)", "output common mode (V)", "tail node (V)",
                         "pair vds - vdsat (mV)", "supply (uA)"], rows))
    return "\n".join(lines)


def write(request, data):
    bounds = _bounds(request.limits)
    design = data["design"]
    pair, load = design["pair"], design["load"]
    kept = data[request.mode]["solution"]
    lines = [f".. generated {data['generated']}", "", "Sizing report", "=============", ""]
    lines.append(
        f"The preamplifier is sized in the fixed-{'power' if request.mode == 'power' else 'bandwidth'} mode. "
        f"Each device of the pair has {pair['fingers']} fingers of {pair['finger_width']:g} um "
        f"(W = {pair['width_um']:g} um) at L = {pair['length']:g} um. Each load is {load['units']} res_high_po "
        f"units of {load['width']:g} um by {load['length']:g} um in series, {load['resistance_ohm']:.1f} Ohm at "
        f"tt. The tail is {design['tail_ua']:g} uA, a 1:{design['ratio']} mirror of the "
        f"{design['reference_ua']:g} uA reference drawn in {design['tail_rows']} rows, the row count that gives "
        f"the smallest block. The width is set by {kept['binding']['target']} at {kept['binding']['case']}.")
    lines.append("")
    lines.append("Design targets")
    lines.append("--------------")
    lines.append("")
    rows = []
    for name, figure in ROWS:
        unit, scale = solve.UNITS[name]
        value = request.target(name) * scale
        kind = "at least" if name in ("gain", "bandwidth") else "at most"
        rows.append([name, f"{kind} {value:g} {unit}", f"{bounds.get(figure, 'none')} {unit}"])
    rows.append(["swing Itail R", f"{request.swing:g} V", "none"])
    rows.append(["load", f"alpha = {request.alpha:g}, Cfix = {request.cfix * 1e15:g} fF", "50 fF on each output"])
    lines.append(_table(["target", "design", "specification"], rows))
    lines.append(_mode("Fixed power", data["power"],
                       f"The tail is fixed at {request.tail * 1e6:g} uA and R = Vsw / Itail."))
    lines.append(_mode("Fixed bandwidth", data["bandwidth"],
                       f"The bandwidth is fixed at {request.bandwidth * 1e-6:g} MHz. The first sweep is at a "
                       f"tail of {request.tail_guess * 1e6:g} uA."))
    return "\n".join(lines).rstrip() + "\n"
