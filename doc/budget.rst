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
empty HOME and CI=true, run on 2026-12-21 at commit "Hand comparisons:
leakage window 1.25, which also catches the two states swapped; carry4
bench part size in one place; figures of the CI run with trtol at its
default in the docs", with all four central cells laid out, sap_drv_x1
and dly_se_x1 characterised at four corners and the carry4 bench at four
corners. It took 2992 s (49 min 52 s) and exited 0 with SIGNOFF OPEN, with
the rest of the machine idle. The apt step did not run because every
package was already installed. Step times are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Step
     - Share
     - Measured
     - What the measured run covered
   * - install (apt, PyPI z3-solver) and build of apsis
     - 5 min
     - 53 s
     - make deps 8 s, make apsis 45 s; no apt install
   * - unit tests, enumeration, test-case layouts and their drawn checks
     - 3 min
     - 303 s
     - make unit 164 s, make test-minmax 3 s, make enum 1 s, make routes
       135 s (34 cases laid out, 33 checked, the table compared with the
       committed one)
   * - layout of the ten cells
     - 2 min
     - 84 s
     - make cells: sap_drv_x1, sap_ptn4, dly_se_x1 and sap_bsa_x1, one
       process a cell
   * - characterisation, ten cells at four corners
     - 13 min
     - 116 s
     - make extract 3 s; make lib 107 s (sap_drv_x1 and dly_se_x1, 24
       ngspice runs of 400 transient points, two at a time); make
       char-hand 6 s
   * - four blocks through the OpenROAD flow
     - 6 min
     - not built
     -
   * - ``signoff run`` of saptl, with its four faults and the carry4 bench
       at four corners, and the second calculations
     - 14 min
     - 2435 s
     - signoff 2398 s, with the logic check 1084 s, the arcs check 1168 s
       and the spec check 1191 s side by side (the bsa benches, the carry4
       bench and ripple4 at four corners), then the faults 1205 s
       (gp_swap, poly_spacing, se_early and min_arc planted and caught;
       poly_spacing builds apsis in its copy, the others keep the binary,
       and se_early runs the carry4 bench at four corners again); make
       second-sim 30 s; make carry4-compare 7 s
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
     - 2992 s
     - whole .ci/run

The whole run ends within 60 minutes, with 10 min 8 s to spare. The tests
step is over its share of 3 minutes, and the signoff step over its 14
minutes. signoff/pending lists both (apsis:ci_budget_tests and
apsis:ci_budget_signoff). The run at commit "carry4 bench: trtol at its
default below 0.6 V, which saves a third of the 0.3 V runs; characteriser
number formatting in one place" took 3010 s, with two copies of the carry4
bench on the machine's other cores for its first 13 minutes. The run at
commit "apsis char: Liberty of sap_drv_x1 and dly_se_x1 at the four
corners, Verilog specify delays, the min_arc fault and hand comparisons"
took 3831 s (63 min 51 s) with the signoff step at 3180 s, and other
simulations shared the machine for about its first half hour. Three
changes brought the run back under 60 minutes. The carry4 bench runs below 0.6 V with trtol at ngspice's
default: a ``signoff sim`` run of the bench took 616 s of processor time
at tt_0p30V_25C and 539 s at ss_0p27V_m40C, against 850 s and 839 s with
trtol 1, both at the commit of that run (doc/carry4.rst, section 2). A copy of the project that the faults check makes keeps the
apsis binary where its sources hash to those that built it, so only
poly_spacing, which patches the placer, builds apsis again. make cells
runs one apsis process a cell. The signoff run's figures are otherwise as
before: the carry4 bench is still the largest cost, once in the spec
check, two corners at a time, and once in the se_early fault, one corner
at a time, where its two ngspice processes share the two cores. Every
step that is not built yet keeps its share, and signoff/pending lists it
(apsis:ci_budget_all).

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
``make cells`` routed sap_drv_x1 in 0.66 s, dly_se_x1 in 1.62 s, sap_ptn4
in 58.8 s (55.8 million resources) and sap_bsa_x1 in 26.2 s (24.0 million
resources, its pins on the trunk and on stubs refused first), each to a
proven optimum, with the four cells on the two cores at once.
