.. ===================================================================
.. carry4.rst  Datasheet of the SAPTL 4-bit carry block
.. ===================================================================

==================================
carry4 SAPTL 4-bit carry block
==================================

1 Design
========

carry4 computes the carry out of a 4-bit adder block with one sense
amplifier. sap_drv_x1 turns GO into ROOT and PRE, sap_ptn4 steers ROOT
down the path that the generate and propagate pairs select to S or SB,
dly_se_x1 raises EN once a replica of that path has arrived, and
sap_bsa_x1 resolves S against SB into Y, YB and DONE. While GO is low the
block precharges: PRE holds S, SB and every stack node low, EN is low and
the sense amplifier holds Y, YB and DONE low. GO rising starts one
evaluation, and GO falling ends it.

The operand pairs are formed by kit gates from the operand bits A and B
of each position, as listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Signal
     - Kit gate
     - Meaning
   * - G[3:0]
     - sg13g2_and2_1
     - generate, A and B
   * - GB[3:0]
     - sg13g2_nand2_1
     - complement of G
   * - P[3:0]
     - sg13g2_xor2_1
     - propagate, A xor B
   * - PB[3:0]
     - sg13g2_xnor2_1
     - complement of P
   * - CI, CIB
     - sg13g2_buf_1, sg13g2_inv_1
     - carry in and its complement
   * - GO
     - sg13g2_buf_1
     - evaluate when high
   * - Y, YB, DONE
     - one sg13g2_inv_1 each as load
     - carry out, its complement, and completion

2 Testbench
===========

The carry4 bench (benches/carry4.py, bench carry4 of
signoff/saptl.toml) runs on the extracted netlists at the four corners of
the specification. The four cells sit on a supply of their own, and the
kit gates and loads on another. Every block input passes a 0 V source, so
the current that it draws from its driver is known. The island fixture
of the bsa bench (5.97 fF) is placed on NN of sap_bsa_x1.

Each vector is one full precharge and evaluation. The operands and CI
change a quarter into the precharge, and GO rises at its end. The fixed
set has 42 vectors, listed in the table below. The random vectors are
drawn with Python's generator from the seed 20261220.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Vectors
     - Operands
     - Path
   * - 0, 1
     - A = 1111, B = 0000, CI high, then low
     - all four positions propagate, the carry in decides
   * - 2 to 9
     - in position k, A = B = 1 with CI low (generate), then A = B = 0
       with CI high (kill); every other position propagates
     - each single generate and kill position
   * - 10 to 41
     - random A, B and CI
     - any

The bench runs the set twice at each corner. The first run has no input
offset and a long evaluation window (the bsa bench's EN-to-DONE time
times 37). It gives the worst vector, which is the one whose differential
reaches the setup differential latest after GO, its edge times and the
standby leakage. The second run applies the input offset against the
expected result in every vector, in a window of three times the worst
vector's GO-to-setup time plus the bsa bench's EN-to-DONE time at that
corner, and counts the errors. The largest time step of both runs is a
twentieth of the GO-to-setup time that sizes their window at the 1.2 V
corners, and an eightieth at the 0.3 V corners, where tighter tolerances
apply as well (section 3).

The input offset is three standard deviations of the input pair's
threshold difference, placed in series with the expected winner's input
of sap_bsa_x1. The bench computes it from the W and L of the devices gated
by S and SB in the schematic and from sg13g2_lv_nmos_delvto_mm in the
kit's sg13g2_moslv_mismatch.lib (3.9 mV for 1 um^2, times the square root
of 2 for the pair). For the 0.15/0.25 um pair this is 85.45 mV.

The figures are listed in the table below. Every edge is taken at VDD/2,
and the setup differential is 25% of VDD, the figure that the datasheet of
sap_bsa_x1 states.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - carry4.errors
     - vectors of the run with offset whose Y, YB or DONE is wrong or
       outside 10% of its rail at the end of the window, or whose DONE did
       not rise within the window
   * - carry4.d_driver_ns
     - GO to ROOT, worst vector
   * - carry4.d_ptn_ns
     - ROOT to the winning stack output leading the losing one by the
       setup differential
   * - carry4.d_wait_ns
     - that point to EN, negative where EN comes first
   * - carry4.d_bsa_ns
     - EN to the winning output of sap_bsa_x1
   * - carry4.d_nor_ns
     - winning output to DONE
   * - carry4.d_carry_ns
     - GO to DONE, the sum of the five terms
   * - carry4.se_margin_pct
     - d_wait as a share of d_driver + d_ptn
   * - carry4.leak_standby_nw
     - power drawn by the block from its supply and through its inputs at
       the operating point with GO low, A = B = 0000 and CI low

The bench stops with an error when a figure of the worst vector has no
edge in its window.

3 Results
=========

The figures of the worst vector at each corner are listed in the table
below. They come from ``signoff sim signoff/saptl.toml carry4 ripple4``
at commit "carry4 bench: tighter simulator settings below threshold, and
a stopped run reports its worst finished vector", and the CI run of that
commit gave the same. At the three corners that completed, the worst
vector was vector 3 (kill at bit 0, A = 1110, B = 0000, CI high), and
every vector of the run without offset was right. ``make doc`` draws the
worst vector's waveforms at each corner into build/doc/carry4_CORNER.svg.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - errors (of 42)
     - 0
     - 0
     - 36
     - no value
   * - se_margin_pct
     - -48.5
     - -61.1
     - -91.6
     - no value
   * - d_driver_ns
     - 0.117
     - 0.196
     - 311
     - no value
   * - d_ptn_ns
     - 2.73
     - 6.95
     - 40,500
     - no value
   * - d_wait_ns
     - -1.38
     - -4.37
     - -37,400
     - no value
   * - d_bsa_ns
     - 0.801
     - 2.15
     - 2,740
     - no value
   * - d_nor_ns
     - 0.176
     - 0.364
     - 1,350
     - no value
   * - d_carry_ns
     - 2.45
     - 5.29
     - 7,530
     - no value
   * - leak_standby_nw
     - 0.364
     - 1.87
     - 0.0292
     - no value
   * - evaluation window with offset
     - 13.5 ns
     - 30.8 ns
     - 125 us
     - no value

EN comes too early at every corner. It rose 1.46 to 1.51 ns after GO at
tt_1p20V_25C, 2.78 to 2.89 ns at ss_1p08V_125C and 3.44 to 3.45 us at
tt_0p30V_25C, while the differential reached the setup differential 0.21
to 2.85 ns, 0.40 to 7.15 ns and 1.8 to 40.8 us after GO. At both 1.2 V
corners the latch still resolved every vector right with the offset,
because the differential kept growing faster than the offset while the
latch regenerated. At tt_0p30V_25C 36 of 42 vectors resolved wrong with
the 85.45 mV offset (24 with YB high where Y should win, 12 the other way).

In the worst vector the losing output rises as well. S, on the losing
side, is joined through CI to N0, which leaks from N1 through the off
propagate device of position 0, and it couples about 4.3 fF to nets on
the winning side. At tt_0p30V_25C the stack alone did not reach the setup
differential within the window: in a copy of that corner's deck at
commit "carry4 bench on the extracted cells with the 3-sigma input
offset, the kit's ripple carry beside it, the se_early fault, and the
D_PTN and standby leakage comparisons", with EN held low, SB - S ended
the window at 72 mV against the 75 mV setup differential. The bench
reached it only after the sense amplifier had fired, when its latch
pulled S down by about 7 mV, so d_ptn_ns of the worst vector there
depends on the amplifier.

At ss_0p27V_m40C the bench gives no figure. ngspice stopped after 34 of
the 42 vectors (time step too small, at 8.15 s of the run without
offset), and by then the worst vector, again vector 3, had reached only
65.1 mV against the setup differential of 67.5 mV. So its GO-to-setup
time, and with it the evaluation window of the run with offset, cannot be
measured, and the bench fails. The stop was traced to a Newton step that
diverged to NaN in the kit's PSP model, which has no voltage limiting,
after which ngspice retries from the diverged iterate. The settings that
the bench uses below 0.6 V (Gear integration, reltol 1e-4, abstol 1e-15,
trtol 1, the largest step an eightieth of the GO-to-setup time) completed
a probe copy of the deck of commit "carry4 bench on the extracted cells
with the 3-sigma input offset, the kit's ripple carry beside it, the
se_early fault, and the D_PTN and standby leakage comparisons", but the
bench's own deck, whose timing differs slightly, still stopped, so they
are a mitigation, not a cure.

The standby leakage is dominated by the long-channel detector stack of
dly_se_x1 and the off PMOS of both root stages (section 5).

4 Ripple carry of kit gates
===========================

The ripple carry of kit gates (bench ripple4) chains sg13g2_a21oi_1 and
sg13g2_o21ai_1 alternately, on the same operand gates, CI driver and C4
load as carry4. Its delay is taken from CI to C4 with every position
propagating, on both edges, and its standby leakage in the same state and
with the same method as carry4. The figures are listed beside carry4's in
the table below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - ripple CI to C4, rising
     - 0.277 ns
     - 0.440 ns
     - 707 ns
     - 337 us
   * - ripple CI to C4, falling
     - 0.260 ns
     - 0.429 ns
     - 492 ns
     - 243 us
   * - carry4 GO to DONE, worst vector
     - 2.45 ns
     - 5.29 ns
     - 7.53 us
     - no value
   * - ripple standby leakage
     - 0.467 nW
     - 1.75 nW
     - 0.0186 nW
     - 0.0000590 nW
   * - carry4 standby leakage
     - 0.364 nW
     - 1.87 nW
     - 0.0292 nW
     - no value

At the present sizing carry4 is 9 to 12 times slower than the ripple
carry of kit gates and leaks 1.6 times as much at tt_0p30V_25C. Section
2.3 of "Apsis architecture" expects this of the minimum-length stack:
the minimum SG13G2 NMOS has a threshold near 0.54 V, and five such
devices in series pass a high only slowly below threshold.

The paper ("A Subthreshold Bootstrapped SAPTL-Based Adder Design", Table
2) gives a worst-case delay of 175.48 ns for its 16-bit adder at 0.3 V,
TT, 25 C, in a 130 nm process with low-threshold devices. Section 2.3 of
"Apsis architecture" puts the paper's D_carry at 32 to 35 ns. Both
are a reference, not a target, at this sizing.

5 Checks of the figures
=======================

Two figures that signoff does not simulate again are compared with a
second calculation in ``make carry4-compare``, which ``make check`` runs
after the signoff run. Both use the bench's run at tt_0p30V_25C. The
results of the CI run at commit "carry4 bench: tighter simulator
settings below threshold, and a stopped run reports its worst finished
vector" (doc/budget.rst) are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 12 12

   * - Figure
     - Second calculation
     - Values
     - Ratio
     - Bound
   * - carry4.d_ptn_ns
     - tools/ptn_second_sim.py: the stack's schematic with each extracted
       capacitor between its own two nets, the amplifier's schematic
       treated the same way, ROOT, PRE and EN copied from the bench's
       waveforms of the worst vector
     - bench 40,511 ns, second 34,930 ns
     - 0.862
     - 0.7 to 1.4
   * - carry4.leak_standby_nw
     - tools/leak_hand.py: the off current of every off device holding a
       voltage, from a single-device operating point, times that voltage,
       plus the gate current drawn through the inputs held high
     - bench 0.02921 nW, hand 0.02904 nW
     - 0.994
     - 1/1.5 to 1.5

With every extracted capacitor taken to ground instead, the second
simulation gave 0.12 times the bench's D_PTN on the tt_0p30V_25C run of
commit "carry4 bench on the extracted cells with the 3-sigma input
offset, the kit's ripple carry beside it, the se_early fault, and the
D_PTN and standby leakage comparisons", because the stack's losing side
couples to the winning side. Of the hand sum, the detector stack of
dly_se_x1 (two 0.6/0.5 um NMOS in series) draws 28% and the off PMOS of
the two root stages 15% each.

The bench's own post-processing is covered by ctest "carry4_bench"
(tests/unit/test_carry4.py): the offset against the hand values of 85.45
and 21.36 mV, a crossing just inside and just outside its window, a
vector whose output never crosses (an error, never a zero), the worst
vector with unequal values in both orders, outputs just inside and
outside 10% of their rail, and missing or garbled logs and waveforms,
which fail.

6 Open items
============

The items below stand in signoff/pending.

- carry4_function, carry4_se_margin_low and carry4_se_margin_high at the
  figures of section 3. The input pair and the sense-enable are
  redesigned against the offset in the next stage, with the limits, the
  offset, the vectors and the windows unchanged.
- The se_early fault (tests/faults/se_fires_early.patch) is planted, but
  it catches nothing. In the same CI run carry4_function gave 0 errors
  with the fault at both 1.2 V corners, as without it, and 42 instead of
  36 at tt_0p30V_25C, where the row fails anyway. The run at
  ss_0p27V_m40C stopped there too.
- The run at ss_0p27V_m40C stops in ngspice (section 3).
- The carry4 bench does not run on the routed block yet, because carry4
  is not placed and routed.
