.. ===================================================================
.. budget.rst  CI time budget of the Apsis library
.. ===================================================================

================
Apsis CI budget
================

1 Budget
========

CI must end within 60 minutes on a machine with 2 cores, with the whole
library built: ten cells, four configurations and four routed blocks. The
shares are those of section 8 of "Apsis architecture". The measured column
comes from ``taskset -c 0,1 bash .ci/run`` on a fresh clone of main with an
empty HOME and CI=true, run on 2026-12-21 at commit "Documents: the block
under mismatch, the input pair's threshold term, the order of events in
carry4, the models wired as carry4, EN to DONE's conditions", with all
four central cells laid out, sap_drv_x1 and dly_se_x1 characterised at
four corners, with points whose output edge is too coarse run again, and
the carry4 bench once a corner at four corners. It took 1215 s (20 min 15
s) and exited 0 with SIGNOFF OPEN. The apt step did not run because every
package was already installed, and no other job ran on cores 0 and 1.
Step times are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Step
     - Share
     - Measured
     - What the measured run covered
   * - install (apt, PyPI z3-solver) and build of apsis
     - 5 min
     - 34 s
     - make deps 5 s, make apsis 29 s; no apt install
   * - unit tests, enumeration, test-case layouts and their drawn checks
     - 3 min
     - 132 s
     - make unit 55 s, make test-minmax 2 s, make enum 0 s, make routes
       75 s (34 cases laid out, 33 checked, the table with the four
       library cells' figures compared with the committed one)
   * - layout of the ten cells
     - 2 min
     - 58 s
     - make cells: sap_drv_x1, sap_ptn4, dly_se_x1 and sap_bsa_x1, one
       process a cell, ahead of the tests, whose channel cases read its
       placements and routings
   * - characterisation, ten cells at four corners
     - 13 min
     - 168 s
     - make extract 2 s; make lib 156 s (sap_drv_x1 and dly_se_x1, 375 of
       400 points run a second time with a grid over a coarse output
       edge); make char-hand 10 s
   * - four blocks through the OpenROAD flow
     - 6 min
     - not built
     -
   * - ``signoff run`` of saptl, with its four faults and the carry4 bench
       at four corners, and the second calculations
     - 14 min
     - 823 s
     - signoff 799 s, with the logic check 423 s, the arcs check 445 s
       and the spec check 500 s side by side, then the faults 299 s
       (gp_swap, poly_spacing, se_early and min_arc planted and caught;
       se_early runs the carry4 bench at ss_0p27V_m40C alone); make
       second-sim 19 s; make carry4-compare 5 s
   * - ``signoff run`` of sum, delay and hdr
     - 8 min
     - not built
     -
   * - paper sizing against chosen sizing
     - 3 min
     - not built
     -
   * - total
     - 54 min
     - 1215 s
     - whole .ci/run

In this run every built step keeps its share. The two runs before it
did not: at commit "cpu_table: only the processes that descend from the
watched one, a clean copy's command by its kind, and folders of the
project by their first two parts; MS6 caught by the library cells' row"
the same command took 1532 s, with the tests step at 204 s and the
signoff step at 1148 s, and at commit "Case table: the layout figures of
the four library cells from make cells, in place of a layout case that
repeated sap_bsa_x1; cpu_table samples each process's processor time from
/proc" it took 1281 s, with 171 s and 872 s. The signoff step runs the
same benches as then, so its 823 s against the share of 840 s is the
machine's speed, not a saving, and signoff/pending keeps both steps
(apsis:ci_budget_tests and apsis:ci_budget_signoff). make lib took 156 s
against 75 s in the run of 1532 s, because most points run twice. The
carry4 bench's processor time before and after it ran each vector once is
in doc/carry4.rst, section 2. Every step that is not built yet keeps its
share, and signoff/pending lists it (apsis:ci_budget_all).

The processor time of each check, bench and fault at each corner of the
measured run is listed in the table below, in seconds. It comes from
``python3 tools/cpu_table.py record`` beside the run, which read the
processor time of every process that descended from the run from /proc
every 0.5 s, and ``python3 tools/cpu_table.py table``, which sums them by
the run folder that each process worked in. The column "none" holds the
processes that belong to no corner. The sampled processes add up to
2146 s, against 2291 s of user and system time that the shell's ``time``
gave for the whole run. Processes shorter than the sampling period and
the first 2 s of the run are missed.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Check, bench or fault
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
     - none
     - total
   * - spec: carry4
     - 100
     - 95
     - 196
     - 174
     -
     - 565
   * - spec: ripple4
     - 25
     - 25
     - 28
     - 27
     -
     - 106
   * - spec: bsa
     - 21
     - 20
     - 20
     - 21
     -
     - 81
   * - spec: bsa_ff
     - 20
     - 21
     - 21
     - 21
     -
     - 82
   * - logic and arcs (models)
     - 22
     - 23
     - 12
     - 11
     -
     - 66
   * - drc, abutment and Magic (cells)
     -
     -
     -
     -
     - 55
     - 55
   * - fault se_early
     -
     -
     -
     - 169
     - 86
     - 256
   * - fault poly_spacing
     -
     -
     -
     -
     - 178
     - 178
   * - fault gp_swap
     -
     -
     -
     -
     - 107
     - 107
   * - fault min_arc and its clean copy
     -
     -
     -
     -
     - 1
     - 1
   * - other ngspice runs of the signoff run
     - 1
     -
     -
     -
     - 21
     - 22
   * - signoff run of saptl
     - 189
     - 184
     - 277
     - 423
     - 448
     - 1521
   * - make lib (build/char)
     - 68
     - 74
     - 76
     - 62
     -
     - 281
   * - make cells, make enum and make routes layouts (apsis)
     -
     -
     -
     -
     - 146
     - 146
   * - unit test program build and ctest (build/cmake)
     -
     -
     -
     -
     - 75
     - 75
   * - drawn checks of the test cases (build/signoff)
     -
     -
     -
     -
     - 77
     - 77

The carry4 bench is still the largest single cost: 565 s in the spec check
and 169 s more in the se_early copy at ss_0p27V_m40C, about half of the
signoff run's processor time. make lib comes next among the project's own
steps, at 281 s. The logic and arcs checks use only 66 s of processor time.
Their wall time of about 430 s is spent waiting for the cores beside the
spec check. poly_spacing (178 s) and gp_swap (107 s) are mostly the
copy's build, ``make cells`` with sap_ptn4's placement and routing. The
shares of section 8 can be re-cut against these figures.

2 Placement
===========

The placement of every cell is bounded by a z3 resource count of 60 million,
never by time, so a cell is placed the same way on every run. A placement
that the router refuses gives way to the next, with 10 million more for
each stage of that search. The four central cells were placed together on
one core with ``taskset -c 5 build/cmake/apsis place`` on 2026-12-20 at
commit "Datasheets of dly_se_x1 and sap_bsa_x1, carry4 and review table
from the run with the wide input pair and the 0.25 um detector; carry4
rows and se_early off the pending list", while a CI run held cores 0 and
1. The results are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 14 16 16

   * - Cell
     - Sites
     - Density
     - Span
     - Time
     - Resources
     - Optimum
   * - sap_drv_x1
     - 4
     - 1
     - 1
     - 0.04 s
     - 8,617
     - proven
   * - dly_se_x1
     - 13
     - 3
     - 26
     - 11.4 s
     - 43,164,645
     - proven
   * - sap_ptn4
     - 29
     - 7
     - 107
     - 17.3 s
     - 60,000,051
     - width proven at its bound, density and span best found
   * - sap_bsa_x1
     - 30
     - 6
     - 77
     - 16.1 s
     - 60,002,104
     - width proven at its bound, density and span best found

The four took 45.0 s together, and sap_ptn4 alone 17.3 s, against the
60 s that the placement of sap_ptn4 may take. The capacitor of sap_bsa_x1
is not in its rows, because it sits in its own NWell island. The solver's
placement of sap_bsa_x1 does not route, and ``make cells`` lays the cell
out from its floorplan (cells/sap_bsa_x1/sap_bsa_x1.placement) without
solving. Every case in tests/cases places with a proven optimum in under
1 s.

3 Routing
=========

Routing is bounded by a z3 resource count of 400 million for the
feasibility check and again for the optimisation. In the CI run of
section 1, ``make cells`` routed sap_drv_x1 in 0.66 s, dly_se_x1 in
0.93 s, sap_ptn4 in 44.3 s (55.8 million resources) and sap_bsa_x1 in
17.8 s (24.0 million resources, its pins on the trunk and on stubs
refused first), each to a proven optimum, with the four cells on the two
cores at once. The resource counts equal those of the CI run at commit
"Hand comparisons: leakage window 1.25, which also catches the two states
swapped; carry4 bench part size in one place; figures of the CI run with
trtol at its default in the docs", where the times were 58.8 s and
26.2 s.
