=====================================
zd_driver, bootstrapped clock driver
=====================================

1. Design
=========

``zd_driver`` is an inverter for large capacitive loads at supplies of 0.3 V
to 0.6 V on sky130A. Its NMOS gate is kicked to about 2VDD while IN is high
and its PMOS gate to about -VDD while IN is low, so that both output devices
leave the subthreshold region in which a plain inverter at 0.4 V works. Two
MIM boost capacitors of equal size (CN and CP) each have one plate on IN, so
both kicks are instant. The other plate of each is a boost node (XN, XP) that
is reset in the opposite phase and switched onto the output gate through a
transfer device. A split-input inverter (MIP gated by IN, MIN gated by the
boosted XN) drives the one control signal INB, which switches MTN, MDN, MTP
and MUP on the same edge, so no plain-VDD NMOS edge lies in the path from IN
to OUT. This is topology A of the architecture (zarin-drive architecture,
Section 3.2).

PMOS devices on XN (MRN, MTN) sit in an n-well of their own tied to XN, and
NMOS devices on XP (MRP, MTP) in an isolated p-well tied to XP inside a deep
n-well at VDD, so no junction is forward-biased by the boost in steady
operation. The load is outside the cell.

2. Ports
========

The ports are listed in the order of the subcircuit.

======  =========  ==============================================
port    direction  description
======  =========  ==============================================
IN      input      clock, 0 V to VDD
OUT     output     driven clock, inverse of IN
VDD     supply     0.3 V to 0.6 V
VSS     ground     substrate and source ground
======  =========  ==============================================

3. Devices
==========

Every transistor is an lvt device of sky130A. The sizes below are drawn in
the schematic and the layout, and LVS holds the layout to them.

======  ==============  ==========================  ===========  ==========
device  model           drain, gate, source, body   W/L (um)     fingers
======  ==============  ==========================  ===========  ==========
MN      nfet_01v8_lvt   OUT, GN, VSS, VSS           20/0.35      4
MP      pfet_01v8_lvt   OUT, GP, VDD, VDD           40/0.35      8
MRN     pfet_01v8_lvt   XN, GN, VDD, XN             1/0.35       1
MTN     pfet_01v8_lvt   GN, INB, XN, XN             5/0.35       1
MDN     nfet_01v8_lvt   GN, INB, VSS, VSS           6/0.35       1
MRP     nfet_01v8_lvt   XP, IN, VSS, XP             20/0.35      4
MTP     nfet_01v8_lvt   GP, INB, XP, XP             5/0.35       1
MUP     pfet_01v8_lvt   GP, INB, VDD, VDD           4/0.5        1
MIP     pfet_01v8_lvt   INB, IN, VDD, VDD           6/0.35       1
MIN     nfet_01v8_lvt   INB, XN, VSS, VSS           1.5/0.35     1
CN      cap_mim_m3_1    top XN, bottom IN           22.2 x 22.2  about 1 pF
CP      cap_mim_m3_1    top XP, bottom IN           22.2 x 22.2  about 1 pF
======  ==============  ==========================  ===========  ==========

4. Layout
=========

The layout is drawn by ``layout/zd_driver.tcl`` with Magic's sky130 device
generators. The MIM pair sits across the top of the cell, CP drawn as CN
reflected about the cell's vertical axis, with the IN spine on metal 4
between them. The control devices form the row below, and MN and MP form the
bottom row on either side of the OUT track. A closed p+ guard ring on VSS
surrounds the cell. The bottom plates (metal 3) of the MIM pair are on IN, so
their parasitic loads the clock source and not the boost nodes.

The layout figures of the sign-off run of 22 December 2026 (signoff 1.6c,
``make signoff`` on the committed sources) are listed below.

==========================  ======================================
figure                      value
==========================  ======================================
bounding box                50.05 um x 51.95 um
area                        2599.8 um2 (stretch limit 20000 um2)
DRC, KLayout and Magic      no violation
LVS, Magic and netgen       12 devices and 4 ports match
extracted wiring            214.7 fF, of which 57 fF on XN, 62 fF on XP
==========================  ======================================

5. Figures
==========

5.1 Clocked transient
---------------------

The tran bench clocks IN at 160 kHz from a zero state, loads OUT with 10 pF
and measures the sixth cycle. The figures below are from the extracted
netlist in the same sign-off run, at VDD = 0.4 V. Slow corners use the low
MIM corner and fast corners the high one. ``settle`` is the first cycle whose
two delays lie within 2 % of the sixth.

=======  =========  =========  =========  =======  ======  ======  =======  ======  ======
corner   fall (ns)  rise (ns)  slew (ns)  swing %  GN (V)  GP (V)  E (pJ)   Cin pF  settle
=======  =========  =========  =========  =======  ======  ======  =======  ======  ======
tt -20   9.89       20.35      15.14      100.0    0.752   -0.347  2.372    0.433   2
tt 27    9.43       10.85      14.17      100.0    0.745   -0.341  2.042    0.598   2
tt 85    8.67       7.87       13.07      99.96    0.739   -0.329  2.581    0.940   2
ss -20   15.20      91.23      28.13      100.0    0.730   -0.344  2.404    0.359   6
ss 27    11.85      24.54      19.77      100.0    0.744   -0.339  2.065    0.486   2
ss 85    11.05      12.18      16.73      100.0    0.739   -0.332  2.004    0.681   1
ff -20   8.11       8.97       12.49      100.0    0.748   -0.349  2.231    0.540   2
ff 27    7.47       6.94       10.68      99.98    0.745   -0.340  2.372    0.832   2
ff 85    7.08       5.59       10.94      98.50    0.735   -0.329  6.201    1.833   2
=======  =========  =========  =========  =======  ======  ======  =======  ======  ======

The rows that read these figures are met. The delay row (at most 100 ns) has
its worst case in the rise at ss -20 C, 91.2 ns, where the schematic gave
68.5 ns. The extracted parasitics of the boost nodes (about 60 fF each) and
of INB account for the difference, so this corner keeps a margin of 9 % only.
The rise at this corner is set by MIP charging INB. The energy row (at most
4 pJ, tt only) is met at 2.58 pJ at tt 85 C, and the swing row (at least
95 %) at 98.5 % at ff 85 C. The energy at ff 85 C (6.2 pJ, no row) and the
input charge there (1.83 pF) are raised by the leakage of the boost nodes,
which the clock source refills through the boost capacitors.

At ss -20 C the fall settles slowest. A copy of the tran deck that runs 14
cycles on the same extracted netlist, made outside CI, gave a settled rise of
91.11 ns and fall of 14.91 ns, so the sixth-cycle figures lie within 2 % of
the settled ones and on the slow side.

5.2 Terminal stress and junction bias
-------------------------------------

The stress bench clocks six cycles, stops the clock low for ten periods,
clocks three cycles, stops it high for ten periods and clocks two more. It
computes every device's gate voltages and junction biases from node voltages
over the whole run after the first edge of IN. The stress row and the
junction bias row are run at 0.6 V on the fast corners, the low junction bias
row at 0.4 V on every corner.

==========  =========  ==========  ==========  ============================
corner      VDD (V)    vmax (V)    vfwd (V)    worst junction
==========  =========  ==========  ==========  ============================
ff -20      0.6        1.124       0.488       MRP source, first edge
ff 27       0.6        1.120       0.558       MRN source, restart from high
ff 85       0.6        1.107       0.652       MRP source, restart from low
worst       0.4        0.778       0.589       MRP source, ff 85, restart
                                               from low
==========  =========  ==========  ==========  ============================

The stress row (at most 1.8 V) is met with 1.12 V at worst. Both junction
bias rows (stretch, at most 0.2 V) are missed at every corner, and stay open
in the pending list. Three events forward-bias a junction:

* The first rising edge of IN from the zero state kicks XP from 0 V to about
  VDD, which forward-biases MRP's source junction by 0.40 V at 0.4 V and
  0.49 V at 0.6 V at every corner.
* While the clock is stopped low, MRP and MUP (through MTP) drain XP up to
  about 0.33 V above VSS at ff 85 C and 0.6 V, and the restart edge takes it
  to 0.65 V. At 0.4 V XP also rises 0.19 V above VDD, forward-biasing the
  p-well against its deep n-well. The n+ of MRP, its p-well and the deep
  n-well form a vertical NPN that neither the models nor the extraction
  contain, so silicon will be worse than these figures.
* While the clock is stopped high, XN drains from near 2VDD to VDD through
  MRN, and the next falling edge takes XN to about 0.04 V, forward-biasing
  MRN's p+ at VDD against its n-well by 0.56 V at ff 27 C and 0.6 V.

5.3 Known weaknesses
--------------------

With IN held high at ff 85 C and 0.4 V, XN and GN droop within about 1.3
periods (8 us), INB rises, MTP connects GP to XP and OUT returns to VDD while
IN is still high. In the stress bench this shows as a restart from the high
stop with no output edge (``restart_high_ns`` of 3125 ns). The steady 160 kHz
clock is not affected, because its high phase lasts 3.1 us. The case is kept
as the test ``hold-1.1`` and listed as a miss.

The rows that have no bench yet (gain, yield, leakage, plain-inverter delay
and minimum supply) are not measured, and are listed in the pending list.

6. Planted faults
=================

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a
copy of the project before rebuilding it. Their outcomes in the sign-off run
of 22 December 2026 are listed below.

============  =========================================  ===============  ============================
fault         patch                                      must fail        outcome
============  =========================================  ===============  ============================
xn_short_vdd  XN stub run on to the VDD rail (layout)    lvs              caught, XN merged into VDD
mim_gap_cut   MIM pair 0.8 um apart (layout)             drc              caught, capm.2a (0.84 um)
quarter_cb    CN and CP cut to a quarter (both views)    spec:boost_gain  not caught, no ratio bench
lvt_swap      nfet_01v8_lvt swapped for nfet_01v8        spec:yield       not caught, no mismatch bench
============  =========================================  ===============  ============================

The two faults that are not caught yet stay open in the pending list until
the ratio and mismatch benches exist.
