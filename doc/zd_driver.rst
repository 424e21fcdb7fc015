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
p-well is switched. The tables of devices, layout figures and rows give the
first cell's figures beside the second's, and the text names the first
cell's figure where a printed figure moved.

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
the layout and compares it with the committed copy. The area and perimeter
of both wells measured once with KLayout in the GDS of commit 1eaaea4
(n-well piece of XN, and deep n-well less n-well for PW) equal those of the
file to the last digit.

The layout figures of the sign-off run of 23 December 2026 (signoff 1.6c,
``.ci/run`` on a clean clone of commit e38f4f7, the sources of this cell and
its benches) are listed below beside those of the first cell (commit
59fc8e2).

==========================  ===========================  ==========================
figure                      second cell                  first cell
==========================  ===========================  ==========================
bounding box                68.2 um x 60.9 um            50.05 um x 51.95 um
area                        4185.4 um2                   2599.8 um2
DRC, KLayout and Magic      no violation                 no violation
LVS, Magic and netgen       14 devices and 4 ports       12 devices and 4 ports
extracted wiring            339.9 fF, 962 resistors      214.7 fF, 760 resistors
==========================  ===========================  ==========================

The area row (stretch, at most 20000 um2) is met. The MIM pair sets the
width and most of the height, as the second round of the review expected
(about 4200 um2). Of the extracted wiring capacitance, about 100 fF
lies on each boost node (XN 100.8 fF, XP 99.8 fF, about 60 fF each in the
first cell), 11.1 fF on INB, 9.4 fF on GN and 17.7 fF on PW, counted as the
sum of the capacitors that touch each net.

5. Figures
==========

Every figure in this section is from the sign-off run named in Section 4,
which simulates the netlist extracted with wire resistance
(``parasitics = "rc"``). Slow corners use the low MIM corner and fast corners
the high one. The tables are written by ``make tables`` with
``doc/figures.tcl`` and ``doc/printed.tcl`` from that run, and must not be
edited by hand. They were written again from the sign-off run of commit
42e24fe (``.ci/run`` on a clean clone, 2 cores), whose runs solve with KLU
in place of the default sparse solver, and whose values table equals that
of commit e38f4f7 figure for figure.

5.1 Specification
-----------------

.. include:: tables/figures.rst

Every binding row is met after extraction, the yield row included (1.0 of
40 samples against 0.95, 0.55 in the first cell). Of the stretch rows, the
area row is met, the leakage row is missed at tt 27 C and tt 85 C, and both
junction bias rows are missed at every corner. The remaining stretch rows
have no limit and are printed only. ``clock_min`` is a printed figure of the
project's configuration (Section 5.8), so the first cell has none.

5.2 Clocked transient
---------------------

The tran bench clocks IN at 160 kHz from a zero state, loads OUT with 10 pF
and measures the sixth cycle. The delay of each edge and the settling count
are listed below.

.. include:: tables/tran.rst

The worst edge of the delay row is the rise at ss -20 C, 89.0 ns against the
100 ns limit (91.7 ns in the first cell), so this corner keeps a margin of
11 % only. The rise at this corner is set by MIP charging INB, which the
second cycle does not change. The junction-bias study gave 57.4 ns for this
rise on the schematic with the switched p-well and the first cell's sizes.
The difference to the extracted second cell was not split by cause.

``settle_cycles`` counts the cycles before the first one from which both
delays stay within 2 % of the sixth cycle's. A count of 0 means that the
first cycle already has its settled delays, and a count of 5 means that even
the fifth cycle was off, so the sixth may not have settled either. No
corner gives 5 (ss -20 C gave 5 in the first cell), and ss -20 C settles
last, after 4 cycles. A copy of the tran deck that ran 14 cycles on the
first cell's capacitance-only extraction, outside CI, found its sixth cycle
within 2 % of the settled one. That run was not repeated on the second
cell.

5.3 Boost gain
--------------

The ratio bench times the driver as the tran bench does, and a plain inverter
of MN and MP at the driver's sizes (kit devices, both gates on one input) on
its own 10 pF load. The plain inverter is given single edges, with its input
high for six periods, because its fall at tt -20 C takes about 12 us. The
edges of both and the gain are listed below.

.. include:: tables/ratio.rst

The gain row (at least 4) is met with 118 at tt 85 C (103 in the first
cell). The plain inverter is the same as in the first cell, so only the
driver's edges moved. The plain fall is the
slower plain edge at every corner, and it agrees with CL VDD / 2 over the
drain current of the plain MN from an operating point at VGS = VDD and
VDS = 3VDD/4 within 2 % at tt 27 C (test ``ratio-2.1``).

5.4 Yield
---------

The mc bench runs the tran bench's sixth cycle at ss 27 C and 0.3 V, and
prints ``pass`` as 1 where the worse delay is at most 500 ns and the swing at
least 90 %, in the units of the row's parameters. In the sign-off run all 40
mismatch samples pass, so the yield is 1.0 against the row's 0.95 (0.55 in
the first cell). The worse delay ranges from 144 ns to 427 ns, and the fall
is the worse edge in 37 of the 40 samples.

MIN was chosen from three widths, each drawn in both views of a copy of the
second cell and extracted with wire resistance. The yield of 40 samples is
the sign-off draw, and that of 200 samples its continuation with the same
seed (``signoff sim signoff/driver.toml mc --samples 200``, 23 December
2026, outside CI). Leakage is the leak bench at tt 27 C, where IN held low is
the worse case, and energy the tran bench at tt -20 C and tt 27 C. The
widths are compared below.

========  ==========  ==========  ===========  ===========  ==========  =========  ===========
MIN (um)  yield, 40   worst (ns)  yield, 200   median (ns)  worst (ns)  leak (nA)  energy (pJ)
========  ==========  ==========  ===========  ===========  ==========  =========  ===========
1.5       0.975 (39)  734         0.985 (197)  247          734         44.7       2.65 / 2.18
2         1.0 (40)    470         0.995 (199)  214          712         62.6       2.80 / 2.24
3         1.0 (40)    427         0.995 (199)  187          505         98.7       3.00 / 2.35
========  ==========  ==========  ===========  ===========  ==========  =========  ===========

Every width meets the yield row, and only 1.5 um meets the leakage row at
tt 27 C. The leakage row is missed at tt 85 C whatever the width (393 nA to
394 nA, Section 5.5), so it cannot be met by MIN alone. The 3 um width was
drawn because it keeps the most margin on the binding row: 95 % of the 200
samples fall within 279 ns at 3 um and within 407 ns at 1.5 um, and the
single failing sample at 3 um misses the limit by 1 %. The price is
the static current of the INB inverter in the low phase, which doubles the
leakage at tt 27 C and adds 0.35 pJ a cycle at tt -20 C, where the energy
row (at most 4 pJ) is still met.

5.5 Leakage
-----------

The leak bench clocks two copies of the cell for five cycles, holds IN low on
one and high on the other for ten periods, and averages each supply current
over the last period. The figures are listed below.

.. include:: tables/leak.rst

The leakage row (at most 50 nA) is met at tt -20 C only, with 23.6 nA. At
tt 27 C it is missed with 98.7 nA with IN held low (44.5 nA in the first
cell), which the architecture puts mostly on MIN, now 3 um wide, conducting
against MIP (Section 5.4). At tt 85 C it is missed with 394 nA with IN held
high, where GP is parked at VDD and the architecture puts most of the current
on the off current of the 40 um MP, as in the first cell (393 nA). The bench
does not split the current by device. At tt 27 C the bench agreed with a DC
operating point of the schematic with IN low within 0.1 % (test
``leak-2.1``).

5.6 Minimum supply
------------------

The vmin bench searches VDD between 0.2 V and 0.6 V by bisection on a 10 mV
grid. It simulates 0.6 V and 0.2 V first, then halves the interval until
the passing supply and the failing one 10 mV below it have both been
simulated, at most eight six-cycle transients from the zero state in one
ngspice process. A supply passes when it meets 500 ns and 90 %. The
bisection assumes that passing is monotonic in VDD. The downward sweep of
earlier runs needed no such assumption. Both benches were run with
``signoff sim`` on the same cell, on its schematic and on its extracted
netlist, and gave the same three figures on each, with every supply that
both simulated printing the same line. The bisection simulated 21
supplies where the sweep simulated 90 on the extracted netlist. The figures
are listed below.

.. include:: tables/vmin.rst

The lowest supply is 0.26 V at tt 27 C, 0.37 V at ss -20 C and 0.33 V at
ff 85 C (0.27 V, 0.37 V and 0.33 V in the first cell). A supply of 0.61 V
would mean that 0.6 V failed, and 0.2 V that 0.2 V passed. At ss -20 C the
driver passes the mc bench at its minimum supply
and fails it 10 mV lower on the schematic (test ``vmin-4.1``).

5.7 Terminal stress and junction bias
-------------------------------------

The stress bench clocks six cycles, stops the clock low for ten periods,
clocks three cycles, stops it high for ten periods and clocks two more. It
computes every device's gate voltages and junction biases from node voltages
over the whole run after the first edge of IN, MBX and MBS included. The
devices in PW are listed against PW, and ``vxp_v`` and ``vxn_v`` give the
worst junction on the PW side and MRN's source junction on the XN side. The
stress row and the junction bias row are run at 0.6 V on the fast corners,
the low junction bias row at 0.4 V on every corner. The figures and the first
output edge after each restart are listed below.

.. include:: tables/stress.rst

The bench adds the two well junctions that the extraction lacks, PW to the
deep n-well (pw2dn, anode PW) and the XN n-well to the substrate (ps2nw,
anode VSS), with the drawn sizes of ``benches/wells.inc``
(PW 84.7 um2 and 37.9 um, XN 31.9 um2 and 23.0 um). The kit's
``parasitics`` cards for these diodes need corner multipliers that the
combined library does not define, the combined library has no ps2nw diode,
and its own pw2dn sets ``ikr`` to 0, which ngspice reports with a warning
that the project's test harness treats as an error. The deck therefore
carries the kit's parameters in cards of its own. The area term follows the
corner through the library's well capacitance, and the sidewall term keeps
its typical value, where the combined library's pw2dn scales it with the
area corner (about 21 % lower at ff). Each junction is a bottom and a
sidewall diode, because ngspice stops with a time step too small once the
sidewall of a single diode is forward-biased past 0.27 V. Both diodes hang
from sense sources, and the bench reports an error where the cell has no
net of that name. Their capacitance at zero bias agrees with the area and
perimeter terms by hand within 0.01 % (test ``stress-5.1``).

The stress row (at most 1.8 V) is met with 1.16 V at worst (1.13 V in the
first cell). Both junction bias rows (stretch, at most 0.2 V) are missed at
every corner, and stay open in the pending list. Two events forward-bias a
junction:

* PW follows XP only once MBX or MBS turns on. From the discharged start,
  the first falling edge of IN takes XP below PW before MBX conducts, and
  MRP's drain is forward-biased by 0.32 V to 0.49 V. This sets the low
  junction bias row at every corner but ff 85 C, with 0.482 V at ss -20 C,
  and the junction bias row at ff -20 C and 0.6 V (0.487 V).
* While the clock is stopped high, MRN drains XN from near 2VDD to VDD, and
  the next falling edge takes XN to about 0.03 V, forward-biasing MRN's p+
  at VDD against its n-well. This sets the junction bias row at ff 27 C and
  ff 85 C and 0.6 V (0.570 V and 0.563 V) and the low row at ff 85 C
  (0.385 V).

The stop low no longer forward-biases the PW side. In the first cell MRP and
MUP drained XP to 0.33 V above VSS during that stop, and the restart edge
took its p-well, then tied to XP, to 0.66 V. The worst PW-side figure after
the first cycle was not printed by the bench. A run that left out the first
1.5 periods, on the schematic with the diodes at ff 85 C, gave 0.249 V at
0.6 V and 0.216 V at 0.4 V, still above the 0.2 V of the rows.

No well junction is forward-biased (``vwell_v`` is 0 at every corner). The
first cell forward-biased its p-well against the deep n-well by 0.19 V at
ff 85 C and 0.4 V.

The well diodes were compared once with the same bench on the schematic
netlist (``signoff sim signoff/driver.toml stress --corner ff_m20,ff_27,ff_85
--at vdd=0.6,0.4``, with and without ``--schematic`` and ``--at wells=0``,
23 December 2026 on commit 804490d with the bench of this cell). The worst
PW-side figure is listed below.

=============  =====================  ===================  =====================
corner, VDD    extracted, no diodes   extracted, diodes    schematic, diodes
=============  =====================  ===================  =====================
ff -20, 0.6 V  0.319 V                0.487 V              0.437 V
ff 27, 0.6 V   0.313 V                0.440 V              0.399 V
ff 85, 0.6 V   0.291 V                0.344 V              0.338 V
ff 85, 0.4 V   0.241 V                0.318 V              0.286 V
=============  =====================  ===================  =====================

The diodes raise the PW-side figure by 0.05 V to 0.17 V, as the second round
of the review expected (about 0.1 V). The junction-bias study's diode cannot
serve as a comparison. It was given as area=1.2e14 and perim=4.4e7, which
the combined library's pw2dn subcircuit reads in square microns and
microns, so its junction was about 1e12 times the drawn one. In
the extracted netlist the diode sits on the labelled PW node, and the well
pieces reach it through the extracted well resistance, while the overlap
capacitance of PW to the deep n-well that the extraction gives (about
12 fF) is then counted twice.

5.8 Lowest clock frequency
--------------------------

The hold bench clocks two copies of the cell for five cycles, stops one with
IN high at its sixth rising edge and the other with IN low at its sixth
falling edge, and holds both for 320 periods (2 ms). ``hold_high_us`` and
``hold_low_us`` are the times from the last edge of IN until OUT leaves the
5 % band of the swing row, and ``fmin_khz`` is 1 / (2 hold) of the shorter
one, the lowest clock with a 50 % duty cycle at which OUT holds its level
for the half period. The figures are listed below.

.. include:: tables/hold.rst

Only ff 85 C loses the low level within the window. MRN drains XN and GN
down to VDD within about 5 us, INB stays low and GP at VDD, so MN holds OUT
with a plain VDD gate against the off current of the 40 um MP, and OUT
settles at about 8.5 % of VDD. The first cell returned to VDD instead,
because INB rose and MTP connected GP to XP. At the other corners OUT stays
inside the band for 2 ms, so 2000 us and 0.25 kHz are bounds of the window
and not measured holds (the bench prints a line that says so). With IN held
low OUT stays within 0.1 % of VDD at every corner. At ff 85 C the bench's
4.94 us agrees within 5 % with a hand integration of the island's droop
current through MRN and MDN from 0.75 V down to the GN at which OUT leaves
the band (5.21 us).

5.9 Wire resistance
-------------------

The same benches were run on a capacitance-only extraction of the same
sources (``signoff sim signoff/driver.toml tran stress ratio mc leak vmin
hold -D extraction=c``, 23 December 2026 on commit e38f4f7, outside CI). Its
values are kept in ``doc/runs/c-only.csv`` and those of the sign-off run in
``doc/runs/rc.csv``. The figures that moved by more than 1 % are in the
third table of Section 5.1.

Wire resistance lengthens the delay by up to 7.6 % (ff 27 C) and the slew
by up to 13 % (tt -20 C), and lowers the gain by 2 % to 6 % (126 to 118 at
tt 85 C). The worst delay, the rise at ss -20 C, moves by less than 1 %.
The energy, swing, stress, leakage, minimum supply, junction bias and
lowest clock move by less than 1 %, and the yield stays at 1.0. No row
changes its status, as in the first cell. The area is listed for the
sign-off run only, because ``signoff sim`` does not measure the layout.

5.10 Known weaknesses
---------------------

The weaknesses below are open, each under a row of the pending list.

* With IN held high at ff 85 C and 0.4 V, OUT leaves the 5 % band about
  5 us after IN rose and settles at 8.5 % of VDD (Section 5.8), so the
  lowest clock there is about 101 kHz. The steady 160 kHz clock is not
  affected, because its high phase lasts 3.1 us. The case is kept as the
  test ``hold-1.1`` and listed as a miss.
* After a stop with IN high, the next falling edge forward-biases MRN's
  source junction by up to 0.57 V (Section 5.7). The reset of XN has a gate
  that swings only between VDD and the opposite rail, and a reset with an
  overdriven gate would change the architecture.
* PW follows XP only once MBX or MBS turns on, so the first edges from a
  discharged start forward-bias an n+ junction in PW by up to 0.49 V. The
  vertical NPN formed by that n+, PW and the deep n-well is in neither the
  models nor the extraction, so silicon will be worse than these figures.
* MIN at 3 um doubles the leakage at tt 27 C against the first cell
  (Section 5.4), and the leakage row is missed at tt 85 C at every width of
  MIN.
* The sidewall of the well diodes keeps its typical capacitance at every
  corner (Section 5.7).

6. Planted faults
=================

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a
copy of the project before rebuilding it. The patches were redrawn for the
second cell. Their outcomes in the sign-off run named in Section 4 are
listed below.

============  =========================================  ===============  ======================================
fault         patch                                      must fail        outcome
============  =========================================  ===============  ======================================
xn_short_vdd  XN stub run on to the VDD rail (layout)    lvs              caught, XN merged into VDD
mim_gap_cut   MIM pair 0.8 um apart (layout)             drc              caught, capm.2a (0.84 um) and others
quarter_cb    CN and CP cut to a quarter (both views)    spec:boost_gain  survives, gain 66.2 at tt 85 C
lvt_swap      every nfet_01v8_lvt for nfet_01v8          spec:yield       caught, 0 of 40 samples pass
============  =========================================  ===============  ======================================

The quarter_cb fault survives, as the second round of the design review
expects (CN and CP of 15.7 um on a side, about 0.5 pF). The cell's CB is
set by the yield row and not at the delay bound, so the quartered boost
still drives the gates far past the plain inverter's. The driver's worse
delay then rises to 22.5 ns, 17.4 ns and 14.2 ns at tt -20 C, 27 C and
85 C, and the gain falls to 519, 167 and 66.2. The fault is listed under
``driver:faults:quarter_cb``. With the lvt_swap fault, MBX and MBS
included, no mismatch sample passes (every output stuck, with a delay of
3125 ns), and since the clean cell now meets the yield row, signoff counts
the fault as caught. In the first cell it could not be caught, because the
clean cell already failed the row.
