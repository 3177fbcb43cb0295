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
empty HOME and CI=true, run on 2026-12-20 with the family of layout test
cases (commit "Family of ordinary gates as layout cases"). The apt step did
not run because every package was already installed. Step times are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Step
     - Share
     - Measured
     - What the measured run covered
   * - install (apt, PyPI z3-solver) and build of apsis
     - 5 min
     - 44 s
     - make deps 8 s, make apsis 36 s; no apt install
   * - unit tests, enumeration, test-case layouts and their drawn checks
     - 3 min
     - 149 s
     - make unit 8 s (32 tests), make enum 1 s, make routes 140 s (32
       cases laid out, drawn checks of the 29 with a layout)
   * - layout of the ten cells
     - 2 min
     - 21 s
     - make cells: sap_drv_x1 and dly_se_x1 only
   * - characterisation, ten cells at four corners
     - 13 min
     - not built
     -
   * - four blocks through the OpenROAD flow
     - 6 min
     - not built
     -
   * - ``signoff run`` of saptl, with its four faults
     - 14 min
     - 137 s
     - two cells laid out, the poly_spacing fault planted, the other
       three faults not built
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
     - 351 s
     - whole .ci/run

The run before the case family (commit "make check prints the time of each
step") took 212 s, with make routes at 16 s for nine cases without drawn
checks. Every step that is not built yet keeps its share, and
signoff/pending lists it (apsis:ci_budget_all).

2 Placement
===========

The placement of every cell is bounded by a z3 resource count of 60 million,
never by time, so a cell is placed the same way on every run. The three
central cells with schematics were placed together on one core with
``taskset -c 0 build/cmake/apsis place`` on 2026-12-20. The results are
listed in the table below.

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
     - 15.3 s
     - 38,227,169
     - proven
   * - sap_ptn4
     - 29
     - 7
     - 107
     - 26.7 s
     - 60,000,051
     - width proven at its bound, density and span best found

The three took 42.1 s together, against the 60 s that the placement issue
allows. dly_se_x1 was 15 sites, unproven, after 137 to 160 s with the
earlier model. Every case in tests/cases places with a proven optimum in
under 1 s. sap_bsa_x1, whose layout is not built yet, places at 28 sites,
best found, in 21.5 s on one core.
