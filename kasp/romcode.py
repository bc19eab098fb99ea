import re
from pathlib import Path

from kasp.blocks.romcol import BITS, WORDS

CODE = Path(__file__).resolve().parent.parent / "blocks" / "romcol" / "code.hex"
WORD = re.compile(r"[0-9A-Fa-f]{2}")
WIDE = re.compile(r"[0-9A-Fa-f]{3,}")


class CodeError(ValueError):
    pass


def read_ascii(path, error=CodeError):
    """The text of a file, or the given error naming it when it is missing or unreadable."""
    try:
        return Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: unreadable ({problem})") from None


def read_code(path=CODE):
    """The 16 words of the column, word 0 first. Only the first line may be a
    comment (#). Every other line holds exactly two hex digits."""
    path = Path(path)
    lines = read_ascii(path).split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    words = []
    for number, line in enumerate(lines, 1):
        if number == 1 and line.startswith("#"):
            continue
        where = f"{path}, line {number}"
        if not line.strip():
            raise CodeError(f"{where}: empty line")
        if WIDE.fullmatch(line) and int(line, 16) >= 1 << BITS:
            raise CodeError(f"{where}: {line} is wider than {BITS} bits")
        if not WORD.fullmatch(line):
            raise CodeError(f"{where}: {line!r} is not a word of two hex digits")
        if len(words) == WORDS:
            raise CodeError(f"{where}: word {len(words)} is past the last of {WORDS}")
        words.append(int(line, 16))

    if not lines:
        raise CodeError(f"{path}: empty file")
    if len(words) < WORDS:
        raise CodeError(f"{path}, line {len(lines)}: the file ends after {len(words)} words, {WORDS} are needed")
    return tuple(words)
