# ============================================================================
# test_tech.py  kit layer map and rule values
# ============================================================================
import json

import pytest

from poshcells import tech
from poshcells.tech import TechError

LAYER_MAP_TEXT = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties>
  <name>Activ.drawing</name>
  <source>1/0@1</source>
 </properties>
 <properties>
  <name>Metal1.text</name>
  <source>8/25@1</source>
 </properties>
</layer-properties>
"""

RULES = {"drc_rules": {"grid": 0.005, "Gat_a3": 0.45, "Cnt_a": 0.16}}


# ----------------------------------------------------------------------------
# Fake kit
# ----------------------------------------------------------------------------

def fake_kit(root, layer_map=LAYER_MAP_TEXT, rules=json.dumps(RULES)):
    """Kit tree under root, leaving out any file given as None."""
    kit_root = root / tech.KIT
    kit_root.mkdir()
    for relative, text in ((tech.LAYER_MAP, layer_map), (tech.RULE_VALUES, rules)):
        if text is not None:
            path = kit_root / relative
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    return kit_root


def refused(root, *fragments):
    with pytest.raises(TechError) as caught:
        tech.load(pdk_root=str(root))
    for fragment in fragments:
        assert fragment in str(caught.value)
    return str(caught.value)


# ----------------------------------------------------------------------------
# Real kit
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return tech.load()


@pytest.mark.parametrize("name, purpose, number", [
    ("Activ", "drawing", (1, 0)),
    ("GatPoly", "drawing", (5, 0)),
    ("ThickGateOx", "drawing", (44, 0)),
    ("Metal1", "text", (8, 25)),
])
def test_layer_numbers(kit, name, purpose, number):
    assert kit.layer(name, purpose) == number


def test_rule_values(kit):
    assert kit.rule("Gat_a3") == pytest.approx(0.45)
    assert kit.rule("grid") == pytest.approx(0.005)
    assert kit.grid == pytest.approx(0.005)


def test_snap(kit):
    assert kit.snap(0.4512) == pytest.approx(0.45)
    assert kit.snap(0.4526) == pytest.approx(0.455)


def test_unknown_layer(kit):
    with pytest.raises(TechError, match="NoSuchLayer.drawing"):
        kit.layer("NoSuchLayer")
    with pytest.raises(TechError, match="Metal1.nopurpose"):
        kit.layer("Metal1", "nopurpose")


def test_unknown_rule(kit):
    with pytest.raises(TechError, match="No_rule"):
        kit.rule("No_rule")


# ----------------------------------------------------------------------------
# Kit and PDK_ROOT
# ----------------------------------------------------------------------------

def test_wrong_kit():
    with pytest.raises(TechError, match="nokit"):
        tech.load(kit="nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT"):
        tech.load(pdk_root=None)


def test_kit_not_installed(tmp_path):
    refused(tmp_path, tech.KIT, str(tmp_path))


def test_fake_kit_loads(tmp_path):
    fake_kit(tmp_path)
    loaded = tech.load(pdk_root=str(tmp_path))
    assert loaded.layer("Activ") == (1, 0)
    assert loaded.layer("Metal1", "text") == (8, 25)
    assert loaded.rule("Gat_a3") == pytest.approx(0.45)


# ----------------------------------------------------------------------------
# Missing or garbled kit files
# ----------------------------------------------------------------------------

def test_layer_map_missing(tmp_path):
    kit_root = fake_kit(tmp_path, layer_map=None)
    refused(tmp_path, str(kit_root / tech.LAYER_MAP), "missing")


def test_layer_map_garbled(tmp_path):
    kit_root = fake_kit(tmp_path, layer_map="Activ 1/0\nGatPoly 5/0\n")
    refused(tmp_path, str(kit_root / tech.LAYER_MAP), "cannot be read")


def test_layer_map_without_layers(tmp_path):
    kit_root = fake_kit(tmp_path, layer_map="<layer-properties></layer-properties>")
    refused(tmp_path, str(kit_root / tech.LAYER_MAP), "no layers")


def test_layer_map_bad_source(tmp_path):
    text = LAYER_MAP_TEXT.replace("1/0@1", "one/zero")
    kit_root = fake_kit(tmp_path, layer_map=text)
    refused(tmp_path, str(kit_root / tech.LAYER_MAP), "one/zero")


def test_rule_file_missing(tmp_path):
    kit_root = fake_kit(tmp_path, rules=None)
    refused(tmp_path, str(kit_root / tech.RULE_VALUES), "missing")


def test_rule_file_garbled(tmp_path):
    kit_root = fake_kit(tmp_path, rules='{"drc_rules": {"grid": 0.005,')
    refused(tmp_path, str(kit_root / tech.RULE_VALUES), "cannot be read")


def test_rule_file_without_rules(tmp_path):
    kit_root = fake_kit(tmp_path, rules=json.dumps({"rules": RULES["drc_rules"]}))
    refused(tmp_path, str(kit_root / tech.RULE_VALUES))


def test_rule_file_rules_not_a_table(tmp_path):
    kit_root = fake_kit(tmp_path, rules=json.dumps({"drc_rules": [0.005]}))
    refused(tmp_path, str(kit_root / tech.RULE_VALUES), "no rules")


def test_rule_file_without_grid(tmp_path):
    rules = {"drc_rules": {"Gat_a3": 0.45, "Cnt_a": 0.16}}
    kit_root = fake_kit(tmp_path, rules=json.dumps(rules))
    refused(tmp_path, str(kit_root / tech.RULE_VALUES), "grid")


def test_rule_file_grid_not_a_number(tmp_path):
    rules = {"drc_rules": {"grid": "0.005", "Gat_a3": 0.45}}
    kit_root = fake_kit(tmp_path, rules=json.dumps(rules))
    refused(tmp_path, str(kit_root / tech.RULE_VALUES), "grid")


def test_rule_file_grid_not_positive(tmp_path):
    rules = {"drc_rules": {"grid": 0, "Gat_a3": 0.45}}
    kit_root = fake_kit(tmp_path, rules=json.dumps(rules))
    refused(tmp_path, str(kit_root / tech.RULE_VALUES), "grid")
