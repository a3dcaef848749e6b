"""First-order hand values that the benches are compared with."""

import argparse
import csv
import sys
from pathlib import Path

from .schematic import SchematicError, read_schematic

# NMOS process control targets, SG13G2 Process Specification, section 2.1
IDSAT_UA_PER_UM = 480.0    # IDSN013: 10 x 0.13 um at VGS = VDS = 1.2 V
VTH_WIDE = 0.50            # VTN10x013, measured at low VDS
VTH_NARROW = 0.54          # VTN015x013
DIBL = 0.050               # DIBLN013, V/V from 0.1 to 1.2 V
VDS_LOW = 0.1

# Sakurai-Newton alpha-power law; 1.3 is the usual exponent for a 0.13 um channel
ALPHA = 1.3

RATIO_LIMIT = 1.5

# fingers narrower than this take VTN015x013, wider ones VTN10x013
NARROW_BELOW_UM = 1.0


class HandError(RuntimeError):
    pass


def nmos_current_ua(width_um, vgs, vds, vdd, narrow=True):
    """Saturation current of a short NMOS, scaled from the process control figure."""
    vth = (VTH_NARROW if narrow else VTH_WIDE) - DIBL * (vds - VDS_LOW)
    reference = VTH_WIDE - DIBL * (vdd - VDS_LOW)
    if vgs <= vth:
        raise HandError(f"VGS = {vgs} V is not above the threshold ({vth:.3f} V)")
    return IDSAT_UA_PER_UM * width_um * ((vgs - vth) / (vdd - reference)) ** ALPHA


def bbics_trip_ua(finger_width_um, vg, vdd, fingers=1):
    """BP current at which OUT of BBICS_P passes VDD/2, with M3 made of fingers in parallel.

    M1 and M2 are equal and see the same source-drain voltage when OUT sits at VDD/2,
    so M2 copies the BP current one to one and OUT trips where it equals M3's current.
    The narrow-channel threshold goes with the width of one finger, so a 0.15 um finger
    keeps it however many fingers there are.
    """
    narrow = finger_width_um < NARROW_BELOW_UM
    return fingers * nmos_current_ua(finger_width_um, vg, vdd / 2, vdd, narrow=narrow)


def m3_trip_ua(m3, vg, vdd):
    """Trip current for M3 as a schematic device: the kit's w spans all ng fingers, and m copies the device."""
    return bbics_trip_ua(m3.w / m3.ng, vg, vdd, fingers=m3.ng * m3.m)


def m1_width_um(m1):
    """M1's whole width, which sets its VSG at the trip current (the PMOS has no narrow threshold here)."""
    return m1.w * m1.m


def sensor_devices(path, cell="BBICS_P"):
    """M1, M2 and M3 of the sensor's schematic, by upper-case name."""
    subcircuits = read_schematic(path)
    if cell not in subcircuits:
        raise HandError(f"{path} has no subcircuit {cell}")
    devices = {device.name.upper(): device for device in subcircuits[cell].devices}
    missing = [name for name in ("XM1", "XM2", "XM3") if name not in devices]
    if missing:
        raise HandError(f"{cell} in {path} has no {', '.join(missing)}")

    # the trip current assumes a one-to-one mirror, so refuse a ratioed one
    m1, m2 = devices["XM1"], devices["XM2"]
    if abs(m1_width_um(m1) - m1_width_um(m2)) > 1e-6 or abs(m1.l - m2.l) > 1e-6:
        raise HandError(f"{cell} in {path}: M1 ({m1.w * m1.m:g} x {m1.l:g} um) and M2 "
                        f"({m2.w * m2.m:g} x {m2.l:g} um) differ, and the hand value needs them equal")
    return devices


def agree(measured, hand, limit=RATIO_LIMIT):
    """True when the two lie within the ratio limit of each other, either way round."""
    if measured <= 0 or hand <= 0:
        raise HandError(f"values must be positive (measured {measured}, hand {hand})")
    ratio = measured / hand
    return 1 / limit <= ratio <= limit, ratio


def read_value(path, row, where, netlist="layout"):
    """One figure of signoff's values.csv, taken only from the rows of the extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no signoff values at {path}; run signoff first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise HandError(f"{path} has no row, where, value and netlist columns")
        found = [record["value"] for record in reader
                 if record["row"] == row and record["where"] == where and record["netlist"] == netlist]
    if not found:
        raise HandError(f"{path} has no {row} at {where} on the {netlist} netlist")
    if len(found) > 1:
        raise HandError(f"{path} has {len(found)} rows of {row} at {where} on the {netlist} netlist")
    try:
        return float(found[0])
    except (TypeError, ValueError):
        raise HandError(f"{path}: {row} at {where} is not a number: {found[0]!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mesa_bulk.hand")
    parser.add_argument("--values", default="build/signoff/mesa_bulk/spec/values.csv")
    parser.add_argument("--schematic", default="schematics/BBICS_P.spice")
    parser.add_argument("--vg", type=float, default=0.8)
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        hand = m3_trip_ua(sensor_devices(args.schematic)["XM3"], args.vg, args.vdd)
        measured = read_value(args.values, "bbics_trip_current", "tt")
        ok, ratio = agree(measured, hand)
    except (HandError, SchematicError) as error:
        print(f"hand check: {error}", file=sys.stderr)
        return 1
    verdict = "PASS" if ok else "FAIL"
    print(f"{verdict} BBICS_P trip current at tt: hand {hand:.1f} uA, bench {measured:.1f} uA "
          f"(ratio {ratio:.2f}, limit {RATIO_LIMIT})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())


# PMOS process control targets, SG13G2 Process Specification, section 2.2
P_IDSAT_UA_PER_UM = 215.0  # IDSP013: 10 x 0.13 um at VGS = VDS = -1.2 V
P_VTH = 0.47               # VTP10x013, magnitude
P_DIBL = 0.050             # DIBLP013
P_JUNCTION_FF_PER_UM2 = 0.85   # CJUNCTIONP
GATE_OXIDE_NM = 2.65       # TGOXPW, section 4
EPSILON_OXIDE = 3.9 * 8.854e-12


def pmos_vsg_at(current_ua, width_um, vdd):
    """VSG at which a diode-connected short PMOS carries current_ua, by bisection on the alpha-power law."""
    if not current_ua > 0:
        raise HandError(f"the current must be positive, not {current_ua}")
    reference = P_VTH - P_DIBL * (vdd - VDS_LOW)

    def amount(vsg):
        vth = P_VTH - P_DIBL * (vsg - VDS_LOW)
        if vsg <= vth:
            return 0.0
        return P_IDSAT_UA_PER_UM * width_um * ((vsg - vth) / (vdd - reference)) ** ALPHA

    low, high = 0.0, vdd
    if amount(high) < current_ua:
        raise HandError(f"{current_ua} uA is more than the PMOS carries at VSG = {vdd} V")
    for _ in range(60):
        middle = (low + high) / 2
        if amount(middle) < current_ua:
            low = middle
        else:
            high = middle
    return high


def gate_cap_ff(width_um, length_um):
    cox = EPSILON_OXIDE / (GATE_OXIDE_NM * 1e-9)          # F/m2
    return cox * width_um * length_um * 1e-12 * 1e15


def junction_cap_ff(area_um2):
    return P_JUNCTION_FF_PER_UM2 * area_um2


def well_cap_ff(area_um2, perimeter_um, reverse_v, model):
    """ddnwpsub capacitance at a reverse bias, from its area, sidewall and corner parts.

    model holds the kit's parameters: area cj, mj, vj; sidewall cjsw, mjsw, php; corner
    cjsw, mjsw, php and its fixed corner length.
    """
    area = model["cj"] * area_um2 / (1 + reverse_v / model["vj"]) ** model["mj"]
    side = model["cjsw"] * perimeter_um / (1 + reverse_v / model["php"]) ** model["mjsw"]
    corner = model["corner_cjsw"] * model["corner_length"] / (1 + reverse_v / model["corner_php"]) ** model["corner_mjsw"]
    return (area + side + corner) * 1e15


def threshold_let(bp_cap_ff, trip_ua, m1_width_um, vdd, charge_per_let_fc):
    """First-order threshold: the charge that moves BP far enough for M1 to carry the trip current."""
    swing = pmos_vsg_at(trip_ua, m1_width_um, vdd)
    return bp_cap_ff * swing / charge_per_let_fc, swing


def _value(text, names):
    """Evaluates a model parameter: a number or an expression in xds with sqrt and powers."""
    import ast
    import math as maths

    tree = ast.parse(text.strip().strip("'\""), mode="eval")
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load, ast.Call,
               ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)
    for node in ast.walk(tree):
        if not isinstance(node, allowed):
            raise HandError(f"model expression not understood: {text}")
        if isinstance(node, ast.Name) and node.id not in names and node.id != "sqrt":
            raise HandError(f"model expression names {node.id}: {text}")
    return float(eval(compile(tree, "<model>", "eval"), {"__builtins__": {}}, dict(names, sqrt=maths.sqrt)))


def read_models(path, wanted, names=None):
    """Parameters of the named .model cards of a kit library file."""
    names = names or {"xds": 0.0}
    path = Path(path)
    if not path.is_file():
        raise HandError(f"model library not found: {path}")
    models, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".model"] and len(words) > 1:
            current = words[1] if words[1] in wanted else None
            if current:
                models[current] = {}
        elif current and line.startswith("+") and "=" in line:
            key, _, value = line[1:].partition("=")
            key = key.strip().lower()
            if key in ("cj", "mj", "vj", "cjsw", "mjsw", "php"):
                models[current][key] = _value(value, names)
        elif current and not line.startswith("+"):
            current = None
    missing = [name for name in wanted if name not in models]
    if missing:
        raise HandError(f"{path} has no model {', '.join(missing)}")
    return models


def kit_well_model():
    """ddnwpsub's capacitance parameters, read from the kit's diode library at xd = 0."""
    import os

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise HandError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "diodes.lib"
    models = read_models(path, ("doutcaparea_mod", "doutcapcorner_mod"))
    area, corner = models["doutcaparea_mod"], models["doutcapcorner_mod"]
    try:
        return {"cj": area["cj"], "mj": area["mj"], "vj": area["vj"], "cjsw": area["cjsw"],
                "mjsw": area["mjsw"], "php": area["php"], "corner_cjsw": corner["cjsw"],
                "corner_mjsw": corner["mjsw"], "corner_php": corner["php"],
                "corner_length": CORNER_LENGTH_UM}
    except KeyError as error:
        raise HandError(f"{path}: ddnwpsub's capacitance model lacks {error}") from None


# ddnwpsub gives its corner capacitance a fixed junction length of 14.4 um (pj=mf*14.4)
CORNER_LENGTH_UM = 14.4


def pmos_current_ua(width_um, vsg, vsd, vdd):
    """Saturation current of a short PMOS, scaled from the process control figure."""
    vth = P_VTH - P_DIBL * (vsd - VDS_LOW)
    reference = P_VTH - P_DIBL * (vdd - VDS_LOW)
    if vsg <= vth:
        return 0.0
    return P_IDSAT_UA_PER_UM * width_um * ((vsg - vth) / (vdd - reference)) ** ALPHA


def inverter_trip_v(nmos_width_um, pmos_width_um, vdd):
    """Input voltage at which both devices of an inverter carry the same current with the
    output at VDD/2, both taken as saturated."""
    low, high = 0.0, vdd
    for _ in range(60):
        middle = (low + high) / 2
        try:
            pull_down = nmos_current_ua(nmos_width_um, middle, vdd / 2, vdd, narrow=False)
        except HandError:
            pull_down = 0.0
        pull_up = pmos_current_ua(pmos_width_um, vdd - middle, vdd / 2, vdd)
        if pull_down < pull_up:
            low = middle
        else:
            high = middle
    return (low + high) / 2
