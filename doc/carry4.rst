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

Every vector is simulated once at each corner, with the input offset
placed against the expected result. The ten vectors of the path set
(vectors 0 to 9) run first, in slots of 37 times the bsa bench's
EN-to-DONE time at that corner, which is longer than any evaluation
window can be. Their latest GO-to-setup time gives the evaluation window,
three times that time plus the EN-to-DONE time, and the 32 random vectors
then run in slots sized from that window. Every vector is judged at the
end of the window after its GO edge. A random vector that reaches the
setup differential later than the path set's worst sets the window for
all. Every vector whose window then ends past its simulated slot is
judged at the slot's end and counts as an error, and the bench prints
it with the window and the end of its slot. A bench that stopped instead
would leave the function rows without a value, which the faults check
does not count as a catch. The worst vector is the one that reaches the
setup differential latest after GO, and its edge times give the timing
figures. Where that vector resolved wrong, the bench prints the errors
and no timing figures. The standby leakage is taken at the operating
point of the path-set run.

Each run is split into two ngspice processes that run at once (vectors 0
to 4 and 5 to 9 in files path and path_1, vectors 10 to 25 and 26 to 41
in files random and random_1 of the run folder). Each process starts from
standby and every vector has its own precharge, so a vector's figures do
not depend on the process that holds it. The largest time step is a
twentieth of the GO-to-setup time that sizes a run's slot at the 1.2 V
corners, and an eightieth at the 0.3 V corners. Below threshold every
current lies under ngspice's default abstol of 1 pA and every node charge
under its default chgtol of 10 fC, so the 0.3 V corners also run with
Gear integration, reltol 1e-4, abstol 1e-15 A and chgtol 1e-16 C.
Without the chgtol setting the run at ss_0p27V_m40C stopped at a GO edge
(time step too small) with the detector of dly_se_x1 at L = 0.5 um and in
the se_early copy, whatever the integration method or the other
tolerances. trtol stays at ngspice's default of 7. trtol 1 took 38% more
time at tt_0p30V_25C and 56% more at ss_0p27V_m40C, and changed no error
count, D_carry by at most 1.1% and se_margin by at most 0.6% (``signoff
sim signoff/saptl.toml carry4`` with each setting at commit "apsis char:
Liberty of sap_drv_x1 and dly_se_x1 at the four corners, Verilog specify
delays, the min_arc fault and hand comparisons").

Until commit "carry4 bench: every vector simulated once a corner with the
offset, the path set first in a long slot and the other 32 in slots sized
from its worst GO-to-setup time; a window past a slot is an error naming
the vector and both times", the bench ran the whole set twice at each
corner, once without offset in the long slots to find the worst vector
and its timing figures, and once with the offset to count the errors.
The processor time of ``signoff sim signoff/saptl.toml carry4 --corner
CORNER -j 2`` (user and system time of the command and its processes) is
listed in the table below, at commit "Budget, pending and review table
from the two-core CI run of the final code" with each vector twice and
at commit "cpu_table: a fault's signoff run in its copy is timed by the
processes below it; carry4 datasheet: se_early caught by
carry4_function_slow with the bench once a corner" with each vector
once. The two sets ran side by side, each on two cores of its own
(``taskset -c 0,1`` and ``taskset -c 2,3``), one corner after another.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Processor time
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - each vector twice
     - 306 s
     - 273 s
     - 709 s
     - 629 s
   * - each vector once
     - 193 s
     - 174 s
     - 354 s
     - 327 s
   * - ratio
     - 0.63
     - 0.64
     - 0.50
     - 0.52

About 40 s of each run is the bsa bench, which the carry4 bench runs
first at every corner for the setup differential and the EN-to-DONE
time.

The input offset is three standard deviations of the input pair's
threshold difference, placed in series with the expected winner's input
of sap_bsa_x1. The bench computes it from the W and L of the devices gated
by S and SB in the schematic and from sg13g2_lv_nmos_delvto_mm in the
kit's sg13g2_moslv_mismatch.lib (3.9 mV for 1 um^2, times the square root
of 2 for the pair). For the 0.6/1.0 um pair this is 21.36 mV, and the
bench fails if the bsa bench applies a different offset.

The figures are listed in the table below. Every edge is taken at VDD/2.
The setup differential is the one that the datasheet of sap_bsa_x1 states
for the corner's supply (12% of VDD at 0.3 V, 18% at 1.2 V), which the
bench reads from the bsa bench's run at that corner.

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
   * - carry4.nb_min_mv
     - lowest NB of sap_bsa_x1 from GO to the end of the window, in the
       vector where it stays highest; row carry4_boost_present of
       signoff/saptl.toml holds it at -50 mV or below at both 0.3 V corners

The bench stops with an error when a figure of the worst vector has no
edge in its window while that vector counts as right.

3 Results
=========

The figures of the worst vector at each corner are listed in the table
below. They come from ``signoff sim signoff/saptl.toml carry4 --corner
CORNER`` at commit "carry4 bench: every vector simulated once a corner
with the offset, the path set first in a long slot and the other 32 in
slots sized from its worst GO-to-setup time; a window past a slot is an
error naming the vector and both times", so every timing figure is taken
with the input offset. The worst vector was vector 3 (kill at bit 0,
A = 1110, B = 0000, CI high) at every corner, no random vector reached
the setup differential later than it, and every vector was right.
``make doc`` draws the worst vector's waveforms at each corner into
build/doc/carry4_CORNER.svg.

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
     - 0
     - 0
   * - se_margin_pct
     - 67.3
     - 68.0
     - 116.0
     - 54.5
   * - d_driver_ns
     - 0.115
     - 0.194
     - 312
     - 352,700
   * - d_ptn_ns
     - 0.695
     - 1.38
     - 2,382
     - 4,195,000
   * - d_wait_ns
     - 0.545
     - 1.07
     - 3,125
     - 2,479,000
   * - d_bsa_ns
     - 0.758
     - 1.50
     - 805
     - 435,100
   * - d_nor_ns
     - 0.177
     - 0.335
     - 476
     - 635,900
   * - d_carry_ns
     - 2.29
     - 4.48
     - 7,099
     - 8,098,000
   * - leak_standby_nw
     - 0.632
     - 4.99
     - 0.0655
     - 0.0000895
   * - evaluation window
     - 8.64 ns
     - 14.3 ns
     - 11.3 us
     - 15.9 ms

EN follows the setup differential by 55% to 116% of D_driver + D_PTN,
inside the 20% to 200% of carry4_se_margin_low and carry4_se_margin_high
at every corner. The run at ss_0p27V_m40C completed with the simulator
settings of section 2.

These rows hold with nominal devices and the input pair's threshold term
applied as a fixed offset source. With the kit's device mismatch the
block fails at ss_0p27V_m40C and at ss, 0.27 V, 125 C, a crossing of the
specification's supply and temperature: the enable can stay low, and the
amplifier can then hang or resolve on its own. Monte Carlo on the sense
enable is not built yet (apsis:montecarlo on signoff/pending).

In the block the latch of sap_bsa_x1 resolves as soon as EN begins to
turn MPPA and MPPB off, while MN3 still holds NB at ground, and NN falls
only after the decision at all four corners, because EN's edge from
dly_se_x1 is slow. The boost therefore takes part in no decision. The
weakest vector's lowest NB from GO to the end of the window
(carry4.nb_min_mv) is listed in the table below, from the CI run of
doc/budget.rst. The NB figures of doc/cells/sap_bsa_x1.rst come from the
bsa bench, whose EN comes from a kit buffer.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - nb_min_mv
     - -7.6
     - -5.8
     - -36.0
     - -16.3
   * - weakest vector
     - 2 (generate at bit 0)
     - 2 (generate at bit 0)
     - 15 (random 5)
     - 8 (generate at bit 3)

Row carry4_boost_present asks for -50 mV or below at the two 0.3 V
corners and is unmet. Three attempts at a repair were recorded and left
out (signoff/attempts, named by out_of_reach of the row), so it stands on
signoff/pending with the figures above. The same run measured the standby
leakage again: 0.632, 4.99, 0.0655 and 0.0000895 nW, as in the first
table of this section.

Before that commit the timing figures came from the run without offset.
The figures that changed are listed in the table below, old beside new,
the old ones from the same command at commit "Budget, pending and review
table from the two-core CI run of the final code". The errors and the
standby leakage did not change.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - GO to setup, without offset
     - 0.814 ns
     - 1.59 ns
     - 2,689 ns
     - 4,447 us
   * - GO to setup, with offset
     - 0.810 ns
     - 1.58 ns
     - 2,694 ns
     - 4,548 us
   * - se_margin_pct, without offset
     - 66.5
     - 69.5
     - 117.5
     - 58.4
   * - se_margin_pct, with offset
     - 67.3
     - 68.0
     - 116.0
     - 54.5
   * - d_bsa_ns, without offset
     - 0.663
     - 1.35
     - 464
     - -561,200
   * - d_bsa_ns, with offset
     - 0.758
     - 1.50
     - 805
     - 435,100
   * - d_carry_ns, without offset
     - 2.19
     - 4.39
     - 6,743
     - 7,219,000
   * - d_carry_ns, with offset
     - 2.29
     - 4.48
     - 7,099
     - 8,098,000

The offset against the winner slows the latch, so d_bsa grows by 11% to
73% at three corners and D_carry by 2% to 12% at all four. At
ss_0p27V_m40C d_bsa was negative without offset, because EN's edge takes
2.2 ms from 10% to 90% of VDD there and the latch resolved as soon as EN
began to turn its precharge PMOS off, before EN reached VDD/2 (doc/cells/dly_se_x1.rst gives the margin at EN's 10%
point). With the offset the winning output crosses VDD/2 after EN does.
The offset source sits between the stack and the amplifier, yet the
worst vector's GO-to-setup time moved by -0.8% to +2.3%, largest at
ss_0p27V_m40C. The only change in the stack's surroundings is that the
winning input device's gate sits 21.36 mV below S. The window follows
the run with the offset.

The figures of the paper sizing are those of the same bench at commit
"carry4 bench: tighter simulator settings below threshold, and a stopped
run reports its worst finished vector" (0.15/0.25 um input pair, 85.45 mV
offset, detector pull-down at L = 0.5 um, setup differential 25% of VDD),
whose timing figures were taken without offset. They are listed in the
table below beside the figures above.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - errors, paper sizing
     - 0
     - 0
     - 36
     - no value (ngspice stopped)
   * - errors, this sizing
     - 0
     - 0
     - 0
     - 0
   * - se_margin_pct, paper sizing
     - -48.5
     - -61.1
     - -91.6
     - no value
   * - se_margin_pct, this sizing
     - 67.3
     - 68.0
     - 116.0
     - 54.5
   * - d_carry, paper sizing
     - 2.45 ns
     - 5.29 ns
     - 7.53 us
     - no value
   * - d_carry, this sizing
     - 2.29 ns
     - 4.48 ns
     - 7.10 us
     - 8.10 ms
   * - standby leakage, paper sizing
     - 0.364 nW
     - 1.87 nW
     - 0.0292 nW
     - no value
   * - standby leakage, this sizing
     - 0.632 nW
     - 4.99 nW
     - 0.0655 nW
     - 0.0000895 nW

The wider input pair cuts the offset from 85.45 to 21.36 mV and lets the
latch resolve from a few percent of VDD, so the setup differential falls
from 25% to 12% of VDD at the 0.3 V corners, where the stack's outputs
rise by only about one thermal voltage for each e-fold of time. Its cost
is standby leakage: the two long devices leak 14.1 pW each at
tt_0p30V_25C, and the block's standby leakage there is 2.2 times that of
the paper sizing (section 5).

4 Ripple carry of kit gates
===========================

The ripple carry of kit gates (bench ripple4) chains sg13g2_a21oi_1 and
sg13g2_o21ai_1 alternately, on the same operand gates, CI driver and C4
load as carry4. Its delay is taken from CI to C4 with every position
propagating, on both edges, and its standby leakage in the same state and
with the same method as carry4. Its figures come from ``signoff sim
signoff/saptl.toml bsa carry4 ripple4 --out build/signoff/final`` at
commit "carry4 bench: each run's 42 vectors in two ngspice processes at
once, since the faults check runs the bench one corner at a time"; the
ripple bench has not changed since. The carry4 figures beside them are
those of section 3. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - ripple CI to C4, rising
     - 0.279 ns
     - 0.442 ns
     - 705 ns
     - 336 us
   * - ripple CI to C4, falling
     - 0.257 ns
     - 0.431 ns
     - 488 ns
     - 240 us
   * - carry4 GO to DONE, worst vector
     - 2.29 ns
     - 4.48 ns
     - 7.10 us
     - 8.10 ms
   * - ripple standby leakage
     - 0.467 nW
     - 1.75 nW
     - 0.0186 nW
     - 0.0000590 nW
   * - carry4 standby leakage
     - 0.632 nW
     - 4.99 nW
     - 0.0655 nW
     - 0.0000895 nW

At this sizing carry4 is 8 to 10 times slower than the ripple carry of
kit gates at the 1.2 V corners and at tt_0p30V_25C, and 24 times slower
at ss_0p27V_m40C, and it leaks 3.5 times as much at tt_0p30V_25C. Section
2.3 of "Apsis architecture" expects this of the minimum-length stack:
the minimum SG13G2 NMOS has a threshold near 0.54 V, and five such
devices in series pass a high only slowly below threshold. The stack's
channel length is the lever that the sizing loop is to use.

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
results of ``make carry4-compare`` on the run of section 3 are listed in
the table below.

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
     - bench 2,412 ns, second 2,250 ns
     - 0.933
     - 0.7 to 1.4
   * - carry4.leak_standby_nw
     - tools/leak_hand.py: the off current of every off device holding a
       voltage, from a single-device operating point, times that voltage,
       plus the gate current drawn through the inputs held high
     - bench 0.06550 nW, hand 0.06512 nW
     - 0.994
     - 1/1.5 to 1.5

With trtol at its default (section 2) the CI run of doc/budget.rst gave a
bench d_ptn of 2,382 ns against a second simulation of 2,256 ns, a
ratio of 0.947, and the same leakage ratio of 0.994.

With every extracted capacitor taken to ground instead, the second
simulation gave 0.12 times the bench's D_PTN on the tt_0p30V_25C run of
commit "carry4 bench on the extracted cells with the 3-sigma input
offset, the kit's ripple carry beside it, the se_early fault, and the
D_PTN and standby leakage comparisons", because the stack's losing side
couples to the winning side. Of the hand sum, sap_bsa_x1 draws 51.1 pW,
most of it in MN1, MN2 and MNLB (14.1, 14.1 and 7.9 pW), dly_se_x1 9.2 pW
and sap_drv_x1 4.8 pW.

The bench's own post-processing is covered by ctest "carry4_bench"
(tests/unit/test_carry4.py): the offset against the hand values of 85.45
and 21.36 mV, a crossing just inside and just outside its window, a
vector whose output never crosses (an error, never a zero), the worst
vector with unequal values in both orders, outputs just inside and
outside 10% of their rail, and missing or garbled logs and waveforms,
which fail.

6 Faults and open items
=======================

The se_early fault (tests/faults/se_fires_early.patch) takes the replica
chain out of dly_se_x1, so EN rises one detector delay after GO. The
specification judges it by carry4_function_slow, the function row at
ss_0p27V_m40C alone, so the faults check runs the bench at that corner
only. It was applied to a copy of commit "carry4 bench: every vector
simulated once a corner with the offset, the path set first in a long
slot and the other 32 in slots sized from its worst GO-to-setup time; a
window past a slot is an error naming the vector and both times", built
with ``make cells`` and run with ``signoff sim signoff/saptl.toml carry4
--corner ss_0p27V_m40C,tt_0p30V_25C`` with the bench of commit "carry4
bench: a vector whose window ends past its simulated slot counts as wrong
with both times, and a worst vector that resolved wrong prints its errors
without timing figures; figures with the offset in the docs". The
results are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, se_early copy
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - errors (of 42)
     - 5
     - 40
   * - path-set vectors resolved wrong
     - 3
     - 8
   * - random vectors resolved wrong
     - 2
     - 17
   * - random vectors past their slot
     - 0
     - 32
   * - worst vector
     - 2 (generate at bit 0), resolved wrong
     - 11 (random 1), resolved wrong

carry4_function_slow fails with 40 errors, so the fault is caught. At
ss_0p27V_m40C the early EN also moved the stack's outputs: vector 11
reached the setup differential 3.00 ms after GO, 0.7% later than the
path set's worst, so it set the window and each of the 32 random vectors
counted as wrong for a window that ends past its slot. With the bench of
the first commit above, which stopped with an error in that case, the
row had no value and the faults check would not have counted the catch.
Earlier copies with the bench that ran every vector twice gave 5 errors
of 42 at tt_0p30V_25C and 20 at ss_0p27V_m40C, and 0 at both 1.2 V
corners, where every vector was still right because the differential
grows faster than the latch regenerates.

The items below stand in signoff/pending.

- The carry4 bench does not run on the routed block yet, because carry4
  is not placed and routed.
