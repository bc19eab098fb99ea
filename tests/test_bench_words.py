import shutil
import subprocess

import pytest

from kasp import bench_words
from kasp.blocks.romcol import BITS, WORDS
from kasp.romcode import read_code
from conftest import ROOT

SECOND = ROOT / "tests/cases/code_second.hex"
NO_ONE_ON_BIT_3 = ROOT / "tests/cases/code_bit3_zero.hex"


def states(code, words):
    """The (bit, value) pairs that the given words show."""
    return {(bit, (code[word] >> bit) & 1) for word in words for bit in range(BITS)}


def both_states(code):
    return {(bit, value) for bit in range(BITS) for value in (0, 1)
            if any((word >> bit) & 1 == value for word in code)}


def test_the_product_code_selects_its_all_zero_and_all_one_words():
    code = read_code()
    assert bench_words.dc_words(code) == [0, 1]
    assert (code[0], code[1]) == (0x00, 0xFF)
    assert bench_words.one_state_bits(code) == {}


def test_the_product_code_reads_bit_1_of_word_2_after_word_1():
    """The read that the hand calculations of the crossing model."""
    assert bench_words.zero_after_one(read_code()) == (3, 2, 1)


def test_the_second_code_shows_every_bit_in_both_states():
    code = read_code(SECOND)
    words = bench_words.dc_words(code)
    assert states(code, words) == both_states(code) == {(bit, value) for bit in range(BITS) for value in (0, 1)}
    assert len(words) == 2
    cycle, word, bit = bench_words.zero_after_one(code)
    before = bench_words.READ_ORDER[cycle - 1]
    assert bench_words.READ_ORDER[cycle] == word
    assert (code[before] >> bit) & 1 == 1 and (code[word] >> bit) & 1 == 0


def test_a_bit_that_never_stores_one_is_judged_storing_zero_only():
    code = read_code(NO_ONE_ON_BIT_3)
    assert all(not (word >> 3) & 1 for word in code)
    assert bench_words.one_state_bits(code) == {3: 0}
    words = bench_words.dc_words(code)
    assert states(code, words) == both_states(code)
    assert (3, 1) not in both_states(code)
    assert "judged in one state only: bit 3 storing 0" in bench_words.include(code)


def test_a_bit_that_never_stores_zero_is_judged_storing_one_only():
    code = tuple(word | 0x40 for word in read_code())
    assert bench_words.one_state_bits(code) == {6: 1}
    assert states(code, bench_words.dc_words(code)) == both_states(code)
    cycle, word, bit = bench_words.zero_after_one(code)
    assert bit != 6


@pytest.mark.parametrize("order", ["worse_first", "better_first"])
def test_the_word_that_shows_more_new_states_is_taken_in_either_order(order):
    """After 0x0F, 0xF0 shows eight states not seen yet and 0x07 one."""
    pair = [0x07, 0xF0] if order == "worse_first" else [0xF0, 0x07]
    code = (0x0F, *pair, *[0x0F] * (WORDS - 3))
    assert bench_words.dc_words(code) == [0, 1 + pair.index(0xF0)]


@pytest.mark.parametrize("first, second, expected", [(0x3F, 0xFF, (4, 3, 0)), (0xFF, 0x3F, (2, 1, 0))])
def test_the_zero_after_the_word_with_more_ones_is_measured_in_either_order(first, second, expected):
    code = [0x00] * WORDS
    code[0], code[2] = first, second
    assert bench_words.zero_after_one(tuple(code)) == expected


def test_a_tie_in_ones_takes_the_earlier_read_and_then_the_lower_bit():
    code = [0x00] * WORDS
    code[4], code[9] = 0x30, 0x0C
    assert bench_words.zero_after_one(tuple(code)) == (6, 5, 4)


def test_the_read_after_word_15_closes_the_order():
    """Word 15 is read first and again last, so word 0 follows it."""
    code = [0x01] * WORDS
    code[0] = 0x00
    assert bench_words.zero_after_one(tuple(code)) == (1, 0, 0)


def test_a_code_in_which_no_bit_changes_has_no_zero_after_one():
    code = (0x5A,) * WORDS
    assert bench_words.zero_after_one(code) is None
    assert bench_words.dc_words(code) == [0]
    text = bench_words.include(code)
    assert "set zero_after_one_cycle = 0" in text
    assert "bit 0 storing 0, bit 1 storing 1" in text


def test_the_committed_include_is_the_generated_one():
    assert (ROOT / "benches/code_words.inc").read_text() == bench_words.include(read_code())


def ngspice_prints(include, tmp_path):
    """What the benches' uses of the include print, in ngspice itself."""
    (tmp_path / "code_words.inc").write_text(include)
    (tmp_path / "deck.sp").write_text(
        "code words\nr1 a 0 1k\nv1 a 0 1\n.include code_words.inc\n.control\nset num_threads=1\nop\n"
        "foreach word $dc_words\n  echo \"select $word\"\nend\n"
        "if $zero_after_one_cycle > 0\n  echo \"probe bl{$zero_after_one_bit} row{$zero_after_one_word} "
        "cycle $zero_after_one_cycle\"\nelse\n  echo \"no probe\"\nend\n.endc\n.end\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.strip() for line in result.stdout.splitlines()]


@pytest.mark.parametrize("path, selected, probe", [
    (ROOT / "blocks/romcol/code.hex", ["select 0", "select 1"], "probe bl1 row2 cycle 3"),
    (SECOND, ["select 0", "select 1"], "probe bl0 row0 cycle 1"),
    (NO_ONE_ON_BIT_3, ["select 0", "select 1"], "probe bl0 row0 cycle 1"),
], ids=["product", "second", "no_one_on_bit_3"])
def test_ngspice_takes_the_words_and_the_probe(tmp_path, path, selected, probe):
    printed = ngspice_prints(bench_words.include(read_code(path)), tmp_path)
    assert [line for line in printed if line.startswith("select")] == selected
    assert probe in printed


def test_ngspice_takes_a_code_without_a_probe(tmp_path):
    printed = ngspice_prints(bench_words.include((0x5A,) * WORDS), tmp_path)
    assert "no probe" in printed
    assert [line for line in printed if line.startswith("select")] == ["select 0"]


@pytest.mark.parametrize("text", ["00\n" * 15, "00\n" * 17, "zz\n" * 16, ""], ids=["short", "long", "garbled", "empty"])
def test_a_code_that_is_not_sixteen_words_of_eight_bits_fails(tmp_path, capsys, text):
    path = tmp_path / "code.hex"
    path.write_text(text)
    out = tmp_path / "code_words.inc"
    assert bench_words.main([str(path), "--out", str(out)]) == 1
    assert "bench_words:" in capsys.readouterr().err
    assert not out.exists()


def test_a_missing_code_fails(tmp_path, capsys):
    assert bench_words.main([str(tmp_path / "nothing.hex"), "--out", str(tmp_path / "out.inc")]) == 1
    assert "no such file" in capsys.readouterr().err
