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
50 mV step from their rest level (BP floating, VG at 0.8 V) over 4 ns. The extracted netlist
has no junction from the NWell island to the substrate, so BP's value leaves out the island's
well diode, 16.9 fF more on SLICE10 at 1.2 V (Strike results). A test holds SLICE2's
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

ALARM_LATCH
-----------

The latch is characterised by ``mesa_bulk/sequential.py`` on the same pool of runs as the
other cells. Every run starts from a known state: CLR high and one CLK pulse clear Q, a SET
pulse sets it where the test needs Q high, and CLR then goes to the level that the test needs.
A run holds many latches, one per table point or load, each driven by its own sources.

.. list-table::
   :header-rows: 1

   * - Liberty group
     - How it is found
   * - CLK to Q, ``rising_edge``, Q falling
     - 7 x 7 table, one run per input slew with the seven loads, on the same step grid as the
       other cells
   * - SET to Q, ``preset``, Q rising
     - the same, from each of the four states of CLK and CLR, and the slowest counts at every
       point (28 latches per run)
   * - CLR ``setup_rising`` and ``hold_rising``, rise and fall
     - 4 x 4 constraint table on the kit's index, one search per kind
   * - SET ``recovery_rising`` and ``removal_rising``, fall
     - the same
   * - CLK and SET ``min_pulse_width``
     - one value per slew of the constraint index; SET's is the widest over the four states of
       CLK and CLR
   * - leakage
     - the twelve states that the latch can hold, and the mean of them as
       ``cell_leakage_power``
   * - pin capacitance
     - charge over swing of each input, with Q high and CLR low, so that nothing switches

An arc's input ramp starts 5.5 ns into the run, once Q has settled at 300 fF, and the run goes
on 8 ns past the ramp. The characteriser fails if Q is more than 2 percent of VDD off its rail
at either end of that window. Internal energy is taken as for the other cells.

Constraints
~~~~~~~~~~~

Each of the six constraint kinds moves one edge of CLR or SET against the rising clock edge.
Three of them change Q, and a point passes when Q reaches ground within 1.1 times the
clock-to-Q of the relaxed point. In the other three Q must stay high, and a point passes while
Q stays within 10 percent of VDD for 2.5 ns after the last edge.

.. list-table::
   :header-rows: 1

   * - Kind
     - Edge
     - Q
   * - setup, rise
     - CLR rises before the clock
     - falls (push-out)
   * - setup, fall
     - CLR falls before the clock
     - stays high
   * - hold, rise
     - CLR rises after the clock
     - stays high
   * - hold, fall
     - CLR falls after the clock
     - falls (push-out)
   * - recovery
     - SET falls before the clock, CLR high
     - falls (push-out)
   * - removal
     - SET falls after the clock, CLR high
     - stays high

A search bisects the offset of every point of the 4 x 4 table at once, between -1.5 and 1.5 ns,
in nine halvings (5.9 ps). Its first run holds both ends of every point. The low end must fail
and the high end must pass, or the search stops with an error, so that a search that never sees
a failure cannot report its own limit. The high end is also the relaxed point whose clock-to-Q
the push-out is measured against. The table then holds the least offset that passed.

A Q that must clear in time comes late near the limit, and there the result depends on the
time step. We ran the three push-out kinds on the schematic latch at tt, before the layout was
drawn, at several largest steps. At the 50 ps of the other runs their tables came out up to
82 ps away from runs at 5 ps, at the points with slow CLR or SET ramps. At 10 ps every point
lay within one bisection step of the 5 ps tables. On the extracted latch at tt, runs at 20 ps
put every point of the three tables within two bisection steps (12 ps) of the 10 ps tables,
and 33 of the 48 points on the same value, for about two thirds of the CPU time, so the
push-out searches run at 20 ps. The kinds in which Q stays high, and the pulse widths, lay
within one step of 10 ps runs at 50 ps, and keep it.

Leakage
~~~~~~~

The inner nodes of the transistor stacks float once their gates are off, and they settle
through leakage over milliseconds. On the schematic latch at tt, a supply current taken 12 ns
after the state was set read 4 to 36 times the settled value in the two states that signoff's
arcs check compared. The leakage run therefore goes on to 10 ms, and the characteriser fails
if any state's power still moves by more than 1 percent over the second half of it. On the
extracted latch at ss a 1 ms run still moved 1.3 percent, and 10 ms gave the values of a
100 ms run.

Runs and time
~~~~~~~~~~~~~

.. list-table:: Runs of the latch at each corner
   :header-rows: 1

   * - Group
     - Runs
     - Latches per run
   * - CLK to Q
     - 7
     - 7
   * - SET to Q
     - 7
     - 28
   * - each of the six constraint kinds
     - 10
     - 32 in the run of both ends, then 16
   * - CLK pulse widths, high and low
     - 10 each
     - 8, then 4
   * - SET pulse width
     - 10
     - 32, then 16
   * - leakage and pin charge
     - 1
     - 13

That is 105 runs per corner. We timed the latch alone on the extracted netlist with ``time``, three ngspice runs at once, on
commit 3b5db66 on an 8-core machine shared with other work. It took 1484 s of CPU at tt (520 s
of wall time) and 1610 s at ss (593 s). The three push-out searches at 10 ps took about half of
it and SET to Q from four side states a sixth. ``make`` with the push-out searches at 20 ps
(commit 421f32a, every cell at both corners, on 8 cores shared with other work) took 51.6
minutes of CPU against 62.4 at 10 ps. The CI times on 2 cores are in ``doc/ci_times.rst``.

Sign-off
--------

With a ``lib`` on each corner, signoff's checks judge these cells:

.. list-table::
   :header-rows: 1

   * - Check
     - Cells
     - What is judged
   * - liberty
     - every cell in the Liberty files (INV_MB, PSTR, the slices, SLICE_SET_P and ALARM_LATCH)
     - OpenSTA and Yosys read the files; pins, area and conditions agree with LEF and
       Verilog; tables; senses and missing arcs where a state follows from the functions
       (not for the slices, whose SENSE and OUT have no function); specify delays within the
       tables' range
   * - arcs
     - INV_MB, PSTR and ALARM_LATCH
     - one delay and slew point per table, pin capacitance, three leakage states and the
       energy of a cycle, simulated again. For the latch also SET to Q from every side state,
       and at one point of each constraint and pulse-width table that the latch works at the
       table's value and fails 30 percent short of it
   * - logic
     - INV_MB, PSTR and ALARM_LATCH
     - every input state in ngspice against Verilog and the Liberty function (for the latch,
       sequences that the ff group allows)

A cell with a ``bench`` in the configuration is not simulated by arcs ("a bench stands in"),
so the slices' Liberty figures are judged only by our own spread runs and tests. The slices
keep their quiet-switching benches because signoff's logic check needs an output with two
known levels, and SENSE and OUT sit at 0 with no strike. The sensors and SLICE_END carry no
Liberty and are noted as blocks with no Liberty.

signoff does not simulate the latch's internal energy, since no input sequence it allows
shows it, and it holds constraints, pulse widths, leakage and pin capacitance only roughly
(the latch must work at 5 percent past a constraint and fail 30 percent short of it, and the
others lie within a factor of 1.35). Tighter figures are ours to check, which
``tests/test_sequential.py`` does (below).

Tests
-----

``tests/test_characterise.py`` compares one table point of INV_MB (0.174 ns, 64.8 fF, both
edges) and its pin capacitance with an ngspice deck that measures them with its own
``.meas`` statements, within 1 percent, and checks the energy bookkeeping against a second
load. It also covers the crossing picks in both senses, an edge that never crosses, a
second crossing, both orders of the side-state pick, the spread limit on either side of
3 percent and of 2 ps, and garbled, missing and wrongly ported netlists.

``tests/test_sequential.py`` runs every constraint kind and pulse width on a made-up latch in
place of ngspice, whose Q follows where the edge under test lies against a threshold of its
own at each table point. Each search must find every point's threshold, with the thresholds
rising and falling along the table, and must fail where every offset passes or none does. The
verdicts are tried just inside and just past the 1.1 push-out and the 10 percent window for
each kind, the deeper of two dips of Q decides, and the widest side state of a pulse and the
slowest of SET to Q are kept in both orders. The larger of the rise and fall setup and hold
goes to ``$setuphold`` in both orders, leakage just inside and past its 1 percent settling
fails as it should, and a missing or wrongly ported netlist fails before any run.

Two tests compare the characteriser with hand-written decks in ``tests/cases/sequential``.
At 96.6 ps and 23.4 fF, clock-to-Q and the falling transition of Q must lie within 1 and
2 percent of the deck's ``.meas``, and the internal energy within 3 percent of the supply
charge over the same window. The setup of CLR rising at 0.51636 ns on both pins is searched
by ngspice itself in a control loop to 1.5 ps, and ours must lie at most one of its 5.9 ps
steps above it, with 3 ps between the two simulations. CLR falling needs about 90 ps more at
that point.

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
