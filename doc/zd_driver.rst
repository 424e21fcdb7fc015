=====================================
zd_driver, bootstrapped clock driver
=====================================

``zd_driver`` drives a 10 pF clock load at 160 kHz from a 0.4 V supply on
sky130A. Two MIM boost capacitors kick its NMOS gate to about 2VDD and its
PMOS gate to about -VDD, so that it switches in tens of nanoseconds where a
plain inverter of the same devices needs microseconds. The cell is the
tool's own sizing (``design/zd_driver.params``), and every view is generated
from that file. Unless a section names another run, every figure is from
the sign-off run of commit b6c1ca5 (``signoff run signoff/driver.toml`` on
6 cores, 24 December 2026), which simulates the netlist extracted with wire
resistance.

1. Summary
==========

.. include:: tables/summary.rst

Every binding row is met after extraction at the supplies of Section 3,
the yield row with all 40 samples. At 0.3 V the swing row fails at
tt -20 C, ss -20 C and ff 85 C (pending row ``zarin:crossings``). Of the
stretch rows, the area row is met, the leakage row is missed at tt 27 C and
tt 85 C, and both junction bias rows are missed at every corner. The other
stretch rows have no limit and are printed only. Each missed row stands in
the pending list with its figures, and Section 9 describes each bench.

2. Pins
=======

.. include:: tables/pins.rst

The subcircuit, the symbol and the Verilog model list the ports in the
order IN, OUT, VDD, VSS. IN leaves the cell on metal 4 along its axis,
between the two boost plates, and OUT on metal 3 between MN and MP. VDD and
VSS are the two supply rails on metal 2, which cross the whole cell, and
each end is a pin. The output devices have rails of their own on metal 2:
MN's sources reach the left edge as a piece of VSS and MP's sources the
right edge as a piece of VDD. Every piece is joined to its supply in metal
inside the cell, MN's rail only at the cell edge through the guard ring, so
a supply route to the pieces next to the output devices keeps their current
off the inner rails. The LEF marks only these rectangles as pins and all
other metal of the cell as obstruction, with metal 5 over both boost plates.

3. Operating conditions
=======================

The benches and the rows of the specification use the conditions below.

=======================  ===========================================================
condition                value
=======================  ===========================================================
supply VDD               0.4 V, rows at 0.3 V and 0.6 V where the row names them
load                     10 pF on OUT, outside the cell
clock                    160 kHz, 50 % duty, IN from 0 V to VDD
IN edges                 5 ns from an ideal source (Section 4 for a real driver)
temperature              -20 C, 27 C and 85 C
process                  tt, ss with the low MIM corner, ff with the high one
yield                    ss 27 C and 0.3 V, 40 mismatch samples, delay at most 500 ns and swing at least 90 %
stress, junction bias    ff at 0.6 V, and the low junction bias row at 0.4 V at every corner
leakage                  tt, clock stopped for ten periods with IN low and with IN high
start                    every bench starts from the discharged state and measures its sixth cycle
=======================  ===========================================================

4. Driving IN
=============

IN carries the bottom plates of CN and CP and the gates of MIP and MRP, so
the stage that drives it must move the charge of both boost capacitors at
every edge. The input_cap row of Section 1 gives the capacitance that the
tran bench sees at IN, from 0.395 pF at ss -20 C to 2.54 pF at ff 85 C. At
0.4 V the charge per edge is that capacitance times VDD, from 0.158 pC at
ss -20 C to 1.02 pC at ff 85 C.

The drive bench clocks IN from the ideal source of the tran bench through a
series resistor, and searches the largest resistor at which the delay and
swing rows are still met, with the delay timed from IN's own crossing of
VDD/2. It tries a ladder of resistors, up to seven transients at a corner,
and prints the 10 % to 90 % edges of IN at the largest passing resistor, and
the charge drawn from the source over one rising edge at the nominal drive.
The figures at three corners are listed below.

.. include:: tables/drive.rst

The slow corner binds. On this bench, at ss -20 C, the delay row holds with
up to 56.2 kohm in series with IN, where IN rises in 36.1 ns and falls in
19.9 ns, and the next step of the ladder (63.1 kohm) misses it with
103.4 ns. A stage that drives IN must supply the charge above at every edge.
At tt 27 C the row holds up to 224 kohm, with edges of several hundred
nanoseconds. At ff 85 C it holds up to 100 kohm, misses the delay row at
112 kohm (122.5 ns), and at 178 kohm OUT no longer switches (swing 0.18 %).
The cause of that loss was not traced. The charge that the bench draws over
one rising edge equals the tran bench's input capacitance times 0.4 V within
5 ppm at the three corners, which is a second measure of the input_cap row.

The drive bench, like the tran bench, leaves out the two well junctions that
the extraction lacks (Section 8). With the PW junction in, PW at ss -20 C
settles later than the sixth cycle that the bench reads, and once it has
settled, 56.2 kohm in series with IN fails the delay row at that corner. The
stage that drives IN at ss -20 C must therefore be stronger than the drive
table and the input_edge row give.

5. Hand-over views
==================

The views below are generated from ``design/zd_driver.params`` and committed
where a chip team reads them. Signoff's ``rebuilt`` check compares each
committed view with the one that CI builds from source.

.. list-table::
   :header-rows: 1
   :widths: 14 24 28 34

   * - view
     - file
     - written by
     - checked by
   * - layout
     - ``build/gds/zd_driver.gds``
     - ``make layout`` (``zarin layout driver``)
     - signoff DRC, LVS and extraction, ``make guard-ring``, ``make mirrored-pair``
   * - LEF
     - ``views/zd_driver.lef``
     - Magic's ``lef write -pinonly`` in the generator
     - signoff ``lef``, ``make lef-check``
   * - schematic
     - ``xschem/zd_driver.sch``
     - ``zarin bench driver``
     - signoff LVS against the layout
   * - symbol
     - ``xschem/zd_driver.sym``
     - ``zarin bench driver``
     - pin order against the subcircuit (``benchdriver-6.1``)
   * - Verilog
     - ``views/zd_driver.v``
     - ``zarin views driver``
     - Icarus Verilog testbench (``views-*``)
   * - corner delays
     - ``design/zd_driver.delays``
     - ``zarin views driver -delays-from``
     - ``make delays-check`` against the run just made
   * - CACE datasheet
     - ``views/zd_driver.yaml``
     - ``zarin bench driver``
     - run by CACE, ``make cace-check``
   * - CACE tran bench
     - ``benches/tran.sch``
     - ``zarin bench driver``
     - run by CACE, ``make cace-check``
   * - well sizes
     - ``benches/wells.inc``
     - the layout generator
     - KLayout's reading of the GDS (``layout-4.2``)

The GDS is not committed. ``make layout`` draws it from the params file in a
few seconds. The Verilog model inverts IN when VDD is 1 and VSS is 0 and
gives x otherwise. Its IN to OUT delays are the fall and rise of the tran
bench at the nine corners, given as min:typ:max with tt 27 C as typical, or
as one corner where ``ZD_DRIVER_<CORNER>`` is defined
(``+define+ZD_DRIVER_SS_M20``). Icarus Verilog applies them only with
``-gspecify``. The delays come from ``design/zd_driver.delays``, which
``zarin views driver -delays-from build/signoff/driver`` writes from a
passing sign-off run (here the run named above), and ``make delays-check`` fails when the run just
made lacks a corner of that table or differs from it by more than 2 %.

6. Design
=========

``zd_driver`` is an inverter for large capacitive loads on sky130A, sized by
the tool, which accepts requests for supplies of 0.3 V to 0.6 V. The
signed-off cell is sized at 0.4 V and fails the swing row at 0.3 V at
tt -20 C, ss -20 C and ff 85 C. Section 9.6 gives the lowest supply that the
vmin bench found at three corners, with the yield row's 500 ns and 90 %. Its
NMOS gate is kicked to about 2VDD while IN is high and its PMOS gate to about
-VDD while IN is low, so that both output devices leave the subthreshold
region in which a plain inverter at 0.4 V works. Two MIM boost capacitors of
equal size (CN and CP) each have one plate on IN, so both kicks are instant.
The other plate of each is a boost node (XN, XP) that is reset in the
opposite phase and switched onto the output gate through a transfer device.
A split-input inverter (MIP gated by IN, MIN gated by the boosted XN) drives
the one control signal INB, which switches MTN, MDN, MTP and MUP on the same
edge, so no plain-VDD NMOS edge lies in the path from IN to OUT. This is
topology A of the architecture (zarin-drive architecture, Section 3.2).

PMOS devices on XN (MRN, MTN) sit in an n-well of their own tied to XN. The
NMOS devices on XP (MRP, MTP) sit in an isolated p-well (PW) inside a deep
n-well at VDD, and two small nfets in the same well switch PW to the lower of
XP and VSS: MBX conducts while XP is below VSS and MBS while it is above. The
load is outside the cell.

This cell is the tool's own sizing for 10 pF, 0.4 V and 160 kHz
(``design/zd_driver.params``, written by ``zarin size driver``), and every
view is generated from that file: the schematic, the symbol and the CACE
datasheet by ``zarin bench driver``, the layout by ``zarin layout driver``
(zarin-drive architecture, Sections 5.2 and 6). Its topology is that of the
second drawn cell (Section 3.6 of the architecture), whose sizes were set in
its layout script. The tables of devices, layout figures and rows give the
second-cycle cell's figures beside this one's.

7. Devices
==========

Every transistor is an lvt device of sky130A. The sizes below are those of
the params file with each finger on the 5 nm grid, as the schematic and the
layout draw them, and LVS holds the layout to them. The last column gives
the second-cycle cell's size.

======  ==============  ==========================  ===========  =======  ============
device  model           drain, gate, source, body   W/L (um)     fingers  second cycle
======  ==============  ==========================  ===========  =======  ============
MN      nfet_01v8_lvt   OUT, GN, VSS, VSS           27.54/0.35   6        20/0.35, 4
MP      pfet_01v8_lvt   OUT, GP, VDD, VDD           31.395/0.35  7        40/0.35, 8
MRN     pfet_01v8_lvt   XN, GN, VDD, XN             2.15/0.35    1        3/0.35
MTN     pfet_01v8_lvt   GN, INB, XN, XN             6.9/0.35     2        5/0.35, 1
MDN     nfet_01v8_lvt   GN, INB, VSS, VSS           8.25/0.35    2        6/0.35, 1
MRP     nfet_01v8_lvt   XP, IN, VSS, PW             15.705/0.35  3        20/0.35, 4
MTP     nfet_01v8_lvt   GP, INB, XP, PW             3.95/0.35    1        5/0.35
MUP     pfet_01v8_lvt   GP, INB, VDD, VDD           3.15/0.5     1        4/0.5
MIP     pfet_01v8_lvt   INB, IN, VDD, VDD           6.6/0.35     2        6/0.35, 1
MIN     nfet_01v8_lvt   INB, XN, VSS, VSS           3.3/0.35     1        3/0.35
MBX     nfet_01v8_lvt   PW, VSS, XP, PW             2/0.35       1        2/0.35
MBS     nfet_01v8_lvt   PW, XP, VSS, PW             2/0.35       1        2/0.35
CN      cap_mim_m3_1    top XN, bottom IN           26.7 x 26.7           31.4 x 31.4
CP      cap_mim_m3_1    top XP, bottom IN           26.7 x 26.7           31.4 x 31.4
======  ==============  ==========================  ===========  =======  ============

CN and CP are about 1.44 pF each at tt (about 2 pF in the second cycle). The
tool trades a smaller CB for a wider MN and a narrower MP than the second
cycle drew, because its search minimises the energy per cycle under the
binding rows (sizing notes, Section 3).

8. Layout
=========

The layout is generated by ``zarin layout driver``, which checks the params
file against the generator's range and runs ``layout/zd_driver.tcl`` in
Magic with the drawn sizes. The generator draws every device with Magic's
sky130 device generators and places it from the extents of the generated
devices, so the floorplan of the second cycle holds for any size in its
range (sizing notes, Section 5). The MIM pair sits across the top of the
cell, CP drawn as CN reflected about the cell's vertical axis, with IN on
metal 4 between them. The control devices form the row below, and MN and
MP form the bottom row on either side of the axis, next to the OUT track. A
closed p+ guard ring on VSS, with metal 1 along its whole length, surrounds
the cell. The bottom plates (metal 3) of the MIM pair are on IN, so their
parasitic loads the clock source and not the boost nodes.

The XN source junction of MRN and the n+ junctions in PW can be
forward-biased (Section 9.7), so the generator guards both wells:

* The XN n-well, which holds MRN and MTN, has a p+ collector ring of its own
  on VSS, with metal 1 and contacts on every side. Its top side lies above
  the upper tracks of the control row and its bottom side under the VSS
  rail, where no metal 1 riser of MRN or MTN crosses it, and a via every
  2 um ties it to that rail. MRN's VDD strip lands on track T2 and reaches
  the VDD rail on metal 3 for that reason.
* The n-tap ring of the deep n-well carries closed metal 1 with contacts on
  every side. Its bottom side runs under the VDD rail, tied to it by a via
  every 2 um, and the deep n-well extends down to that rail and up past the
  upper tracks, so that no riser crosses the ring. MRP's and MBS's VSS
  strips and MBX's gate land on a VSS piece of track T2 inside the ring.
* The p+ rings of MTP, MRP, MBX and MBS carry metal 1 with contacts along
  their sides and tops, and metal 1 fills the gaps between them, so PW is
  strapped in metal along MRP and not only at MBX and MBS. The bottoms of
  the rings, which the strip risers cross, and the tops of MTP and MRP,
  where a gate riser crosses, stay li.
* PW is cut to the box of each of its four devices, 0.4 um clear of its tap
  ring, so it steps down beside MRP. Its drawn area is 64.5 um2, against
  82.8 um2 as one rectangle, with the same perimeter (37.1 um).
* MN's sources land on a metal 2 rail of their own below it, which reaches
  the left edge as a piece of the VSS pin and meets the guard ring only
  there. MP's sources land on a rail that reaches the right edge as a piece
  of the VDD pin.

Two layout rules of the project run in CI on both cells, and a LEF check
beside them. The guard-ring rule (``layout/guard_ring.py``, ``make
guard-ring``) proves in KLayout a closed ring of p-tap with closed metal 1
over it, both on VSS, around every gate and MIM capacitor, and for every
n-well outside the deep n-well whose net is not VDD, a ring of its own
around that well and no other gate. The mirrored-pair rule
(``layout/mirrored_pair.py``, ``make mirrored-pair``) reflects CN's capm,
the vias of its top plate and its metal 3 plate about the cell's axis and
requires them to equal CP's exactly. The LEF check (``layout/lef_pins.py``,
``make lef-check``) requires each port to be a pin on one layer that
reaches the cell edge, no pin over a MIM plate, and metal 5 obstruction over
both plates. Each fails on a missing or unreadable input.

The kit's extraction deck gives neither the PW to deep n-well junction nor
the XN n-well to substrate junction, so the generator writes the drawn area
and perimeter of both wells, committed as ``benches/wells.inc``, and the
stress bench adds them as kit well diodes (Section 9.7). Test
``layout-4.2`` measures both wells of both cells with KLayout in the GDS, as
the deep n-well less the n-well and the lone n-well island, and requires
the generator's figures to the last written digit.

The layout figures of the sign-off run named in Section 9 are listed below
beside those of the second-cycle cell (sign-off run of 23 December 2026,
``.ci/run`` on a clean clone of commit e38f4f7).

==========================  ===========================  ==========================
figure                      this cell                    second-cycle cell
==========================  ===========================  ==========================
bounding box                58.8 um x 54.93 um           68.2 um x 60.9 um
area                        3258.1 um2                   4185.4 um2
DRC, KLayout and Magic      no violation                 no violation
LVS, Magic and netgen       14 devices and 4 ports       14 devices and 4 ports
extracted wiring            299.9 fF, 1169 resistors     339.9 fF, 962 resistors
==========================  ===========================  ==========================

The area row (stretch, at most 20000 um2) is met. The MIM pair sets the
width and most of the height. Of the extracted wiring capacitance, less the
capacitance between the two plates of each MIM, 13.1 fF lies on XN,
11.6 fF on XP, 12.5 fF on GN, 7.6 fF on GP, 13.2 fF on INB and 17.1 fF on
PW, counted as the sum of the capacitors that touch each net.

The same sign-off run draws, checks and extracts a second cell,
``zd_driver_40p``, from the tool's sizing for 40 pF at 0.4 V and 160 kHz
(``design/zd_driver_40p.params``: CB 48.1 um on a side, MN 42 um in 9
fingers, MP 64.2 um in 13, MRP 32.1 um in 7). It passes DRC and LVS with 14
devices and 4 ports, measures 101.6 um x 77.13 um (7881.2 um2), and carries
680.3 fF and 2063 resistors of wiring. No bench places it, so it has no rows
of its own.

9. Figures
==========

Every figure in this section is from the sign-off run of commit b6c1ca5
(``signoff run signoff/driver.toml`` on 6 cores, 24 December 2026), which
simulates the netlist extracted with wire resistance
(``parasitics = "rc"``) and solves with KLU. Slow corners use the low MIM
corner and fast corners the high one. The tables are written by ``make
tables`` with ``doc/figures.tcl``, ``doc/printed.tcl`` and ``doc/pins.tcl``
from that run, and must not be edited by hand. The second-cycle cell's
figures come from the CI run of commit 6a3ccd2 (``.ci/run`` on a clean clone, 2 cores,
23 December 2026), whose values are kept in ``doc/runs/second-cycle.csv``.

9.1 Specification
-----------------

.. include:: tables/figures.rst

Every binding row is met after extraction at the supplies of Section 3,
the yield row with all 40 samples. At 0.3 V the swing row fails at
tt -20 C, ss -20 C and ff 85 C (pending row ``zarin:crossings``). Of the
stretch rows, the area row is met, the leakage row is
missed at tt 27 C and tt 85 C, and both junction bias rows are missed at
every corner, as in the second-cycle cell. The remaining stretch rows have
no limit and are printed only. The row ``input_edge`` came after the
second-cycle cell, which has no figure for it.

9.2 Clocked transient
---------------------

The tran bench clocks IN at 160 kHz from a zero state, loads OUT with 10 pF
and measures the sixth cycle. It does not add the two well junctions that
the extraction lacks (Section 8). The delay of each edge and the settling count
are listed below.

.. include:: tables/tran.rst

The worst edge of the delay row is the rise at ss -20 C, 61.7 ns against the
100 ns limit (89.0 ns in the second-cycle cell). The tool's delay check
places this corner at 59.0 ns with its wiring estimate and keeps a 20 %
margin to the limit, so the drawn cell keeps 38 %. The rise at this corner
is set by MIP charging INB, which the tool draws 6.6 um wide in two fingers.

``settle_cycles`` counts the cycles before the first one from which both
delays stay within 2 % of the sixth cycle's. A count of 0 means that the
first cycle already has its settled delays, and a count of 5 means that even
the fifth cycle was off, so the sixth may not have settled either. No
corner gives 5, and ss -20 C settles last, after 4 cycles. A copy of the
tran deck that ran 14 cycles on the first cell's capacitance-only
extraction, outside CI, found its sixth cycle within 2 % of the settled one.
That run was not repeated on this cell.

These counts and delays hold only without the well junctions. With the PW
junction in, PW at ss -20 C settles after more cycles than the bench runs,
and the rise and the slew there come out longer than the figures of this
section and of Section 9.1.

9.3 Boost gain
--------------

The ratio bench times the driver as the tran bench does, and a plain inverter
of MN and MP at the driver's drawn sizes (kit devices, both gates on one
input) on its own 10 pF load. ``zarin bench driver`` writes that inverter
into ``benches/plain.inc`` from the params file, so it follows the sizing.
The plain inverter is given single edges, with its input high for six
periods, because its fall at tt -20 C takes about 8.7 us. The edges of both
and the gain are listed below.

.. include:: tables/ratio.rst

The gain row (at least 4) is met with 78.3 at tt 85 C (118 in the
second-cycle cell, whose plain inverter had its MN of 20 um). The plain
fall is the slower plain edge at every corner, and it agrees with CL VDD / 2
over the drain current of the plain MN from an operating point at
VGS = VDD and VDS = 3VDD/4 within 1.5 % at tt 27 C (2152 ns against
2120 ns, test ``ratio-2.1``, whose window is 30 %).

9.4 Yield
---------

The mc bench runs the tran bench's sixth cycle at ss 27 C and 0.3 V, and
prints ``pass`` as 1 where the worse delay is at most 500 ns and the swing at
least 90 %, in the units of the row's parameters. In the sign-off run all 40
mismatch samples pass, so the yield is 1.0 against the row's 0.95. The worse
delay ranges from 126 ns to 432 ns (144 ns to 427 ns in the second-cycle
cell), and the fall is the worse edge in every sample.

The tool sizes the yield row with a mismatch margin on the nominal delay at
this corner (sizing notes, Section 3.1). Its check gives 314 ns for the
worse edge times the margin, against the 432 ns of the slowest sample here.

In the second cycle, MIN was chosen from three widths, each drawn in both
views of a copy of that cell and extracted with wire resistance. The yield
of 40 samples is the sign-off draw, and that of 200 samples its continuation
with the same seed (``signoff sim signoff/driver.toml mc --samples 200``,
23 December 2026, outside CI). Leakage is the leak bench at tt 27 C, where IN
held low is the worse case, and energy the tran bench at tt -20 C and tt 27 C.
The widths are compared below. The tool now draws MIN at half of MIP, 3.3 um.

========  ==========  ==========  ===========  ===========  ==========  =========  ===========
MIN (um)  yield, 40   worst (ns)  yield, 200   median (ns)  worst (ns)  leak (nA)  energy (pJ)
========  ==========  ==========  ===========  ===========  ==========  =========  ===========
1.5       0.975 (39)  734         0.985 (197)  247          734         44.7       2.65 / 2.18
2         1.0 (40)    470         0.995 (199)  214          712         62.6       2.80 / 2.24
3         1.0 (40)    427         0.995 (199)  187          505         98.7       3.00 / 2.35
========  ==========  ==========  ===========  ===========  ==========  =========  ===========

9.5 Leakage
-----------

The leak bench clocks two copies of the cell for five cycles, holds IN low on
one and high on the other for ten periods, and averages each supply current
over the last period. The figures are listed below.

.. include:: tables/leak.rst

The leakage row (at most 50 nA) is met at tt -20 C only, with 27.1 nA. At
tt 27 C it is missed with 115.6 nA with IN held low (98.7 nA in the
second-cycle cell), which the architecture puts mostly on MIN, here 3.3 um
wide, conducting against MIP. At tt 85 C it is missed with 448.2 nA with IN
held low and 423.5 nA with IN held high (394 nA in the second-cycle cell,
IN high). With IN high GP is parked at VDD, and the architecture puts most
of that current on the off current of MP, here 31.4 um wide. The bench does
not split the current by device, so the share of MN (27.5 um, off with IN
low) is not known. At tt 27 C the bench agreed with a DC operating point of
the schematic with IN low within 0.1 % (test ``leak-2.1``).

9.6 Minimum supply
------------------

The vmin bench searches VDD between 0.2 V and 0.6 V by bisection on a 10 mV
grid. It simulates 0.6 V and 0.2 V first, then halves the interval until
the passing supply and the failing one 10 mV below it have both been
simulated, at most eight six-cycle transients from the zero state in one
ngspice process. A supply passes when it meets 500 ns and 90 %. The
bisection assumes that passing is monotonic in VDD. On the second-cycle
cell, the bisection and an earlier downward sweep gave the same three
figures on the schematic and on the extracted netlist. The figures are
listed below.

.. include:: tables/vmin.rst

The lowest supply is 0.26 V at tt 27 C, 0.37 V at ss -20 C and 0.33 V at
ff 85 C, as in the second-cycle cell. A supply of 0.61 V would mean that
0.6 V failed, and 0.2 V that 0.2 V passed. At ss -20 C the driver passes the
mc bench at its minimum supply and fails it 10 mV lower on the schematic
(test ``vmin-4.1``).

9.7 Terminal stress and junction bias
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
(PW 64.5 um2 and 37.1 um, XN 28.0 um2 and 21.2 um). The kit's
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

The stress row (at most 1.8 V) is met with 1.12 V at worst (1.16 V in the
second-cycle cell). Both junction bias rows (stretch, at most 0.2 V) are
missed at every corner, and stay open in the pending list. Two events
forward-bias a junction:

* PW follows XP only once MBX or MBS turns on. From the discharged start,
  the first falling edge of IN takes XP below PW before MBX conducts, and
  MRP's drain is forward-biased by 0.29 V to 0.46 V. This sets the low
  junction bias row at every corner but ff 85 C, with 0.464 V at ss -20 C,
  and the junction bias row at ff -20 C and 0.6 V (0.462 V).
* While the clock is stopped high, MRN drains XN from near 2VDD to VDD, and
  the next falling edge takes XN to a few tens of millivolts, forward-biasing
  MRN's p+ at VDD against its n-well. This sets the junction bias row at
  ff 27 C and ff 85 C and 0.6 V (0.561 V and 0.553 V) and the low row at
  ff 85 C (0.382 V).

No well junction is forward-biased (``vwell_v`` is 0 at every corner).

The protections of Section 8 were measured against the cell before them in
three runs of the stress bench: the sign-off run of commit bc1230e, before
the protections were drawn, a run of the present layout with the PW diode
at its earlier size (82.8 um2, ``signoff sim signoff/driver.toml stress`` on
a copy of commit b6c1ca5 with the earlier ``benches/wells.inc``,
24 December 2026, outside CI), and the sign-off run of this section. The
figures that set the two junction bias rows are listed below.

==============  ======  ============  ==============  ============
corner, VDD     figure  before        old PW size     this run
==============  ======  ============  ==============  ============
ss -20, 0.4 V   vxp_v   0.4911 V      0.4851 V        0.4639 V
ff -20, 0.6 V   vxp_v   0.4937 V      0.4839 V        0.4624 V
ff 27, 0.6 V    vxp_v   0.4504 V      0.4373 V        0.4106 V
ff 27, 0.6 V    vxn_v   0.5608 V      0.5608 V        0.5608 V
==============  ======  ============  ==============  ============

On the PW side the layout change lowers the figure by 6 mV to 13 mV, and
the smaller PW, whose diode to the deep n-well has 22 % less area, by
another 21 mV to 27 mV. The XN side does not move, because its bias comes
from the reset of XN after a stop (below). The collector ring and the metal
straps act on the carriers that a forward-biased junction injects and on
the well resistance under the straps, and neither is in the models or the
extraction, so their benefit is not in these figures. Both junction bias
rows stay missed.

The well diodes were compared once with the same bench on the schematic
netlist of the second-cycle cell (``signoff sim signoff/driver.toml stress
--corner ff_m20,ff_27,ff_85 --at vdd=0.6,0.4``, with and without
``--schematic`` and ``--at wells=0``, 23 December 2026 on commit 804490d).
The worst PW-side figure is listed below. The comparison was not repeated
on this cell.

=============  =====================  ===================  =====================
corner, VDD    extracted, no diodes   extracted, diodes    schematic, diodes
=============  =====================  ===================  =====================
ff -20, 0.6 V  0.319 V                0.487 V              0.437 V
ff 27, 0.6 V   0.313 V                0.440 V              0.399 V
ff 85, 0.6 V   0.291 V                0.344 V              0.338 V
ff 85, 0.4 V   0.241 V                0.318 V              0.286 V
=============  =====================  ===================  =====================

The diodes raise the PW-side figure by 0.05 V to 0.17 V, as the second round
of the review expected (about 0.1 V). In the extracted netlist the diode
sits on the labelled PW node, and the well pieces reach it through the
extracted well resistance, while the overlap capacitance of PW to the deep
n-well that the extraction gives (about 12 fF) is then counted twice.

9.8 Lowest clock frequency
--------------------------

The hold bench clocks two copies of the cell for five cycles, stops one with
IN high at its sixth rising edge and the other with IN low at its sixth
falling edge, and holds both for 320 periods (2 ms). ``hold_high_us`` and
``hold_low_us`` are the times from the last edge of IN until OUT leaves the
5 % band of the swing row, and ``fmin_khz`` is 1 / (2 hold) of the shorter
one, the lowest clock with a 50 % duty cycle at which OUT holds its level
for the half period. The figures are listed below.

.. include:: tables/hold.rst

Only ff 85 C loses the low level within the window, 9.8 us after IN rose
(4.9 us in the second-cycle cell), so the lowest clock there is 51 kHz. MRN
drains XN and GN down to VDD, and MN then holds OUT with a plain VDD gate
against the off current of MP. At the other corners OUT stays inside the
band for 2 ms, so 2000 us and 0.25 kHz are bounds of the window and not
measured holds (the bench prints a line that says so). With IN held low OUT
stays within the band at every corner. The test ``hold-1.1``, which holds
the schematic at ff 85 C for ten periods with a nominal MIM, passes on this
cell (OUT under 5 % of VDD at the end of the hold), where it failed on the
second-cycle cell.

9.9 Wire resistance
-------------------

The same benches were run on a capacitance-only extraction of the same
sources (``signoff sim signoff/driver.toml tran stress ratio mc leak vmin
hold drive -D extraction=c``, 24 December 2026 on commit b6c1ca5, 6 cores). Its
values are kept in ``doc/runs/c-only.csv`` and those of the sign-off run in
``doc/runs/rc.csv``. The figures that moved by more than 1 % are in the
third table of Section 9.1.

Wire resistance lengthens the delay by up to 4.6 % (ff 85 C) and the slew
by up to 6.7 % (ff 85 C), and lowers the gain by 1.9 % to 3.3 % (80.9 to 78.3 at
tt 85 C). The worst delay, the rise at ss -20 C, moves by 0.6 %, and the
lowest clock at ff 85 C by 2.4 %. The energy, swing, stress, leakage,
minimum supply, junction bias and slowest input edge move by less than 1 %,
and the yield stays
at 1.0. No row changes its status, as in the second-cycle cell. The area is
listed for the sign-off run only, because ``signoff sim`` does not measure
the layout.

9.10 Second simulation by CACE
------------------------------

The CACE datasheet ``views/zd_driver.yaml`` (format 5.2) is written by
``zarin bench driver`` with the schematic, together with ``benches/tran.sch``,
the tran bench drawn as an xschem testbench for CACE. The template takes its
sources, load, measures and figures from ``benches/tran.spice`` and
``benches/cycle.inc``, and writes every figure of the tran bench to CACE's
result file, so each tran row of the datasheet reads its own column. CACE
2.13.0, installed from PyPI into ``build/venv`` by ``make cace-venv``,
netlists ``xschem/zd_driver.sch`` itself and runs the template with the
kit's spiceinit, one ngspice process at a time (``make cace``).

CACE reads the unit of a result as the scale of a figure given in SI units,
whereas the benches print each figure in the unit of its name (``delay_ns``
in ns). The datasheet therefore gives the unit in the display name only, and
CACE judges each limit against the figure as printed. Rows of the other
benches name their signoff decks, which CACE 2.13.0 refuses because it
substitutes its conditions in xschem templates only. They stay under the
pending row ``zarin:bench``.

The delay and energy rows as CACE ran them are listed below beside the tran
bench run by ``signoff sim signoff/driver.toml tran --schematic`` on the
schematic netlist of the same sources (runs of 24 December 2026 on one core,
commit 0261c83 of the template and datasheet).

======  ========  =============  ===============  ==========
corner  row       CACE           tran bench       difference
======  ========  =============  ===============  ==========
tt -20  delay     14.665 ns      14.6653 ns       -0.00 %
tt 27   delay     10.061 ns      10.0607 ns       +0.00 %
tt 85   delay     8.043 ns       8.0431 ns        -0.00 %
ss -20  delay     43.932 ns      43.9602 ns       -0.06 %
ss 27   delay     17.554 ns      17.7261 ns       -0.97 %
ss 85   delay     11.287 ns      11.3934 ns       -0.93 %
ff -20  delay     8.521 ns       8.46748 ns       +0.63 %
ff 27   delay     7.142 ns       7.10756 ns       +0.48 %
ff 85   delay     5.920 ns       5.91711 ns       +0.05 %
tt -20  energy    2.565 pJ       2.5648 pJ        +0.01 %
tt 27   energy    2.228 pJ       2.22797 pJ       +0.00 %
tt 85   energy    2.989 pJ       2.9891 pJ        -0.00 %
======  ========  =============  ===============  ==========

At the typical corner both agree to the precision of CACE's summary. At the
slow and fast corners the template takes the kit's ss and ff library
sections, which hold the typical MIM capacitance, while signoff pairs ss
with the low and ff with the high MIM corner, so CACE gives the slow delays
up to 1 % low and the fast ones up to 0.6 % high. ``make cace-check`` runs
the tran bench at tt 27 C and fails when CACE's delay or energy there
differs from it by more than 2 %.

CACE runs the schematic only. Its extracted netlist, the other rows and the
MIM pairing of the slow and fast corners are listed under ``zarin:cace``.

9.11 Known weaknesses
---------------------

The weaknesses below are open, each under a row of the pending list or named
here.

* With IN held high at ff 85 C and 0.4 V, OUT leaves the 5 % band about
  10 us after IN rose (Section 9.8), so the lowest clock there is about
  51 kHz. The steady 160 kHz clock is not affected, because its high phase
  lasts 3.1 us.
* After a stop with IN high, the next falling edge forward-biases MRN's
  source junction by up to 0.56 V (Section 9.7). The reset of XN has a gate
  that swings only between VDD and the opposite rail, and a reset with an
  overdriven gate would change the architecture.
* PW follows XP only once MBX or MBS turns on, so the first edges from a
  discharged start forward-bias an n+ junction in PW by up to 0.46 V. The
  vertical NPN formed by that n+, PW and the deep n-well is in neither the
  models nor the extraction, so silicon will be worse than these figures.
* The leakage row is missed at tt 27 C and tt 85 C, with IN held low at
  both, where MIN conducts against MIP in the low phase.
* The sidewall of the well diodes keeps its typical capacitance at every
  corner (Section 9.7).
* The cell is sized at 0.4 V and fails the swing row at 0.3 V at tt -20 C,
  ss -20 C and ff 85 C (pending row ``zarin:crossings``).

10. Planted faults
==================

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a
copy of the project before rebuilding it. Faults of the sizes are planted in
the params file or in the drawn sizes that the schematic and the layout
share, so both views carry them. Their outcomes in the sign-off run named in
Section 9 are listed below.

===============  ===============================================  ==================  ===================================================
fault            patch                                            must fail           outcome
===============  ===============================================  ==================  ===================================================
xn_short_vdd     XN stub run on to the VDD rail (layout)          lvs                 caught, XN merged into VDD in both cells
mim_gap_cut      MIM pair 0.8 um apart (layout)                   drc                 caught, capm.2a (0.84 um) and others
quarter_cb       CN and CP cut to a quarter (params file)         spec:boost_gain     survives, gain 36.7 at tt 85 C
lvt_swap         every nfet_01v8_lvt for nfet_01v8 (drawn sizes)  spec:yield          caught, 0 of 40 samples pass
no_cgg           the sizing without Cgg in its charge sharing     unlisted miss       caught, 13 unlisted misses
guard_ring_open  5 nm slit across the guard ring (layout)         make guard-ring     caught, p-tap and metal 1 open in both cells
cap_moved        CP 5 nm off CN's reflection (layout)             make mirrored-pair  caught, capm, via3 and metal 3 differ in both cells
===============  ===============================================  ==================  ===================================================

The quarter_cb fault survives on the tool's sizing (CN and CP of 13.35 um
on a side, a quarter of the area). The tool's CB is the energy optimum of
its search, where the delay check keeps a margin of 26 %, so the quartered
boost still drives the gates far past the plain inverter's. The driver's
worse delay then rises to 28.7 ns, 23.1 ns and 18.5 ns at tt -20 C, 27 C and
85 C, and the gain falls to 302, 93.0 and 36.7. The fault is listed under
``driver:faults:quarter_cb``. The lvt_swap fault turns every nfet of the
driver into a standard-threshold device, MBX and MBS included, and with it
the plain inverter's MN, since that inverter takes the same drawn sizes. No
mismatch sample then passes. The layout faults patch the generator, so they
are planted in both cells, and both fail. The guard_ring_open and cap_moved
faults are caught by the project's own rules, which signoff runs as the
faults' commands on the patched copy. The no_cgg fault patches the
sizing code, and ``make agreement`` on the patched copy reports 13
unlisted misses, so signoff counts it as caught.
