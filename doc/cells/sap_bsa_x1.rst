.. ===================================================================
.. sap_bsa_x1.rst  Datasheet of the bootstrapped sense amplifier
.. ===================================================================

==========
sap_bsa_x1
==========

1 Design
========

sap_bsa_x1 senses the reduced-swing outputs S and SB of the carry stack.
While EN is low, the latch nodes A and B are precharged high, so Y and YB
are low and NN is high. When EN rises, NN falls and the boost capacitor
pulls NB below ground. The input pair (gates S and SB, sources on NB)
then discharges A or B, the cross-coupled latch regenerates, and the
output inverters restore Y or YB to the rail. DONE, buffered from the NOR
of Y and YB, rises with the winning output and turns MN4 on, which
returns NB to ground. MN3 holds NB at ground during precharge.

That order holds on the bsa bench of section 4, where a kit buffer gives
EN a sharp edge. In carry4, where EN comes from dly_se_x1 with a slow
edge, the latch resolves as soon as EN begins to turn MPPA and MPPB off,
while MN3 still holds NB at ground, and NN falls only after the decision
at all four corners. The boost then takes part in no decision, and row
carry4_boost_present stands on signoff/pending (doc/carry4.rst, section
3). The NB figures of section 4 are those of the bsa bench. At
ss_0p27V_m40C the latch can also flip with EN held low once S has risen
far enough.

The cell differs from the paper's circuit in five ways. The input pair
is 0.6/1.0 um, which sets its 3-sigma threshold term to 21.36 mV against
85.45 mV at 0.15/0.25 um, and a long channel is far stronger below
threshold, so the latch resolves from a few percent of VDD at the 0.3 V
corners (section 4). That term covers the threshold difference of the
input pair alone. The amplifier's offset with every device mismatched is
larger, because the latch and precharge devices add to it. The NN driver
MNN has L = 0.5 um, so that NN falls
before the wide pair has drained the boost at the 0.3 V corners, while
above threshold it is the slower length. The latch NMOS use L = 0.25 um,
so that the latch resolves on the boost alone before DONE resets NB; at
the translated paper sizing it stalled at ss_0p27V_m40C. The output
inverter PMOS are 0.30 um wide instead of 0.56 um, because with 0.56 um
the winning output at tt_1p20V_25C stayed below 90% of VDD up to a
differential of 15% of VDD, against 12% with 0.30 um (sizing runs with
the earlier 1.1/1.1 um capacitor). The boost capacitor is turned round,
with its gate on NB and its drain, source and NWell on NN, so the well
junction loads the driven node and is never forward-biased. A long-L
series stack under the NN driver limits the boost at high supply,
because without it NB fell to -452 mV at tt_1p20V_25C with VDD raised to
1.32 V (section 4).

2 Ports
=======

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - S, SB
     - input
     - Sensed pair from the carry stack, reduced swing
   * - EN
     - input
     - Sense enable; low precharges, high evaluates
   * - Y, YB
     - output
     - Y = (S > SB) and YB = not Y after EN rises, both low while EN is low
   * - DONE
     - output
     - Y or YB
   * - VDD, VSS
     - supply
     - Rails

3 Devices
=========

The devices of the hand-written schematic (cells/sap_bsa_x1/sap_bsa_x1.cdl)
are listed in the table below. All are sg13_lv_nmos or sg13_lv_pmos.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Devices
     - W/L (um)
     - Role
   * - MPPA, MPPB
     - 0.15/0.13
     - Precharge of A and B
   * - MPLA, MPLB
     - 0.15/0.13
     - Latch PMOS
   * - MNLA, MNLB
     - 0.15/0.25
     - Latch NMOS
   * - MN1, MN2
     - 0.6/1.0
     - Input pair, sources on NB
   * - MPY, MPYB and MNY, MNYB
     - 0.30/0.13 and 0.15/0.13
     - Output inverters
   * - MPF1, MPF2 and MNF1, MNF2
     - 0.30/0.13 and 0.15/0.13
     - NOR of Y and YB (FB)
   * - MPD, MND
     - 0.15/0.13
     - DONE buffer
   * - MPN, MNN
     - 0.15/0.13 and 0.15/0.5
     - NN driver
   * - MNL1, MNL2, MNL3
     - 0.15/1.0
     - Boost limiter, in series under MNN
   * - MN3, MN4
     - 0.15/0.13
     - NB hold (gate NN) and reset (gate DONE)
   * - MPCB
     - 0.98/1.24
     - Boost capacitor, gate NB, drain, source and NWell on NN

The capacitor keeps the 1.21 um^2 area of the 1.1/1.1 um translation
(1.215 um^2) in two fingers of 0.49 um. That is the tallest finger that
fits the island, because the pSD around its gate must stay pSD.b from
the implant of the substrate tie and the Activ must stay NW.c inside the
island's top edge.

4 Characteristics
=================

The figures below were measured on the extracted netlist of the layout of
section 6, with the kit buffer sg13g2_buf_1 driving EN, its input ramped
over a two-hundredth of the bench's step (19.7 us at 0.3 V), Y, YB and
DONE unloaded, and the island's junction capacitance (5.97 fF, section
5) added on NN. The bench (benches/bsa.sp) applies the setup
differential with the input pair's 3-sigma threshold term of 21.36 mV
against the winner, so the winning input sits setup*VDD - 21.36 mV above
the loser. They come from ``signoff sim
signoff/saptl.toml bsa carry4`` at commit "dly_se_x1: detector pull-down
at L = 0.25 um, so EN follows the setup differential at all four
corners", and bsa_ff from ``signoff sim signoff/saptl.toml bsa_ff`` at the
same commit. The results per corner are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Setup differential (% of VDD)
     - Winning output (V)
     - DONE (V)
     - NB lowest (mV)
     - NB at VDD + 10% (mV)
     - Peak oxide voltage at VDD + 10% (V)
   * - tt_1p20V_25C
     - 18
     - 1.182
     - 1.200
     - -134.2
     - -112.7
     - 1.477
   * - ss_1p08V_125C
     - 18
     - 1.080
     - 1.080
     - -108.7
     - -92.3
     - 1.326
   * - tt_0p30V_25C
     - 12
     - 0.300
     - 0.300
     - -80.1
     - -78.2
     - 0.390
   * - ss_0p27V_m40C
     - 12
     - 0.270
     - 0.270
     - -97.1
     - -109.9
     - 0.352

At ff, 1.32 V, -40 C (bench bsa_ff) the peak oxide voltage is 1.472 V,
against the 1.65 V limit of "SG13G2 Process Specification". NB stays
below -50 mV at both 0.3 V corners (row bsa_boost_present). EN to DONE
is 6.21 ns, 9.61 ns, 3.22 us and 2.29 ms at the four corners, with EN
from the kit buffer driven as above and the outputs unloaded. One
sg13g2_inv_1 on each output, as in carry4, makes it longer.

The setup differential is stated by supply: 12% of VDD at the 0.3 V
corners and 18% at the 1.2 V corners, each the smallest passing
differential at the two corners of that supply plus 1%, with the offset
applied. The sweeps used the decks of ``signoff sim signoff/saptl.toml
bsa`` of this layout with the setup parameter set from 8% to 17% in steps
of 1%, and a run passes when the winning output and DONE end within 10%
of VDD of the rail and the losing output within 10% of ground. The
results are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Corner
     - Smallest passing
     - Just below it
   * - tt_1p20V_25C
     - 17%
     - 16%: winning output 0.982 V
   * - ss_1p08V_125C
     - 9%
     - 8%: winning output 0.931 V
   * - tt_0p30V_25C
     - 9% or less
     - not run below 9%
   * - ss_0p27V_m40C
     - 11%
     - 10%: losing output 0.070 V

At 1.2 V the boost is bled away by the limiter, so the latch node
discharges through the input pair with S barely above threshold, and the
winning output must reach its rail within the bench's 20 ns of
evaluation. At ss_0p27V_m40C the pair's threshold term is 7.9% of VDD,
and the latch itself needs about 3%.

The input pair trades input capacitance and standby leakage against its
threshold term. Probe runs chose it: the bsa deck of commit "Review table: U3
names the CI run that measured the function row with and without
se_early" at ss_0p27V_m40C, on copies of that commit's extracted netlist
with the W and L of MN1 and MN2 (and of MNN) edited in place, junction
areas unchanged, and the differential applied without offset in steps of
4% from 4%. The capacitance of S is from an AC analysis at 1 kHz of the
same copies with EN low and S at 12% of VDD. The results are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 17 17 18

   * - Input pair (MNN)
     - Pair's 3-sigma threshold term (mV)
     - C of S (fF)
     - Smallest passing, no offset
     - NB lowest there (mV)
     - Offset plus smallest (% of 0.27 V)
   * - 0.15/0.25 (0.15/0.13)
     - 85.45
     - 0.64
     - 24%
     - -79.8
     - 56%
   * - 0.3/0.5 (0.15/0.13)
     - 42.72
     - 1.04
     - 8%
     - -56.9
     - 24%
   * - 0.4/0.8 (0.15/0.13)
     - 29.24
     - 1.45
     - 4% or less
     - -42.7
     - 15% or less
   * - 0.6/1.0 (0.15/0.13)
     - 21.36
     - 2.10
     - 8% or less
     - -22.3
     - 16% or less
   * - 0.6/1.0 (0.15/0.5)
     - 21.36
     - 2.10
     - 4% or less
     - -98.6
     - 12% or less

The wide pair alone loads NB so that the boost fails its row, because
the pair discharges the latch nodes into NB while NN is still falling.
The 0.5 um NN driver restores it, and it also slows NN above threshold,
so the gate stress at 1.2 V did not rise. The S node of the stack carries
about 2.2 fF of the pair on the laid-out cell (2.21 fF at ss_0p27V_m40C,
2.26 fF at tt_0p30V_25C and 2.29 fF at tt_1p20V_25C, the same analysis on
the extracted netlist of section 6), against 0.64 to 0.72 fF before. The
cost in standby leakage is the pair's off current: with the drains at
VDD through the latch and the sources on NB, MN1 and MN2 draw 14.1 pW
each at tt_0p30V_25C, the largest terms of the carry4 block's hand sum
(doc/carry4.rst).

On the schematic of the earlier sizing (0.15/0.25 um pair, 0.15/0.13 um
MNN; ``signoff sim signoff/saptl.toml bsa bsa_ff --schematic`` at commit
"sap_bsa_x1: latch and input NMOS at L = 0.25 um, 0.98/1.24 um boost
capacitor") the smallest passing differential was 14% of VDD without
offset, set by tt_1p20V_25C, against 24% on the extracted cell of that
sizing. The wiring of the latch nodes (about 2.3 fF each) dumps charge
into NB before the latch resolves, and the wide pair with the slower NN
driver removes that limit at the 0.3 V corners.

Without the limiter (MNL1 to MNL3 replaced by shorts in a copy of the
schematic of the earlier sizing, same commit), NB fell to -452 mV at tt_1p20V_25C
with VDD at 1.32 V and to -438 mV at ss_1p08V_125C, and the peak oxide
voltage was 1.531 V at tt and 1.538 V at ff, 1.32 V, -40 C. NB below
-0.33 V is the condition for a limiter, so the stack is kept.

The second simulation of NB (``make second-sim``: the schematic with the
extracted capacitance on NB and NN, 2.094 fF, 1.786 fF and 0.707 fF
between them, at tt_0p30V_25C, run with ``python3 tools/nb_second_sim.py``
on the values of the run above) gave -82.4 mV against the bench's
-80.06 mV, a ratio of 1.029 inside the test's 0.8 to 1.25.

5 Boost capacitor
=================

C_BN is the small-signal capacitance between NB and NN of MPCB alone at
25 C with the kit's tt models, from an AC analysis at 1 kHz
(``python3 tools/cap_bn.py``, commit "C_BN of the boost capacitor by AC
analysis"). At the start of evaluation the gate sits at ground and the
well at VDD. The values are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Gate to well bias
     - Supply it stands for
     - C_BN (fF)
   * - -0.3 V
     - 0.3 V
     - 5.57
   * - -1.2 V
     - 1.2 V
     - 14.94
   * - +1.2 V
     - accumulation
     - 14.36

The largest value is 0.87 times Cox W L (17.13 fF) with the 2.45 nm gate
oxide over NWell of "SG13G2 Process Specification", which the test of
the script checks.

The island's junction to the substrate is not extracted, so the benches
add it on NN as a capacitor of 5.97 fF. The island that apsis draws for
this capacitor is 4.71 um by 1.2 um, and the value takes the kit's
zero-bias area and sidewall figures of the NWell junction (0.0701 fF/um^2
and 0.471 fF/um), the largest the junction reaches.

6 Layout
========

apsis lays the cell out from its floorplan,
cells/sap_bsa_x1/sap_bsa_x1.placement, instead of solving the placement.
The floorplan runs in three groups from left to right: the NOR and DONE
buffer with the output inverters, the latch with its input pair,
precharge PMOS, MN3 and MN4, and the NN driver
with the limiter stack. Only A, B, DONE, NB and EN pass between the
groups. The stack is NMOS only, so it reaches under the cut of the VDD
NWell and the island follows it at NW.d. Shared contacts use the roomy
pitch, 0.82 um between gate centres, which leaves M1.b between a
contact's Metal1 strap and a gate contact that takes a Via1. In the
compact pitch no placement tried routed: not the solver's best
placement, nor the alternatives that it found within its resource
count, nor this floorplan.

The capacitor sits in an NWell island between y = 0.39 and 1.59 um, to
the right of the rows, with its fingers under one gate contacted on the
gate row and its source, drain and well tie on one Metal1 strap. The VDD
NWell ends 1.80 um (NW.b1) left of the island and stays above
y = 3.39 um over it, and the cell ends 1.80 um plus the NWell overhang
right of the island.

The figures of the layout are listed in the table below. They come from
``make cells`` and ``signoff run signoff/saptl.toml --only
drc,lvs,pex,abutment,lef,original`` at commit "dly_se_x1: detector
pull-down at L = 0.25 um, so EN follows the setup differential at all
four corners".

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Width
     - 24.48 um (51 sites), of which the rows take 37 sites
   * - Area
     - 92.53 um^2
   * - Routing
     - 13 nets, 30 Metal2 shapes, 15 Via1 cuts, optimal, 23.1 s
   * - Pins
     - Metal1
   * - Drawn checks
     - drc, lvs, pex, abutment, lef and original pass
   * - Wiring capacitance (extracted)
     - A 2.46 fF, B 2.26 fF, NB 2.80 fF, NN 2.49 fF

The input pair is 0.6 um wide beside 0.15 um latch NMOS, and the node
between each pair device and its latch NMOS has no contact. At such a
width step apsis keeps Act.c (0.23 um of Activ beyond the wider gate)
before the Activ narrows, and Gat.d from the narrower gate, so the two
gates stand 0.30 um apart.

Magic's extraction leaves the island's NWell junction out; the benches
add it on NN (section 5), and signoff/pending lists the omission.
