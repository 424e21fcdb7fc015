================================
zarin size driver, sizing model
================================

1. Design
=========

``zarin size driver`` sizes topology A of the driver (zarin-drive
architecture, Sections 3.2 and 3.6) for a supply, a load and a clock. It reads
device tables that ``zarin char`` writes, follows the boost nodes of the
driver from edge to edge with those tables, and searches the output widths
and the boost capacitors for the least energy per cycle that meets the rows
of the specification. The control devices follow the output devices and the
capacitors by fixed rules. The model is proved against ngspice by ``zarin
agreement``, which sizes four cases, simulates each sized schematic with the
project's tran bench and compares the three predicted figures of each.

The commands are listed below. Each takes ``-kit`` (default sky130A).

=====================================================================  ==========================================================
command                                                                result
=====================================================================  ==========================================================
``zarin char nfet_01v8_lvt pfet_01v8_lvt -l 0.35 [-j N]``              ID, Cgg and junction tables of each device at nine corners
``zarin size driver -vdd 0.4 -cload 10p -fclk 160k [-o FILE]``         sizes, predictions and checks as a table, params with ``-o``
``zarin agreement [-j N] [-o FILE]``                                   twelve comparisons with ngspice, ``build/agreement.txt``
=====================================================================  ==========================================================

``make char`` characterises both devices at 0.35 um and the pfet again at
0.5 um, the length of MUP. ``make size`` sizes for 10 pF, 0.4 V and 160 kHz
and ``make agreement`` runs the comparison. CI runs all three.

2. Model
========

2.1 Device tables
-----------------

Each table is one device, one length and one corner (tt, ss and ff at
-20 C, 27 C and 85 C, with the low MIM corner at ss and the high one at ff,
as in the sign-off runs). The device is 5 um wide with one finger and the
kit's junction areas, and every value is per micron of width. Currents and
capacitances are drive-normalised, so for the pfet the gate drive is VSG and
the drain bias VSD, and a positive drive turns either device on.

======  =====================================================  ========================================
table   swept                                                  value
======  =====================================================  ========================================
id      drive -0.6 V to 1.2 V in 10 mV, VDS 5 mV to 1.2 V       drain current (A/um)
cgg     drive -1.2 V to 1.2 V in 20 mV, VDS 0, 0.2, 0.4, 0.6    small-signal gate capacitance at 1 MHz
cj      reverse bias 0 V to 1.2 V                               drain capacitance of an off device, MIM
======  =====================================================  ========================================

The current is interpolated in ln(ID) along the drive. Along the drain bias
it is interpolated in 1 - exp(-VDS/UT) below 0.1 V, the shape of a
subthreshold device, and in a straight line above. A straight line between
the grid points at 20 mV and 50 mV reads 7 % low, which slows every modelled
reset. The junction table also holds the MIM capacitance per area and per
perimeter, fitted on two squares.

2.2 Charge sharing
------------------

While IN is high, XN and GN form one floating island through MTN, and while
IN is low, XP and GP form another through MTP. Each edge of IN moves a boost
node by VDD CB / (CB + Cgg + Cpar), and the gate starts from the opposite
rail, so the boosted drive is

    |VGS| = (2 VDD - d) CB / (CB + Cgg + Cpar)

where d is what the reset of the boost node left undone (VDD - XN for the
NMOS island, XP above VSS for the PMOS one). Cgg is the gate charge of the
output device between the rail and the boosted level divided by that step,
taken from the Cgg table at VDS = VDD and iterated, because it grows with
the drive. Cpar holds the gate of MIN and the source junction of MRN on XN,
the drain of MDN and the gate of MTN on GN, the source junctions of MRP and
MBS on XP, and the drain of MUP and the gate of MTP on GP.

The boost nodes are followed from the zero state of the benches, through
the 0.5 us in which IN is held low and MRN charges XN, and through the six
cycles that every bench runs. The figures are those of the sixth cycle, as
the benches measure it, because at 0.3 V the boost nodes have not settled by
then (the tran bench gives a settle count of 5 on the 0.3 V case of
Section 4). In each half period the held island droops through the off
currents that drain it, and the other boost node is reset by its reset
device.

==============  ============================================================  =================================
half period     droop of the held island                                      reset
==============  ============================================================  =================================
IN high         XN and GN through MRN (gate at XN) and MDN (gate at VSS)       XP to VSS through MRP (gate IN)
IN low          XP and GP through MRP (source at XP), MBS, and MUP via MTP     XN to VDD through MRN (gate GN)
==============  ============================================================  =================================

MUP leaks with INB held just under VDD, where MIN (gate at XN) and MIP
balance, so the droop of XP follows the static current of the INB inverter.

2.3 Edges
---------

Each edge of IN is stepped through its 5 ns ramp and after it until OUT
crosses VDD/2. The nodes are XN, GN, INB, XP, GP and OUT, and the currents
are those of the tables at each step, with a step that moves no node by more
than 20 mV. The boost node of the island that the edge forms is moved so
that the island settles at the level of the charge-sharing expression, and
the other boost node by its own capacitive divider. MTP opens as INB falls,
often before IN has finished its edge, so GP takes only a share of its kick,
and MUP must lift the rest while MP still fights MN. The falling edge of IN
mirrors it with MTN, GN and MDN.

The load of INB is counted for each edge apart. Each gate on INB is averaged
over the drive range that it sweeps, and the transfer switch whose far side
swings against INB (MTN while GN rises, MTP while GP falls) adds half its
gate capacitance again, scaled by that swing over VDD. The delay is the time from IN at VDD/2 to
OUT at VDD/2.

2.4 Energy
----------

The energy per cycle is the sum of the parts below, as the tran bench counts
the energy of VDD and IN together.

=================  ==========================================================================
part               charge or loss
=================  ==========================================================================
load               CL VDD^2
sharing            the step of each transfer, C1 C2 / (C1 + C2) dV^2 / 2
dump and reset     GN emptied by MDN and GP filled by MUP, XN and XP brought back to their rails
droop              the loss in the devices that drain each held island
control            the charge of INB on both edges
crowbar            the device that the edge turns off, while MUP or MDN brings its gate back
static             MIN against MIP over the low phase
leakage            MN, MP and MIP off over their half periods
=================  ==========================================================================

3. Search
=========

3.1 Checks
----------

The limits are read from the locked specification, and every check is made
at the requested load and clock.

==========  ================================================================  =============================================
check       condition                                                         limit
==========  ================================================================  =============================================
delay       both edges at each corner of the delay row, at the row's supply    80 % of the row (20 % margin)
yield       both edges at ss 27 C and the row's 0.3 V                         the row's 500 ns over the mismatch margin
hold        ff 85 C, at the requested supply and at the swing row's 0.4 V     boost still holding at the end of a half period
stress      ff at -20 C, 27 C and 85 C, at the row's 0.6 V                    the row's 1.8 V
==========  ================================================================  =============================================

The hold is met when three gate drives remain at the end of the half period
of the requested clock. GN must keep OUT within the band of the swing row at
0.4 V (5 %) and within that of the yield row at any other supply (10 %)
against the off current of MP, and GP must do the same against MN. XN must
keep INB below VDD/2 against the off current of MIP, since above it MDN
starts to empty GN. A slow clock therefore needs MN wide against MP, and a
request that no width can hold is refused.

The mismatch margin of the yield check is derived for each capacitor at its
starting widths. Each device's threshold is moved by its own sigma,
A / sqrt(W L) with the kit's matching constant A (5.456 mV um for the nfet,
10.89 mV um for the pfet), in the direction that weakens it. The spreads of
ln(delay) add in quadrature, and the margin is the delay factor at the
one-sided normal quantile of the row's yield, 1.645 at 0.95. It is kept for
that capacitor, because near the limits of the yield corner it moves faster
than the widths converge.

3.2 Rules and order
-------------------

The control devices keep the ratios of the second design cycle, as below.
Widths are rounded to 0.05 um, no device is narrower than 0.42 um, and a
device is split into fingers of at most 6.25 um.

===========  ================================================  =========================
device       rule                                              drawn driver
===========  ================================================  =========================
MTN, MDN     0.25 and 0.3 of MN                                5 and 6 um at MN 20 um
MTP, MUP     0.125 and 0.1 of MP, MUP at L = 0.5 um            5 and 4 um at MP 40 um
MRP          0.5 of MP                                         20 um
MRN          3 um times the area of CN over 31.4 um squared    3 um
MIP, MIN     0.28 of the gate width on INB, and half of that   6 and 3 um
MBX, MBS     2 um                                              2 um
===========  ================================================  =========================

MUP counts in the gate width on INB by its area, as 0.5/0.35 of its width.
MRN follows the area of CN, so that the reset and the droop of XN keep their
rates. CN and CP are equal squares from 6 um to 65 um on a side, tried on a
coarse grid and then beside the best one. For each square, MN and MP are
rescaled by the ratio of their output time to the time that their worst
check leaves, damped to the power 0.7 and aimed 1 % inside each limit. A
device that cannot hold OUT is widened by 30 % and not narrowed again. The
passing design of least energy at tt 27 C and the requested supply is kept,
and every check is run once more on it. A request that no square meets is
refused, naming the check that came closest and its shortfall, and the
command exits 1 without writing a params file.

4. Agreement with ngspice
=========================

``zarin agreement`` sizes for 2 pF, 10 pF and 40 pF at 0.4 V and for 10 pF
at 0.3 V, all at 160 kHz, each in a process of its own. It writes each
sized driver as a subcircuit of kit devices, simulates it at tt 27 C with
``benches/tran.spice``, and compares the predicted fall, rise and energy
with the bench's, each within 25 %. A miss must stand in the pending list
as ``zarin:agreement:CASE:FIGURE`` with its figures, and a listed row that
agrees again is an error too. The table below was written by ``.ci/run``
on a clean clone of commit 42e24fe (23 December 2026, 2 cores).

.. literalinclude:: runs/agreement.txt

The Cgg fault drops Cgg from the charge-sharing expression in a patched copy
(``tests/faults/no_cgg.patch``), and its ``[[fault]]`` entry runs ``make
agreement`` on the copy. The patched tool sizes other drivers for the same
four cases, and the simulations of those drivers follow its predictions
within 25 % in all twelve comparisons (worst ratio 0.835, the 2 pF fall, and
0.863 for the 0.3 V fall, in the fault run of the sign-off run named in
Section 5). Its capacitors are large against Cgg (CN of 20 um on a side,
about 0.8 pF, against MN of 6.05 um at 0.3 V), so the dropped term moves the
boosted level by little. The fault survives, and it is listed under
``driver:faults:no_cgg``. Two earlier versions of the model, which counted
the load of INB alike on both edges and followed the boost nodes only until
XN repeated, caught the fault at the 0.3 V fall with ratios of 0.75 and
0.72, as Section 5.3 of the architecture expects. The later of the two
agreed in all twelve comparisons on the clean copy, and the earlier missed
the 0.3 V rise there (ratio 1.28).

5. Tool sizing beside the drawn driver
======================================

The tables below set the tool's sizing for 10 pF, 0.4 V and 160 kHz beside
the drawn driver, and hold the drawn driver's sign-off figures against the
model's predictions for the same sizes at every corner of the delay row. The
drawn driver is not regenerated from the params file.

.. include:: tables/sizing.rst

The model works on the schematic. The drawn driver's sign-off figures come
from the netlist extracted with wire resistance, whose wiring adds about
100 fF on each boost node and 11 fF on INB. At ss -20 C the extracted rise
is 89.0 ns against 65.7 ns on the schematic (``signoff sim --schematic``
of the same sources), and the model gives 66.5 ns for the schematic. The
20 % margin of the delay check therefore covers the model's error on the
schematic but not the wiring of a layout, and a tool-sized driver must be
drawn and signed off before its delay counts.

6. Second sources
=================

The figures of the tool that signoff does not simulate are compared once
with an independent source, as listed below.

==================  ====================================================  ====================================  =========================
figure              second source                                         result                                test
==================  ====================================================  ====================================  =========================
Cgg table           Cox L at 1.2 V drive, toxe from the kit's model        ratio 1.019 (nfet), 0.999 (pfet)      ``char-7.1``, ``char-7.2``
ID table            an ngspice operating point of a fresh deck             ratio 1.0000 at 0.4 V and 0.2 V       ``char-7.3`` to ``char-7.5``
boost level         the tran bench's ``vgn_v`` and ``vgp_v``, drawn        within 2 % at tt 27 C, 0.4 V          ``size-6.1``
charge sharing      the expression by hand                                 0.7619 V for 2 pF, 60 fF and 40 fF    ``size-5.1``, ``size-5.2``
delay and energy    the tran bench on each sized schematic                 Section 4                             ``make agreement``
==================  ====================================================  ====================================  =========================

7. Weaknesses
=============

The model errs as follows, each measured in the runs named above.

- At ss 27 C and 0.3 V, the yield corner, the model predicts the drawn
  driver's rise 29 % slow (173 ns against 134 ns on the schematic) and its
  fall 25 % fast (87.2 ns against 117 ns). It leaves XP at 0.086 V after
  the sixth reset where the bench gives 0.057 V, so its GP is boosted to
  -0.197 V against -0.228 V.
- The fall of small loads is predicted fast (ratio 0.89 at 2 pF).
- Wiring is not modelled, see Section 5.
- The mismatch margin is derived at the starting widths of each capacitor
  and not at the widths found.
- A sizing takes about a minute on one core, most of it in the stepping of
  the edges.
- The Cgg fault survives the comparison, see Section 4.
