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
empty HOME and CI=true, run on 2026-12-20 at commit "Datasheet, review
table and README: sap_bsa_x1 laid out and measured on its extracted
netlist", with all four central cells laid out. The apt step did not run
because every package was already installed. Step times are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Step
     - Share
     - Measured
     - What the measured run covered
   * - install (apt, PyPI z3-solver) and build of apsis
     - 5 min
     - 49 s
     - make deps 8 s, make apsis 41 s; no apt install
   * - unit tests, enumeration, test-case layouts and their drawn checks
     - 3 min
     - 196 s
     - make unit 94 s (45 tests, among them the track-model cases that
       place and route sap_ptn4 at two sizings and route sap_bsa_x1 from
       its floorplan), make enum 1 s, make routes 101 s (33 cases laid
       out and checked)
   * - layout of the ten cells
     - 2 min
     - 100 s
     - make cells: sap_drv_x1, sap_ptn4, dly_se_x1 and sap_bsa_x1
   * - characterisation, ten cells at four corners
     - 13 min
     - not built
     -
   * - four blocks through the OpenROAD flow
     - 6 min
     - not built
     -
   * - ``signoff run`` of saptl, with its four faults, and the second
       simulation of NB
     - 14 min
     - 354 s
     - signoff 338 s: four cells laid out and checked, the bsa benches on
       the extracted netlist, the poly_spacing and gp_swap faults planted
       (197 s, each building apsis and the cells in its copy), the other
       two faults not built; make second-sim 16 s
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
     - 699 s
     - whole .ci/run

The tests step is over its share of 3 minutes, and signoff/pending lists
it (apsis:ci_budget_tests). The run at commit "sap_bsa_x1: latch and
input NMOS at L = 0.25 um, 0.98/1.24 um boost capacitor", before
sap_bsa_x1 was laid out, took 861 s, with the tests step at 311 s,
because its track-model case of sap_bsa_x1 placed the cell and routed
refused placements.
Every step that is not built yet keeps its share, and signoff/pending
lists it (apsis:ci_budget_all).

2 Placement
===========

The placement of every cell is bounded by a z3 resource count of 60 million,
never by time, so a cell is placed the same way on every run. A placement
that the router refuses gives way to the next, with 10 million more for
each stage of that search. The four central cells were placed together on
one core with ``taskset -c 0 build/cmake/apsis place`` on 2026-12-20 at the
same commit. The results are listed in the table below.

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
     - 0.03 s
     - 8,617
     - proven
   * - dly_se_x1
     - 14
     - 3
     - 26
     - 15.4 s
     - 38,227,169
     - proven
   * - sap_ptn4
     - 29
     - 7
     - 107
     - 27.1 s
     - 60,000,051
     - width proven at its bound, density and span best found
   * - sap_bsa_x1
     - 26
     - 5
     - 74
     - 30.3 s
     - 60,002,111
     - width proven at its bound, density and span best found

The four took 72.9 s together, and sap_ptn4 alone 27.1 s, against the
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
``make cells`` routed sap_drv_x1 in 0.6 s, dly_se_x1 in 0.9 s, sap_ptn4
in 43.8 s (55.8 million resources) and sap_bsa_x1 in 19.7 s (17.7 million
resources, its pins on the trunk and on stubs refused first, then three
of its pins on tabs), each to a proven optimum.
