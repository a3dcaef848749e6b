"""SG13G2 layers and design rules, read from the kit's KLayout DRC deck."""

import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001

SITE_WIDTH = 0.48
SITE_HEIGHT = 3.78

DEVICE_TYPES = ("sg13_lv_nmos", "sg13_lv_pmos")
TAP_TYPES = ("ntap1", "ptap1")

# Kit layer name -> layer variable in the deck's layers_def.drc
LAYER_VARIABLES = {
    "Activ": "activ_drw",
    "GatPoly": "gatpoly_drw",
    "Cont": "cont_drw",
    "nSD": "nsd_drw",
    "pSD": "psd_drw",
    "NWell": "nwell_drw",
    "nBuLay": "nbulay_drw",
    "PWell:block": "pwell_block",
    "Substrate": "substrate_drw",
    "Metal1": "metal1_drw",
    "Metal1:pin": "metal1_pin",
    "Via1": "via1_drw",
    "Metal2": "metal2_drw",
    "Metal2:pin": "metal2_pin",
    "Via2": "via2_drw",
    "Metal3": "metal3_drw",
    "Metal3:pin": "metal3_pin",
    "Via3": "via3_drw",
    "Metal4": "metal4_drw",
    "Metal4:pin": "metal4_pin",
    "TEXT": "text_drw",
    "prBoundary": "prboundary_drw",
}

# Label layers are not in the DRC deck; the kit's stream map gives them as NAME purpose 25
# on the metal layer number.
LABEL_OF = {"Metal1": "Metal1:text", "Metal2": "Metal2:text", "Metal3": "Metal3:text",
            "Metal4": "Metal4:text"}


class DeckError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    return Path(root)


def deck_dir(root=None):
    root = Path(root) if root else pdk_root()
    return root / KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


def stream_map_path(root=None):
    root = Path(root) if root else pdk_root()
    return root / KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"rule file not found: {path}")
    try:
        data = json.loads(path.read_text())
        rules = data["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise DeckError(f"rule file {path} is not the kit's rule table: {error}") from None
    if not isinstance(rules, dict) or not rules:
        raise DeckError(f"rule file {path} has no rules")
    return rules


def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"layer file not found: {path}")
    found = {}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", re.M)
    for name, layer, datatype in pattern.findall(path.read_text()):
        found[name] = (int(layer), int(datatype))
    layers = {}
    for kit_name, variable in LAYER_VARIABLES.items():
        if variable not in found:
            raise DeckError(f"layer {kit_name} ({variable}) is missing from {path}")
        layers[kit_name] = found[variable]
    return layers


def read_text_layers(path):
    """Label purposes of the metal layers, from the kit's stream map (NAME rows)."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"stream map not found: {path}")
    labels = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "NAME" and fields[1].endswith("/PIN"):
            try:
                labels[fields[1][:-4]] = (int(fields[2]), int(fields[3]))
            except ValueError:
                raise DeckError(f"garbled label row in {path}: {line.strip()}") from None
    return labels


class Tech:
    """Rule values in um and kit layers as (layer, datatype)."""

    def __init__(self, rules_path=None, layers_path=None, map_path=None):
        decks = None if rules_path and layers_path else deck_dir()
        self.rules_path = Path(rules_path) if rules_path else decks / "sg13g2_tech_default.json"
        self.layers_path = Path(layers_path) if layers_path else decks / "layers_def.drc"
        self.map_path = Path(map_path) if map_path else stream_map_path()
        self.rules = read_rules(self.rules_path)
        self.layers = read_layers(self.layers_path)
        labels = read_text_layers(self.map_path)
        for metal, label in LABEL_OF.items():
            if metal not in labels:
                raise DeckError(f"no label layer for {metal} in {self.map_path}")
            self.layers[label] = labels[metal]

    def rule(self, name):
        key = name.replace(".", "_")
        if key not in self.rules:
            raise DeckError(f"rule {name} is not in {self.rules_path}")
        value = self.rules[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise DeckError(f"rule {name} in {self.rules_path} is not a length: {value!r}")
        return float(value)

    def layer(self, name):
        return self.layers[name]


_TECH = None


def tech():
    global _TECH
    if _TECH is None:
        _TECH = Tech()
    return _TECH
