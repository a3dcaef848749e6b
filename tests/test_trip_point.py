import os
import shutil

import pytest

from mesa_bulk import hand, strike
from mesa_bulk.schematic import read_schematic

ROOT = strike.ROOT


def test_hand_trip_moves_with_the_ratio():
    balanced = hand.inverter_trip_v(0.74, 1.12, 1.2)
    strong_pull_down = hand.inverter_trip_v(4.0, 0.15, 1.2)
    strong_pull_up = hand.inverter_trip_v(0.15, 4.0, 1.2)
    assert strong_pull_down < balanced < strong_pull_up


@pytest.mark.parametrize("cell, device_n, device_p", [("INV_MB", "XMN", "XMP"), ("PSTR", "XM5", "XM4")])
def test_simulated_trip_point_against_hand(tmp_path, cell, device_n, device_p):
    # the search that the strike bench uses for PSTR's switching voltage, on a plain inverter
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    devices = {d.name.upper(): d for d in read_schematic(ROOT / "schematics" / f"{cell}.spice")[cell].devices}
    nmos, pmos = devices[device_n], devices[device_p]
    deck = "\n".join([
        f"trip point of {cell}'s first inverter",
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        "Vdd vpwr 0 1.2",
        "Vin in 0 0",
        f"Xn out in 0 0 sg13_lv_nmos w={nmos.w}u l={nmos.l}u ng={nmos.ng}",
        f"Xp out in vpwr vpwr sg13_lv_pmos w={pmos.w}u l={pmos.l}u ng={pmos.ng}",
        ".dc Vin 0 1.2 1m",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "wrdata trip.dat v(out)", ".endc", ".end"]) + "\n"
    strike.run_ngspice(deck, tmp_path, "trip")
    sweep, columns = strike.read_data(tmp_path / "trip.dat", ["v(out)"])
    falls = [at for at, sense in strike.crossings(sweep, columns["v(out)"], 0.6) if sense < 0]
    assert len(falls) == 1
    expected = hand.inverter_trip_v(nmos.w * nmos.m, pmos.w * pmos.m, 1.2)
    print(f"{cell}: simulated {falls[0]:.3f} V, hand {expected:.3f} V")
    assert abs(falls[0] - expected) < 0.08
