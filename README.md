# mesa-bulk

mesa-bulk is a cell library for IHP SG13G2 in which the bulk of a transistor is a real terminal. The kit's standard cells tie every NWell to VDD and every substrate tap to VSS. A bulk built-in current sensor (BBICS) needs the opposite, because the bulk of the monitored transistors is the sensor's input node. Our cells are generated in Python on klayout.db from our own PCells, with every rule value read from the kit's DRC deck.

The sensor follows the PS-BBICS journal paper (M. Andjelkovic et al., "PS-BBICS: Pulse stretching bulk built-in current sensor for on-chip measurement of single event transients").

## Cells

| Cell | Function | Ports (subcircuit order) | Size | State |
|---|---|---|---|---|
| INV_MB | Y = !A, monitored gate whose NWell island is BP | A Y BP VDD VSS | 1.92 x 3.78 um (4 sites) | drawn, signed off except Liberty |
| PSTR | two-inverter pulse stretcher M4 to M7, Y = A | A Y VDD VSS | 4.80 x 3.78 um (10 sites) | drawn, signed off except Liberty |

Everything else in the plan (the sensors, the slices, the latch, the routed block and the N sensors) is listed in `signoff/pending` until it is built. The design notes are in `doc/`.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs the kit's DRC, Magic and netgen LVS, extraction, LEF, logic and specification checks on what we build. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending` |
| KLayout 0.30 | the `klayout` binary for the PCell command, and the `klayout` Python module for the generators |
| Magic, netgen, ngspice 45 | called by `signoff` |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |

## Build and check

```
make          # installs the package and builds every cell's GDS and LEF into build/
make check    # rebuilds from source, runs signoff run whole, runs pytest, prints signoff/pending
```

`make check` is the test command, and `.ci/run` calls it with an empty HOME after installing what it uses.

## PCells

The PCells live in one KLayout library, `MesaBulk`. A single PCell is written from the command line like this:

```
klayout -zz -r mesa_bulk/run.py -rd cell=mos_strip -rd type=sg13_lv_pmos -rd w=1.2 -rd l=0.13 -rd nf=2 -rd bulk=BP
```

The GDS goes to `build/pcells/mos_strip.gds` (or to `-rd out=FILE`). Bad parameters are refused before any cell is made, and the command then exits non-zero without writing a file.

| PCell | Parameters |
|---|---|
| mos_strip | type (sg13_lv_nmos, sg13_lv_pmos), w, l, nf, bulk, gate (top, bottom), extend, contact, grow |
| tap_strip | type (ntap1, ptap1), length, net, height, recognition, well |
| nwell_island | width, height, net |

## Repository

| Path | Contains |
|---|---|
| mesa_bulk/ | the package: tech.py, pcells/, cells/ (one layout generator per cell), lef.py, schematic.py, relations.py, run.py |
| schematics/ | hand-written SPICE subcircuits, the source of every device size |
| lef/, verilog/ | committed views; `signoff` holds the LEF equal to a fresh build |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest, with tests/cases (inputs we write) and tests/fixtures (files from elsewhere) |
| doc/ | design notes and the design review table |
