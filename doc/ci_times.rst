CI times
========

CI must end within 60 minutes and is planned for 45 on 2 cores. Each ngspice run has one
thread, and every search stops after a fixed count of runs. The strike bench is the largest
part: 25 runs per corner, about 11 s each, for SLICE_SET_P at tt and ss. Each planted fault
is judged on the shortest check that sees it, so the M4/M5 exchange needs one strike run per
corner (row stretch_margin_let10) and the bulk strap only LVS of SLICE10.

.. list-table:: ``bash .ci/run`` on clean clones of commit 23e3a9b, 8 cores and 2 cores (``taskset -c 0,1``)
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores
   * - ``make`` (pip install with build isolation, and the build of every cell, slice and view)
     - 12 s
     - 11 s
   * - ``make check``: fresh build of every cell, slice and view
     - 2 s
     - 3 s
   * - ``signoff run``: spec (both strike corners, the LET 10 run and the cell benches,
       alongside the layout checks)
     - 277 s
     - 321 s
   * - ``signoff run``: the five planted faults
     - 28 s
     - 33 s
   * - ``signoff run`` in all
     - 307 s
     - 355 s
   * - pytest (773 tests)
     - 59 s
     - 108 s
   * - ``make check`` in all
     - 368 s
     - 466 s
   * - the whole of ``.ci/run``
     - 6 min 21 s
     - 7 min 58 s

The 2-core run is only a little slower than the 8-core one. The strike bench's runs follow
one another within a corner, so two corners keep two cores busy and more cores do not
shorten it. The planted faults took 562 s before each was moved to its shortest check.
