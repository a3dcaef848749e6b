Strike results
==============

The strike bench (``python -m mesa_bulk.strike``) runs as the ``strike`` bench of
``signoff run`` on the netlist of SLICE_SET_P that ``signoff extract`` writes, so every
figure below is post-layout. All figures here come from one ``signoff run`` on a clean
clone of commit ae4dc4a (8 cores), read from that run's
``build/signoff/mesa_bulk/spec/values.csv`` and the figures that the bench printed to its
``command.log`` at each corner. A second ``signoff run`` on a clean clone of commit 6fa2405,
which added the run at each threshold, gave the same figures. The paper's Spectre figures
are given for comparison only and are never pass marks.

Bench
-----

Each slice of SLICE_SET_P has its inverters chained, the first input held high and the
last output loaded with one INV_MB. VDD is 1.2 V, VG 0.8 V and the temperature 27 C. The
strike is the paper's double exponential (tau_rise 10 ps, tau_fall 100 ps, 21.735 fC per
MeV cm2/mg), one EXP current source from BP into Y0, which is the drain of the off PMOS of
the first inverter. Each slice also gets the kit's ddnwpsub diode from BP to VSS with the
island's drawn area and perimeter, because Magic's extraction leaves that junction out.
The largest time step is 1 ps and the run ends at 6 ns.

One run strikes all three slices, each at its own LET, so a search step costs one run for
all three. A corner takes 25 single-threaded ngspice runs of about 11 s each, and then 7
runs of about 18 s with a latch on every OUT:

.. list-table::
   :header-rows: 1

   * - Runs
     - Purpose
   * - 1
     - DC sweep of each stretcher with SENSE forced, for its switching voltage
   * - 2
     - both ends, LET 0.1 and 100 (0 when OUT already passes at 0.1, 1000 when it never does)
   * - 11
     - bisection in log(LET), closing the bracket to 0.34 percent
   * - 6
     - the grid LETs 1, 2, 4, 10, 60 and 100, for widths, margins and the second measurements
   * - 2
     - each slice at its threshold divided by 1.02, which must stay quiet, and at its
       threshold, where OUT must pass VDD/2
   * - 3
     - each slice at 1.01, 1.03 and 1.1 times its threshold, for the margin just above it
   * - 7
     - the latch threshold, with an ALARM_LATCH on every OUT (see below)

A second bench, ``strike_let10`` (``python -m mesa_bulk.strike --let 10``), is one run with
every slice at LET 10. It gives the stretch margin at VDD/2 of each slice on its own, so that
the planted M4/M5 exchange is judged on one run instead of the whole search.

Threshold LET
-------------

.. list-table:: Least LET (MeV cm2/mg) at which OUT passes VDD/2
   :header-rows: 1

   * - Slice
     - tt
     - ss
     - Paper (Spectre, Table 1)
   * - SLICE2
     - 0.961
     - 0.896
     - 1.0 for this sizing
   * - SLICE4
     - 1.111
     - 1.046
     -
   * - SLICE10
     - 1.563
     - 1.491
     -

The threshold rises with the number of monitored inverters by at least 15.6 percent per step
at tt (16.8 at ss). The paper's table gives a single threshold of 1.0 for this sizing, and its
curves of threshold against the number of inverters are figures that the text copy does not
hold.

Output width
------------

.. list-table:: OUT width at VDD/2 (ps); 0 where OUT does not pass VDD/2
   :header-rows: 1

   * - LET
     - SLICE2 tt
     - SLICE4 tt
     - SLICE10 tt
     - SLICE2 ss
     - SLICE4 ss
     - SLICE10 ss
   * - 1
     - 381
     - 0
     - 0
     - 878
     - 0
     - 0
   * - 2
     - 994
     - 1010
     - 992
     - 1418
     - 1439
     - 1460
   * - 4
     - 1092
     - 1119
     - 1193
     - 1519
     - 1559
     - 1663
   * - 10
     - 1189
     - 1216
     - 1295
     - 1616
     - 1658
     - 1779
   * - 60
     - 1373
     - 1402
     - 1483
     - 1800
     - 1843
     - 1969
   * - 100
     - 1427
     - 1456
     - 1539
     - 1854
     - 1898
     - 2025

The width never falls with LET (width_drop 0 at both corners). The paper reports a rise of
620 to 800 ps over LET 1 to 100 for up to ten inverters, and up to 200 ps more at ss than at
tt. Here SLICE10 rises by 547 ps from LET 2 (its first grid LET above threshold) to 100 at
tt, and ss is about 420 to 500 ps wider than tt. Unlike the paper, our width still grows a little
with the number of inverters above LET 4.

Stretcher
---------

The stretch margin is OUT's width less SENSE's width, both taken at VDD/2, which is the
paper's own comparison of the sensor with and without the stretcher. A SENSE pulse that
never reaches VDD/2 has width 0. The locked row takes the least margin over the grid LETs
above each slice's threshold and at 1.01, 1.03 and 1.1 times that threshold, and it must be
at least 1 ps. It is 197.5 ps at tt and 321.6 ps at ss, both at 1.01 times SLICE2's
threshold.

.. list-table:: OUT width less SENSE width, both at VDD/2 (ps), just above each threshold
   :header-rows: 1

   * - LET / threshold
     - SLICE2 tt
     - SLICE4 tt
     - SLICE10 tt
     - SLICE2 ss
     - SLICE4 ss
     - SLICE10 ss
   * - 1.01
     - 197.5
     - 225.3
     - 313.7
     - 321.6
     - 379.0
     - 490.0
   * - 1.03
     - 337.7
     - 371.5
     - 468.8
     - 532.7
     - 591.6
     - 734.1
   * - 1.1
     - 553.9
     - 607.1
     - 730.2
     - 641.9
     - 717.6
     - 931.8

.. list-table:: SENSE width at VDD/2 and at the switching voltage (ps), SLICE10, with OUT at VDD/2
   :header-rows: 1

   * - LET
     - OUT tt
     - SENSE tt
     - SENSE at 0.444 V, tt
     - OUT ss
     - SENSE ss
     - SENSE at 0.470 V, ss
   * - 2
     - 992
     - 487
     - 653
     - 1460
     - 710
     - 890
   * - 4
     - 1193
     - 708
     - 835
     - 1663
     - 931
     - 1084
   * - 10
     - 1295
     - 810
     - 936
     - 1779
     - 1046
     - 1197
   * - 60
     - 1483
     - 998
     - 1125
     - 1969
     - 1236
     - 1386
   * - 100
     - 1539
     - 1054
     - 1180
     - 2025
     - 1292
     - 1443

The stretcher's switching voltage, from the DC sweep on the same netlist, is 0.444 V at tt
and 0.470 V at ss. SENSE measured there is 125 to 180 ps wider than at VDD/2, and that
measure is kept as a reported figure (rows strike_switching_margin and
strike_sense_sw_let*). Taken that way, the stretcher shortens the pulse just above
threshold, because OUT only just reaches VDD/2 while SENSE has already spent a few hundred
picoseconds above the low switching point:

.. list-table:: OUT width at VDD/2 less SENSE width at the switching voltage (ps), reported only
   :header-rows: 1

   * - LET / threshold
     - SLICE2 tt
     - SLICE4 tt
     - SLICE10 tt
     - SLICE2 ss
     - SLICE4 ss
     - SLICE10 ss
   * - 1.01
     - -68.8
     - -61.3
     - -29.2
     - -49.7
     - -25.9
     - -0.3
   * - 1.03
     - 55.7
     - 71.5
     - 117.5
     - 139.5
     - 171.2
     - 237.2
   * - 1.1
     - 246.1
     - 269.1
     - 321.3
     - 415.8
     - 455.2
     - 551.4

Measured that way, widening starts between 1.01 and 1.03 times the threshold (SLICE10 from
LET 1.61 at tt against a threshold of 1.56, row strike_widening_n10). The first plan used
this measure for the required behaviour, which no sizing of a two-inverter stretcher can
meet just above threshold, and under which the planted M4/M5 exchange passed.

The one-run bench at LET 10 gives these margins at VDD/2, with the correct stretcher and with
the planted M4/M5 exchange (the fault's own run in the same ``signoff run``, and one run of
``signoff sim ... strike_let10`` on a patched copy for the per-slice values):

.. list-table:: OUT width less SENSE width at VDD/2, LET 10 (ps)
   :header-rows: 1

   * - Slice
     - correct tt
     - correct ss
     - M4/M5 exchanged tt
     - M4/M5 exchanged ss
   * - SLICE2
     - 438.3
     - 656.4
     - -24.5
     - 33.5
   * - SLICE4
     - 449.5
     - 674.6
     - -30.8
     - 29.7
   * - SLICE10
     - 485.3
     - 732.7
     - -48.4
     - 19.9

The row stretch_margin_let10 (at least 1 ps) catches the exchange at tt. At ss the exchanged
stretcher still widens the pulse by some 20 to 34 ps at LET 10, so that corner alone would
not catch it there. The whole strike bench on the same patched copy (``signoff sim ...
strike``) gives a locked stretch_margin of -286 ps at tt and -391 ps at ss, just above the
thresholds, so the locked row fails at both corners. That longer run is not part of CI.

Latch threshold
---------------

At threshold OUT only just reaches VDD/2, so whether a strike is counted is decided by the
ALARM_LATCH that OUT sets. Once the main search has found the thresholds, the strike bench
puts a latch on every OUT (SET is OUT, and the three latches share CLK and CLR) and finds, for
each slice, the least LET that leaves Q set. The 25 runs of the main search carry no latch.

Every latch run starts with a clear. CLR is high from the start, CLK is high from 0.1 to
1.1 ns, CLR falls at 1.2 ns, and the strike comes at 1.5 ns with CLK and CLR low. The run
fails if a Q that it judges is above VDD/10 at the strike. The clear matters: at ss the
operating point starts the latch with Q high. With a CLK pulse of 0.3 ns the extracted latch
at ss, with both PMOS of its slave SET NOR at 0.42 um, still held Q at 0.98 V when the strike
came, and the run failed (the same spec run on commit d694d8f). A latch counts as set when Q is above VDD/2 at the end of the run, 3 ns
after the strike. The run fails when Q ends between VDD/10 and VDD/2, or when OUT is not
back below VDD/10 by then.

Each slice is bisected between 0.97 and 1.03 times its threshold_let_N, both ends first and
then five halvings in log(LET), so the three slices take 7 runs and each bracket closes to
0.19 percent. The latch threshold is the least tested LET that set Q. Its ratio to
threshold_let_N must lie between 0.98 and 1.02 (rows latch_threshold_ratio_n2, _n4 and
_n10). Where 0.98 falls inside the last bracket, the ratio is taken at the bracket's low end,
so that a ratio the search cannot place on one side of the limit fails. A latch that is set
already at 0.97 times the threshold prints 0, and one that is still clear at 1.03 times
prints 1000, as does a slice whose own threshold is 0 or 1000. Because the bracket is a
fixed grid in log(LET), the ratios fall on the same grid points at both corners.

The figures below are from ``signoff run signoff/mesa_bulk.toml --only spec -j 3`` on commit
2976057, with the extracted latch.

.. list-table:: Least LET (MeV cm2/mg) that sets ALARM_LATCH, extracted latch
   :header-rows: 1

   * - Slice
     - threshold tt
     - latch tt
     - ratio tt
     - threshold ss
     - latch ss
     - ratio ss
   * - SLICE2
     - 0.961
     - 0.979
     - 1.0185
     - 0.896
     - 0.912
     - 1.0185
   * - SLICE4
     - 1.111
     - 1.128
     - 1.0147
     - 1.046
     - 1.061
     - 1.0147
   * - SLICE10
     - 1.563
     - 1.577
     - 1.0090
     - 1.491
     - 1.504
     - 1.0090

The latch loads OUT, so SLICE2, whose OUT pulse is the weakest near threshold, sets the
sizes. With 0.84 um SET devices in both of the latch's NORs, SLICE2's ratio was 1.0223 at
both corners (the same spec run on commit 3f2d456), over the limit. Trials outside CI bisected
SLICE2's latch threshold at tt in seven runs of the second-simulation deck below, on schematic
variants of the latch. It fell from 0.979 to 0.974 when the master's SET devices went to the
least width and the slave's SET PMOS to 0.42 um, and by less than 0.1 percent more for any
further change tried (wider SET pull-downs, a smaller output inverter, weaker feedback NMOS,
a wider feedback PMOS).

In this run the strike bench took about 6.5 minutes a corner, both corners side by side with
other work on the machine. Each latch run takes about 20 s.

Quiet latch
-----------

The ``strike_quiet_latch`` bench (``python -m mesa_bulk.strike --quiet-latch``) clears the
latches in the same way and then switches all 16 monitored inputs of SLICE_SET_P together,
up at 1.5 ns and down at 3.5 ns with 10 ps edges. As in the quiet-switching benches, the
monitored outputs are unloaded and BP has no well diode, which leaves BP at its lightest. The
run fails unless every monitored output has switched both ways. Q is taken from the first
input edge on and must stay below 0.12 V (row quiet_latch_q). The same run as above gave:

.. list-table:: Highest Q and OUT while every monitored input switches
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Q (quiet_latch_q_v)
     - 11.7 uV
     - 10.3 uV
   * - OUT (quiet_latch_out_v)
     - 0.95 mV
     - 0.93 mV

The run takes 19 s per corner.

Second measurements
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Result
   * - charge of the source
     - scipy's trapezoid integral of the current that ngspice reports through each source,
       against Q; the closed form is held to Q in ``tests/test_strike.py``
     - 0.0018 percent at both corners (limit 1 percent)
   * - stretch margin at VDD/2, SLICE10 at tt
     - a second simulation of the extracted SLICE_SET_P with independent decks, from the
       second round of the design review
     - 313.7 against 313 ps at 1.01 times the threshold, 730.2 against 730 ps at 1.1
       times, and 485.3 against 485 ps at LET 10. The one-run bench at LET 10 gives the
       same widths as the grid run at LET 10
   * - OUT width and SENSE width at VDD/2 and at the switching voltage
     - numpy on the raw waveform against ngspice's meas in the same run, in every grid and
       near run
     - 0.0009 ps at most
   * - threshold
     - one run at each threshold divided by 1.02 and one at each threshold
     - every slice stays below VDD/2 in the first and passes it in the second
   * - latch threshold of SLICE2 at tt
     - one run at 0.99 and one at 1.01 times it, from a deck written apart from the bench
       (``tests/test_strike.py``), with SLICE2 struck alone at 2 ns after its own clear
     - Q stays at 0 V in the first and is set to 1.2 V in the second (``make check``)
   * - threshold of SLICE10
     - first-order hand value: the charge that pulls BP down far enough for M1 to carry
       the trip current
     - 0.885 estimated against 1.563 (tt) and 1.491 (ss), within the factor of two
   * - loop-back at LET 4
     - hand value of the charge kept out of BP by the struck NMOS
     - 70 fC estimated against 40 fC through M1 (tt)

The hand threshold takes BP's capacitance as 34.5 fF: 6.6 fF of extracted wiring, 4.1 fF of
M1 and M2 gate (TGOXPW 2.65 nm), 6.8 fF of the INV_MB and M1 junctions on BP (CJUNCTIONP
0.85 fF/um2) and 16.9 fF of the well diode at 1.2 V (from ddnwpsub's own parameters). The
trip current is 20.3 uA (the BBICS_P hand value), at which M1 needs 0.558 V of VSG
(PMOS alpha-power law on the process specification's targets). That gives 19.2 fC, or
LET 0.885. The real threshold is higher because M1 must carry more than the trip current
for long enough to charge SENSE to the stretcher's switching voltage, which the first-order
value leaves out.

From LET 4 on, Y0 rises more than a junction drop above BP (2.0 V against 0.32 V at
LET 100), so the struck drain's junction carries part of the strike back into BP. At LET 4
the peak strike current is 0.67 mA against about 0.36 mA that the struck NMOS sinks (IDSN013
for 0.74 um), and the hand estimate keeps 70 fC of the 87 fC out of BP. The charge through
M1 is 40 fC. The difference is larger than the loop-back alone, because BP falls to 0.33 V,
0.87 V below VDD, and the source junctions of the monitored PMOS then feed BP from VDD
without passing M1. The sensed charge therefore saturates (49 fC at LET 10, 71 fC at
LET 100) while the strike charge grows forty-fold.
