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
empty HOME and CI=true, run on 2026-12-21 at commit "carry4 bench: each
run's 42 vectors in two ngspice processes at once, since the faults check
runs the bench one corner at a time", with all four central cells laid
out and the carry4 bench at four corners. It took 3444 s (57 min 24 s)
and exited 0 with SIGNOFF OPEN. For its first 20
minutes the other six cores of the machine ran signoff simulations of the
same bench, which slowed the unit tests from 133 s in the run before
(below) to 162 s. The apt
step did not run because every package was already installed. Step times
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Step
     - Share
     - Measured
     - What the measured run covered
   * - install (apt, PyPI z3-solver) and build of apsis
     - 5 min
     - 66 s
     - make deps 9 s, make apsis 57 s; no apt install
   * - unit tests, enumeration, test-case layouts and their drawn checks
     - 3 min
     - 312 s
     - make unit 162 s, make enum 1 s, make routes 149 s (34 cases laid
       out, 33 checked, the table compared with the committed one)
   * - layout of the ten cells
     - 2 min
     - 158 s
     - make cells: sap_drv_x1, sap_ptn4, dly_se_x1 and sap_bsa_x1
   * - characterisation, ten cells at four corners
     - 13 min
     - not built
     -
   * - four blocks through the OpenROAD flow
     - 6 min
     - not built
     -
   * - ``signoff run`` of saptl, with its four faults and the carry4 bench
       at four corners, and the second calculations
     - 14 min
     - 2908 s
     - signoff 2865 s, with the logic check 1136 s, the spec check 1251 s
       (the bsa benches, the carry4 bench and ripple4 at four corners) and
       the faults 1612 s (gp_swap, se_early and poly_spacing planted and
       caught, each building apsis and the cells in its copy, se_early
       running the carry4 bench at four corners again; min_arc not built);
       make second-sim 31 s; make carry4-compare 12 s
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
     - 3444 s
     - whole .ci/run

The whole run ends within 60 minutes, with 2 min 36 s to spare. The tests step is over its share of 3 minutes, and the signoff
step over its 14 minutes. signoff/pending lists both
(apsis:ci_budget_tests and apsis:ci_budget_signoff). The carry4 bench
costs about 800 s of one core at each 0.3 V corner and about 240 s at
each 1.2 V corner (``signoff sim`` runs of section 4 of doc/carry4.rst),
and signoff runs it twice: in the spec check, two corners at a time, and
in the se_early fault, one corner at a time, where its two ngspice
processes share the two cores. Before the two processes the run at
commit "carry4 and dly_se_x1 figures from the run with chgtol 1e-16 C;
se_early caught at both 0.3 V corners in copies; carry4 bench time-out 30
minutes" had reached 57 minutes with the se_early fault still at
tt_0p30V_25C, when it was killed. The earlier run at commit "carry4 bench:
tighter simulator settings below threshold, and a stopped run reports
its worst finished vector" took 2016 s, with the run at ss_0p27V_m40C
stopping early. Every step that is not built yet keeps its share, and
signoff/pending lists it (apsis:ci_budget_all).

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
feasibility check and again for the optimisation. In the CI run above,
``make cells`` routed sap_drv_x1 in 0.67 s, dly_se_x1 in 1.71 s, sap_ptn4
in 63.0 s (55.8 million resources) and sap_bsa_x1 in 33.8 s (24.0 million
resources, its pins on the trunk and on stubs refused first), each to a
proven optimum, on cores that other runs shared for the first 20 minutes.
