CI times
========

CI must end within 60 minutes and is planned for 45 on 2 cores. Each ngspice run has one
thread, and every search stops after a fixed count of runs. The strike bench is the largest
part: 24 runs per corner, about 11 s each, for SLICE_SET_P at tt and ss.

.. list-table:: ``bash .ci/run`` on clean clones, 8 cores (commit 2ba9b0b) and 2 cores (commit 95f58c0, under ``taskset -c 0,1``)
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores
   * - build of every cell, slice and view (``make library``)
     - 1 s
     - 2 s
   * - ``signoff run``: drc, lvs, pex, lef, original, logic, rebuilt, spec (both strike corners
       and the cell benches, which run alongside the layout checks)
     - 262 s
     - 329 s
   * - ``signoff run``: the five planted faults
     - 562 s
     - 504 s
   * - ``signoff run`` in all
     - 826 s
     - 834 s
   * - pytest (406 tests)
     - 17 s
     - 29 s
   * - ``make check`` in all
     - 844 s
     - 865 s
   * - the whole of ``.ci/run``
     - 14 min 13 s
     - 14 min 33 s

The 2-core run takes about as long as the 8-core one. The strike bench's runs follow one
another within a corner, so two corners keep two cores busy and more cores do not shorten it.
