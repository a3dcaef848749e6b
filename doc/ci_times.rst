CI times
========

CI must end within 60 minutes and is planned for 45 on 2 cores. Each ngspice run has one
thread, and every search stops after a fixed count of runs. The strike bench is the largest
part: 24 runs per corner, about 11 s each, for SLICE_SET_P at tt and ss.

.. list-table:: ``bash .ci/run`` on a clean clone of commit 2ba9b0b, 8 cores
   :header-rows: 1

   * - Step
     - Time
   * - build of every cell, slice and view (``make library``)
     - 1 s
   * - ``signoff run``: drc, lvs, pex, lef, original, logic, rebuilt
     - under 1 minute
   * - ``signoff run``: spec, with both strike corners and the cell benches
     - 262 s
   * - ``signoff run``: the five planted faults
     - 562 s
   * - ``signoff run`` in all
     - 826 s
   * - pytest (406 tests)
     - 17 s
   * - ``make check`` in all
     - 844 s (14 min 13 s for the whole of ``.ci/run``)
