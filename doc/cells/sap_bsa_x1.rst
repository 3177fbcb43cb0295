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

The cell differs from the paper's circuit in four ways. The latch and
input NMOS use L = 0.25 um, so that the latch resolves on the boost alone
before DONE resets NB; at the translated paper sizing it stalled at
ss_0p27V_m40C. The output inverter PMOS are 0.30 um wide instead of
0.56 um, because with 0.56 um the winning output at tt_1p20V_25C stayed
below 90% of VDD up to a differential of 15% of VDD, against 12% with
0.30 um (sizing runs with the earlier 1.1/1.1 um capacitor). The boost
capacitor is turned round, with its gate on NB and its drain, source and
NWell on NN, so the well junction loads the driven node and is never
forward-biased. A
long-L series stack under the NN driver limits the boost at high supply,
because without it NB fell to -452 mV at tt_1p20V_25C with VDD raised
to 1.32 V (section 4).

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
     - 0.15/0.25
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
     - 0.15/0.13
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
section 6, with the kit buffer sg13g2_buf_1 driving EN and the island's
junction capacitance (5.97 fF, section 5) added on NN. They come from
``signoff sim signoff/saptl.toml bsa bsa_ff`` at commit "bsa bench at 25%
of VDD, the smallest passing differential on the extracted cell being
24%", with the differential at the inputs set to 25% of VDD, and the
whole ``signoff run signoff/saptl.toml`` of the same commit gave the same
values. The results per corner are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - VDD (V)
     - Winning output (V)
     - DONE (V)
     - NB lowest (mV)
     - NB at VDD + 10% (mV)
     - Peak oxide voltage at VDD + 10% (V)
   * - tt_1p20V_25C
     - 1.20
     - 1.200
     - 1.200
     - -129.3
     - -115.9
     - 1.465
   * - ss_1p08V_125C
     - 1.08
     - 1.080
     - 1.080
     - -127.4
     - -117.6
     - 1.317
   * - tt_0p30V_25C
     - 0.30
     - 0.300
     - 0.300
     - -58.5
     - -41.6
     - 0.876
   * - ss_0p27V_m40C
     - 0.27
     - 0.268
     - 0.270
     - -78.2
     - -94.5
     - 0.337

At ff, 1.32 V, -40 C (bench bsa_ff) the peak oxide voltage is 1.458 V,
against the 1.65 V limit of "SG13G2 Process Specification". NB stays
below -50 mV at both 0.3 V corners (row bsa_boost_present). The 0.876 V
peak at tt_0p30V_25C is EN against NL2, the limiter's inner node, at the
falling edge of EN, where the node is kicked below ground through the
long gates (a probe of each oxide term on the same deck).

The setup differential is 25% of VDD. On the extracted cell the smallest
differential that passed at all four corners was 24% of VDD. It is set by
ss_0p27V_m40C, where 23% left DONE at 0.071 V and 20% left the latch
stalled, with the winning output at 0.187 V and DONE low; tt_1p20V_25C
passed from 22%, and at 20% its winning output stayed at 1.042 V, below
the 90% bound of 1.08 V. These runs are the decks of ``signoff sim
signoff/saptl.toml bsa`` at commit "sap_bsa_x1 laid out from its
floorplan", with the differential edited to 22%, 23% and 24% at
tt_1p20V_25C and ss_0p27V_m40C, and to 25% and 30% at all four corners.
On the schematic the same bench passed from 14% (below). The wiring adds
about 2.3 fF to each latch node and 2.7 fF to NB, so the charge that the
discharging latch node dumps into NB spends the boost before the latch
resolves at the slow corner. In copies of the extracted netlist run with
the same deck at ss_0p27V_m40C and 20%, the latch resolved (winning
output 0.269 V, DONE 0.270 V) with the wiring capacitors removed, with
every wiring capacitor halved, and with MPCB's fingers widened from 0.49
to 0.735 um (1.5 times its gate area). The capacitor's size is a
variable of the sizing loop, which is not built yet; the cell keeps the
0.98/1.24 um capacitor and states 25%.

The same bench on the schematic (``signoff sim signoff/saptl.toml bsa
bsa_ff --schematic`` at commit "sap_bsa_x1: latch and input NMOS at L =
0.25 um, 0.98/1.24 um boost capacitor", differential 20% of VDD) gave the
figures listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - VDD (V)
     - Winning output (V)
     - DONE (V)
     - NB lowest (mV)
     - NB at VDD + 10% (mV)
     - Peak oxide voltage at VDD + 10% (V)
   * - tt_1p20V_25C
     - 1.20
     - 1.197
     - 1.200
     - -173.9
     - -164.5
     - 1.406
   * - ss_1p08V_125C
     - 1.08
     - 1.080
     - 1.080
     - -167.9
     - -161.6
     - 1.275
   * - tt_0p30V_25C
     - 0.30
     - 0.300
     - 0.300
     - -76.0
     - -75.9
     - 0.464
   * - ss_0p27V_m40C
     - 0.27
     - 0.270
     - 0.270
     - -92.6
     - -110.7
     - 0.357

On the schematic the smallest passing differential was 14% of VDD, set by
tt_1p20V_25C, where 13% left the winning output at 1.080 V; both 0.3 V
corners passed at 5%, and bsa_ff gave 1.403 V.

Without the limiter (MNL1 to MNL3 replaced by shorts in a copy of the
schematic, same schematic commit), NB fell to -452 mV at tt_1p20V_25C
with VDD at 1.32 V and to -438 mV at ss_1p08V_125C, and the peak oxide
voltage was 1.531 V at tt and 1.538 V at ff, 1.32 V, -40 C. NB below
-0.33 V is the condition for a limiter, so the stack is kept.

The second simulation of NB (``make second-sim``: the schematic with the
extracted capacitance on NB and NN, 1.956 fF, 1.726 fF and 0.703 fF
between them, at tt_0p30V_25C) gave -69.13 mV against the bench's
-58.5 mV, a ratio of 1.182 inside the test's 0.8 to 1.25. The rest of the
wiring, on the latch nodes, makes the difference.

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
``make cells`` and ``signoff run signoff/saptl.toml`` at commit
"sap_bsa_x1 laid out from its floorplan".

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Width
     - 23.04 um (48 sites), of which the rows take 33 sites
   * - Area
     - 87.09 um^2
   * - Routing
     - 13 nets, 30 Metal2 shapes, 15 Via1 cuts, optimal, 21.8 s
   * - Pins
     - Metal1; 3 of the 6 signal pins hang on tabs off their trunks
   * - Drawn checks
     - drc, lvs, pex, abutment, lef and original pass
   * - Wiring capacitance (extracted)
     - A 2.35 fF, B 2.32 fF, NB 2.66 fF, NN 2.43 fF

Magic's extraction leaves the island's NWell junction out; the benches
add it on NN (section 5), and signoff/pending lists the omission.
