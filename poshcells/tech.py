# ============================================================================
# tech.py  layer numbers and rule values from the kit
# ============================================================================
import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class TechError(Exception):
    pass


class Tech:
    def __init__(self, kit_root, layers, rules):
        self.kit_root = Path(kit_root)
        self.layers = layers
        self.rules = rules
        self.grid = self.rule("grid")

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise TechError(f"layer {key} is not in the kit's layer map {self.kit_root / LAYER_MAP}")
        return self.layers[key]

    def rule(self, name):
        if name not in self.rules:
            raise TechError(f"rule {name} is not in the kit's rule values {self.kit_root / RULE_VALUES}")
        return self.rules[name]

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def floor(self, value):
        """The grid point at or below value."""
        return self.snap(math.floor(value / self.grid + 1e-6) * self.grid)


def read_layer_map(path):
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise TechError(f"the kit's layer map {path} is missing") from None
    except ElementTree.ParseError as error:
        raise TechError(f"the kit's layer map {path} cannot be read: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*(@\d+)?\s*", source)
        if not match:
            raise TechError(f"the kit's layer map {path} has an unreadable source '{source}' for {name}")
        layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise TechError(f"the kit's layer map {path} names no layers")
    return layers


def read_rule_values(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TechError(f"the kit's rule values {path} are missing") from None
    try:
        rules = json.loads(text)["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TechError(f"the kit's rule values {path} cannot be read: {error}") from None
    if not isinstance(rules, dict) or not rules:
        raise TechError(f"the kit's rule values {path} hold no rules")
    values = {}
    for name, value in rules.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            continue
        values[name] = float(value)
    if values.get("grid", 0) <= 0:
        raise TechError(f"the kit's rule values {path} give no positive grid")
    return values


def load(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise TechError(f"kit '{kit}' is not supported: poshcells is drawn for {KIT} only")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TechError("PDK_ROOT is not set, so the kit's files cannot be found")
    kit_root = Path(pdk_root) / kit
    if not kit_root.is_dir():
        raise TechError(f"kit {kit} is not installed under {pdk_root}")
    return Tech(kit_root, read_layer_map(kit_root / LAYER_MAP), read_rule_values(kit_root / RULE_VALUES))


_loaded = None


def current():
    global _loaded
    if _loaded is None:
        _loaded = load()
    return _loaded
