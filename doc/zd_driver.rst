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

PMOS devices on XN (MRN, MTN) sit in an n-well of their own tied to XN. The
NMOS devices on XP (MRP, MTP) sit in an isolated p-well (PW) inside a deep
n-well at VDD, and two small nfets in the same well switch PW to the lower of
XP and VSS: MBX conducts while XP is below VSS and MBS while it is above. The
load is outside the cell.

This is the second drawn cell (zarin-drive architecture, Section 3.6). The
first cell missed the yield row after extraction, because MRN (1 um) did not
finish resetting XN in the low phase at 0.3 V, and its p-well, tied to XP,
was forward-biased against its sources whenever XP rose above VSS. MRN is
now 3 um wide, CN and CP are about 2 pF each, MIN is 3 um wide, and the
p-well is switched. Every table below gives the first cell's figures beside
the second's.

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
the schematic and the layout, and LVS holds the layout to them. The last
column gives the first cell's size where it differs.

======  ==============  ==========================  ===========  =======  ===========
device  model           drain, gate, source, body   W/L (um)     fingers  first cell
======  ==============  ==========================  ===========  =======  ===========
MN      nfet_01v8_lvt   OUT, GN, VSS, VSS           20/0.35      4
MP      pfet_01v8_lvt   OUT, GP, VDD, VDD           40/0.35      8
MRN     pfet_01v8_lvt   XN, GN, VDD, XN             3/0.35       1        1/0.35
MTN     pfet_01v8_lvt   GN, INB, XN, XN             5/0.35       1
MDN     nfet_01v8_lvt   GN, INB, VSS, VSS           6/0.35       1
MRP     nfet_01v8_lvt   XP, IN, VSS, PW             20/0.35      4        body XP
MTP     nfet_01v8_lvt   GP, INB, XP, PW             5/0.35       1        body XP
MUP     pfet_01v8_lvt   GP, INB, VDD, VDD           4/0.5        1
MIP     pfet_01v8_lvt   INB, IN, VDD, VDD           6/0.35       1
MIN     nfet_01v8_lvt   INB, XN, VSS, VSS           3/0.35       1        1.5/0.35
MBX     nfet_01v8_lvt   PW, VSS, XP, PW             2/0.35       1        none
MBS     nfet_01v8_lvt   PW, XP, VSS, PW             2/0.35       1        none
CN      cap_mim_m3_1    top XN, bottom IN           31.4 x 31.4           22.2 x 22.2
CP      cap_mim_m3_1    top XP, bottom IN           31.4 x 31.4           22.2 x 22.2
======  ==============  ==========================  ===========  =======  ===========

CN and CP are about 2 pF each (1 pF in the first cell). MIN was chosen at
3 um from the extracted yield and the leakage row (Section 5.4).

4. Layout
=========

The layout is drawn by ``layout/zd_driver.tcl`` with Magic's sky130 device
generators. The MIM pair sits across the top of the cell, CP drawn as CN
reflected about the cell's vertical axis, with the IN spine on metal 4
between them. The control devices form the row below, and MN and MP form the
bottom row on either side of the OUT track. A closed p+ guard ring on VSS
surrounds the cell. The bottom plates (metal 3) of the MIM pair are on IN, so
their parasitic loads the clock source and not the boost nodes.

MTP, MRP, MBX and MBS sit side by side in the deep n-well, whose n-well ring
is tied to VDD. Their p+ guard rings are joined on li across the gaps and
form the tap of PW, which MBX and MBS tie to their PW strips on metal 1. The
kit's extraction deck gives neither the PW to deep n-well junction nor the
XN n-well to substrate junction, so the layout script writes the drawn area
and perimeter of both wells to ``benches/wells.inc``, and the stress bench
adds them as kit well diodes (Section 5.7). Signoff rebuilds the file from
the layout and compares it with the committed copy.

The layout figures of the sign-off run of 23 December 2026 (signoff 1.6c,
``.ci/run`` on a clean clone of commit 59fc8e2, the sources of this cell and
its benches) are listed below.

==========================  ======================================
figure                      value
==========================  ======================================
bounding box                50.05 um x 51.95 um
area                        2599.8 um2 (stretch limit 20000 um2)
DRC, KLayout and Magic      no violation
LVS, Magic and netgen       12 devices and 4 ports match
extracted wiring            214.7 fF and 760 wire resistors
==========================  ======================================

5. Figures
==========

Every figure in this section is from the sign-off run named in Section 4,
which simulates the netlist extracted with wire resistance
(``parasitics = "rc"``). Slow corners use the low MIM corner and fast corners
the high one. The tables are written by ``make tables`` with
``doc/figures.tcl`` and ``doc/printed.tcl`` from that run, and must not be
edited by hand.

5.1 Specification
-----------------

.. include:: tables/figures.rst

The delay, boost gain, energy, swing and stress rows are met at every corner.
The yield row is missed, with 0.55 against 0.95 (Section 5.4). Of the stretch
rows, the area row is met, the leakage row is missed at tt 85 C, and both
junction bias rows are missed at every corner. The remaining stretch rows
have no limit and are printed only.

5.2 Clocked transient
---------------------

The tran bench clocks IN at 160 kHz from a zero state, loads OUT with 10 pF
and measures the sixth cycle. The delay of each edge and the settling count
are listed below.

.. include:: tables/tran.rst

The worst edge of the delay row is the rise at ss -20 C, 91.7 ns against the
100 ns limit, where the schematic gives 68.5 ns. The extracted parasitics of
the boost nodes (about 60 fF each) and of INB account for the difference, so
this corner keeps a margin of 8 % only. The rise at this corner is set by
MIP charging INB.

``settle_cycles`` counts the cycles before the first one from which both
delays stay within 2 % of the sixth cycle's. A count of 0 means that the
first cycle already has its settled delays, and a count of 5 means that even
the fifth cycle was off, so the sixth may not have settled either. Only
ss -20 C gives 5. A copy of the tran deck that ran 14 cycles on the
capacitance-only extraction of 22 December 2026, outside CI, gave a settled
rise of 91.11 ns and fall of 14.91 ns there, within 2 % of its sixth cycle
and on the slow side of it.

5.3 Boost gain
--------------

The ratio bench times the driver as the tran bench does, and a plain inverter
of MN and MP at the driver's sizes (kit devices, both gates on one input) on
its own 10 pF load. The plain inverter is given single edges, with its input
high for six periods, because its fall at tt -20 C takes about 12 us. The
edges of both and the gain are listed below.

.. include:: tables/ratio.rst

The gain row (at least 4) is met with 103 at tt 85 C. The plain fall is the
slower plain edge at every corner, and it agrees with CL VDD / 2 over the
drain current of the plain MN from an operating point at VGS = VDD and
VDS = 3VDD/4 within 2 % at tt 27 C (test ``ratio-2.1``).

5.4 Yield
---------

The mc bench runs the tran bench's sixth cycle at ss 27 C and 0.3 V, and
prints ``pass`` as 1 where the worse delay is at most 500 ns and the swing at
least 90 %, in the units of the row's parameters. Of the 40 mismatch samples,
22 pass, so the yield is 0.55 against the row's 0.95. The worse delay ranges
from 214 ns to 2212 ns with a median of 477 ns, the fall is the worse edge
in every sample, and 2 samples also miss the swing limit. The review of the
cell found 0.62 on 24 samples of the capacitance-only extraction, and traced
the spread to MRN, which does not finish resetting XN in the low phase at
0.3 V (design review, row 13). The row stays open for the second design
cycle.

5.5 Leakage
-----------

The leak bench clocks two copies of the cell for five cycles, holds IN low on
one and high on the other for ten periods, and averages each supply current
over the last period. The figures are listed below.

.. include:: tables/leak.rst

The leakage row (at most 50 nA) is met at tt -20 C and tt 27 C, where IN low
is the worse case at 44.5 nA, which the architecture puts mostly on MIN
conducting against MIP. At tt 85 C it is missed with 393 nA with IN held
high, where GP is parked at VDD and the architecture puts most of the current
on the off current of the 40 um MP, and with 188 nA with IN held low. The
bench does not split the current by device. At tt 27 C
the bench agrees with a DC operating point of the schematic with IN low
within 0.1 % (test ``leak-2.1``).

5.6 Minimum supply
------------------

The vmin bench steps VDD down from 0.6 V in 10 mV steps, at most 36, each a
six-cycle transient from the zero state in one ngspice process, and prints
the lowest supply before the first one that misses 500 ns or 90 %. The
figures are listed below.

.. include:: tables/vmin.rst

A supply of 0.61 V would mean that no step passed, and 0.25 V that every
step did. At ss -20 C the driver passes the mc bench at its minimum supply
and fails it 10 mV lower on the schematic (test ``vmin-4.1``).

5.7 Terminal stress and junction bias
-------------------------------------

The stress bench clocks six cycles, stops the clock low for ten periods,
clocks three cycles, stops it high for ten periods and clocks two more. It
computes every device's gate voltages and junction biases from node voltages
over the whole run after the first edge of IN. The stress row and the
junction bias row are run at 0.6 V on the fast corners, the low junction bias
row at 0.4 V on every corner. The figures and the first output edge after
each restart are listed below.

.. include:: tables/stress.rst

The stress row (at most 1.8 V) is met with 1.12 V at worst. Both junction
bias rows (stretch, at most 0.2 V) are missed at every corner, and stay open
in the pending list. Three events forward-bias a junction:

* The first rising edge of IN from the zero state kicks XP from 0 V to about
  VDD, which forward-biases MRP's source junction by 0.40 V at 0.4 V and
  0.49 V at 0.6 V at every corner.
* While the clock is stopped low, MRP and MUP (through MTP) drain XP up to
  about 0.33 V above VSS at ff 85 C and 0.6 V, and the restart edge takes it
  to 0.66 V. At 0.4 V XP also rises 0.19 V above VDD, forward-biasing the
  p-well against its deep n-well. The n+ of MRP, its p-well and the deep
  n-well form a vertical NPN that neither the models nor the extraction
  contain, so silicon will be worse than these figures.
* While the clock is stopped high, XN drains from near 2VDD to VDD through
  MRN, and the next falling edge takes XN to about 0.04 V, forward-biasing
  MRN's p+ at VDD against its n-well by 0.56 V at ff 27 C and 0.6 V.

5.8 Wire resistance
-------------------

The same benches were run on a capacitance-only extraction of the same
sources (``signoff sim signoff/driver.toml tran stress ratio mc leak vmin
-D extraction=c``, 23 December 2026). Its values are kept in
``doc/runs/c-only.csv`` and those of the sign-off run in ``doc/runs/rc.csv``.
The figures that moved by more than 1 % are in the second table of
Section 5.1.

Wire resistance lengthens the delay by up to 6.6 % (ff 27 C) and the slew
by up to 9.6 % (ff -20 C), and lowers the gain by 2 % to 5 % (108 to 103 at
tt 85 C). The worst delay, the rise at ss -20 C, moves by less than 1 %
(91.2 ns to 91.7 ns). The energy, swing, stress, leakage and minimum supply
move by less than 1 %, and the yield stays at 0.55. No row changes its
status. The area is listed for the sign-off run only, because ``signoff sim``
does not measure the layout.

5.9 Known weaknesses
--------------------

With IN held high at ff 85 C and 0.4 V, XN and GN droop within about 1.3
periods (8 us), INB rises, MTP connects GP to XP and OUT returns to VDD while
IN is still high. In the stress bench this shows as a restart from the high
stop with no output edge (``restart_high_ns`` of 3125 ns at ff 85 C and
0.4 V). The steady 160 kHz clock is not affected, because its high phase
lasts 3.1 us. The case is kept as the test ``hold-1.1`` and listed as a miss.

6. Planted faults
=================

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a
copy of the project before rebuilding it. Their outcomes in the sign-off run
named in Section 4 are listed below.

============  =========================================  ===============  ======================================
fault         patch                                      must fail        outcome
============  =========================================  ===============  ======================================
xn_short_vdd  XN stub run on to the VDD rail (layout)    lvs              caught, XN merged into VDD
mim_gap_cut   MIM pair 0.8 um apart (layout)             drc              caught, capm.2a (0.84 um)
quarter_cb    CN and CP cut to a quarter (both views)    spec:boost_gain  survives, gain 36.2 at tt 85 C
lvt_swap      nfet_01v8_lvt swapped for nfet_01v8        spec:yield       cannot be caught, the row fails without it
============  =========================================  ===============  ======================================

The quarter_cb fault survives, as the second round of the design review
expects. The cell's CB is set by the yield row and not at the delay bound,
so the quartered boost still drives the gates far past the plain inverter's.
The driver's worse delay then rises to 41.6 ns, 32.1 ns and 25.9 ns at
tt -20 C, 27 C and 85 C, and the gain falls to 281, 90.7 and 36.2. With
the lvt_swap fault no mismatch sample passes (0 of 40, every output stuck
with a delay of 3125 ns), but the clean cell's yield of 0.55 already fails
the row, so signoff cannot count it as caught. It stays open until the
second design cycle meets the yield row.
