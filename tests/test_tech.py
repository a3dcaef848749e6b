import json
from pathlib import Path

import pytest

from mesa_bulk.tech import DeckError, Tech, deck_dir, read_layers, read_rules, read_text_layers, stream_map_path

CASES = Path(__file__).parent / "cases" / "deck"


@pytest.fixture(scope="module")
def kit():
    return Tech()


@pytest.fixture(scope="module")
def deck_values():
    return json.loads((deck_dir() / "sg13g2_tech_default.json").read_text())["drc_rules"]


# real deck

@pytest.mark.parametrize("name", ["NW.b1", "Act.a", "Gat.a"])
def test_rule_matches_deck(kit, deck_values, name):
    assert kit.rule(name) == deck_values[name.replace(".", "_")]


def test_rule_values(kit):
    assert kit.rule("NW.b1") == pytest.approx(1.8)
    assert kit.rule("Gat.a") == pytest.approx(0.13)


def test_zero_rule_is_a_length(kit, deck_values):
    assert deck_values["PWB_d"] == 0
    assert kit.rule("PWB.d") == 0.0


def test_layers_from_deck(kit):
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("GatPoly") == (5, 0)
    assert kit.layer("Metal1:text") == (8, 25)


def test_unknown_rule(kit):
    with pytest.raises(DeckError, match="not in"):
        kit.rule("Act.zz")


def test_string_rule(kit, deck_values):
    assert deck_values["LBE_h"] == "No value"
    with pytest.raises(DeckError, match="not a length"):
        kit.rule("LBE.h")


# rule file

def test_missing_rule_file(tmp_path):
    with pytest.raises(DeckError, match="not found"):
        read_rules(tmp_path / "sg13g2_tech_default.json")


@pytest.mark.parametrize("case", ["truncated.json", "no_drc_rules.json", "empty_rules.json"])
def test_garbled_rule_file(case):
    with pytest.raises(DeckError):
        read_rules(CASES / case)


def test_garbled_rule_file_through_tech():
    with pytest.raises(DeckError, match="truncated.json"):
        Tech(rules_path=CASES / "truncated.json", layers_path=deck_dir() / "layers_def.drc",
             map_path=stream_map_path())


@pytest.mark.parametrize("name, message", [
    ("PWB.e", "not a length"),
    ("LBE.h", "not a length"),
    ("LBE.i", "not a length"),
])
def test_odd_rule_values(name, message):
    odd = Tech(rules_path=CASES / "odd_values.json", layers_path=deck_dir() / "layers_def.drc",
               map_path=stream_map_path())
    assert odd.rule("PWB.d") == 0.0
    with pytest.raises(DeckError, match=message):
        odd.rule(name)


# layers and stream map

def test_missing_layer():
    with pytest.raises(DeckError, match="GatPoly"):
        read_layers(CASES / "no_gatpoly.drc")
    with pytest.raises(DeckError, match="GatPoly"):
        Tech(rules_path=deck_dir() / "sg13g2_tech_default.json", layers_path=CASES / "no_gatpoly.drc",
             map_path=stream_map_path())


def test_missing_layer_file(tmp_path):
    with pytest.raises(DeckError, match="not found"):
        read_layers(tmp_path / "layers_def.drc")


def test_missing_stream_map(tmp_path):
    with pytest.raises(DeckError, match="stream map"):
        Tech(rules_path=deck_dir() / "sg13g2_tech_default.json", layers_path=deck_dir() / "layers_def.drc",
             map_path=tmp_path / "sg13g2.map")


def test_missing_label_row():
    assert "Metal3" not in read_text_layers(CASES / "no_metal3_label.map")
    with pytest.raises(DeckError, match="Metal3"):
        Tech(rules_path=deck_dir() / "sg13g2_tech_default.json", layers_path=deck_dir() / "layers_def.drc",
             map_path=CASES / "no_metal3_label.map")


def test_garbled_label_row():
    with pytest.raises(DeckError):
        read_text_layers(CASES / "bad_label_row.map")


# environment

@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_unset(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(DeckError, match="PDK_ROOT"):
        Tech()
