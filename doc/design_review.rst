.. ===================================================================
.. design_review.rst  Design review record of the Apsis plan
.. ===================================================================

===================
Apsis design review
===================

1 Review
========

The Apsis plan ("Apsis architecture") was reviewed before any cell
was laid out. The reviewers had no part in the plan and were given only
the requirements and the plan. They worked concrete cases, each an input,
corner or run for which the plan gives a wrong result, by reading and by
short schematic-level ngspice runs with the kit's models. No layout was
drawn and nothing was extracted for the review. Every finding was checked
against the plan, and the plan was changed as its fix says.

A second review of the plan raised four further cases, a review of
their fixes raised five more, a review of the next stage three more, and
a review of the loop stage five more. Each was checked against the plan
and held.

Section numbers in the tables refer to "Apsis architecture". The paper is
"A Subthreshold Bootstrapped SAPTL-Based Adder Design", and rule names are
those of "SG13G2 Layout Rules".

The last column names the check, bench row, fault or test that covers a
finding. Where that item does not exist yet, the entry starts with "not
built yet" and names what will cover it. CI runs
``signoff run signoff/saptl.toml``, which applies the drawn checks to
the four central cells, runs the bsa, bsa_ff and carry4 benches on their
extracted netlists and plants the faults.

2 First review
==============

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Any vector at any corner. EN rose one gate after GO and fell when
       the replica arrived.
     - fatal
     - EN is GO and (far end arrived), through a non-inverting detector.
     - Bench rows carry4_se_margin_low and carry4_se_margin_high of the
       carry4 bench (benches/carry4.py), met at all four corners: EN
       follows the setup differential by 67.3%, 68.0%, 116.0% and 54.5%
       of D_driver + D_PTN with the input offset (``signoff sim
       signoff/saptl.toml carry4 --corner CORNER`` at commit "carry4
       bench: every vector simulated once a corner with the offset, the
       path set first in a long slot and the other 32 in slots sized from
       its worst GO-to-setup time; a window past a slot is an error naming
       the vector and both times"). Fault se_early, with which
       carry4_function_slow fails at ss_0p27V_m40C (doc/carry4.rst,
       section 6).
   * - R2
     - A plain-inverter detector (55 to 60% trip) fired 2.7 to 164 times
       later than the 10% differential, never within 5 ms at
       ss_0p27V_m40C.
     - fatal
     - Detector tripping near 20% of VDD, replica loaded like the worst
       path with its own PRE reset, sizes left to the loop.
     - Bench rows carry4_function and carry4_se_margin_low/high at four
       corners, met in the same run: 0 errors of 42 with the 21.36 mV
       offset at every corner. The detector's pull-down length was chosen
       on the extracted cells so that EN tracks the stack from 0.27 V to
       1.2 V (doc/cells/dly_se_x1.rst). Not built yet: Monte Carlo on the
       sense enable.
   * - R3
     - NB after NN falls at tt_0p30V_25C. The island junction on NB
       (about 5.6 fF) halves the boost, and extraction omits it.
     - serious
     - Capacitor turned round (gate on NB, well on NN), sized in um^2,
       C_BN given at both supplies, island capacitance a bench fixture.
     - bsa.nb_min_mv in benches/bsa.sp with the island's 5.97 fF on NN as
       a fixture, met on the extracted netlist (-58.5 mV at tt_0p30V_25C,
       ``signoff run signoff/saptl.toml`` at commit "poly_spacing fault drops
       Gat.b between gates of one net"), and C_BN at both supplies from
       tools/cap_bn.py (5.57 fF at -0.3 V, 14.94 fF at -1.2 V), both in the
       datasheet of sap_bsa_x1. ``make second-sim`` compares nb_min with
       its second simulation (ratio 1.182).
   * - R4
     - S high at tt_1p20V_25C and at ff, 1.32 V. PMOS gates
       see 1.71 to 1.83 V, above the 1.65 V of "SG13G2 Process
       Specification".
     - serious
     - Clamp holding NB at or above -0.33 V at 1.32 V, its cost at 0.3 V
       counted in the loop's score.
     - Bench row bsa_gate_stress in benches/bsa.sp, met on the extracted
       netlist (1.465 V at tt_1p20V_25C, 1.317 V at ss_1p08V_125C,
       ``signoff run signoff/saptl.toml`` at commit "poly_spacing fault drops
       Gat.b between gates of one net").
   * - R5
     - Track model on sap_bsa_x1 at paper sizes. Four trunks must cross one
       cut, and the only track between the rows holds gate contacts.
     - serious
     - Metal1 tracks over the diffusions, inner horizontal Metal2 under
       OBS, track capacity in tech/sg13g2.rules, folding chosen to keep
       tracks free.
     - Unit tests "the carry stack routes at the paper sizing", "the carry
       stack at the widest pass devices routes or names its nets" and "the
       sense amplifier routes from its floorplan". sap_ptn4 routes at both
       sizes. sap_bsa_x1 routes from its floorplan with the roomy pitch
       and pin tabs, and no placement in the compact pitch routed. drc and
       lvs of sap_ptn4 and sap_bsa_x1 in ``signoff run signoff/saptl.toml`` at
       commit "poly_spacing fault drops Gat.b between gates of one net".
   * - R6
     - ROOT to S through the five-deep path. S reaches about 0.8 V at
       1.2 V, so its 20 to 80% slew exceeds 20 us.
     - serious
     - Swing of S and SB stated with signoff's levels key, no ROOT to S
       arc, stack timing carried by EN to Y and carry4.
     - not built yet: logic, liberty and arcs checks on sap_ptn4
   * - R7
     - CI on 2 cores. Characterisation needed 1,200 to 1,400 decks a
       corner, and C++ faults rebuilt apsis inside their copy.
     - serious
     - Deck counts stated, 3 by 3 constraint tables, points batched per
       arc, side states grouped by path, C++ faults in a fresh build tree.
     - not built yet: step times printed by CI, timing in the loop report
   * - R8
     - A gate takes about 100 us at ss_0p27V_m40C. At tt_0p30V_25C the
       stack needs ten times the paper's D_carry.
     - serious
     - Figures from schematic runs in the plan, step times per corner,
       paper's Table 2 shown beside results, channel length the main loop
       variable.
     - carry4 bench with its time step from the measured GO-to-setup time
       at each corner, and the kit's ripple carry beside it (doc/carry4.rst):
       carry4 takes 7.10 us from GO to DONE at tt_0p30V_25C against 0.71 us
       for the ripple carry, and 8.10 ms at ss_0p27V_m40C against 0.34 ms
       (carry4 in the run of doc/carry4.rst, section 3, with the input
       offset, and ripple4 in the run of doc/carry4.rst, section 4).
   * - R9
     - The poly_spacing patch in a copy. sap_ptn4 has no uncontacted node,
       and two gates merged into one shape, so LVS failed instead of DRC.
     - serious
     - Distinct gates never touch in the generator, and the catch moves to
       the uncontacted series gates of sap_bsa_x1 and dly_se_x1.
     - Fault poly_spacing (fails = "drc:dly_se_x1", Gat.b on the replica
       chain of dly_se_x1) in signoff's faults check, and the rule that
       distinct gates never touch. The planted bug drops Gat.b only
       between gates of one net, because without Gat.b between distinct
       gates the gate contacts of sap_bsa_x1 collide and the patched copy
       cannot build the cell. The fault passes in ``signoff run
       signoff/saptl.toml`` at commit "poly_spacing fault drops Gat.b
       between gates of one net", caught by drc:dly_se_x1/Gat.b (four
       Gat.b errors).
   * - m1
     - The NWell island needs NW.b1 vertically too, so about 8.5 um of the
       width of sap_bsa_x1 holds no PMOS.
     - minor
     - VDD NWell cut to y = 3.39 um above the island, capacitor fingers at
       most 0.58 um wide (section 2.1).
     - The skeleton draws a PMOS whose body is not VDD in its own island
       with the VDD NWell cut back by NW.b1 (unit test "a PMOS with its
       body off VDD gets an NWell island of its own"). The layout case
       boost_island is clean in drc, lvs, abutment, lef and original.
       Fingers are at most 0.49 um, because pSD.i and pSD.b to the
       substrate tie's implant leave no more. Not built yet: drc and lvs
       of sap_bsa_x1, which does not route.
   * - m2
     - The on to off ratio of a minimum NMOS at ff, 0.33 V, 125 C is about
       610, not 160.
     - minor
     - Figure corrected (section 5).
     - not built yet: carry4_function at ff, 0.33 V, 125 C in the
       all-corner sweep
   * - m3
     - Channel-length figures understated the effect, which reaches 270
       times the current at ss, -40 C and 16 times the leakage at 0.3 V.
     - minor
     - Figures corrected (section 2.3).
     - not built yet: sizing loop with L from 0.13 to 1.0 um on every
       device
   * - m4
     - sap_ptn4 has eight diffusion nets of odd degree, so its row needs at
       least three diffusion breaks.
     - minor
     - Lower bound given to the placement solver (section 4.2).
     - Unit test "diffusion-break bound of the carry stack" (bound of 3 on
       the sap_ptn4 schematic), and ``apsis place`` printing the breaks of
       each row beside the bound (sap_ptn4 places with exactly 3), and
       ``make cells``, which prints the same line for sap_ptn4 with its
       layout (29 sites at its width bound, 3 breaks against 3).
   * - m5
     - A run with --only ends in SIGNOFF PARTIAL, so the verdict line cannot
       tell a passing loop candidate from a failing one.
     - minor
     - The loop reads each check's status from report.json (section 4.6).
     - not built yet: sizing loop
   * - m6
     - The three-state enable of S and SB left out PRE, and a short
       precharge could leave the replica's far end above the trip.
     - minor
     - Enable includes PRE, and the far end of the replica has its own PRE
       reset (section 2.1).
     - not built yet: arcs check on sap_ptn4, bench row carry4_function
   * - m7
     - LVS may drop the boost capacitor as a shorted dummy, because its
       drain and source are joined.
     - minor
     - bsa.nb_min_mv named as the catch (section 6.2). It had no limit,
       which S2 corrects.
     - not built yet: bench row bsa_boost_present

3 Second review
===============

The cases of the second review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With SLEEP asserted at 1.2 V, a header PMOS whose body sits on VDDV
       has its source junction conduct once VDDV falls 0.6 V, which holds
       VDDV up and injects into the substrate.
     - serious
     - sap_hdr is an ordinary cell in an always-on row with VDD on its
       upper rail. Gated cells fill whole row pairs whose shared rail is
       VDDV, so wells of the two supplies meet only across a VSS rail,
       3.50 um apart against the 1.80 um of NW.b1. add_pdn_switch is not
       used (sections 2.4, 6.1 and 7).
     - not built yet: routed check of the hdr configuration, standby bench
       at both 1.2 V corners
   * - S2
     - sap_bsa_x1 built with the boost capacitor missing or unconnected
       passes every check, because bsa.nb_min_mv was only recorded.
     - serious
     - Locked bench row bsa_boost_present bounds bsa.nb_min_mv at -50 mV at
       both 0.3 V corners (see T5 for the limit and for LVS).
     - Bench row bsa_boost_present, met on the extracted netlist
       (-58.5 mV at tt_0p30V_25C, -78.2 mV at ss_0p27V_m40C), and lvs of
       sap_bsa_x1, both in ``signoff run signoff/saptl.toml`` at commit
       "poly_spacing fault drops Gat.b between gates of one net".
   * - S3
     - The budget covered four of the ten cells and one of the four blocks.
       The whole library came to about 96 minutes on 2 cores.
     - serious
     - One budget for the whole library (54 minutes), time steps from the
       expected delay, placement bounded by a count with the ten cells
       under 2 minutes on one core, a measured two-core column in
       doc/budget.rst and any step over its share on the pending list
       (section 8).
     - doc/budget.rst; the steps not built yet keep their share and stand
       in signoff/pending (apsis:ci_budget_all)
   * - S4
     - A candidate with the weakest NB limiter enters the Pareto set at
       0.3 V and reaches about 1.71 V of gate stress at 1.32 V, so sign-off
       rejects the chosen sizing.
     - serious
     - A candidate about to enter the Pareto set is run at both 1.2 V
       corners and in bsa_ff, and is admitted only if every locked row
       passes at all four corners, with the rejecting row and corner in
       its record (section 4.6).
     - not built yet: the loop's records and report

4 Review of the fixes
=====================

The fixes for S1 to S4 and the budget were reviewed once more. The
findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The characterisation share gave 5 minutes a corner for four cells
       in one place and 10 minutes for all ten cells in another.
     - serious
     - Run counts written out (7,600 runs at 0.2 s, 13 minutes on 2
       cores), other shares re-cut to 54 minutes, admission runs of the
       loop budgeted (sections 4.5 and 8).
     - doc/budget.rst: make lib characterised sap_drv_x1 and dly_se_x1 at
       four corners (24 ngspice runs, 400 transient points) in 107 s on 2
       cores in the CI run named there; the other cells' share is still
       open (apsis:ci_budget_all)
   * - T2
     - sap_bsa_x1 at the translated paper sizing, ss_0p27V_m40C, 30 or
       60 mV of differential. Both latch nodes stall between 0.15 and
       0.23 V and DONE never rises.
     - fatal
     - Regeneration must not depend on DONE, the bsa bench prints the
       winning output and DONE at the setup differential, and a paper
       sizing that fails a row is printed as such (sections 2.1, 4.6 and
       6.2).
     - benches/bsa.sp at four corners on the extracted netlist, with the
       input offset applied: with latch NMOS at L = 0.25 um and the
       0.6/1.0 um input pair the winning output and DONE end within 2% of
       the rail at every corner, at the setup differential of 12% of VDD
       at 0.3 V and 18% at 1.2 V (``signoff sim signoff/saptl.toml bsa carry4`` at commit "carry4 bench: chgtol 1e-16 C below 0.6 V, where the default left the truncation-error control idle and the ss_0p27V_m40C run stopped at a GO edge in the se_early copy"). The smallest passing
       differentials are 11% (ss_0p27V_m40C) and 17% (tt_1p20V_25C)
       (datasheet of sap_bsa_x1). carry4_function passes at all four
       corners in the same run.
   * - T3
     - A long-L diode on NB at ss_0p27V_m40C and at 1.32 V. Diodes that
       keep the boost carry about 0.5 uA at -0.33 V against the 4 uA that
       the NN edge at 1.32 V needs.
     - serious
     - No diode limiter. A series stack under the NN driver, a boost
       disabled at high supply, or no limiter where NB stays above
       -0.33 V without one (sections 2.1 and 4.7).
     - benches/bsa.sp and bsa_ff on the schematic: without a limiter NB
       fell to -452 mV at tt, 1.32 V, so the series stack MNL1 to MNL3
       under the NN driver is kept, and with it the peak oxide voltage on
       the extracted netlist is 1.465 V (tt) and 1.458 V (ff, 1.32 V,
       -40 C, ``signoff run signoff/saptl.toml`` at commit "poly_spacing fault
       drops Gat.b between gates of one net"). No diode is used.
   * - T4
     - The weakest limiter that passes at tt_1p20V_25C. The overshoot at
       ff, 1.32 V, -40 C is three times larger, and ss_1p08V_125C raised
       by 10% reaches only 1.188 V.
     - serious
     - Locked row bsa_gate_stress_ff on the command bench bsa_ff, in CI
       and in the loop's admission (sections 4.6 and 6.2).
     - Bench row bsa_gate_stress_ff on the command bench bsa_ff
       (benches/bsa_ff.py), met on the extracted netlist at 1.458 V
       (``signoff run signoff/saptl.toml`` at commit "poly_spacing fault drops
       Gat.b between gates of one net").
   * - T5
     - LVS and a working cell. signoff keeps the turned-round capacitor and
       compares its size, and a working cell reaches only -60 to -133 mV
       against -207 mV from the ideal charge share.
     - serious
     - bsa_boost_present guards the boost itself at -50 mV, and
       bsa.nb_min_mv is compared with a second simulation of the schematic
       with the extracted capacitances on NB and NN (section 6.2).
     - Bench row bsa_boost_present (met on the extracted netlist) and
       ``make second-sim`` in ``make check``: tools/nb_second_sim.py
       compares bsa.nb_min_mv of the signoff run with the schematic
       carrying the extracted capacitances on NB and NN, within 0.8 to
       1.25 (-69.13 mV against -58.5 mV, ratio 1.182). Its ctest
       "nb_second_simulation" covers the reader and the bounds on a
       hand-written fixture.

5 Review of the next stage
==========================

Before the carry4 bench, the characterisation and the routed block were
built, a review ran the four extracted cells wired as carry4 at the four
corners. Its findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - sap_ptn4 characterised with levels on S and SB and no ROOT to S or
       SB arc fails signoff's liberty check, because it is a row cell.
     - serious
     - Publish ROOT to S and SB and PRE to S and SB with their three-state
       arcs, measured between the pin's levels (section 4.5).
     - not built yet: logic, liberty and arcs of sap_ptn4
   * - U2
     - carry4 at ss_0p27V_m40C. A window sized from the 10% differential
       ends with DONE low on every vector.
     - serious
     - Windows from three times the measured GO-to-setup time plus the bsa
       bench's EN-to-DONE time, and DONE not risen by the window's end
       counted as an error (sections 5 and 6.2).
     - carry4 bench (benches/carry4.py): windows of 8.65 ns, 14.4 ns,
       11.4 us and 15.6 ms at the four corners, with every vector right
       (``signoff sim signoff/saptl.toml bsa carry4`` at commit "carry4 bench: chgtol 1e-16 C below 0.6 V, where the default left the truncation-error control idle and the ss_0p27V_m40C run stopped at a GO edge in the se_early copy"). Unit case: DONE after the window's end is an error.
   * - U3
     - EN driven at ROOT time still gave the right output at every corner,
       so the se_early fault could not be caught.
     - fatal
     - The 3-sigma input offset from the kit's mismatch parameters applied
       against the expected result in every vector, and se_early joining
       the replica's start to its far end (sections 2.1, 6.2 and 6.4).
     - carry4 bench with the offset computed from the schematic's input
       pair and sg13g2_moslv_mismatch.lib (21.36 mV for the 0.6/1.0 um
       pair, unit cases against the hand values of 85.45 and 21.36 mV,
       and against the offset that the bsa bench applies). carry4_function
       passes at all four corners (``signoff sim signoff/saptl.toml bsa carry4``
       at commit "carry4 bench: chgtol 1e-16 C below 0.6 V, where the
       default left the truncation-error control idle and the
       ss_0p27V_m40C run stopped at a GO edge in the se_early copy"), and
       with se_early applied to copies it fails at tt_0p30V_25C and
       ss_0p27V_m40C (doc/carry4.rst, section 6). The CI run's faults
       check plants it.

6 Mutation study of the layout code
===================================

Sixteen mutants of src/ were drawn with a fixed seed at commit "Placement
reader refuses a gate centre that is only partly a number", and five more
from the same stream. The study found that ``make routes``
exited 0 with no case laid out, with a case GDS that could not be read,
with 25 of 34 cases clean and with abutment failing, and ``apsis enum``
exited 0 on a mismatch. ``make routes`` and ``make enum`` now fail where a
check could not run or no case has a layout, and wherever the rebuilt case
table or mismatch list differs from the committed one (doc/layout_cases.rst,
doc/placement_mismatch.txt). The survivors of the study in figures that
apsis computes are listed in the table below with the ctest case that now
catches each. Each case was run on a copy of the project with each
mutation named in the last column applied, and failed there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 33 32

   * - Id
     - Survivor
     - Known value
     - Covered by
   * - MS1
     - Stub margin. An output's Metal1 stub could end closer to the cell
       side than half of M1.b.
     - A stub ending 90 nm from either side is kept, one 85 nm from it is
       refused.
     - "an output stub may end half of M1.b from either cell side, and no
       closer"; caught with ``<=`` made ``<`` and with the margin rounded
       down. The router's own call of this check is never decisive with the
       kit's rules, because a stub's access columns end a site inside each
       side.
   * - MS2
     - Tab access points. A tab's column count was checked only on outputs,
       because every tabbed pin of sap_bsa_x1 is an output.
     - One column for an input, two adjacent for an output, each with a
       Via1 landing, on every tab that sap_bsa_x1's pins may take.
     - "a pin tab offers one access column for an input, two for an
       output"; caught with two columns for inputs, one for outputs, and
       a landing that ends at the first column.
   * - MS3
     - Width bound. A bound that dropped was missed, because the test only
       required the bound to stay at or below the solved width.
     - nand2 4 sites, dly_se_x1 14, sap_ptn4 29 (dly_se_x1 13 since its
       detector NMOS are 0.25 um long).
     - "width bounds of nand2, dly_se_x1 and sap_ptn4 are 4, 13 and 29
       sites"; caught with the bound rounded down, with joins in place of
       breaks and with one join too many.
   * - MS4
     - Tap pSD. The pSD over the VSS tap could move off the template.
     - x from -0.07 um to width + 0.07 um, y from -0.18 to 0.18 um
       (section 3).
     - "the VSS tap's pSD follows the template"; caught with the overhang
       dropped on the right and with the top 5 nm higher.

A second study at commit "Budget, pending and review table from the
two-core CI run of the final code" (seed 20261221) found three changes
that every unit test, ``make routes`` and the drawn checks let through,
and that only the rebuilt comparison of the committed LEF caught. The
case table now carries each case's placement density and span and its
Metal2 shapes and Via1 cuts, and the same figures of the four library
cells as ``make cells`` printed them, and compiler warnings are errors.
Each change was applied to a copy of the project, built, and ``make
NODEPS=1 routes`` run there after ``make cells``, with the results listed
in the table below. MS5 and MS7 were run at commit "make routes names the
case of each changed hunk of the case table; README lists the table's
figures", and MS6 at commit "Case table: the layout figures of the four
library cells from make cells, in place of a layout case that repeated
sap_bsa_x1; cpu_table samples each process's processor time from /proc".

.. list-table::
   :header-rows: 1
   :widths: 5 30 33 32

   * - Id
     - Change
     - Seen before
     - Caught by
   * - MS5
     - Inputs allowed to take Metal1 stubs (the guard that keeps stubs to
       outputs deleted in src/route/route.cpp).
     - 32 of 33 case layouts changed, oai21 from 5 Metal2 shapes to 3, and
       only the committed LEF differed.
     - The build: the stub switch is then unused and -Werror stops it.
       With the switch kept in use, the case table differs in oai21
       (Metal2 shapes 5 to 3). Where inputs take stubs only in the
       router's later fallback stage, every case and cell layout came out
       the same, so that form is not seen.
   * - MS6
     - A route cost left uninitialised (``cost = 0;`` deleted in
       src/route/route.cpp).
     - sap_bsa_x1 at 19 Via1 cuts and 26 Metal2 shapes instead of 15 and
       30; among the cases only xnor2, and in 1 of 6 runs.
     - The case table differs in the row of sap_bsa_x1 (Metal2 shapes 30
       to 26, Via1 cuts 15 to 19), and in that run also in xnor2 (Metal2
       shapes 8 to 15, Via1 cuts 4 to 8). The read is undefined, so the
       catch is likely but not certain, and gcc gave no warning for it.
   * - MS7
     - A negated placement condition (the seeded row first, in
       src/place/place.cpp).
     - xor2 at density 6 and span 24 instead of 5 and 23.
     - The case table differs in xor2 (density 5 to 6, span 23 to 24,
       Metal2 shapes 23 to 20, Via1 cuts 12 to 10) and nand3_wide
       (Metal2 shapes 8 to 15, Via1 cuts 4 to 7).

7 Later changes
===============

Later work that changes the architecture is reviewed in the same way,
and its findings are added to this document.

The characterisation of sap_drv_x1 and dly_se_x1 (doc/char.rst) raised
the findings in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - dly_se_x1 at ss_0p27V_m40C with ngspice's KLU solver: three grid
       points stopped at the falling ramp with "timestep too small" on the
       detector node.
     - serious
     - The characteriser's decks use ngspice's default sparse solver, with
       Gear integration, reltol 1e-4, abstol 1e-15 A and chgtol 1e-16 C.
     - ``make lib``: every grid point of both cells runs at all four
       corners
   * - C2
     - dly_se_x1 in the evaluate state at 1.2 V: FAR stops near 0.90 V, one
       threshold below VDD, so MPD1 conducts against the detector's
       pull-down. The state leaks 12.2 nW at tt_1p20V_25C against 82.7 pW
       in standby, and after EN rises the current decays over
       microseconds, so the energy of EN rising grows with the window.
     - moderate
     - Not mended in the cell. The energy is integrated over the window
       that signoff's arcs check uses (four times delay and slews after the
       ramp), and the Liberty states the evaluate-state leakage.
     - signoff's arcs check (leakage and energy of dly_se_x1 within 1.35 of
       its own runs); doc/char.rst, section 7
   * - C3
     - sap_drv_x1 switches PRE and ROOT on one GO edge. signoff's energy
       comparison takes the whole supply energy of the edge for each
       output pin.
     - minor
     - Each pin carries the edge's whole energy, and doc/char.rst states
       that a power analysis adding both counts it twice.
     - signoff's arcs check (energy of PRE and ROOT)
   * - C4
     - dly_se_x1 EN falling at ss_0p27V_m40C, largest slew, 0.5 fF: one
       time point inside the edge, slew 27% long.
     - serious
     - An edge holding under 20 time points runs again with a grid over it.
     - ``make char-hand``, slew comparison (doc/char.rst, section 6)
   * - C5
     - carry4 at 0.3 V: the latch decides before NN falls, so the weakest
       vector's NB stays above -50 mV.
     - minor
     - None adopted; three attempts failed (out_of_reach in
       signoff/saptl.toml).
     - Row carry4_boost_present, on signoff/pending
   * - C6
     - Documents overstated the amplifier's offset, its order of events and
       EN to DONE, and left mismatch failures and model X unstated.
     - minor
     - Claims narrowed where stated.
     - signoff/pending rows and the datasheets

8 Review of the loop stage
==========================

Before the sizing loop was built, the plan's sections on the loop, the
carry4 bench run once a corner, the faults and the budgets were reviewed
against the locked limits and the project at commit "Budget, pending and
review table from the two-core CI run of the final code". The review ran
the carry4 bench's offset code on other input pairs, the se_early patch on
a long-L schematic, and the path set on schematics with the stack and
replica at 0.15/0.5 um. Its findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Any loop candidate whose input pair is not 0.6/1.0 um. benches/bsa.sp
       fixes the offset (21.36 mV), the setup share and the island
       capacitance, and the carry4 bench fails where the schematic's
       offset differs (0.15/0.13 um gives 118.49 mV).
     - serious
     - In every candidate the bsa bench takes the offset from the
       candidate's schematic, finds its own setup share in 1% steps and
       takes the island capacitance from the drawn capacitor.
     - Not built yet: the loop's unit test of a rewritten pair and the
       record of candidate 0.
   * - V2
     - An input pair or NOR NMOS wider than 0.75 um, or an output PMOS
       wider than 1.12 um, in sap_bsa_x1. The folder makes a second
       finger, which the floorplan does not name.
     - serious
     - Ranges in a floorplanned cell end at the single-finger width, and
       the loop sizes W and L only.
     - Not built yet: the loop refuses a range past the fold width before
       any candidate runs.
   * - V3
     - The paper-sizing yardstick (7.53 us, 29.2 pW) belonged to the first
       hand sizing, not to the translation of the paper's Table 1.
     - serious
     - The translation is committed as loop/paper.toml and scored by the
       loop as candidate 0, with the rule stated for a paper sizing that
       has no delay at a 0.3 V corner.
     - Not built yet: the first row of the loop report.
   * - V4
     - A chosen stack at 0.15/0.5 um. The se_early patch quotes the old
       sizes and no longer applies, and with its change made to that
       schematic EN came 84 to 104 us after the setup differential.
     - serious
     - Fault patches touch no resized line, the replica keeps at least two
       series devices, and a finalist is written back only after the
       faults check passes on it.
     - Not built yet: the faults check on the chosen sizing in CI.
   * - V5
     - CI on two cores. With the bench once a corner the saptl share still
       missed its budget: the bench, se_early and the other faults came to
       about 930 s against a share of 840 s.
     - serious
     - The carry4 bench runs the ten path-set vectors first in a long slot
       and the other 32 once in slots sized from the path set's worst
       GO-to-setup time, se_early is judged by carry4_function_slow at
       ss_0p27V_m40C alone, and the shares are re-cut from the processor
       time of each check, bench and corner.
     - doc/budget.rst, section 1: the two-core CI run at commit "cpu_table:
       only the processes that descend from the watched one, a clean
       copy's command by its kind, and folders of the project by their
       first two parts; MS6 caught by the library cells' row" took 1532 s,
       with the signoff step at 1148 s against its share of 840 s, which
       stays on signoff/pending (apsis:ci_budget_signoff), and the
       processor time of each check, bench and fault at each corner. The
       carry4 bench took 0.50 and 0.52 of the processor time of the bench
       that ran every vector twice at the two 0.3 V corners
       (doc/carry4.rst, section 2).
