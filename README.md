# Apsis

Apsis is a low-power standard-cell library for IHP SG13G2 built around the
bootstrapped SAPTL carry chain of "A Subthreshold Bootstrapped SAPTL-Based
Adder Design", together with `apsis`, the C++ program that places the
transistors of each cell, assigns its Metal1 and Metal2 tracks with z3 and
writes its GDS and LEF.

## 1 Set-up

Two commands do all the set-up on a fresh machine:

```
make          # installs what is missing, builds apsis and the cells, signs off the library
make check    # runs every test and the whole sign-off
```

The sign-off tool `signoff` must be installed on the machine; `make` stops if
it is missing. Only a run whose last line is `SIGNOFF PASS` is signed off. A
run that ends in `SIGNOFF OPEN` has every failing item on the pending list
(signoff/pending), which CI prints.

`make` installs the Debian packages it uses (cmake, g++, catch2,
libtomlplusplus-dev, nlohmann-json3-dev, python3-venv) and z3-solver from
PyPI into a virtual environment in `.venv`, whose headers and library `apsis`
is built against, with compiler warnings treated as errors. KLayout's Python
module is taken from `$PYTHON_EXE`.

## 2 Layout flow

Each cell starts as a hand-written schematic in cells/NAME/NAME.cdl. The
steps of one build are listed below.

| step | command | writes |
|---|---|---|
| place, route, draw | `apsis cell cells/NAME/NAME.cdl` | build/gds/NAME.gds, build/lef/NAME.lef, build/NAME/placement.txt, build/NAME/routing.txt; a floorplan cells/NAME/NAME.placement, where one exists, stands in for the solver. The unit cases of sap_ptn4 at the paper sizing and of sap_bsa_x1 read the placement and routing back, so `make unit` runs after `make cells` |
| route a saved placement | `apsis cell CDL --reuse-placement` | the same, from build/NAME/placement.txt; where it does not route, build/NAME/unrouted.gds with the terminals labelled |
| placement only | `apsis place CDL...` | build/NAME/placement.txt; prints width, density and span, the width and the breaks of each row beside their lower bounds, solve time, z3 resource count and whether the optimum is proven |
| solver against enumeration | `apsis enum CDL...` | build/reports/placement_mismatch.txt; `make enum` fails unless it equals doc/placement_mismatch.txt |
| test cases | `make routes` | every case of tests/cases laid out and checked by `signoff run build/cases/cases.toml --only drc,lvs,abutment,lef,original`, build/reports/layout_cases.rst with each case's width, placement density and span, Metal2 shapes, Via1 cuts and check states, and the same figures of the four library cells from `make cells`, which runs first; fails unless that equals doc/layout_cases.rst, or where a check could not run or no case has a layout |
| accept a changed table | `make accept` | copies both rebuilt tables into doc/, to be committed with the reason for the change |
| extract | `make extract` | build/extracted/NAME.spice, from `signoff extract` |
| characterise | `make lib` (`apsis char cells/NAME/NAME.char... --corners signoff/saptl.limits.toml`) | build/lib/CORNER/apsis_CORNER.lib for the four corners of the lock, build/verilog/NAME.v with specify delays from tt_1p20V_25C; run folders build/char/CORNER/NAME/ARC; doc/char.rst gives the method |
| accept changed views | `make accept-views` | copies the rebuilt LEF, Liberty and Verilog models into lef/, lib/ and verilog/, which signoff's rebuilt check compares |
| check | `signoff run signoff/saptl.toml` | build/signoff/saptl/report.json |
| slowest side state | `make test-minmax` | unit cases of the characteriser's choice of the slowest side state; prints "picked the least arc delay" where the least one was chosen |
| hand comparisons | `make char-hand` (after `make lib`) | fails unless sap_drv_x1 leakage, its GO to ROOT delay, sg13g2_inv_1 leakage from our deck and each cell's area agree with hand calculations, and the EN fall_transition of dly_se_x1 at ss_0p27V_m40C (largest slew, 0.5 fF) agrees within 5% with a second simulation at a tenth of the characteriser's first step (doc/char.rst, section 6) |
| boost capacitor | `python3 tools/cap_bn.py` | prints C_BN of sap_bsa_x1 at gate-to-well biases of -0.3, -1.2 and +1.2 V |
| second simulation of nb_min | `make second-sim` (after the check) | fails unless bsa.nb_min_mv at tt_0p30V_25C is within 0.8 to 1.25 times the schematic with the extracted capacitances on NB and NN |
| carry4 comparisons | `make carry4-compare` (after the check) | fails unless carry4.d_ptn_ns at tt_0p30V_25C is within 0.7 to 1.4 times a second simulation of the stack's schematic with the extracted capacitors (tools/ptn_second_sim.py), and carry4.leak_standby_nw within a factor of 1.5 of the sum of the off and input gate currents at the standby operating point (tools/leak_hand.py) |
| carry4 waveforms | `make doc` (after the check) | build/doc/carry4_CORNER.svg, the worst vector of each corner (not committed) |
| processor time | `python3 tools/cpu_table.py record --pid PID --out FILE` beside a run, then `python3 tools/cpu_table.py table FILE --folder build/signoff/saptl --root .` | the processor time of every process of the run, sampled from /proc, summed by check, bench, fault and corner for doc/budget.rst |

Every rule value that the generator uses is read from tech/sg13g2.rules, which
names the rule of "SG13G2 Layout Rules" it comes from. The kit's drive-1
devices (NMOS 0.74 um, PMOS 1.12 um) are one finger each. Where the best
placement of a cell does not route, `apsis cell` takes the next best, first
of the same cost, then with span, density and one site of width let go, and
prints how many it refused. A pin lies on its net's Metal1 trunk; where no
routing has one, an output may end its Metal2 trunk in a Metal1 stub, and
where neither routes, a pin may be a tab on any Metal1 track, hung from one
of the net's contacts. A floorplan may ask for the roomy pitch, which spaces
shared contacts so that a contact's Metal1 strap passes a gate contact that
takes a Via1. The committed LEF files in lef/ must equal the rebuilt ones.

Inner Metal2 never crosses a pin's access column within the pin's height,
which is the template's rule. Room for the block router's Via1 landing
beside that column is not reserved, because sap_ptn4 has no routing with
it; the routed carry4 block will show whether every pin stays reachable.

## 3 Status

The cells with layouts are listed in the table below, as `make cells`
printed them in the CI run that doc/budget.rst names. The row height is
3.78 um.

| cell | sites | width | area | datasheet |
|---|---|---|---|---|
| sap_drv_x1 | 4 | 1.92 um | 7.26 um^2 | not written yet |
| sap_ptn4 | 29 (its width bound) | 13.92 um | 52.62 um^2 | not written yet |
| dly_se_x1 | 13 (its width bound) | 6.24 um | 23.59 um^2 | doc/cells/dly_se_x1.rst |
| sap_bsa_x1 | 51 | 24.48 um | 92.53 um^2 | doc/cells/sap_bsa_x1.rst |

sap_drv_x1 and dly_se_x1 are placed with a proven optimum. sap_ptn4 is
placed at its width bound with the fewest diffusion breaks (3), and its
density of 7 is the best found, not proven. sap_bsa_x1 is laid out from its
floorplan with the roomy pitch, because no placement in the compact pitch
routed. Its benches (benches/bsa.sp and the bsa_ff command,
benches/bsa_ff.py) run on its extracted netlist in the check. The datasheet
of dly_se_x1 gives how its detector was chosen. Placement is bounded by a z3
resource count, never by time, so a cell gets the same placement on every
run. The times are in doc/budget.rst. The carry4 bench (benches/carry4.py)
runs the four cells as the block on their extracted netlists, with the
kit's operand gates, the 3-sigma threshold term of the sense amplifier's
input pair as a fixed offset source, and the kit's ripple carry beside it
(bench ripple4). It simulates each vector once a corner, the path set
first. Its function and se_margin rows pass with nominal devices
(carry4_function and both se_margin rows at all four corners,
carry4_function_slow at ss_0p27V_m40C), and doc/carry4.rst gives its
figures. With the kit's device mismatch the block fails at ss_0p27V_m40C
and at ss, 0.27 V, 125 C: the enable can stay low, and the amplifier can
then hang or resolve on its own. In the block the boost of sap_bsa_x1
serves no decision, because the latch decides before NN falls, so row
carry4_boost_present is unmet. sap_drv_x1 and
dly_se_x1 are characterised at the four corners (lib/, doc/char.rst);
sap_ptn4, sap_bsa_x1 and the routed carry4 block are not yet.
Every open item is listed in signoff/pending.

A PMOS whose body is not VDD, such as the boost capacitor of sap_bsa_x1, is
drawn in an NWell island of its own in the lower half of the cell, right of
the rows, with the VDD NWell cut back by NW.b1 around it.

A cell with no PMOS leaves its P row empty. Its gate poly then runs up into
that row, and the router puts each gate contact on the Metal1 track that the
gate's pin takes, so the track between the rows stays free for the
diffusion nets. sap_ptn4, with 20 gate inputs over 29 sites, routes only
this way.
