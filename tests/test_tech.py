import pytest

from kasp import tech
from kasp.primitives.guard import guard
from kasp.primitives.mos import mos
from kasp.primitives.pair import cc_pair
from conftest import run_hdl21


def test_rules_read_from_the_kit():
    values = tech.rules()
    assert set(values) == set(tech.RULES)
    assert values["poly_width"] == 150
    assert values["licon_gate_space"] == 55
    assert values["poly_endcap"] == 130
    assert values["li_area"] == 56100


def test_device_range_from_the_model_bins():
    assert tech.device_range("nfet_01v8") == (150, 20200, 420, 1010000)
    with pytest.raises(tech.KitError, match="nfet_99"):
        tech.device_range("nfet_99")


def test_klayout_and_magic_decks_agree_where_both_give_a_rule():
    text = (tech.kit_root() / "libs.tech/magic/sky130A.tech").read_text()
    statements = tech._magic_statements(text)
    assert tech._magic_rule(statements, "poly.1a", "poly width") == tech.rule("poly_width")
    assert tech._magic_rule(statements, "poly.2", "poly spacing") == tech.rule("poly_space")
    assert tech._magic_rule(statements, "li.3", "Local interconnect spacing") == tech.rule("li_space")


@pytest.mark.parametrize("generator", [cc_pair, mos, guard])
def test_layout_generator_refuses_nokit(generator):
    with pytest.raises(tech.KitError, match="nokit"):
        generator(kit="nokit")


def test_rules_refuse_nokit():
    with pytest.raises(tech.KitError, match="'nokit' is not supported"):
        tech.rules("nokit")


def test_missing_kit_files_fail(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    tech.rules.cache_clear()
    try:
        with pytest.raises(tech.KitError, match="kit file missing"):
            tech.rules()
    finally:
        monkeypatch.undo()
        tech.rules.cache_clear()


def test_garbled_deck_fails():
    with pytest.raises(tech.KitError, match="poly.8"):
        tech._magic_rule(["width poly 150 \"poly width < %d (poly.1a)\""], "poly.8", "poly overhang")


@pytest.mark.parametrize("generator", ["pair.cc_pair", "mos.mos"])
def test_schematic_generator_refuses_nokit(generator):
    module, name = generator.split(".")
    result = run_hdl21(f"from kasp.schematics.{module} import {name}\n{name}(kit='nokit')")
    assert result.returncode != 0
    assert "KitError" in result.stderr and "nokit" in result.stderr
