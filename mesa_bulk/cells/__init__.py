"""Cell generators and the pins that each cell's LEF carries."""

from pathlib import Path

from ..lef import write_lef
from . import alarm_latch, bbics_p, inv_mb, psbbics_p, pstr, slice_end

POWER = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}

CELLS = {
    "INV_MB": (inv_mb.build, dict({"A": "INPUT", "Y": "OUTPUT", "BP": "INOUT"}, **POWER)),
    "PSTR": (pstr.build, dict({"A": "INPUT", "Y": "OUTPUT"}, **POWER)),
    "BBICS_P": (bbics_p.build, dict({"BP": "INOUT", "VG": "INPUT", "OUT": "OUTPUT"}, **POWER)),
    "SLICE_END": (slice_end.build, dict({"BP": "INOUT"}, **POWER)),
    "PSBBICS_P": (psbbics_p.build, dict({"BP": "INOUT", "VG": "INPUT", "SENSE": "OUTPUT", "OUT": "OUTPUT"},
                                        **POWER)),
    "ALARM_LATCH": (alarm_latch.build, dict({"SET": "INPUT", "CLK": ("INPUT", "CLOCK"), "CLR": "INPUT",
                                             "Q": "OUTPUT"}, **POWER)),
}

# cells placed in rows by the router; the others are blocks on the CoreSite grid
ROW_CELLS = {"ALARM_LATCH"}


def build(names, out_dir, lef_dir):
    written = []
    for name in names:
        generator, pins = CELLS[name]
        canvas = generator()
        gds = canvas.write(Path(out_dir))
        lef = Path(lef_dir) / f"{name}.lef"
        write_lef(gds, name, pins, lef, row=name in ROW_CELLS)
        written += [gds, lef]
    return written
