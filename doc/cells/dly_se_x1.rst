.. ===================================================================
.. dly_se_x1.rst  Datasheet of the replica sense-enable delay
.. ===================================================================

=========
dly_se_x1
=========

1 Design
========

dly_se_x1 raises the sense enable EN of sap_bsa_x1 once the slowest path
of the carry stack has had time to build the amplifier's setup
differential. A copy of the driver's root stage (MPR, MNR) charges a
chain of five stack-sized NMOS devices with their gates at VDD. The far
end of the chain (FAR) carries a load gate that stands for the S node of
the stack and its own PRE-gated reset (MNF), so a short precharge cannot
leave it above the trip. A ratioed detector watches FAR: two NMOS in
series, gated by FAR and by GO, pull DET down against two minimum PMOS in
parallel, gated by the same signals. An inverter turns DET into EN. EN
therefore rises when FAR has reached the detector's trip while GO is
high, and falls as soon as GO falls, because MPD2 then pulls DET up.

Below threshold the far end rises by about one thermal voltage for each
e-fold of time, exactly as the stack's outputs do, so the delay of EN is
set by how far the detector's trip lies above the setup differential. A
long NMOS is far stronger below threshold than a short one (reverse
short-channel effect), and more so at -40 C than at 25 C, while above
threshold it is the weaker. The length of the detector's pull-down
therefore sets how the trip moves between the 0.3 V and the 1.2 V
corners, and it was chosen so that EN follows the setup differential by a
similar share of the stack's time at all four corners (section 5).

2 Ports
=======

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - GO
     - input
     - Evaluate when high
   * - PRE
     - input
     - Precharge from sap_drv_x1, the complement of GO; resets the replica
   * - EN
     - output
     - GO and (replica arrived); falls with GO
   * - VDD, VSS
     - supply
     - Rails

3 Devices
=========

The devices of the hand-written schematic (cells/dly_se_x1/dly_se_x1.cdl)
are listed in the table below. All are sg13_lv_nmos or sg13_lv_pmos.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Devices
     - W/L (um)
     - Role
   * - MPR, MNR
     - 0.75/0.13 and 0.15/0.13
     - Copy of the root stage of sap_drv_x1, input PRE
   * - MNC1 to MNC5
     - 0.15/0.13
     - Replica chain, gates at VDD, uncontacted between gates
   * - MNL
     - 0.50/0.50
     - Far-end load, gate on FAR, source and drain on VSS
   * - MNF
     - 0.15/0.13
     - Far-end reset, gate PRE
   * - MPD1, MPD2
     - 0.15/0.13
     - Detector pull-up, gates FAR and GO, in parallel
   * - MND1, MND2
     - 0.60/0.25
     - Detector pull-down, gates FAR and GO, in series
   * - MPE, MNE
     - 0.30/0.13 and 0.15/0.13
     - Output inverter, DET to EN

4 Characteristics
=================

The timing of EN in the block is measured by the carry4 bench on the
extracted cells (doc/carry4.rst), on the worst vector, which is vector 3
(kill at bit 0) at every corner. The setup differential of sap_bsa_x1 is
12% of VDD at the 0.3 V corners and 18% at the 1.2 V corners, with the
input pair's 3-sigma threshold term of 21.36 mV applied against the winner
(doc/cells/sap_bsa_x1.rst). The figures below come from ``signoff sim
signoff/saptl.toml bsa carry4`` at commit "carry4 bench: chgtol 1e-16 C below 0.6 V, where the default left the truncation-error control idle and the ss_0p27V_m40C run stopped at a GO edge in the se_early copy". GO to setup is the time from GO to the differential reaching
the setup differential, and se_margin is the time from there to EN at
VDD/2 as a share of it (figure carry4.se_margin_pct, which the bench
measures from GO at VDD/2).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - GO to setup
     - 0.814 ns
     - 1.59 ns
     - 2.72 us
     - 4.45 ms
   * - GO to EN at 10% of VDD
     - 1.02 ns
     - 2.11 ns
     - 4.72 us
     - 5.70 ms
   * - GO to EN at 50% of VDD
     - 1.32 ns
     - 2.68 ns
     - 5.92 us
     - 7.06 ms
   * - GO to EN at 90% of VDD
     - 1.61 ns
     - 3.25 ns
     - 6.77 us
     - 7.87 ms
   * - se_margin (bench)
     - 66.5%
     - 69.5%
     - 117.5%
     - 58.7%
   * - se_margin (bench, every vector once with the offset)
     - 67.3%
     - 68.0%
     - 116.0%
     - 54.5%

The last row comes from ``signoff sim signoff/saptl.toml carry4 --corner
CORNER`` at commit "carry4 bench: every vector simulated once a corner
with the offset, the path set first in a long slot and the other 32 in
slots sized from its worst GO-to-setup time; a window past a slot is an
error naming the vector and both times", which takes every timing figure
from the run with the input offset (doc/carry4.rst, section 3). The row
carry4_se_margin_low asks for at least 20% and carry4_se_margin_high for
at most 200%, so in that run the smallest margin on either side is 35
points (ss_0p27V_m40C) and 84 points (tt_0p30V_25C). EN's
edge is slow, 0.59 ns from 10% to 90% at tt_1p20V_25C and 2.2 ms at
ss_0p27V_m40C, because DET falls at the rate of the ratioed detector.
The latch of sap_bsa_x1 resolves as soon as EN begins to turn its
precharge PMOS off, while MN3 still holds NB at ground, and its NN falls
only after the decision at all four corners. At the 0.3 V corners its
winning output can therefore cross VDD/2 before EN does
(carry4.d_bsa_ns was negative at ss_0p27V_m40C in the run without
offset), and the boost takes part in no decision (doc/carry4.rst,
section 3). Taken at EN's 10% point
instead, the margin is still 25%, 33%, 73% and 28% at the four corners.

5 Choice of the detector
========================

The detector's pull-down length was chosen on the extracted cells. Each
length was run as a copy of commit "dly_se_x1: detector pull-down at L = 0.25 um, so EN follows the setup differential at all four corners" with MND1 and MND2 edited in
cells/dly_se_x1/dly_se_x1.cdl, laid out by ``make cells`` and run with
``signoff sim signoff/saptl.toml carry4``, whose bench then left chgtol at
ngspice's default (doc/carry4.rst, section 2). The margins are listed in
the table below; the cell's own row is that commit's run, which gave
117.5% and 58.7% at the 0.3 V corners with the bench's settings of
section 4 (trtol 1). With trtol at its default, as the bench runs since
the characteriser was added, they are 117.5% and 58.4% (doc/carry4.rst,
section 2).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - MND1, MND2 (um)
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - 0.60/0.18
     - 86.3%
     - 98.9%
     - 249.0%
     - 188.5%
   * - 0.60/0.25 (this cell)
     - 66.5%
     - 69.5%
     - 118.7%
     - 58.3%
   * - 0.60/0.50
     - 84.3%
     - 83.6%
     - 33.3%
     - no value, ngspice stopped

A shorter pull-down moves EN later at the 0.3 V corners and leaves the
1.2 V corners almost where they are, as expected from the reverse
short-channel effect. At 0.18 um tt_0p30V_25C exceeds the 200% of
carry4_se_margin_high, and at 0.5 um tt_0p30V_25C comes within 14
points of the 20% of carry4_se_margin_low. 0.25 um is the only length of
the three inside both bounds at every corner that completed. The 1.2 V
corners do not move monotonically with the length, because each copy is
placed and routed afresh, which changes the wiring on FAR and DET.

The chain length and the far-end load were then varied with the
detector at 0.25 um, in the same way. Both scale EN at every corner
alike, as the table below shows. Taking the margin as a factor on the
GO-to-setup time (1.2 to 3.0 between the two rows), the cell's chain and
load leave the largest distance to the nearer bound at the worst corner:
a factor of 1.32 above the lower bound at ss_0p27V_m40C, against 1.17
with four devices and 1.20 (to the upper bound, at tt_0p30V_25C) with the
doubled load.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Chain, MNL (um)
     - tt_1p20V_25C
     - ss_1p08V_125C
     - tt_0p30V_25C
     - ss_0p27V_m40C
   * - four devices, 0.50/0.50
     - 45.9%
     - 45.5%
     - 85.8%
     - 40.4%
   * - five devices, 0.50/0.50 (this cell)
     - 66.5%
     - 69.5%
     - 118.7%
     - 58.3%
   * - five devices, 1.00/0.50
     - 103.9%
     - 100.3%
     - 149.7%
     - 78.3%

carry4.errors was 0 at every corner that completed in all five runs.

Before these runs the same lengths were compared on the schematic of
dly_se_x1 with the other three cells extracted, which pointed to the
same trend: EN moved later at the 0.3 V corners by a factor of 1.6 to 2
from 0.5 to 0.25 um, and by less than 10% at the 1.2 V corners.

6 Layout
========

apsis places the cell with a proven optimum and routes it. The figures
of the layout are listed in the table below. They come from ``make
cells`` and ``signoff run signoff/saptl.toml --only
drc,lvs,pex,abutment,lef,original`` at commit "dly_se_x1: detector
pull-down at L = 0.25 um, so EN follows the setup differential at all
four corners".

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Width
     - 6.24 um (13 sites, the width bound)
   * - Area
     - 23.59 um^2
   * - Routing
     - 8 nets, 6 Metal2 shapes, 4 Via1 cuts, optimal
   * - Drawn checks
     - drc, lvs, pex, abutment, lef and original pass
   * - Wiring capacitance (extracted)
     - FAR 1.23 fF, DET 1.94 fF, EN 0.60 fF

The replica chain's gates are one net (VDD) and its inner nodes have no
contact, so the chain is drawn as one diffusion strip with gates at the
poly spacing, Gat.b. The poly_spacing fault relies on these gates: with
Gat.b dropped between gates of one net, drc fails on this cell.
