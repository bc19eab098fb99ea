import os
import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from kasp import cells, draw, estimate, runs, tech
from kasp.blocks import rom_array
from kasp.blocks.romcol import BITS, CELL_LENGTH, CELL_WIDTH, WORDS
from kasp.checks import ring
from kasp.params import nm
from kasp.romcode import CODE, read_code
from conftest import ROOT, extract, run_hdl21

CASES = ROOT / "tests" / "cases"
SECOND = CASES / "code_second.hex"


def generate(*args, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", "kasp.blocks.rom_array", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, env=env)


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(draw.layer(cell, name))).merged()


def labelled(cell, metal, text):
    """The merged shape of a metal under a port label of the cell."""
    for shape in cell.shapes(draw.layer(cell, metal + ".pin")).each():
        if shape.is_text() and shape.text_string == text:
            point = shape.text_pos
            box = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            return region(cell, metal).interacting(box)
    pytest.fail(f"no {text} label on {metal}")


def contacted_cells(cell, net):
    """Diffusion islands whose contacts reach the bitline's met2 through li, mcon, met1 and via."""
    met1 = region(cell, "met1").interacting(region(cell, "via").interacting(labelled(cell, "met2", net)))
    li = region(cell, "li").interacting(region(cell, "mcon").interacting(met1))
    contacts = region(cell, "licon").interacting(li) & region(cell, "diff")
    return region(cell, "diff").interacting(contacts).count()


def read_gds(path, name):
    layout = draw.new_layout()
    layout.read(str(path))
    return layout.cell(name)


def zeros(bit, code):
    return sum(1 for word in read_code(code) if not (word >> bit) & 1)


@pytest.mark.parametrize("bit", range(BITS))
def test_each_built_array_contacts_a_drain_for_each_zero_of_its_bit(built, bit):
    name = f"rom_array_b{bit}"
    cell = read_gds(built / "build" / "gds" / f"{name}.gds", name)
    assert contacted_cells(cell, "BL") == zeros(bit, CODE)
    assert contacted_cells(cell, "REF") == WORDS


def test_the_arrays_of_a_second_code_contact_its_zeros(tmp_path):
    for bit in range(BITS):
        result = generate(bit, "--code", SECOND, "--out", tmp_path)
        assert result.returncode == 0, result.stderr
        name = result.stdout.split()[-1]
        cell = read_gds(tmp_path / f"{name}.gds", name)
        assert contacted_cells(cell, "BL") == zeros(bit, SECOND), bit
        assert contacted_cells(cell, "REF") == WORDS


def test_the_second_code_differs_from_the_product_in_every_bit():
    for bit in range(BITS):
        assert rom_array.stored(bit, SECOND) != rom_array.stored(bit, CODE)


@pytest.fixture(scope="module")
def flipped(tmp_path_factory):
    """A copy of the generator with the planted fault flipped_bit_contact applied."""
    folder = tmp_path_factory.mktemp("flipped_bit_contact")
    shutil.copytree(ROOT / "kasp", folder / "kasp", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "blocks", folder / "blocks")
    patch = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/flipped_bit_contact.patch")],
                           cwd=folder, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    return folder


def bit_zero(code, root, out):
    """The cell of bit 0 of a code as the generator under root draws it."""
    result = generate(0, "--code", code, "--out", out, cwd=root, env=dict(os.environ, PYTHONPATH=str(root)))
    assert result.returncode == 0, result.stderr
    name = result.stdout.split()[-1]
    return read_gds(out / f"{name}.gds", name)


def word_zero_drain(cell, net):
    """The drain of word 0 in the column of a bitline: its diffusion island above the gate."""
    x = labelled(cell, "met2", net).bbox().center().x
    y = rom_array.row_y(0)
    island = region(cell, "diff").interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
    assert island.count() == 1
    box = island.bbox()
    return island & kdb.Region(kdb.Box(box.left, y + nm(CELL_LENGTH, "length") // 2, box.right, box.top))


def layer_changes(one, other):
    """Each layer on which two cells differ, with the shapes of one that the other has not and back."""
    changes = {}
    infos = {info.to_s(): info for cell in (one, other) for info in cell.layout().layer_infos()}
    for name, info in infos.items():
        shapes = [kdb.Region(cell.begin_shapes_rec(cell.layout().layer(info))).merged() for cell in (one, other)]
        difference = shapes[0] ^ shapes[1]
        if not difference.is_empty():
            changes[name] = difference
    return changes


def cuts(cell, net=None):
    contacts = region(cell, "licon")
    if net is not None:
        contacts = contacts.inside(word_zero_drain(cell, net))
    return contacts.count()


FLIP_CASES = {"product": (CODE, -1), "second": (SECOND, -1), "third": (CASES / "code_third.hex", 1),
              "all_ones": (CASES / "code_all_ones.hex", 1), "all_zeros": (CASES / "code_all_zeros.hex", -1)}


@pytest.mark.parametrize("case", FLIP_CASES)
def test_the_planted_fault_flips_the_drain_contact_of_word_zero_alone(flipped, tmp_path, case):
    code, sense = FLIP_CASES[case]
    assert sense == (1 if rom_array.stored(0, code)[0] else -1)
    clean = bit_zero(code, ROOT, tmp_path / "clean")
    faulty = bit_zero(code, flipped, tmp_path / "faulty")
    assert clean.name == faulty.name

    # licon alone changes, by one drain's cuts, inside word 0's bitline drain
    changes = layer_changes(clean, faulty)
    licon = kdb.LayerInfo(*tech.LAYERS["licon"]).to_s()
    assert list(changes) == [licon]
    assert (changes[licon] - word_zero_drain(clean, "BL")).is_empty()
    drain_cuts = cuts(clean, "REF")
    assert drain_cuts > 0
    assert cuts(faulty) - cuts(clean) == sense * drain_cuts
    assert cuts(faulty, "BL") == (drain_cuts if sense > 0 else 0)
    assert contacted_cells(faulty, "BL") == zeros(0, code) + sense


def test_ports_are_labelled_on_their_metals():
    found = draw.pins(rom_array.rom_array(2))
    assert found == {**{f"R{word}": {"met3"} for word in range(WORDS)}, "BL": {"met2"}, "REF": {"met2"},
                     "VSS": {"met1"}}


def test_every_layer_but_the_contacts_is_a_mirror_image_about_the_centre_line():
    cell = rom_array.rom_array(4)
    for name in ("diff", "poly", "li", "mcon", "met1", "via", "met2", "via2", "met3"):
        shapes = region(cell, name)
        assert (shapes ^ shapes.transformed(kdb.Trans(kdb.Trans.M90))).is_empty(), name
    mirrored = labelled(cell, "met2", "BL").transformed(kdb.Trans(kdb.Trans.M90))
    assert (mirrored ^ labelled(cell, "met2", "REF")).is_empty()


def test_bitlines_and_row_lines_reach_the_edges():
    cell = rom_array.rom_array(1)
    outline = cell.bbox()
    for net in ("BL", "REF"):
        box = labelled(cell, "met2", net).bbox()
        assert (box.bottom, box.top) == (outline.bottom, outline.top)
    for word in range(WORDS):
        box = labelled(cell, "met3", f"R{word}").bbox()
        assert (box.left, box.right) == (outline.left, outline.right)
        assert box.center().y == rom_array.row_y(word)


def test_row_lines_follow_the_pitch():
    cell = rom_array.rom_array(0, row_pitch=2.5)
    centres = [labelled(cell, "met3", f"R{word}").bbox().center().y for word in range(WORDS)]
    assert [b - a for a, b in zip(centres, centres[1:])] == [2500] * (WORDS - 1)


def test_the_array_is_one_ring_around_every_cell():
    cell = rom_array.rom_array(6)
    assert ring.ring_faults(cell.layout(), cell) == []


def test_cell_names():
    assert rom_array.cell_name(7) == "rom_array_b7"
    assert rom_array.cell_name(0, SECOND, 1.34) == "rom_array_b0_ca59a_p1340"
    assert rom_array.cell_name(3, row_pitch=2.0) == "rom_array_b3_p2000"


def test_the_least_pitch_is_drawn_and_signed_off():
    assert rom_array.least_pitch() == 1340
    assert ("rom_array", dict(bit=5, code=SECOND, row_pitch=1.34)) in cells.COLUMN
    assert rom_array.rom_array(5, SECOND, 1.34).name == "rom_array_b5_c96a9_p1340"


def test_the_least_pitch_is_set_by_the_diffusion_spacing():
    end = rom_array.diffusion_end()
    assert end == tech.rule("licon_gate_space") + tech.rule("licon_size") + tech.rule("diff_licon_end")
    assert rom_array.least_pitch() == 500 + 2 * end + tech.rule("difftap_space")


@pytest.mark.parametrize("args, message", [
    (["8"], r"bit = 8 must be a whole number from 0 to 7"),
    (["-1"], r"bit = -1 must be a whole number from 0 to 7"),
    (["two"], r"bit = 'two' must be a whole number from 0 to 7"),
    (["0", "--row-pitch", "1.335"], r"row_pitch = 1.335 um is below 1.34 um"),
    (["0", "--row-pitch", "1.342"], r"row_pitch = 1.342 um is not on the 5 nm grid"),
    (["0", "--row-pitch", "0"], r"row_pitch must be positive"),
])
def test_refused_parameters_exit_with_a_message(tmp_path, args, message):
    result = generate(*args, "--out", tmp_path)
    assert result.returncode == 2
    assert re.search(message, result.stderr), result.stderr
    assert not list(tmp_path.iterdir())


def test_the_least_pitch_is_accepted(tmp_path):
    result = generate(0, "--row-pitch", "1.34", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "rom_array_b0_p1340.gds").exists()


def code_lines(change):
    lines = CODE.read_text().splitlines()
    change(lines)
    return "".join(f"{line}\n" for line in lines)


@pytest.mark.parametrize("text, message", [
    (code_lines(lambda lines: lines.pop()), r"line 16: the file ends after 15 words"),
    (code_lines(lambda lines: lines.append("00")), r"line 18: word 16 is past the last"),
    (code_lines(lambda lines: lines.__setitem__(5, "1FF")), r"line 6: 1FF is wider than 8 bits"),
    (code_lines(lambda lines: lines.__setitem__(9, "G1")), r"line 10: 'G1' is not a word of two hex digits"),
    (code_lines(lambda lines: lines.insert(8, "")), r"line 9: empty line"),
    ("", r"empty file"),
    (None, r"no such file"),
])
def test_refused_code_files_exit_with_a_message(tmp_path, text, message):
    code = tmp_path / "code.hex"
    if text is not None:
        code.write_text(text)
    out = tmp_path / "out"
    result = generate(3, "--code", code, "--out", out)
    assert result.returncode == 2
    assert re.search(message, result.stderr), result.stderr
    assert not out.exists()


def test_a_code_in_another_encoding_is_refused(tmp_path):
    code = tmp_path / "code.hex"
    code.write_bytes(CODE.read_bytes().replace(b"# ROM", "# \u00e9".encode()))
    result = generate(3, "--code", code, "--out", tmp_path / "out")
    assert result.returncode == 2 and "unreadable" in result.stderr


def test_the_schematic_twin_holds_the_same_cells():
    script = ("import hdl21, io\nfrom kasp.schematics.rom_array import rom_array\n"
              f"out = io.StringIO()\nhdl21.netlist(rom_array(3, {str(SECOND)!r}), out, fmt='spice')\n"
              "print(out.getvalue())")
    result = run_hdl21(script)
    assert result.returncode == 0, result.stderr
    devices = re.findall(r"^x(\w+)\n\+ (\S+) (\S+) (\S+) (\S+) \n\+ (\S+)", result.stdout, re.M)
    assert len(devices) == 2 * WORDS
    found = {name: (drain, gate, source, body) for name, drain, gate, source, body, _ in devices}
    for word, value in enumerate(rom_array.stored(3, SECOND)):
        assert found[f"cell{word}"] == ("open" + str(word) if value else "BL", f"R{word}", "VSS", "VSS")
        assert found[f"refcell{word}"] == ("REF", f"R{word}", "VSS", "VSS")
    junction = rom_array.cell_junction()
    assert result.stdout.count(f"ad='{junction['ad']}' As='{junction['as']}' pd='{junction['pd']}'") == 2 * WORDS


def test_the_column_places_one_twin_a_bit(built):
    text = (built / "build" / "netlist" / "romcol.spice").read_text()
    text = text[text.index(".SUBCKT romcol\n"):]
    for bit in range(BITS):
        rows = " ".join(f"row{word}" for word in range(WORDS))
        assert f"xarray{bit}\n+ {rows} bl{bit} ref{bit} VSS \n+ rom_array_b{bit}\n" in text, bit
    assert not re.search(r"^x(ref)?cell", text, re.M)


def test_a_kit_that_is_not_installed_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        rom_array.rom_array(0, kit="nokit")


def test_row_and_reference_capacitance_match_the_hand_calculation(built):
    """Row 0 of bit 0 (two cells, both channels inverted) from the gate oxide,
    the overlaps and the row's wiring; the reference (16 drains, 0.1 V below
    a 1.8 V supply, cells off) from the junctions, overlaps and wiring. The
    bench runs on the netlist that signoff extract writes."""
    devices, capacitors = estimate.read_netlist(extract("signoff/romcol.toml", "rom_array_b0"))
    size = (CELL_WIDTH, CELL_LENGTH)
    hand = {"row_ff": estimate.gate_capacitance(devices, capacitors, "R0", estimate.gate_bin(*size)),
            "reference_ff": estimate.drain_capacitance(devices, capacitors, "REF", 1.7, estimate.model_bin(*size))}
    logs = runs.simulate("tests/cases/romcol_checks.toml", ["array_cap"], "build/test/rom_array/cap",
                         corner="tt", at="vdd=1.8", samples=0, schematic=False)
    assert len(logs["array_cap"]) == 1, logs
    bench = runs.printed(next(iter(logs["array_cap"].values())), list(hand), "array_cap")
    for name, value in hand.items():
        assert bench[name][0] == pytest.approx(value * 1e15, rel=0.15), (name, bench, hand)


def test_a_new_code_changes_only_the_column_schematics_arrays():
    script = ("import hdl21, io\nfrom kasp.schematics.romcol import romcol\n"
              f"for code in ({str(CODE)!r}, {str(SECOND)!r}):\n"
              "    out = io.StringIO()\n    hdl21.netlist(romcol(code), out, fmt='spice')\n"
              "    print(out.getvalue())\n    print('=== next code')")
    result = run_hdl21(script)
    assert result.returncode == 0, result.stderr
    first, second = (text.strip() for text in result.stdout.split("=== next code")[:2])

    def outside_arrays(text):
        """Every subcircuit but the arrays', and the column's lines with each array's cell name dropped."""
        kept = re.sub(r"\.SUBCKT rom_array_b\d\w*\n.*?\.ENDS\n", "", text, flags=re.S)
        return re.sub(r"rom_array_b\d\w*", "rom_array", kept)

    assert first != second
    assert outside_arrays(first) == outside_arrays(second)
    assert first.count(".SUBCKT rom_array_b") == second.count(".SUBCKT rom_array_b") == BITS
