Characterisation and views
==========================

Every logic cell ships with Liberty at tt and ss (1.2 V, 27 C), a Verilog model whose
``specify`` delays are read from the tt Liberty file, CDL written from the hand-written
schematic, and LEF from the layout. ``make`` writes them all into ``build/`` with
``python -m mesa_bulk views``, and the committed copies in ``lib/``, ``verilog/`` and ``cdl/``
are held equal to a fresh build by signoff's rebuilt check. One cell's views are written with

::

   python -m mesa_bulk views --cell inv_mb      # build/views/INV_MB/

which writes ``INV_MB.cdl``, ``INV_MB.lef``, ``INV_MB.v`` and the two Liberty files. The name
may be given in either case, and an unknown name is refused with the list of known cells. The
sensors and SLICE_END have no logic function, so they get CDL, LEF and their Verilog model
but no Liberty.

Characteriser
-------------

``mesa_bulk/characterise.py`` runs ngspice on the netlist that ``signoff extract`` writes,
with the kit's model sections for the corner (``mos_tt`` or ``mos_ss`` and the rest as
signoff loads them), because signoff simulates each table point again on that netlist and
allows 5 percent or 2 ps. It follows the kit's Liberty conventions, so that our cells and the
kit's can be timed together:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Input slew index (20 to 80 percent)
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns
   * - Load index
     - 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF
   * - Delay points
     - 50 percent of VDD on input and output
   * - Driver
     - a straight ramp whose full swing lasts slew / 0.6
   * - Units
     - ns, pF, pW for leakage, pJ for internal energy

One run holds one input slew and all seven loads, as seven instances of the cell driven by one
source, so a 7 x 7 table costs 7 runs. The input goes out and back, and the output must settle
within 2 percent of its rail before the next edge (8 ns after the ramp, 40 ns for PSTR's
falling output, which only M7 pulls down). The kit's grid is coarse for ngspice's own step
control, so a source that drives nothing puts a breakpoint every ramp / 40 (at least 1 ps)
through each ramp and the 0.5 ns after it, and the settling tails run at 50 ps steps. Tests
hold every INV_MB delay and transition at 0.6408 ns (tt), and PSTR's at 18.6 ps and 1 fF,
within 1 percent or 1 ps of a run at a fixed 0.5 ps or 1 ps step. PSTR's slow output falls
about 0.3 ns after a fast ramp, and a grid that ended 0.2 ns after the ramp put its
fall_transition 7.5 ps high.

Each run gives:

* cell_rise, cell_fall, rise_transition and fall_transition of the arc, with the unateness of
  the function (INV_MB and the slices' inverters negative, PSTR positive);
* the input pin's capacitance, as the charge through a 0 V source in series with the first
  instance's pin over each edge, divided by VDD (the Liberty value is the mean over all runs);
* the internal energy of each edge: the energy that VDD and any bias source deliver over the
  edge's window, less the rest power over the window and, for a rising output, less the load's
  CV2. The rest power is the mean over the last 30 percent of the window, because the supply
  currents ring about their rest value after an edge.

The split of internal energy between the two edges follows where the supply charge flows, so
the falling edge of INV_MB comes out slightly below zero (the input's rise pushes charge back
into VDD through the gate overlap). The sum over a cycle is what signoff compares.

Leakage is taken from an operating point in every static input state, stepped in Gray order,
as the power of every source. Cells with more than six inputs (SLICE10_PSBBICS_P and
SLICE_SET_P) are taken with every input low, every input high and each input high alone, and
their cell_leakage_power is the mean of those states. Liberty lists a leakage group for each
state of cells with up to four inputs. Analog pins (the slices' BP and VG) get the charge of a
50 mV step from their rest level (BP floating, VG at 0.8 V) over 4 ns. A test holds SLICE2's
values (6.65 fF on BP, 0.88 fF on VG at tt) within 10 percent of the imaginary part of each
pin's admittance at 100 MHz.

Cells with several inputs are run twice per slew, with the other inputs held low and held
high, and the slower of the two is kept. In the slices the second state is about 2 percent
slower on the rising output.

Slices
------

Every monitored inverter is the same drawn INV_MB in the same template, so the first inverter
of SLICE2_PSBBICS_P gives the tables of every slice arc. Each slice then gets one spread run
on its own netlist, which switches every input in turn at 0.174 ns and 64.8 fF, and the
characteriser fails if any delay or transition leaves the table by more than 3 percent or
2 ps. The pin capacitances of SLICE4, SLICE10 and SLICE_SET_P come from that run. A spread run
costs one run per corner instead of 14 per arc, and the full tables of SLICE10 alone took
more than four minutes of CPU per corner.

Sign-off
--------

With a ``lib`` on each corner, signoff's checks judge these cells:

.. list-table::
   :header-rows: 1

   * - Check
     - Cells
     - What is judged
   * - liberty
     - every cell in the Liberty files (INV_MB, PSTR, the slices and SLICE_SET_P)
     - OpenSTA and Yosys read the files; pins, area and conditions agree with LEF and
       Verilog; tables; senses and missing arcs where a state follows from the functions
       (not for the slices, whose SENSE and OUT have no function); specify delays within the
       tables' range
   * - arcs
     - INV_MB and PSTR
     - one delay and slew point per table, pin capacitance, three leakage states and the
       energy of a cycle, simulated again
   * - logic
     - INV_MB and PSTR
     - every input state in ngspice against Verilog and the Liberty function

A cell with a ``bench`` in the configuration is not simulated by arcs ("a bench stands in"),
so the slices' Liberty figures are judged only by our own spread runs and tests. The slices
keep their quiet-switching benches because signoff's logic check needs an output with two
known levels, and SENSE and OUT sit at 0 with no strike. The sensors and SLICE_END carry no
Liberty and are noted as blocks with no Liberty.

Tests
-----

``tests/test_characterise.py`` compares one table point of INV_MB (0.174 ns, 64.8 fF, both
edges) and its pin capacitance with an ngspice deck that measures them with its own
``.meas`` statements, within 1 percent, and checks the energy bookkeeping against a second
load. It also covers the crossing picks in both senses, an edge that never crosses, a
second crossing, both orders of the side-state pick, the spread limit on either side of
3 percent and of 2 ps, and garbled, missing and wrongly ported netlists.

Listed misses
-------------

Two test cases fail and are kept as strict expected failures, so that CI shows them without
failing:

* ``tests/test_cdl.py::test_netgen_matches_schematic``. netgen turns the schematic's X calls of
  ``sg13_lv_nmos`` and ``sg13_lv_pmos`` into placeholder subcircuits whose pins never match the
  CDL's M devices, so it cannot compare a CDL view with our schematics. KLayout's netlist
  comparer finds INV_MB, PSTR and SLICE2_PSBBICS_P equal to their schematics and sees a changed
  width, and those tests pass.
* ``tests/test_kit_compare.py::test_swapped_edges_fail_the_bound_at_1fF``. At 18.6 ps and 1 fF
  the kit's Liberty gives sg13g2_inv_1 a cell_rise and cell_fall only 3.4 percent apart, so a
  swap of the two edges would still lie within the 15 percent that the extracted kit cell is
  held to. The 23.4 fF point of the same run catches a swap.
