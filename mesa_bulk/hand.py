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


class HandError(RuntimeError):
    pass


def nmos_current_ua(width_um, vgs, vds, vdd, narrow=True):
    """Saturation current of a short NMOS, scaled from the process control figure."""
    vth = (VTH_NARROW if narrow else VTH_WIDE) - DIBL * (vds - VDS_LOW)
    reference = VTH_WIDE - DIBL * (vdd - VDS_LOW)
    if vgs <= vth:
        raise HandError(f"VGS = {vgs} V is not above the threshold ({vth:.3f} V)")
    return IDSAT_UA_PER_UM * width_um * ((vgs - vth) / (vdd - reference)) ** ALPHA


def bbics_trip_ua(width_m3, vg, vdd):
    """BP current at which OUT of BBICS_P passes VDD/2.

    M1 and M2 are equal and see the same source-drain voltage when OUT sits at VDD/2,
    so M2 copies the BP current one to one and OUT trips where it equals M3's current.
    """
    return nmos_current_ua(width_m3, vg, vdd / 2, vdd, narrow=width_m3 < 1.0)


def agree(measured, hand, limit=RATIO_LIMIT):
    """True when the two lie within the ratio limit of each other, either way round."""
    if measured <= 0 or hand <= 0:
        raise HandError(f"values must be positive (measured {measured}, hand {hand})")
    ratio = measured / hand
    return 1 / limit <= ratio <= limit, ratio


def read_value(path, row, where):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no signoff values at {path}; run signoff first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise HandError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["row"] == row and record["where"] == where:
                try:
                    return float(record["value"])
                except ValueError:
                    raise HandError(f"{path}: {row} at {where} is not a number: {record['value']!r}") from None
    raise HandError(f"{path} has no {row} at {where}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mesa_bulk.hand")
    parser.add_argument("--values", default="build/signoff/mesa_bulk/spec/values.csv")
    parser.add_argument("--schematic", default="schematics/BBICS_P.spice")
    parser.add_argument("--vg", type=float, default=0.8)
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        devices = {d.name.upper(): d for d in read_schematic(args.schematic)["BBICS_P"].devices}
        hand = bbics_trip_ua(devices["XM3"].w * devices["XM3"].m, args.vg, args.vdd)
        measured = read_value(args.values, "bbics_trip_current", "tt")
        ok, ratio = agree(measured, hand)
    except (HandError, SchematicError, KeyError) as error:
        print(f"hand check: {error}", file=sys.stderr)
        return 1
    verdict = "PASS" if ok else "FAIL"
    print(f"{verdict} BBICS_P trip current at tt: hand {hand:.1f} uA, bench {measured:.1f} uA "
          f"(ratio {ratio:.2f}, limit {RATIO_LIMIT})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
