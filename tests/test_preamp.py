import json
import re

import pytest

from kasp.primitives import mirror as tail_layout, pair as pair_layout, resistors as load_layout
from kasp.sizing import SizingError
from kasp.sizing.design import (ANSWER, LOAD_DUMMIES, PAIR_DUMMIES, PAIR_ROWS, TAIL_DUMMIES, TAIL_LENGTH,
                               read_design)
from conftest import ROOT
from test_ports import subcircuit_ports


def instances(text, subcircuit):
    """Instance name, nets and master of every instance inside one subcircuit."""
    body = re.search(rf"(?s)\.SUBCKT {subcircuit}\n(.*?)\.ENDS", text)[1]
    found = {}
    for match in re.finditer(r"(?m)^(x\S+)\n\+ ([^\n]*)\n\+ (\S+)\n(\+ [^\n]*)?", body):
        found[match[1]] = (match[2].split(), match[3], match[4] or "")
    return found


def device_size(text, subcircuit, instance):
    values = instances(text, subcircuit)[instance][2]
    return {key: float(value) for key, value in re.findall(r"\b(w|l)='([0-9.]+)'", values)}


def device_count(text, subcircuit, instance):
    """Fingers that one kit instance stands for, as m and mult both give them."""
    values = instances(text, subcircuit)[instance][2]
    count = re.search(r"\bm='(\d+)'", values)
    assert count and re.search(rf"\bmult='{count[1]}'", values), values
    return int(count[1])


@pytest.fixture(scope="module")
def netlist(built):
    return (ROOT / "build/netlist/preamp.spice").read_text()


def answer(tmp_path, change):
    data = json.loads(ANSWER.read_text())
    change(data["design"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def test_the_committed_answer_reads():
    design = read_design()
    assert (design.fingers, design.load_units, design.ratio) == (40, 2, 11)
    assert design.tail_ua == design.reference_ua * design.ratio


def test_a_tail_that_is_not_the_mirrored_reference_is_refused(tmp_path):
    path = answer(tmp_path, lambda design: design.update(tail_ua=210.0))
    with pytest.raises(SizingError, match="not reference_ua times ratio"):
        read_design(path)


def test_a_missing_answer_is_refused(tmp_path):
    with pytest.raises(SizingError, match="no readable design"):
        read_design(tmp_path / "sizing.json")


def test_a_garbled_answer_is_refused(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(ANSWER.read_text()[:200])
    with pytest.raises(SizingError, match="no readable design"):
        read_design(path)


@pytest.mark.parametrize("key, value", [("fingers", 40.5), ("fingers", "40"), ("fingers", None)])
def test_a_count_that_is_not_whole_is_refused(tmp_path, key, value):
    path = answer(tmp_path, lambda design: design["pair"].update({key: value}))
    with pytest.raises(SizingError, match="no readable design"):
        read_design(path)


def test_a_design_without_its_load_is_refused(tmp_path):
    path = answer(tmp_path, lambda design: design.pop("load"))
    with pytest.raises(SizingError, match="KeyError"):
        read_design(path)


def test_the_netlist_has_the_block_ports_in_order(netlist):
    assert subcircuit_ports(netlist)["preamp"] == ["INP", "INN", "OUTP", "OUTN", "IBIAS", "VDD", "VSS"]


def test_the_subcells_are_the_sized_primitives(netlist):
    design = read_design()
    found = {master: nets for nets, master, _ in instances(netlist, "preamp").values()}
    pair = pair_layout.cell_name(design.finger_width, design.length, design.fingers, PAIR_DUMMIES, PAIR_ROWS)
    load = load_layout.cell_name(design.load_width, design.load_length, design.load_units, LOAD_DUMMIES)
    tail = tail_layout.cell_name("nfet_01v8", design.tail_finger_width, TAIL_LENGTH, design.tail_fingers, design.ratio,
                                 1, TAIL_DUMMIES, design.tail_rows)
    assert found[pair] == ["OUTN", "OUTP", "INP", "INN", "tail", "VSS"]
    assert found[load] == ["VDD", "OUTN", "VDD", "OUTP", "VSS"]
    assert found[tail] == ["IBIAS", "tail", "VSS"]
    assert any(master.startswith("guard_p_") and nets == ["VSS"] for master, nets in found.items())


def test_every_pair_finger_and_load_unit_is_drawn(netlist):
    design = read_design()
    pair = next(name for name in subcircuit_ports(netlist) if name.startswith("cc_pair"))
    fingers = instances(netlist, pair)
    for side, drain in (("a", "DA"), ("b", "DB")):
        active = [name for name in fingers if re.fullmatch(rf"xm{side}\d*", name)]
        assert sum(device_count(netlist, pair, name) for name in active) == design.fingers
        assert all(fingers[name][0][0] == drain for name in active)
    load = next(name for name in subcircuit_ports(netlist) if name.startswith("res_array"))
    units = instances(netlist, load)
    for side in "ab":
        lengths = [device_size(netlist, load, name)["l"] for name in units if re.fullmatch(rf"xr{side}\d+", name)]
        assert lengths == [design.load_length] * design.load_units


def test_the_op_replicas_are_the_drawn_fingers(netlist):
    """The op bench measures vdsat on replicas, so their sizes must follow the netlist."""
    values = dict(re.findall(r"(\w+)=([0-9.]+)", re.search(r"(?m)^\.param (.*)$",
                                                            (ROOT / "benches/op.sp").read_text())[1]))
    pair = next(name for name in subcircuit_ports(netlist) if name.startswith("cc_pair"))
    tail = next(name for name in subcircuit_ports(netlist) if name.startswith("mirror"))
    assert device_size(netlist, pair, "xma") == {"w": float(values["pair_width"]), "l": float(values["pair_length"])}
    assert device_size(netlist, tail, "xmout") == {"w": float(values["tail_width"]), "l": float(values["tail_length"])}


@pytest.mark.parametrize("ratio, tail, fingers, width", [(10, 200.0, 2, 2.0), (11, 220.0, 4, 1.0)])
def test_the_tail_reference_keeps_its_width_at_either_parity(tmp_path, ratio, tail, fingers, width):
    path = answer(tmp_path, lambda design: design.update(ratio=ratio, tail_ua=tail))
    design = read_design(path)
    assert (design.tail_fingers, design.tail_finger_width) == (fingers, width)
