Design review
=============

Before design work started, reviewers who read only the requirements and the plan worked
concrete cases through it. A second set of cases came
later from reading the plan and the specification again. Each row below is a failing case
that held for the plan, with its fix and the test or run that covers it. "Not built yet"
means that the part is still on ``signoff/pending`` and its covering run comes with it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - INV_MB alone has P+ in an NWell with no tie, so LU.a fails on the cell itself
       (AOI21_MB likewise)
     - blocks the first cell
     - INV_MB carries its own ntap1 on BP inside the island, off the VDD rail, strapped to
       the BP Metal2 track. The cell is four sites wide
     - ``signoff run`` drc item INV_MB (no violation, LU.a included). AOI21_MB is not
       built yet
   * - 2
     - A deaf sensor never crosses VDD/2, the bisection climbs to its top end and prints
       100, which meets the row. A stuck-high sensor prints 0.1 and passes too
     - planted fault missed
     - Both ends run first. No crossing at LET 100 prints 1000 and a crossing at LET 0.1
       prints 0, against locked rows of 0.1 to 100
     - the strike bench prints 0 and 1000 for these cases (``strike.Bisection.ends``, with
       tests in ``tests/test_strike.py``). The planted fault "INV_MB's bulk strapped to
       VDD" never reaches a strike run, because the short between BP and VDD fails LVS of
       every slice first. It is declared against lvs of SLICE10_PSBBICS_P and reported as
       caught there ("the ports BP and VDD are shorted"), with the bulk check of the
       extracted INV_MB (fault inv_mb_bulk_vdd_extracted) beside it. See row 14
   * - 3
     - Below threshold OUT has no VDD/2 crossing, so ``.meas`` fails and the whole strike
       run is void
     - correct design fails
     - A width is 0 where OUT does not cross, those measures are in the bench's may_fail,
       and width_drop and stretch_margin use only the grid LETs above threshold
     - ``tests/cases/strike/below_threshold.json`` in ``tests/test_strike.py``, and the
       signoff run itself: SLICE4 and SLICE10 do not cross at LET 1 (width 0) and the rows
       still pass
   * - 4
     - PSTR's first stage trips near 0.44 V, so SENSE measured at VDD/2 credits the
       stretcher with the input's own slope and a 1 ps margin passes a stretcher that does
       not stretch
     - check cannot fail
     - SENSE was measured at PSTR's own switching voltage, from a DC sweep on the same
       netlist and corner. Row 13 showed that this fix made the requirement unmeetable and
       let the M4/M5 exchange pass, so the locked row now takes both widths at VDD/2, and
       the switching-voltage widths are reported only
     - the strike bench's DC sweep (0.444 V at tt, 0.470 V at ss) and its reported rows
       strike_switching_margin and strike_sense_sw_let*. ``tests/test_trip_point.py``
       holds the trip-point search to a hand value on INV_MB (0.606 V simulated, 0.592 V
       from the alpha-power estimate) and on PSTR's first stage (0.450 V, 0.486 V). The
       planted fault is covered under row 13
   * - 5
     - Under a layout fault signoff probes only nets labelled in the top cell, and the
       sensor output sits two levels down, so the fault shows as a crash
     - planted fault missed
     - SENSE is a labelled port of PSBBICS_P, of every slice and of SLICE_SET_P
     - ``signoff run`` lvs items PSBBICS_P, SLICE2, SLICE4, SLICE10 and SLICE_SET_P, which
       all carry SENSE as a top-level port, and the planted fault "VG and the bulk port
       swapped", reported as caught by lvs:PSBBICS_P. The strike-bench faults are not
       built yet
   * - 6
     - Magic's extraction gives the NWell no junction to the substrate, about a third of
       BP's capacitance, so thresholds read low
     - headline figures wrong
     - The slice generator writes each island's area and perimeter, and the bench adds the
       kit's ddnwpsub diode from BP to VSS
     - ``tests/test_slice.py`` (SLICE10's island against its hand rectangle), and the
       strike bench, which reads the island figures that the slice generator writes. The
       diode adds 16.9 fF of the 34.5 fF on SLICE10's BP in the hand estimate
   * - 7
     - From LET 4 the strike current exceeds what the struck NMOS sinks, the struck
       drain's junction to BP conducts and charge loops back into BP
     - figures misread
     - The bench reports y0_peak, bp_min and the charge through M1 at each LET and flags
       forward-biased LETs
     - the strike bench flags LET 4 and above on SLICE10 (strike_forward_biased_from), and
       ``doc/strike_results.rst`` compares the charge through M1 at LET 4 with a hand
       estimate
   * - 8
     - Kit cells reach up to 0.30 um past a side edge, so a 2.04 um side margin leaves
       1.74 um of PWell, under NW.b1
     - routed DRC depends on placement
     - The side margin is NW.b1 + 0.30 um, rounded up to whole sites
     - ``signoff run`` drc item NEIGHBOURS_SLICE10 (four kit cells against both ends of a
       slice in all four flips, slices beside each other in every pairing of their ends,
       and kit rows above and below, as the slice template lists). Its first build found a
       pSD.b gap at PSTR's right edge, fixed as described in the slice template
   * - 9
     - KLayout catches an exception in a PCell's produce step and returns a cell that
       holds only the error text, so run.py wrote a file and exited 0 for bad input
     - bad input passes
     - Parameters are validated in one plain function before any cell is made, the made
       cell is checked for shapes and error text, and run.py exits non-zero without writing
     - ``tests/test_pcells.py`` and ``tests/test_run.py``: each PCell limit just past and
       at, type nokit, an empty bulk name and a garbled deck
   * - 10
     - At threshold the stretched width tends to zero, so comparing it with the latch's
       least SET pulse width says nothing
     - latch check meaningless
     - The strike bench loads OUT with ALARM_LATCH and finds the least LET that sets Q,
       which must lie within 2 percent of threshold_let_N
     - the strike bench's rows latch_threshold_ratio_n2, _n4 and _n10 (0.98 to 1.02) on the
       extracted latch: 1.0185, 1.0147 and 1.0090 at tt and ss (``doc/strike_results.rst``).
       With 0.84 um SET devices SLICE2 gave 1.0223, because the latch loads OUT, so the SET
       gates were made smaller (see the cell notes, ALARM_LATCH)
   * - 11
     - The platform grid has only followpins and top-metal stripes, and the halo cuts the
       rows around a macro, so nothing reaches the slice's rails
     - routed block unpowered
     - The block has its own PDN script with a macro grid to supply pins above Metal3, and
       the flow checks every supply net before routing
     - bulk_monitor's own PDN script (``block/pdn.tcl``) with a grid over the slice, and
       ``check_power_grid`` on VDD and VSS before placement (``block/post_pdn.tcl``), which
       found every shape of both nets connected. signoff's routed LVS of the block (627
       devices match) is what proves the slice powered, because the slice's rails also meet
       the followpins of the kit rows beside it (``doc/bulk_monitor.rst``)
   * - 12
     - The CI budget was set for 8 cores. On 2 cores, with one thread per ngspice run, it
       reaches about 150 minutes
     - CI fails on every landing
     - The budget is set for 2 cores from counted runs, and each planted fault is caught
       by the shortest run that sees it
     - ``doc/ci_times.rst``: one strike bench corner is 24 ngspice runs of one thread each,
       the characterisation is 84 runs, and the whole CI time on 2 cores (14 min 39 s with
       the views, commit c49da7c)

Second review
-------------

These cases were found by reading the plan and the specification. Each holds for the plan
as written. Where the part is built, the case has a bench. Where it is not, the case has a
row on ``signoff/pending`` whose reason states the rule that the part must meet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no strike, all ten inputs of SLICE10 rise together and ten PMOS drains fall
       by 1.2 V. Through about 1 fF of junction each, that pulls some 12 fC out of BP
       (LET 0.55), so a sensor with a threshold of 0.3 meets every row and still raises an
       alarm on ordinary switching
     - false alarms
     - A bench with no strike switches every monitored input together, in both directions
       with fast edges, at tt and ss. OUT must stay below VDD/2 and, once the latch exists,
       Q must stay low
     - the quiet-switching bench of every slice and of SLICE_SET_P at tt and ss (rows
       sliceN_quiet_out). With the paper's sizing OUT peaks at 1.7 mV and SENSE at 18 mV
       on SLICE10 at tt, so the case does not fail as built. With an ALARM_LATCH on every OUT
       (row quiet_latch_q), Q peaks at 11.7 uV at tt and 10.3 uV at ss on the extracted latch
   * - R2
     - The flow buffers top-level inputs, and a kit buffer drives the 0.8 V VG bias to
       1.2 V. M3 then sinks about twice its current and the threshold rises, while DRC and
       LVS both pass
     - weak strikes missed
     - Port buffering is off for VG and its net is dont_touch. The final netlist is checked
       for a direct path from the block pin to the slice's VG and for no kit cell on it
     - ``block/pre_floorplan.tcl`` sets the net vg dont_touch, and ``python -m
       mesa_bulk.netlist`` finds only the port and u_slice/VG on it in the routed netlist
       (``tests/test_netlist.py``, with a buffered, a loaded and an open vg among its cases)
   * - R3
     - A strike just after the latch is cleared sets Q again before the synchroniser sees
       a 0, so no rising edge is counted, CLR never pulses again and every later strike is
       lost
     - counter locks up
     - Count the rising edge of the synchronised Q and hold CLR until that Q returns low.
       The dead time in which strikes merge is documented
     - bulk_monitor's RTL testbench (``tests/test_block.py``) with a second strike in the
       first strike's cycle and in each of the 8 after it, a strike during reset and a
       strike held over five edges, each followed by one more strike that must count. The
       dead time is 3 cycles, as the handshake's edge-by-edge sequence gives it. The planted
       fault one_cycle_clear makes CLR a one-cycle pulse and is caught by the no-lock-up
       test
   * - R4
     - Just above threshold OUT only just passes VDD/2 and its width is near 0 ps, while
       SENSE is clearly wider. The stretch row samples only LET 1, 2, 4, 10, 60 and 100, so
       the negative margin there is never reported
     - requirement missed unseen
     - The margin is also measured at 1.01, 1.03 and 1.1 times each threshold, inside the
       locked stretch_margin row
     - the locked row stretch_margin at tt and ss, which takes those three points with the
       grid LETs. With both widths at VDD/2 (row 13) the least margin is 197.5 ps at tt and
       321.6 ps at ss, at 1.01 times SLICE2's threshold

After the first cells landed
----------------------------

The landed library was set up again from a clean clone, its strike figures were simulated a
second time with independent decks, and the plan was read again. The rows keep the numbers
of that review. Its later findings come with the parts that they concern.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With SENSE at PSTR's switching voltage, OUT is narrower than SENSE at 1.01 times
       every threshold (-69 ps on SLICE2 at tt), because OUT's width falls to zero at
       threshold while SENSE has already spent a finite time above 0.44 V. The same measure
       let the M4/M5 exchange pass, because the exchange raises the switching voltage
     - requirement unmeetable, planted fault missed
     - stretch_margin takes OUT and SENSE both at VDD/2, over the grid LETs above threshold
       and at 1.01, 1.03 and 1.1 times it. The switching-voltage widths are reported rows.
       A one-run bench at LET 10 (row stretch_margin_let10) carries the M4/M5 fault
     - the locked row stretch_margin, met at 197.5 ps (tt) and 321.6 ps (ss), and the
       planted fault pstr_m4_m5_swap, caught by spec:stretch_margin_let10 (-48.4 ps at tt
       against 485.3 ps for the correct stretcher on SLICE10). The width-relation check
       (fault pstr_m4_m5_swap_relations) catches it as well
   * - 14
     - The bulk-strap fault was declared against spec:threshold_let_n10, but the short
       between BP and VDD fails LVS of SLICE2, SLICE4, SLICE10 and SLICE_SET_P, so no
       strike run starts and the fault was listed as a tool limit
     - planted fault declared against the wrong check
     - The fault is declared against lvs of SLICE10_PSBBICS_P, and the bulk check of the
       extracted INV_MB stays beside it
     - the planted faults inv_mb_bulk_vdd (caught by lvs:SLICE10_PSBBICS_P, "the ports BP
       and VDD are shorted") and inv_mb_bulk_vdd_extracted (caught by ``python -m
       mesa_bulk.bulk``)
   * - 15
     - On a fresh machine with an empty HOME, ``make`` ran pip with --no-build-isolation
       and stopped at "invalid command 'bdist_wheel'". CI did not see it, because it
       installed the package itself and ``make check`` does not call ``make``
     - a new user cannot start
     - ``make`` installs with pip's build isolation, and .ci/run runs exactly ``make`` and
       ``make check`` with an empty HOME after checking the tools
     - ``bash .ci/run`` on a clean clone, with the times in ``doc/ci_times.rst``
   * - 17
     - For ALARM_LATCH's setup of CLR falling, hold of CLR rising and removal of SET, a
       passing point leaves Q at 1, so a push-out rule has no clock-to-Q to compare with,
       every trial passes, and the bisection reports its own search limit
     - Liberty constraints wrong
     - Those three kinds pass while Q stays within 10 percent of VDD for 2.5 ns after the
       last edge, the other three by the push-out rule, on the kit's 4 x 4 constraint
       template. The first run of a search holds both ends, and a low end that passes or a
       high end that fails stops it with an error
     - ``tests/test_sequential.py``: every kind on a made-up latch with its points in both
       orders, a kind that never fails and one that never passes (both refused), and the
       push-out and held window just inside and past their limits. The setup of CLR rising
       and the clock-to-Q are compared with hand-written ngspice decks
       (``tests/cases/sequential``), and signoff's arcs check runs one point of each table at
       tt and ss
   * - 18
     - With three extracted latches in every strike run, and the M4/M5 fault judged on the
       whole bench, the strike bench and the faults grow to at least 22 minutes on 2 cores,
       and CI heads past 45 minutes
     - CI budget
     - The latches join only a 7-run bracket of 3 percent around each threshold, after the
       25 runs of the main search, and the M4/M5 fault has its own one-run row
     - the strike bench's run counts and times in ``doc/strike_results.rst`` (32 runs per
       corner), and the whole CI on 2 cores in ``doc/ci_times.rst``
   * - 19
     - With CLK and CLR held low, ngspice's operating point can start ALARM_LATCH with Q
       high, so the latch threshold prints 0 and the quiet bench reports Q high by accident
     - latch rows pass or fail at random
     - Every latch run clears first (CLR high and one CLK pulse), then holds CLK and CLR low,
       and fails if Q is above VDD/10 just before the strike or the first input edge
     - ``tests/test_strike.py`` (Q at 0.119 and 0.121 V before the strike and before the
       inputs switch), and the latch rows at tt and ss. At ss the operating point starts the
       latch with Q high. A clearing CLK pulse of 0.3 ns left the extracted latch, with a
       weaker slave SET NOR, at 0.98 V and the run failed, so the pulse is now 1 ns
   * - V1
     - The slices' BP capacitance in Liberty leaves out the island's well diode, 16.9 fF
       more on SLICE10 at 1.2 V (Strike results)
     - figure misread
     - Characterisation and views says so under Characteriser
     - no test: a change to the documents

Routed block
------------

bulk_monitor was built from the plan's Routed block section, with the four fixes that a
trial outside the project had needed. Its first runs found two more faults, which the rows
B1 and B2 record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A LEF that obstructs Metal1 to Metal4 over the whole slice leaves the router no way
       into pins below Metal4, and a trial route warned that no track crosses the centre of
       Y0 to Y9 or OUT (DRT-0419)
     - routed block cannot finish
     - The slice's LEF obstructs its drawn metal only. The pins' centres are not on the
       grid yet
     - detailed routing of bulk_monitor with no violation (the flow stops otherwise) and
       signoff's routed DRC. DRT-0419 still comes for Y0 to Y9 and OUT, so the pending row
       ``block:pin_access`` stays until those pins move
   * - 20
     - The platform's TopMetal1 straps are 2.2 um wide at a 75.6 um pitch, so a slice
       placed by y alone misses them at most x positions and its supply floats
     - routed block unpowered
     - ``block/macro_placement.tcl`` fixes x and y, with a grid over the slice
     - ``check_power_grid`` on VDD and VSS in the flow, and signoff's routed LVS
   * - 34
     - ABC's Liberty reader asserts on the slices' SENSE and OUT, outputs with no function
     - routed block cannot start
     - INV_MB, PSTR and the slices are in the flow's DONT_USE_CELLS. dont_use in our
       Liberty is not built yet
     - the flow's synthesis in ``make``, and ``tests/test_netlist.py``, which fails on any
       of our cells in the netlist beyond the slice and the latch
   * - 35
     - A 0.6 um Metal4 stripe cannot take a TopVia1 cut, and check_power_grid passed even
       with no via in the slice's grid
     - slice unpowered while a check passes
     - Two Metal5 stripes in the slice's grid take its Metal4 stripes to the TopMetal1
       strap. The slice sits at the core's corner plus 76 sites and two row pairs. The
       Metal4 stripes are now 0.70 um wide, so each rail crossing takes two cuts at every
       level from Via1 to Via3
     - signoff's routed LVS (627 devices match)
   * - B1
     - Every cell's GDS named its PCell variants ``tap_strip``, ``tap_strip$1`` and so on.
       The flow read the latch's and the slice's files into one layout, where the names
       met, so the block held the latch with the slice's tap strips and the slice with
       wrong NWell. The kit's DRC then reported NW.c, NW.d, NW.e and NW.f at the slice's
       edge
     - routed block wrong
     - Every generator prefixes its PCell variants with the cell's name before writing
       (``ALARM_LATCH_tap_strip$1``). Kit cells in the fixtures keep their names
     - signoff's routed check (items uses/ALARM_LATCH and uses/SLICE10_PSBBICS_P, "as now
       drawn"), and ``tests/test_gds_names.py``: no two library files share a subcell, and
       the two block cells keep every shape when merged in either order
   * - B2
     - ``place_macro`` without ``-exact`` moved the slice up by 0.11 um to put more of its
       pins on tracks, so its VSS taps no longer lay on the kit rows' taps (pSD.a, pSD.d,
       Act.b and CntB.a1 in the kit's DRC)
     - routed DRC fails
     - The slice is placed with ``-exact``
     - signoff's routed DRC, no violation

Audit of the measurement code
-----------------------------

Our own checks and measurements were read again with small inputs (strike.py, hand.py,
relations.py, schematic.py, bulk.py, tech.py and their tests, at commit e091ff7). Each row is
an input that passed and should not have. The input is kept as a case in ``tests/cases`` and
fails now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The width-relation check found M4 to M7 by name. Pull-downs named the wrong way
       round, an extra 4 um PMOS beside M4, and a flat PSBBICS_P with M4 and M5 exchanged
       (N/A, exit 0) all passed
     - check fooled
     - Devices take their roles from their connections, parallel widths add, a stray device
       on N1 or Y fails, and a stretcher drawn flat is found as two inverters in series
       from a port
     - ``tests/cases/relations/names_swapped.spice``, ``extra_parallel_m4.spice`` and
       ``flat_psbbics_p_swap.spice`` in ``tests/test_relations.py``, and the planted fault
       pstr_m4_m5_swap_relations
   * - A2
     - ``pulse_width`` measured the first pulse only, read 1 ns for a second rise after the
       fall and 0 for a waveform high throughout. The meas cross-check used rise=1 and
       fall=1, so it agreed
     - figure wrong, unseen
     - A waveform must start below the level and cross it once each way. The meas side
       takes the first and last crossings and the start value and fails the same way
     - ``tests/cases/strike/pulse_second_rise.json`` and ``pulse_high_throughout.json``,
       and an ngspice run of both measures on one and two pulses
   * - A3
     - With max and min exchanged in the figure code, every test still passed, because no
       test ran ``corner()``
     - checks untested
     - A fake bench runs ``corner()`` without ngspice, with unequal values in both orders for
       every worst-case pick. The charge test integrates the source's EXP waveform
     - the planted bugs in ``tests/cases/strike/mutations``, each applied to a copy and
       failing the fake-bench tests
   * - A4
     - The threshold bracket only struck at threshold / 1.02, which the bisection had
       already seen quiet, so it could not fail
     - check cannot fail
     - A second run strikes at the reported threshold, where OUT must pass VDD/2
     - ``tests/cases/strike/mutations/bisection_reports_low.patch`` (figure 0), and the
       same with only SLICE10 reported low
   * - A5
     - No forward-biased LET read as LET 0. The widening LET was the first tested LET with
       a margin, so margins of +4.75, -3.25 and +49.75 ps gave 1.01 times the threshold
     - figure misread
     - 1000 means never. Widening starts at the least tested LET from which every tested
       margin holds
     - ``tests/cases/strike/near_margins.json`` (1.1 times the threshold)
   * - A6
     - The hand values took M1's width without m and chose M3's narrow-channel threshold
       by total width, so M1 at 0.6 um x 2 gave 0.633 V and M3 at 0.15 um x 8 gave
       192.5 uA. The BP capacitance estimate ignored m as well
     - hand check off for a re-sized cell
     - Width is w x m, the narrow threshold goes with the finger width, and a ratioed
       mirror is refused
     - ``tests/cases/hand/bbics_p_m1_m2.spice`` (0.558 V), ``bbics_p_m3_m8.spice``
       (162.3 uA) and ``tests/cases/strike/bp_netlist_m2.spice``
   * - A7
     - The crosscheck took the first row of values.csv, so a schematic row of 22.0 uA ahead
       of a layout row of 60.0 uA passed
     - check fooled
     - Only netlist=layout rows count, and a missing column or a second layout row fails
     - ``tests/cases/hand/schematic_first.csv`` and ``layout_first.csv``
   * - A8
     - A second PMOS written SG13_LV_PMOS with its bulk on VDD passed the bulk check
     - check fooled
     - Model names are matched without regard to case, and a device the check does not
       know fails
     - ``tests/cases/bulk/second_pmos_upper_case.spice`` and 16 more cases in
       ``tests/test_bulk.py``
   * - A9
     - With PSTR's M6 at 12 um in 5 fingers the generator drew Y shorted to VDD, and only
       LVS caught it. Other generators' messages did not name the device that did not fit
     - bad input drawn
     - Every generator checks each device against its own fit limits first and refuses
       with the cell, the device and the limit (the size limits in the cell notes). PSTR's
       well keeps a floor of 1.61 um, because narrow NMOS rows lowered it within NW.d of a
       kit cell at the right edge
     - ``tests/cases/cells/pstr_m6_12u.spice`` and a case just past each limit in
       ``tests/test_cells.py``. A PSTR with 0.76 um NMOS fingers fails NW.d in the
       NEIGHBOURS_SLICE10 DRC without the floor and passes with it (``signoff run --only
       drc`` on a patched copy)
   * - A10
     - The kit-neighbour fixture had no MY kit cell in the lower row or MX in the upper
       row beside a slice, and no slice beside another
     - routed DRC depends on placement
     - The fixture holds every flip of the kit cells at both ends and slices abutted in
       every pairing of their ends (see the slice template)
     - ``signoff run`` drc, lvs and pex items NEIGHBOURS_SLICE10, and
       ``tests/test_neighbours.py``. Building it showed that 12 of 16 sensors in the
       rest-current bench had a floating VG (ngspice's parameter substitution on a long
       line), fixed by naming the node vgate, and the bound is now 200 nA
