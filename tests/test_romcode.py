import pytest

from kasp import romcode
from conftest import run_hdl21

WORDS = (0x00, 0xFF, 0x55, 0xAA, 0x01, 0x02, 0x04, 0x08, 0x10, 0x20, 0x40, 0x80, 0xFE, 0xFD, 0xFB, 0xF7)


def written(tmp_path, lines):
    path = tmp_path / "code.hex"
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def committed_lines():
    return romcode.CODE.read_text().splitlines()


def test_the_committed_file_holds_the_sixteen_words():
    assert romcode.read_code() == WORDS


def test_the_schematic_venv_reads_the_same_code():
    result = run_hdl21("from kasp import romcode\nprint(list(romcode.read_code()))")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(list(WORDS))


def test_a_file_without_the_comment_line_is_read(tmp_path):
    assert romcode.read_code(written(tmp_path, [f"{word:02x}" for word in WORDS])) == WORDS


def test_every_bit_is_read_after_both_values_of_itself():
    for bit in range(romcode.BITS):
        column = [(word >> bit) & 1 for word in romcode.read_code()]
        assert set(zip(column, column[1:])) == {(0, 0), (1, 0), (0, 1), (1, 1)}, f"Q[{bit}]: {column}"


def test_fifteen_words_are_refused(tmp_path):
    with pytest.raises(romcode.CodeError, match=r"line 16: the file ends after 15 words"):
        romcode.read_code(written(tmp_path, committed_lines()[:-1]))


def test_seventeen_words_are_refused(tmp_path):
    with pytest.raises(romcode.CodeError, match=r"line 18: word 16 is past the last"):
        romcode.read_code(written(tmp_path, committed_lines() + ["00"]))


@pytest.mark.parametrize("value", ["1FF", "100"])
def test_a_nine_bit_word_is_refused(tmp_path, value):
    lines = committed_lines()
    lines[5] = value
    with pytest.raises(romcode.CodeError, match=rf"line 6: {value} is wider than 8 bits"):
        romcode.read_code(written(tmp_path, lines))


@pytest.mark.parametrize("value", ["G1", "0x", "F", "0FF", " FF", "F F", "# 00"])
def test_a_word_that_is_not_two_hex_digits_is_refused(tmp_path, value):
    lines = committed_lines()
    lines[9] = value
    with pytest.raises(romcode.CodeError, match=r"line 10: .* is not a word of two hex digits"):
        romcode.read_code(written(tmp_path, lines))


def test_an_empty_line_in_the_middle_is_refused(tmp_path):
    lines = committed_lines()
    lines.insert(8, "")
    with pytest.raises(romcode.CodeError, match=r"line 9: empty line"):
        romcode.read_code(written(tmp_path, lines))


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(romcode.CodeError, match="no such file"):
        romcode.read_code(tmp_path / "code.hex")


def test_an_empty_file_is_refused(tmp_path):
    with pytest.raises(romcode.CodeError, match="empty file"):
        romcode.read_code(written(tmp_path, []))
