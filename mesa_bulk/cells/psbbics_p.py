"""PSBBICS_P layout: BBICS_P abutted to PSTR, with SENSE between them."""

import klayout.db as db

from ..pcells.geometry import um
from ..tech import SITE_WIDTH
from . import bbics_p, pstr
from .common import Canvas, drawn_instances


def sites():
    return bbics_p.SITES + pstr.sites()


def build():
    canvas = Canvas("PSBBICS_P", sites())
    draw(canvas)
    return canvas


def draw(canvas):
    """Draw the cell into a canvas or a view of one."""
    drawn_instances("PSBBICS_P", ("BBICS_P", "PSTR"))
    sensor = bbics_p.draw(canvas.view(bbics_p.SITES))
    offset = bbics_p.SITES * um(SITE_WIDTH)
    stretcher = pstr.draw(canvas.view(pstr.sites(), x=offset))
    stretched = stretcher["Y"].moved(offset, 0)

    # SENSE: the sensor's output column across to the stretcher's input pad
    pad = stretcher["A"].moved(offset, 0)
    sense = canvas.rect("Metal1", sensor["OUT"].left, pad.bottom, pad.right, pad.top)
    canvas.pin("Metal1", "SENSE", db.Box(sensor["OUT"].right, pad.bottom, pad.left, pad.top))

    # ports of the whole cell
    canvas.rails()
    canvas.pin("Metal2", "BP", sensor["BP"])
    canvas.pin("Metal3", "VG", sensor["VG"])
    canvas.pin("Metal2", "OUT", stretched)
    return {"BP": sensor["BP"], "VG": sensor["VG"], "SENSE": sense, "OUT": stretched}
