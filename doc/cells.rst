Cells
=====

Every cell is drawn on the kit's CoreSite grid (0.48 x 3.78 um) from the MesaBulk PCells,
with its device sizes read from its hand-written schematic in ``schematics/``. The layout
generators never write a schematic. ``python -m mesa_bulk build`` writes the GDS to
``build/gds/`` and the LEF to ``build/lef/``, and ``signoff`` holds the committed LEF in
``lef/`` equal to that fresh build.

Block conventions
-----------------

The bulk-pinned cells are blocks, not row cells, because a BP island next to a kit cell
breaks NW.b1. A block keeps all of its metal inside its outline, so we draw the rails as
follows:

* VSS on Metal1 along the bottom edge and VDD along the top edge, each 0.22 um wide and
  inside the cell. Two rows of blocks, the upper one mirrored, make a whole 0.44 um VDD rail
  in the middle, and a kit row that shares an outer edge completes the VSS rail there.
* The substrate tie is a ptap1 strip under the VSS rail, 0.03 um (pSD.c1) above the edge,
  with its pSD drawn to the cell's side edges so that the implants of abutted cells merge.
* An NWell tie under the VDD rail (PSTR) keeps NW.e (0.24 um) to the top and side edges.
* Wells run to the side edges, so that abutted cells share them.

Pins are Metal1 or Metal2 shapes on the pin purpose, labelled in the top cell.

INV_MB
------

INV_MB is the monitored inverter. Its PMOS sits in an NWell island that is the pin BP,
and its NMOS sits in the substrate, tied to VSS. The island runs to the top edge, so that
the islands of a mirrored row above join it. It carries its own ntap1 on BP, off the VDD
rail and strapped by Via1 to a Metal2 track that crosses the whole cell. Abutted INV_MB
cells therefore join their BP tracks, and each cell meets LU.a on its own.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - A
     - Metal1
     - gate contact pad, x 0.25 to 0.65, y 1.58 to 1.84
   * - Y
     - Metal1
     - drain strap, x 0.89 to 1.05, y 0.73 to 3.07
   * - BP
     - Metal2
     - track across the cell, y 2.43 to 2.73
   * - VDD, VSS
     - Metal1
     - rails on the top and bottom edges

The devices are those of sg13g2_inv_1 (0.74/0.13 NMOS, 1.12/0.13 PMOS), so that area,
delay and power can be compared with the kit cell on the same bench. INV_MB is four sites
wide (7.26 um2) against the kit cell's three (5.44 um2). The extra site holds the BP tie.

PSTR
----

PSTR is the pulse stretcher, two inverters in series. The first has a weak PMOS (M4) and a
strong NMOS (M5), the second a strong PMOS (M6) and a weak NMOS (M7). A high pulse at A
pulls N1 down fast and Y up fast, but the trailing edge goes through the two weak devices,
so the pulse leaves wider than it came. The widths must keep W_M4 = W_M7, W_M5 = W_M6,
W_M5 > W_M4 and W_M6 > W_M7, which ``python -m mesa_bulk relations schematics/*.spice``
checks on every schematic that contains PSTR. ``make check`` runs it.

We start from the paper's sizes: M4 and M7 at 0.15/0.13, M5 and M6 at 4/0.13. The 4 um
devices are five fingers of 0.8 um, and the 0.15 um devices get a dog-bone diffusion, so
that W under the gate stays exactly 0.15 um while the source and drain hold a contact.
Each 0.15 um device shares a gate line with the first or last finger of the wide device of
its stage. N1 runs on a Metal2 track between the device rows and Y on a Metal2 track over
the PMOS row. The cell is ten sites wide (18.14 um2).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - A
     - Metal1
     - gate contact pad between the rows, x 0.33 to 0.68, y 1.57 to 1.83
   * - Y
     - Metal2
     - track over the PMOS row, x 1.965 to 4.295, y 2.38 to 2.58
   * - VDD, VSS
     - Metal1
     - rails on the top and bottom edges

Sign-off
--------

``make check`` runs ``signoff run signoff/mesa_bulk.toml`` whole. For INV_MB and PSTR it
passes drc, lvs, pex, lef, original and logic at tt and ss, with INV_MB's BP biased to VDD
for the logic check. The areas above are the ``area_um2`` figures of that run. Liberty,
and with it the arcs check, comes with the characteriser, which is still on
``signoff/pending``.
