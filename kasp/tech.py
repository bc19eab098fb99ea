import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"
GRID = 5  # nm, manufacturing grid

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "poly.res": (66, 13),
    "rpm": (86, 20),
    "boundary": (235, 4),
}

# slot contacts of a precision resistor head, long edge along the resistor
SLOTS = (r"\n\s*layer CONT xpc\s*\n\s*and-not xpc_horiz\s*\n(?:\s*#[^\n]*\n)*"
         r"\s*slots\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)")

# every rule a generator uses, by the name of the rule in the kit's decks
RULES = {
    "diff_width": ("klayout", "difftap.1_a", None),
    "tap_width": ("klayout", "difftap.1_c", None),
    "difftap_space": ("klayout", "difftap.3", None),
    "nwell_width": ("klayout", "nwell.1", None),
    "nwell_space": ("klayout", "nwell.2a", None),
    "poly_width": ("klayout", "poly.1a", None),
    "poly_space": ("klayout", "poly.2", None),
    "npc_width": ("klayout", "npc.1", None),
    "npc_space": ("klayout", "npc.2", None),
    "implant_width": ("klayout", "nsdm.2", None),
    "implant_space": ("klayout", "nsdm.1", None),
    "licon_size": ("klayout", "licon.3", None),
    "licon_space": ("klayout", "licon.2", None),
    "licon_npc_space": ("klayout", "licon.4", None),
    "li_width": ("klayout", "li.1", None),
    "li_space": ("klayout", "li.3", None),
    "li_licon_end": ("klayout", "li.5", None),
    "li_area": ("klayout", "li.6", None),
    "mcon_size": ("klayout", "ct.1_a", None),
    "mcon_space": ("klayout", "ct.2", None),
    "met1_width": ("klayout", "m1.1", None),
    "met1_space": ("klayout", "m1.2", None),
    "met1_mcon_enclosure": ("klayout", "791_m1.4", None),
    "met1_mcon_end": ("klayout", "m1.5", None),
    "met1_area": ("klayout", "m1.6", None),
    "via_size": ("klayout", "via.1a_a", None),
    "via_space": ("klayout", "via.2", None),
    "met1_via_enclosure": ("klayout", "via.4a", None),
    "met1_via_end": ("klayout", "via.5a", None),
    "met2_width": ("klayout", "m2.1", None),
    "met2_space": ("klayout", "m2.2", None),
    "met2_via_enclosure": ("klayout", "m2.4", None),
    "met2_via_end": ("klayout", "m2.5", None),
    "met2_area": ("klayout", "m2.6", None),
    "via2_size": ("klayout", "via2.1a_a", None),
    "via2_space": ("klayout", "via2.2", None),
    "met2_via2_enclosure": ("klayout", "via2.4", None),
    "met2_via2_end": ("klayout", "via2.5", None),
    "met3_width": ("klayout", "m3.1", None),
    "met3_space": ("klayout", "m3.2", None),
    "met3_via2_enclosure": ("klayout", "m3.4", None),
    "met3_area": ("klayout", "m3.6", None),
    "poly_diff_space": ("magic", "poly.4", "poly spacing to Diffusion"),
    "diff_gate_extension": ("magic", "poly.7", "N-Diffusion overhang of nFET"),
    "poly_endcap": ("magic", "poly.8", "poly overhang of transistor"),
    "diff_licon_enclosure": ("magic", "licon.5a", "N-diffusion overlap of N-diffusion contact"),
    "diff_licon_end": ("magic", "licon.5c", "N-diffusion overlap of N-diffusion contact"),
    "tap_licon_end": ("magic", "licon.7", "P-tap overlap of P-tap contact"),
    "poly_licon_enclosure": ("magic", "licon.8", "poly overlap of poly contact"),
    "poly_licon_end": ("magic", "licon.8a", "poly overlap of poly contact"),
    "licon_gate_space": ("magic", "licon.11", "Diffusion contact to gate"),
    "polycon_diff_space": ("magic", "licon.14", "poly contact spacing to diffusion"),
    "polycon_pdiff_space": ("magic", "licon.9 + psdm.5a", "poly contact spacing to P-diffusion"),
    "ndiff_nwell_space": ("magic", "diff/tap.9", "N-Diffusion spacing to N-well"),
    "ptap_nwell_space": ("magic", "diff/tap.11", "P-tap spacing to N-well"),
    "nwell_ntap_enclosure": ("magic", "diff/tap.10", "N-well overlap of N-tap"),
    "nwell_pdiff_enclosure": ("magic", "diff/tap.8", "N-well overlap of P-Diffusion"),
    "npc_polycon_enclosure": ("cif", "NPC", "pc"),
    "implant_diff_enclosure": ("cif", "baseNSDM", "allnactivenontap"),
    "met1_huge_space": ("klayout", "m1.3ab", None),
    "met2_huge_space": ("klayout", "m2.3ab", None),
    "via3_size": ("klayout", "via3.1_a", None),
    "via3_space": ("klayout", "via3.2", None),
    "met3_via3_enclosure": ("klayout", "via3.4", None),
    "met3_via3_end": ("klayout", "via3.5", None),
    "met4_width": ("klayout", "m4.1", None),
    "met4_space": ("klayout", "m4.2", None),
    "met4_via3_enclosure": ("klayout", "m4.3", None),
    "met4_area": ("klayout", "m4.4a", None),
    "met4_huge_space": ("klayout", "m4.5ab", None),
    "capm_width": ("klayout", "capm.1", None),
    "capm_space": ("klayout", "capm.2a", None),
    "capm_met3_enclosure": ("klayout", "capm.3", None),
    "capm_via3_enclosure": ("klayout", "capm.4", None),
    "capm_via3_space": ("klayout", "capm.5", None),
    "capm_met3_space": ("magic", "capm.11", "MiM cap spacing to unrelated metal3"),
    "res_width": ("magic", "P+ poly.1a", "xhrpoly resistor width"),
    "res_space": ("magic", "poly.2", "Distance between precision resistors"),
    "res_diff_space": ("magic", "poly.9", "resistor spacing to diffusion"),
    "res_head": ("magic", "licon.1c + li.5", "poly contact extends poly resistor"),
    "res_head_grow": ("cif", "xpolyterm", "RPM,URPM"),
    "res_npc_enclosure": ("cif", "NPC", "xpc,xhrpoly,uhrpoly"),
    "res_psdm_enclosure": ("pattern", r"\n\s*or\s+xhrpoly,uhrpoly,xpc\s*\n\s*grow\s+(\d+)", 1),
    "res_rpm_enclosure": ("pattern", r"\n\s*layer RPM\s*\n\s*bloat-all xhrpoly xpc\s*\n\s*grow\s+(\d+)", 1),
    "res_slot_border": ("pattern", SLOTS, 1),
    "res_slot_width": ("pattern", SLOTS, 2),
    "res_slot_space": ("pattern", SLOTS, 3),
    "res_slot_length": ("pattern", SLOTS, 5),
}


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if kit != KIT or not root.is_dir():
        raise KitError(f"kit {kit!r} is not supported: KASP draws for {KIT}, "
                       f"found under PDK_ROOT at {root.parent}")
    return root


def _read(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path.read_text()


def _klayout_rules(text):
    rules = {}
    for name, message in re.findall(r'output\(\s*"([^"]+)"\s*,\s*"([^"]*)"', text):
        value = re.search(r":\s*([0-9.]+)\s*um", message)
        if value and name not in rules:
            rules[name] = float(value.group(1))
    return rules


def _magic_statements(text):
    start = text.index("\ndrc\n")
    body = text[start:text.index("\nend\n", start)]
    body = re.sub(r"\\\n", " ", body)
    return [line.strip() for line in body.splitlines() if '"' in line]


def _magic_rule(statements, tag, phrase):
    for line in statements:
        head, message = line.split('"', 1)
        if f"({tag})" not in message or phrase not in message:
            continue
        numbers = [t for t in head.split()[1:] if re.fullmatch(r"\d+", t)]
        if numbers:
            return int(numbers[0])
    raise KitError(f"rule {tag} ({phrase}) not found in the Magic tech file")


def _cif_grow(text, layer, source):
    for block in re.finditer(rf"\n\s*(?:layer|templayer)\s+{layer}\s+(\S+)[^\n]*\n(.*?)\n\s*\n", text, re.S):
        for line in block.group(2).splitlines():
            words = line.split()
            if words[:1] == ["grow"] and block.group(1) == source:
                return int(words[1])
            if words[:1] == ["bloat-or"] and words[1] == source:
                return int(words[3])
    raise KitError(f"cif layer {layer} on {source} not found in the Magic tech file")


@lru_cache(maxsize=None)
def rules(kit=KIT):
    root = kit_root(kit)
    klayout = _klayout_rules(_read(root / "libs.tech/klayout/drc/sky130A_mr.drc"))
    magic_text = _read(root / "libs.tech/magic/sky130A.tech")
    statements = _magic_statements(magic_text)
    values = {}
    for name, (deck, tag, phrase) in RULES.items():
        if deck == "klayout":
            if tag not in klayout:
                raise KitError(f"rule {tag} not found in the KLayout deck")
            value = round(klayout[tag] * 1000)
            if tag in ("li.6", "m1.6", "m2.6", "m3.6", "m4.4a"):
                value = round(klayout[tag] * 1e6)
        elif deck == "magic":
            value = _magic_rule(statements, tag, phrase)
        elif deck == "pattern":
            match = re.search(tag, magic_text)
            if not match:
                raise KitError(f"rule {name} not found in the Magic tech file")
            value = int(match.group(phrase))
        else:
            value = _cif_grow(magic_text, tag, phrase)
        values[name] = value
    return values


@lru_cache(maxsize=None)
def model_cards(device="nfet_01v8", kit=KIT):
    """Parameters of every model bin of a device, as the model file writes them."""
    path = kit_root(kit) / "libs.tech/combined/continuous/models_fet.spice"
    text = _read(path)
    start = text.find(f".subckt  sky130_fd_pr__{device}  ")
    if start < 0:
        raise KitError(f"{device} not found in {path.name}")
    body = text[start:text.find(".ends", start)]
    cards = []
    for card in re.split(r"\n\.model ", body)[1:]:
        flat = card.replace("\n+", " ")
        cards.append(dict(re.findall(r"\b(\w+)\s*=\s*(\{[^}]*\}|\S+)", flat)))
    if not cards:
        raise KitError(f"{device} has no model bins in {path.name}")
    return cards


def device_range(device="nfet_01v8", kit=KIT):
    """Smallest and largest finger length and width that a model bin holds, in nm."""
    cards = model_cards(device, kit)
    try:
        bounds = [[float(card[key]) for card in cards] for key in ("lmin", "lmax", "wmin", "wmax")]
    except (KeyError, ValueError) as error:
        raise KitError(f"{device} has a model bin without readable bounds: {error}") from None
    return (round(min(bounds[0]) * 1e9), round(max(bounds[1]) * 1e9),
            round(min(bounds[2]) * 1e9), round(max(bounds[3]) * 1e9))


@lru_cache(maxsize=None)
def res_widths(kit=KIT):
    """Widths in nm that the kit extracts as fixed-width res_high_po devices."""
    text = _read(kit_root(kit) / "libs.tech/magic/sky130A.tech")
    codes = re.findall(r"device rsubcircuit sky130_fd_pr__res_high_po_(\d+)p(\d+)\s", text)
    if not codes:
        raise KitError("no fixed-width res_high_po device in the Magic tech file")
    return tuple(sorted(int(whole) * 1000 + int(part.ljust(3, "0")) for whole, part in codes))


def res_code(width):
    """Width code of a fixed-width res_high_po device name (1410 nm to 1p41)."""
    return f"{width // 1000}p{width % 1000:03d}".rstrip("0")


@lru_cache(maxsize=None)
def res_min_length(width, kit=KIT):
    """Shortest body in nm that the kit's own generator draws at a width."""
    text = _read(kit_root(kit) / "libs.tech/magic/sky130A.tcl")
    head = f"proc sky130::sky130_fd_pr__res_high_po_{res_code(width)}_defaults"
    start = text.find(head)
    match = re.search(r"\blmin\s+([0-9.]+)", text[start:start + 2000]) if start >= 0 else None
    if not match:
        raise KitError(f"no shortest length for res_high_po_{res_code(width)} in the Magic scripts")
    return round(float(match.group(1)) * 1000)


def rule(name, kit=KIT):
    """Rule value in nm (nm2 for areas)."""
    return rules(kit)[name]


def snap(value, up=True):
    if up:
        return -(-value // GRID) * GRID
    return value // GRID * GRID
