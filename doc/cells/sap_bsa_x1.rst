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
0.30 um (sizing runs with the earlier 1.1/1.1 um capacitor). The boost capacitor is turned
round, with its gate on NB and its drain, source and NWell on NN, so the
well junction loads the driven node and is never forward-biased. A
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

The figures below were measured on the schematic, with the kit buffer
sg13g2_buf_1 driving EN and the island's junction capacitance (5.97 fF,
section 5) added on NN. They come from ``signoff sim signoff/saptl.toml
bsa bsa_ff --schematic`` at commit "sap_bsa_x1: latch and input NMOS at
L = 0.25 um, 0.98/1.24 um boost capacitor", with the differential at the
inputs set to 20% of VDD. signoff judges the locked rows on the extracted
netlist, which does not exist yet (section 6). The results per corner
are listed in the table below.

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

At ff, 1.32 V, -40 C (bench bsa_ff) the peak oxide voltage is 1.403 V,
against the 1.65 V limit of "SG13G2 Process Specification". NB stays
below -50 mV at both 0.3 V corners (row bsa_boost_present).

The setup differential is 20% of VDD. The smallest differential that
passed at all four corners was 14% of VDD. It is set by tt_1p20V_25C,
where 13% left the winning output at 1.080 V, below the 90% bound of
1.08 V; both 0.3 V corners passed at 5% (``signoff sim`` of copies of
benches/bsa.sp with the differential at 5%, 12%, 13% and 14%, same
commit).

Without the limiter (MNL1 to MNL3 replaced by shorts in a copy of the
schematic, same commit), NB fell to -452 mV at tt_1p20V_25C with VDD at
1.32 V and to -438 mV at ss_1p08V_125C, and the peak oxide voltage was
1.531 V at tt and 1.538 V at ff, 1.32 V, -40 C. NB below -0.33 V is the
condition for a limiter, so the stack is kept.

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

The capacitor sits in an NWell island between y = 0.39 and 1.59 um, to
the right of the rows, with its fingers under one gate contacted on the
gate row and its source, drain and well tie on one Metal1 strap. The VDD
NWell ends 1.80 um (NW.b1) left of the island and stays above
y = 3.39 um over it, and the cell ends 1.80 um plus the NWell overhang
right of the island. The same island, drawn for the layout case
boost_island, is clean in drc, lvs, abutment, lef and original
(doc/layout_cases.rst).

sap_bsa_x1 itself is not laid out yet. Its rows place at 26 sites, but
the router refuses that placement (conflicting nets NN, FB, DONE, VSS, Y
and A) and finds no alternative within its resource count, so the cell
has no width, no extracted netlist and no signed-off bench rows yet.
Each of these stands in signoff/pending.
