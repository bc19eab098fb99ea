import json
from dataclasses import dataclass
from pathlib import Path

from kasp.sizing import SizingError

ANSWER = Path(__file__).resolve().parents[2] / "blocks" / "preamp" / "sizing.json"

# the tail mirror's reference keeps 4 um at L = 3 um whatever its fingers or rows. Its 12 um2
# hold the tail's spread under mismatch (design review F6)
REFERENCE_WIDTH = 4.0
TAIL_LENGTH = 3.0
TAIL_DUMMIES = 2

PAIR_DUMMIES = 2
PAIR_ROWS = 2
LOAD_DUMMIES = 1


@dataclass(frozen=True)
class Design:
    finger_width: float
    length: float
    fingers: int
    load_width: float
    load_length: float
    load_units: int
    tail_ua: float
    reference_ua: float
    ratio: int
    tail_rows: int

    @property
    def tail_fingers(self):
        """Reference fingers of the tail mirror: an odd ratio needs two
        reference units, so that reference and tail share a centroid."""
        return 2 if self.ratio % 2 == 0 else 4

    @property
    def tail_finger_width(self):
        return REFERENCE_WIDTH / self.tail_fingers


def read_design(path=ANSWER):
    """The solved design of a sizing answer, as the schematic and layout take it."""
    try:
        chosen = json.loads(Path(path).read_text())["design"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: no readable design ({type(error).__name__}: {error})") from None
    return design_of(chosen, path)


def sized(sizing):
    """A design, or the design of the answer at a path."""
    return sizing if isinstance(sizing, Design) else read_design(sizing)


def design_of(chosen, source="the sizing"):
    """A design from the summary that the sizing writes for it."""
    try:
        pair, load = chosen["pair"], chosen["load"]
        design = Design(finger_width=float(pair["finger_width"]), length=float(pair["length"]),
                        fingers=_whole(pair["fingers"]), load_width=float(load["width"]),
                        load_length=float(load["length"]), load_units=_whole(load["units"]),
                        tail_ua=float(chosen["tail_ua"]), reference_ua=float(chosen["reference_ua"]),
                        ratio=_whole(chosen["ratio"]), tail_rows=_whole(chosen["tail_rows"]))
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{source}: no readable design ({type(error).__name__}: {error})") from None
    if abs(design.reference_ua * design.ratio - design.tail_ua) > 1e-6 * design.tail_ua:
        raise SizingError(f"{source}: tail_ua = {design.tail_ua} is not reference_ua times ratio "
                          f"({design.reference_ua} x {design.ratio})")
    return design


def _whole(value):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{value!r} is not a whole count")
    return value
