.. ===================================================================
.. char.rst  Characterisation of the Apsis cells
.. ===================================================================

=======================
Apsis characterisation
=======================

1 Method
========

``apsis char`` writes the Liberty of every corner of the lock and the
Verilog models of the characterised cells. It simulates the netlists that
``signoff extract`` writes (build/extracted), with the kit's corner models,
in ngspice. Each arc at each corner is one ngspice process, which runs all
of the arc's grid points in turn with ``alterparam`` and ``reset`` and one
thread (``set num_threads=1``). At most as many processes run at once as
the cores that the process may use (``nproc``), each in its own folder
build/char/CORNER/CELL/ARC.

A grid point is one transient with two straight input ramps, rising first
and falling second, so each point gives both output edges. The ramp runs
from 0% to 100% in slew / 0.6, so that its 20% to 80% time equals the
Liberty index. The input pairs of the set-up file (GO and PRE of
dly_se_x1) switch together in opposite directions. Each edge has a window
of six ramps plus ``settle`` times the cell's longest delay at that corner,
scaled by (1 + load / ``self_load_ff``). The largest time step is the
least of a hundredth of the window, a quarter of the ramp and a quarter of
the cell's gate delay at that load, so every transient takes its step from
the expected delay at its corner.

Every output edge must hold at least 20 time points between its 20% and
80% crossings. A point with a coarser edge runs again, in a deck of its own
for the arc (build/char/CORNER/CELL/ARC/refineN), with a pulse train on an
unconnected node whose corners force a time point every fortieth of that
edge's slew, from one slew before the edge to one slew after it. The step
of the rest of the transient stays as it was. A point is run again at most
three times, and an edge that still holds fewer points stops the run.

The measurements follow the thresholds of the Liberty header, listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measurement
   * - Delay
     - Input at 50% of VDD to output at 50% of VDD
   * - Slew
     - Output from 20% to 80% of VDD, or 80% to 20%
   * - Energy
     - Charge from VDD from the ramp's start until four times delay, output
       slew and input slew after the ramp ends, less the supply current at
       that time over the same span, times VDD, less C_L VDD^2 on a rising
       output
   * - Capacitance
     - Charge into the input over the same span, less its end current,
       over VDD, at the middle grid point; rising and falling ramps give
       rise_capacitance and fall_capacitance
   * - Leakage
     - Operating point of every legal input state: the power of the supply
       and of every input source

An output that starts away from its rail, a threshold that is not passed
before the window ends, a transient that stops early, a missing waveform
or an operating point missing from the log stops the run with the cell,
arc, corner and grid point named. Where an arc lists side states, every
side state is simulated and each output edge takes the tables of the side
state with the greatest delay anywhere in its table.

Below 0.6 V the transients use Gear integration without the KLU solver. With
KLU, dly_se_x1 at ss_0p27V_m40C stopped at the falling ramp with "timestep
too small" on the detector node at three grid points; without it the same
points ran through.

2 Set-up files
==============

Each characterised cell has a set-up file cells/NAME/NAME.char in TOML. Its
keys are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Meaning
   * - cell, footprint
     - Cell name and Liberty footprint
   * - netlist
     - Netlist to simulate, where it is not build/extracted/NAME.spice
   * - inputs, pairs
     - Inputs, and pairs of inputs that always take opposite levels
   * - [outputs]
     - Each output with its Liberty function
   * - [[arc]]
     - from, to, sense (positive_unate or negative_unate) and the side states
       (``sides = ["A=0 B=1"]``)
   * - [grid]
     - loads_ff, slew_factors (times the gate delay), self_load_ff and
       settle
   * - [corner.NAME]
     - gate_delay_ns (the cell's delay at the first grid point, which sets
       the slews) and longest_delay_ns (its slowest arc there, which sets
       the windows)

The corners come from signoff/saptl.limits.toml, and a corner of the lock
that the set-up file does not grid is an error. Area comes from the LEF's
SIZE.

3 Views
=======

``make lib`` writes build/lib/CORNER/apsis_CORNER.lib and
build/verilog/NAME.v. ``make accept-views`` copies them with the LEF files
into lib/, verilog/ and lef/, where signoff's rebuilt check compares them
with each new build. The Verilog model has the Liberty function as a
continuous assignment and a specify block whose delays are those of the
tt_1p20V_25C Liberty at the middle grid point.

4 Results
=========

The figures below come from ``make lib`` at commit "apsis char: a point
whose output edge holds fewer than 20 time points runs again with a grid
over that edge; both cells characterised again", whose Liberty is committed
in lib/. In that run 375 of the 400 transient points ran again once, and
none a second time. The CI run of doc/budget.rst rebuilt them, and
signoff's rebuilt check found them equal. Delays are at the middle grid
point (third slew, 5 fF), rising and falling output.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Corner
     - GO to PRE
     - GO to ROOT
     - GO to EN
     - PRE to EN
     - Slews
   * - tt_1p20V_25C
     - 0.117 / 0.095 ns
     - 0.100 / 0.143 ns
     - 1.31 / 0.198 ns
     - 1.31 / 0.213 ns
     - 0.08, 0.2 ns
   * - ss_1p08V_125C
     - 0.188 / 0.155 ns
     - 0.164 / 0.236 ns
     - 2.56 / 0.357 ns
     - 2.56 / 0.386 ns
     - 0.12, 0.34 ns
   * - tt_0p30V_25C
     - 216 / 275 ns
     - 259 / 355 ns
     - 5.66 / 0.710 us
     - 5.66 / 0.716 us
     - 0.14, 0.52 us
   * - ss_0p27V_m40C
     - 0.140 / 0.322 ms
     - 0.259 / 0.358 ms
     - 6.72 / 1.16 ms
     - 6.72 / 1.17 ms
     - 0.1, 0.84 ms

The slews column gives the middle input slew of sap_drv_x1 and of
dly_se_x1. Leakage and input capacitance are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - sap_drv_x1 leakage (GO, !GO)
     - dly_se_x1 leakage (standby, evaluate)
     - Capacitance (drv GO; dly_se GO, PRE)
   * - tt_1p20V_25C
     - 32.3, 48.0 pW
     - 82.7 pW, 12.2 nW
     - 1.53; 1.97, 2.26 fF
   * - ss_1p08V_125C
     - 135, 341 pW
     - 629 pW, 4.17 nW
     - 1.50; 1.88, 2.19 fF
   * - tt_0p30V_25C
     - 2.37, 4.80 pW
     - 9.25, 6.07 pW
     - 1.46; 1.36, 2.07 fF
   * - ss_0p27V_m40C
     - 5.72, 5.08 fW
     - 7.98, 8.53 fW
     - 1.44; 1.32, 1.98 fF

Standby is GO=0 PRE=1 and evaluate GO=1 PRE=0.

5 Checks
========

signoff's liberty and arcs checks pass for both cells at all four corners
(``signoff run signoff/saptl.toml`` in the CI run of doc/budget.rst): OpenSTA and Yosys read the files,
pins, area, senses and arcs agree with the other views, and one grid point
of each table, the table's sharp bends, the capacitances, the leakage
states and each pin's energy agree with signoff's own simulations. The
logic check passes for both cells with the steps that the Liberty gives.
``make test-minmax`` runs the unit cases of the choice of the slowest side
state, and the faults check plants the min_arc fault (the least arc delay
scored), which that test catches. ``make char-hand`` compares four kinds
of figure with hand calculations and one output slew with a second
simulation (section 6).

6 Hand comparisons
==================

``make char-hand`` (tools/char_hand.py) compares the Liberty with hand
calculations and prints each pair: the leakage of sap_drv_x1 in each state
against the sum of its devices' off currents at the operating point,
within a factor of 1.25; the change of GO to ROOT delay between the two
largest loads against the load change times VDD/2 over the driving
device's average current, 0.7 to 1.4 for each edge; the leakage of
sg13g2_inv_1 from the leakage deck on the kit's netlist against the kit's
Liberty, 0.8 to 1.25; each cell's area against its prBoundary width times
3.78 um, within 0.1%; and the EN fall_transition of dly_se_x1 at
ss_0p27V_m40C, largest slew and 0.5 fF, of both arcs, against a second
simulation (tools/char_hand.py writes its own deck with the characteriser's
stimulus and options) whose largest step is a tenth of the characteriser's
first one, within 5%. The results of the CI run of doc/budget.rst are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Comparison
     - Hand
     - Characterised
     - Ratio
   * - sap_drv_x1 leakage, GO=0, tt_1p20V_25C
     - 47.99 pW
     - 47.99 pW
     - 1.000
   * - sap_drv_x1 leakage, GO=1, tt_1p20V_25C
     - 32.33 pW
     - 32.33 pW
     - 1.000
   * - sap_drv_x1 leakage, GO=0, tt_0p30V_25C
     - 4.802 pW
     - 4.803 pW
     - 1.000
   * - sap_drv_x1 leakage, GO=1, tt_0p30V_25C
     - 2.373 pW
     - 2.373 pW
     - 1.000
   * - GO to ROOT rising, 12 to 30 fF
     - 74.5 ps
     - 73.8 ps
     - 1.009
   * - GO to ROOT falling, 12 to 30 fF
     - 140 ps
     - 139 ps
     - 1.006
   * - sg13g2_inv_1 leakage, A=0 (kit, our deck)
     - 43.54 pW
     - 40.66 pW
     - 0.934
   * - sg13g2_inv_1 leakage, A=1 (kit, our deck)
     - 82.47 pW
     - 79.53 pW
     - 0.964
   * - Area, sap_drv_x1 and dly_se_x1
     - 7.2576, 23.5872 um^2
     - 7.2576, 23.5872 um^2
     - 1.000
   * - dly_se_x1 EN fall_transition, PRE and GO, ss_0p27V_m40C
     - 114.4, 115.4 us
     - 114.5, 115.5 us
     - 1.001, 1.001

For the inverter the ratio is ours over the kit's, and for the slew the
Liberty's over the second simulation's, whose column is headed "Hand". The leakage sum uses
the same models and netlist as the characteriser, and it counts a gate
current from the device's source (a PMOS that is on draws its gate
current from VDD), so it agrees to 0.03%. It checks how the supply and
input powers are added. Its window of 1.25 catches a factor of 2 and the
two states swapped between their ``when`` groups (ratios of 1.48 and
0.67), but not the input-source term left out (3.5% at GO=1, 1.2 V).

7 Limits
========

dly_se_x1 draws a static current in the evaluate state at 1.2 V (12.2 nW at
tt_1p20V_25C against 82.7 pW in standby). The replica chain brings FAR
only to about VDD minus an NMOS threshold (0.90 V), so MPD1 stays partly on
against the detector's pull-down, and after EN rises that current decays
over microseconds while FAR creeps up. The energy of EN rising therefore
depends on the window that it is integrated over; the window of section 1
is the one that signoff's arcs check uses, and a longer window gives more.
At the 0.3 V corners the effect is absent.

sap_drv_x1 switches PRE and ROOT on each edge of GO. Each of the two output
pins carries the whole supply energy of that edge, which is what signoff's
energy comparison takes for each pin, so a power analysis that adds the
internal power of both pins counts the driver's energy twice.
