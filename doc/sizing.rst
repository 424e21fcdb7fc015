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
agreement``, which sizes five cases, simulates each sized schematic with the
project's tran bench at four corners and compares fall, rise, energy and the
side of the swing row (Section 4).

The commands are listed below. Each takes ``-kit`` (default sky130A).

=====================================================================  ===================================================================
command                                                                result
=====================================================================  ===================================================================
``zarin char nfet_01v8_lvt pfet_01v8_lvt -l 0.35 [-j N]``              ID, width, body, Cgg and junction tables, nine corners
``zarin size driver -vdd 0.4 -cload 10p -fclk 160k [-o FILE]``         sizes, predictions and checks as a table, params with ``-o``
``zarin agreement [-j N] [-o FILE]``                                   five cases at four corners against ngspice, ``build/agreement.txt``
``zarin netlist driver [-params FILE] [-o FILE]``                      the sized driver as a SPICE subcircuit of kit devices
``zarin sized-check -values CSV [-o FILE]``                            the binding rows of a ``signoff sim`` run of that subcircuit
``zarin bench driver [-params FILE] [-o FOLDER]``                      schematic, symbol, CACE datasheet and tran template
``zarin cace-check [-cace FOLDER] [-values CSV] [-o FILE]``            CACE's delay and energy against the tran bench, tt 27 C
``zarin layout driver [-params FILE] [-o FOLDER]``                     Magic layout, GDS, LEF and well sizes under ``build``
=====================================================================  ===================================================================

``make char`` characterises both devices at 0.35 um and the pfet again at
0.5 um, the length of MUP. ``make size`` sizes for 10 pF, 0.4 V and 160 kHz,
``make agreement`` runs the comparison, and ``make sized-check`` puts the
sized driver in place of the schematic netlist in a copy of the sign-off
set-up and runs ``signoff sim signoff/driver.toml tran ratio mc stress hold
--schematic`` on it, the mc bench with the yield row's 40 samples and seed.
CI runs all four. ``make netlist`` and ``make layout`` generate the views of
the committed params files in ``design/``, one cell each. A request outside
0.3 V to 0.6 V, 100 fF to 1 nF or 1 kHz to 10 MHz is refused before any
search.

2. Model
========

2.1 Device tables
-----------------

Each table is one device, one length and one corner (tt, ss and ff at
-20 C, 27 C and 85 C, with the low MIM corner at ss and the high one at ff,
as in the sign-off runs). The reference device is 5 um wide with one finger
and the kit's junction areas, and every value is per micron of width.
Currents and capacitances are drive-normalised, so for the pfet the gate
drive is VSG and the drain bias VSD, and a positive drive turns either
device on.

=====  =======================================================  ========================================================
table  swept                                                    value
=====  =======================================================  ========================================================
id     drive -0.6 V to 1.2 V in 10 mV, VDS 5 mV to 1.2 V        drain current of the 5 um device (A/um)
wid    the same drive, VDS 0.2 V, one finger of 0.42 to 7 um    drain current at 17 finger widths (A/um)
wim    the same drive, VDS 0.2 V, four fingers of 3 to 6.25 um  drain current at 7 finger widths (A/um)
bid    the same drive, VDS 0.2 V, body bias -0.4 V to 0.4 V     drain current of the 5 um device at 9 body biases (A/um)
cgg    drive -1.2 V to 1.2 V in 20 mV, VDS 0, 0.2, 0.4, 0.6     small-signal gate capacitance at 1 MHz
cj     reverse bias 0 V to 1.2 V                                drain capacitance of an off device, MIM, overlap
=====  =======================================================  ========================================================

The current is interpolated in ln(ID) along the drive. Along the drain bias
it is interpolated in 1 - exp(-VDS/UT) below 0.1 V, the shape of a
subthreshold device, and in a straight line above. A straight line between
the grid points at 20 mV and 50 mV reads 7 % low, which slows every modelled
reset. The junction table also holds the MIM capacitance per area and per
perimeter, fitted on two squares, and the gate-drain capacitance of the off
device, which carries the Miller steps below.

The kit's models are binned in W, and the current per micron of a narrow
finger differs from that of the 5 um device by up to 2.6 times in
subthreshold (a pfet of 2.5 um carries 1.93 times as much at VSG 0.4 V and
ss -20 C). Every device's current is therefore the 5 um table's times the
ratio of the width table at the device's own finger width, read from the
four-finger table where the device has several fingers, since ngspice
takes the bin of a device from its total width. The ratio is interpolated
in 1/W between the swept widths and taken at VDS 0.2 V for every drain
bias.

The devices in PW (MRP, MTP, MBX and MBS) see a body bias, because PW
floats while XP is near VSS. Their current is scaled by the ratio of the
body table at the device's body bias to that at zero bias, with ln(ID)
interpolated in both drive and bias. A forward bias of 0.2 V raises the
current of the nfet at VGS 0.3 V and ss 27 C by 3.5 times. Below 0.1 V of
drive the ratio of 0.1 V is kept, because there the sweep reads the
simulator's gmin conductance across the junctions, and a bias past either
end of the table reads that end.

2.2 Charge sharing
------------------

While IN is high, XN and GN form one floating island through MTN, and while
IN is low, XP and GP form another through MTP. Each edge of IN moves a boost
node by VDD CB / (CB + Cgg + Cpar), and the gate starts from the opposite
rail, so the boosted drive is::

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
then. In each half period the held island droops through the off currents
that drain it, and the other side is reset.

==============  ============================================================  ===================================================
half period     droop of the held island                                      reset
==============  ============================================================  ===================================================
IN high         XN and GN through MRN (gate at XN) and MDN (gate at VSS)      XP to VSS through MRP (gate IN, body PW), GP by MUP
IN low          XP and GP through MRP (body PW), MBX from PW, MUP via MTP     GN to VSS by MDN, XN to VDD by MRN (gate GN)
==============  ============================================================  ===================================================

The reset of XN sets the yield corner. MRN's gate is GN, and MDN (gate INB
at VDD) takes most of the half period to empty GN at 0.3 V, so MRN conducts
only late in the low phase, XN starts the next edge short of VDD and GN
above VSS. Both are carried to the next edge, where the island holds CXN XN
+ CB VDD + CGN GN, so the deficit of the expression above is (VDD - XN) -
GN CGN / CB. GN itself starts the low phase above XN. XN is kicked down at
once, and GN follows it through MTN only until INB, which MIP raises at its
own rate, turns MTN off. While IN falls, INB is pulled below VSS by the
charge that the kicked channel of MTN and the gate-drain overlaps of MIN
and MIP couple into it, and GN gains the Miller step of MN as OUT rises.
On the 10 pF sizing of commit adb1187 at ss 27 C and 0.3 V the model
without wiring gives XN of 0.121 V, 0.172 V, 0.208 V, 0.234 V, 0.253 V and
0.265 V before the six rising edges, where the tran bench gives 0.080 V,
0.183 V, 0.226 V, 0.241 V, 0.250 V and 0.256 V, and a fall of 614 ns
against 612 ns. The PMOS island is treated alike, with GP lifted by MUP
over the high phase.

PW is a node of the model. Its junctions with XP and the gate of MBS move
it with XP, the drain junction of MTP with GP, the gate of MRP with IN and
the gate of MTP with INB, and the junctions at VSS, the gate of MBX and,
with wiring, the well hold it. Each edge moves PW by those shares of the
moves of XP, GP, IN and INB. While IN is high, MRP resets XP with PW as its
body, and MBS and MBX pass charge between PW and VSS or XP. The kicks of
the first cycles lift PW above VSS, so MRP resets XP faster than at zero
body bias. On the 40 pF sizing that the model of commit 10ba32d made (rise
241.9 ns against 130.0 ns, ratio 1.86) the model at ss 27 C and 0.3 V now
gives PW of 0.024 V and XP of 0.034 V at the end of the sixth high phase,
GP of -0.251 V after the falling edge and a rise of 122.5 ns, where the
tran bench gives 0.022 V, 0.049 V, -0.239 V and 130.0 ns.

MUP leaks with INB held just under VDD, where MIN (gate at XN) and MIP
balance, so the droop of XP follows the static current of the INB inverter.

2.3 Edges
---------

Each edge of IN is stepped through its 5 ns ramp and after it until OUT
crosses VDD/2. The nodes are XN, GN, INB, XP, GP, PW and OUT, and the currents
are those of the tables at each step, with a step that moves no node by more
than 20 mV. GN, XP and GP relax towards their rails through MDN, MRP and
MUP as exponentials, and the charge of a transfer switch is moved no further
than the level at which its two sides meet, so neither can overshoot and
chatter about its level. An edge or a half period that needs more than 4000
steps stops the model with an error. The boost node of the island that the
edge forms is moved so that the island settles at the level of the
charge-sharing expression, and the other boost node by its own capacitive
divider. MTP opens as INB falls, often before IN has finished its edge, so
GP takes only a share of its kick, and MUP must lift the rest while MP still
fights MN. The falling edge of IN mirrors it with MTN, GN and MDN.

Four couplings act on each step through gate-drain overlaps. IN and XN pull
INB through MIP and MIN, INB pulls GN and GP through the transfer switches,
and OUT pulls GN and GP through MN and MP. PW follows XP, GP, IN and INB by
the shares of Section 2.2 and is the body of MTP and MRP on the edge. The
channel of a transfer switch that turns off is left out of the coupling on
its gate, because at low supplies INB swings slowly and the channel empties
into the boost node, which CB holds. With half the channel of MTP on GP the
model put GP 30 mV to 40 mV below the bench at the ss corners (Section 4).

The load of INB is counted for each edge apart. Each gate on INB is averaged
over the drive range that it sweeps, and the transfer switch whose far side
swings against INB (MTN while GN rises, MTP while GP falls) adds half its
gate capacitance again, scaled by that swing over VDD. The delay is the
time from IN at VDD/2 to OUT at VDD/2.

2.4 Energy
----------

The energy per cycle is the sum of the parts below, as the tran bench counts
the energy of VDD and IN together.

=================  ===============================================================================================
part               charge or loss
=================  ===============================================================================================
load               CL VDD^2
sharing            the step of each transfer, C1 C2 / (C1 + C2) dV^2 / 2
dump and reset     GN emptied by MDN and GP filled by MUP, XN and XP brought back to their rails
droop              the loss in the devices that drain each held island
control            the charge of INB on both edges
crowbar            the device that the edge turns off, while MUP or MDN brings its gate back at its own drain bias
static             MIN against MIP over the low phase
leakage            MN, MP and MIP off over their half periods
=================  ===============================================================================================

2.5 Wiring
----------

The checks of the search add the wiring of a drawn cell to each internal
net, so that their margins cover a layout. The capacitance of each net was
taken from the extraction with wire resistance of the second-cycle cell and
from copies of its layout script with one size changed at a time, each
extracted the same way. The capacitance between the two plates of each MIM
(about 87 fF on the drawn cell) lies across CB and is left out. The well
of PW is counted on PW, which holds it, scaled from the drawn well by the
widths that it holds. The estimates are listed below, in fF with widths and
the capacitor side s in um.

=====  ===========================================================  ===========
net    estimate                                                     drawn cell
=====  ===========================================================  ===========
XN     5.96 + 0.109 s + 0.284 MTN + 0.559 max(MTN, MRN)              13.6
XP     4.03 + 0.1105 s + 0.248 MTP + 0.158 MRP                       11.9
GN     4.99 + 0.0915 MN + 0.233 (MTN + MDN)                          9.4
GP     2.25 + 0.0998 MP + 0.24 (MTP + MUP)                           8.4
INB    9.24 + 0.238 (MIP + MIN) - 0.014 (MTN + MDN + MTP + MUP)      11.1
PW     2.15 + 0.183 times the drawn well of 84.7 um2, scaled         17.7
=====  ===========================================================  ===========

On the second cycle's drawn cell at ss -20 C and 0.4 V the model with this
wiring gives a fall of 11.6 ns and a rise of 93.7 ns, against 11.6 ns and
89.0 ns on the extracted netlist of its sign-off run, and without it 10.3 ns
and 72.7 ns against 10.2 ns and 65.7 ns on the schematic. The rise is 5.3 %
long with wiring, past the 5 % of ``size-13.1``, which stands as a listed
miss. At
that corner the model's XP, PW and GP before and after each edge lie within
10 mV of the bench on the schematic (PW -0.34 V before the rising edge,
GP -0.362 V after the falling edge against -0.365 V), so the error lies in
the falling edge of IN. The series resistance of the boost and gate nets
moved the extracted rise by less than 0.1 ns. The agreement compares
schematics, which hold no wiring, so it turns the wiring off.

3. Search
=========

3.1 Checks
----------

The limits are read from the locked specification, and every check is made
at the requested load and clock, at the supply of its row and at the
requested supply. The printed table names the supply of each line.

======  =======================================================================  ===============================================
check   condition                                                                limit
======  =======================================================================  ===============================================
delay   both edges at each corner of the delay row, at the row's 0.4 V           80 % of the row (20 % margin)
delay   below 0.4 V, both edges at tt (three temperatures) and ss 27 C           80 % of the yield row's 500 ns
yield   both edges at ss 27 C, at the row's 0.3 V and the requested supply       the row's 500 ns over the mismatch margin
hold    ff 85 C, at the requested supply and at the swing row's 0.4 V            boost still holding at the end of a half period
stress  ff at -20 C, 27 C and 85 C, at the row's 0.6 V and the requested supply  the row's 1.8 V
======  =======================================================================  ===============================================

Below 0.4 V the specification sets only the yield row, so the delay check
there takes the yield row's limit at the corners that the typical rows and
the yield row name. The other corners at such a supply are crossings and
outside the checks. At ss -20 C and 0.3 V the 10 pF sizing does not switch
on its schematic, and the model agrees.

The hold is met when three gate drives remain at the end of the half period
of the requested clock. GN must keep OUT within the band of the swing row at
0.4 V (5 %) and within that of the yield row at any other supply (10 %)
against the off current of MP, and GP must do the same against MN. XN must
keep INB below VDD/2 against the off current of MIP, since above it MDN
starts to empty GN. A slow clock therefore needs a larger CB or MN wide
against MP, and a request that no width can hold is refused.

The mismatch margin of the yield check moves each device's threshold by its
own sigma, A / sqrt(W L) with the kit's matching constant A (5.456 mV um for
the nfet, 10.89 mV um for the pfet), in the direction that weakens it. The
spreads of ln(delay) add in quadrature, and the margin is the delay factor
at the one-sided normal quantile of the row's yield, 1.645 at 0.95. It is
derived at the starting widths of each capacitor and kept through its
search, because near the limits of the yield corner it moves faster than
the widths converge. It is then derived again at the widths found, and
where it has grown by more than 2 % the widths are searched again with it,
at most twice. A margin taken at starting widths whose yield corner stalls
reads 1.00, since no shift moves a stalled edge.

3.2 Rules and order
-------------------

The control devices keep the ratios of the second design cycle, as below.
Widths are rounded to 0.05 um, no device is narrower than 0.42 um, and a
device is split into fingers of at most 6.25 um.

===========  ================================================  =========================
device       rule                                              second cycle's cell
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
width whose step turns back has its damping halved, since two checks can
pull it in turn between two sizes. A device that cannot hold OUT is widened
by 30 % and not narrowed again. The
passing design of least energy at tt 27 C and the requested supply is kept,
and every check is run once more on it. A request that no square meets is
refused, naming the check that came closest and its shortfall (for the
width cap of 2000 um, the checks that drove the widening), and the command
exits 1 without writing a params file.

4. Agreement with ngspice
=========================

``zarin agreement`` sizes five cases, each in a process of its own: 2 pF,
10 pF and 40 pF at 0.4 V and 160 kHz, 10 pF at 0.3 V and 160 kHz, and 20 pF
at 0.35 V and 80 kHz. It writes each sized driver as a subcircuit of kit
devices and simulates it with ``benches/tran.spice`` at four points, and the
model predicts the same schematic there without wiring.

=======  ==========================================================  ==========================
point    corner and supply                                           compared
=======  ==========================================================  ==========================
typical  tt 27 C at the case's supply                                fall, rise, energy
worst    the slowest corner of the delay check at the case's supply  fall, rise
yield    ss 27 C at the yield row's 0.3 V, nominal devices           fall, rise
hot      ff 85 C at the case's supply                                fall, rise, swing
=======  ==========================================================  ==========================

Fall, rise and energy must agree within 25 %. The swing is compared as a
side of the row: the model meets the band (5 % at 0.4 V and above, 10 %
below) where every hold of Section 3.1 has gate drive to spare, and the
bench where its swing reaches the band, and the two must be on the same
side. A case that the tool refuses counts as a miss of all its figures. A
miss must stand in the pending list as ``zarin:agreement:CASE:CORNER:FIGURE``
with both figures, and a listed row that agrees again is an error too. The
table below was written by the CI run of commit 6a3ccd2 (.ci/run on a
clean clone, 2 cores, 23 December 2026), and ``zarin agreement`` on commit
bc1230e (24 December 2026) wrote it again unchanged.

.. literalinclude:: runs/agreement.txt

The model agrees in 39 of the 41 comparisons that were simulated. The
energy of the 2 pF case at tt 27 C is predicted short (ratio 0.715). Its
sizing holds MN and MP far wider than the load needs, because CB is set by
the hold at 160 kHz, and after OUT falls, GP sits at -0.120 V in the model
against -0.165 V in the bench, where MP in triode holds it down through its
channel. The crowbar of MP is therefore short. The tool refuses 10 pF at
0.3 V, where the holds at ff 85 C and the yield-corner fall widen MN and MP
past the cap of 2000 um, because the control devices follow them by fixed
ratios. These misses stand under ``zarin:agreement:*`` in the pending list.

The Cgg fault drops Cgg from the charge-sharing expression in a patched copy
(``tests/faults/no_cgg.patch``), and its ``[[fault]]`` entry runs ``make
agreement`` on the copy. In a run of the patched copy outside CI, on the
sources of this text, the tool sizes 10 pF at 0.3 V where it refuses it
without the fault, and 13 comparisons fall outside the window, the worst
of the sized cases being the 40 pF fall at the yield corner (ratio 0.459).
The model of commit adb1187, which reset XN
with MRN fully on and started GN from VSS at each edge, let the fault pass
all twelve of its comparisons (worst ratio 0.835). With the reset of XN
gated by GN, a Cgg error on GN moves the level that MRN sees and so the
reset of every following cycle, which is what the architecture's Section 5.3
expected at 0.3 V.

The model was mended in the recorded steps below, each compared with the
tran bench on the 10 pF sizing of commit adb1187. The last step is the
model of this text.

==========================================  ===============  ===============  ===============
step                                        ss 27 C, 0.3 V   ss -20 C, 0.4 V  ff 85 C hold
==========================================  ===============  ===============  ===============
model of commit adb1187                     265 / 295 ns     31.3 / 78.3 ns   +0.100 V
width ratio of each device                  241 / 279 ns     30.3 / 54.9 ns   -0.014 V
low phase, GN following XN fully            295 / 279 ns     30.3 / 55.0 ns   -0.014 V
low phase, GN following XN through MTN      630 / 275 ns     30.9 / 55.1 ns   -0.014 V
edges clamped, four-finger table            603 / 253 ns     30.5 / 55.6 ns   -0.011 V
PW as body of MRP, crowbar release          608 / 219 ns     30.3 / 60.0 ns   -0.011 V
half the channel of MTP and MTN on GP, GN   628 / 223 ns     32.6 / 60.5 ns   -0.011 V
PW by its own capacitances, overlaps only   618 / 216 ns     30.8 / 60.9 ns   -0.011 V
PW and the INB couplings in the edges       612 / 215 ns     30.9 / 61.2 ns   -0.011 V
PW following GP through MTP                 614 / 199 ns     31.0 / 58.4 ns   -0.011 V
tran bench on the schematic                 612 / 262 ns     30.9 / 50.2 ns   swing 94.96 %
==========================================  ===============  ===============  ===============

Each entry gives the fall and the rise, and the last column the hold of GN
at ff 85 C and 0.4 V, which must be at least zero where the swing row is
met. The steps were run with ``tclsh`` scripts that call
``zarin::size::model`` on the params file and with the tran bench at each
corner, outside CI. The rise of this sizing at the yield corner moved from
253 ns to 199 ns against the bench's 262 ns, because its MP of 23.7 um is
wide against its MN of 4.65 um and its GP now starts the edge 40 mV lower.
No sizing of the present tool is that unbalanced, and the agreement cases
below are each within 25 % there.

The steps from the PW model on were each run through the whole agreement
outside CI, on the sizings that each step's own search gave. The table
below lists what each run missed. The review of the change (rows 31 to 34
of the design review) found errors of the second step that cancel at the
yield corner, which the third step removed.

==========================================  =========================  =================================================
step                                        2 pF energy at tt 27 C      other misses of the run
==========================================  =========================  =================================================
PW as body of MRP, before the release       0.663                      none
half the channel of MTP and MTN on GP, GN   0.809                      none, but GP 30 mV to 40 mV low at the ss corners
PW by its own capacitances, overlaps only   0.742                      10 pF yield fall 1.260, its sizing 4.03 pJ
PW and the INB couplings in the edges       0.770                      none
PW following GP through MTP                 0.715                      none
==========================================  =========================  =================================================

A last attempt took half the channel of MP as its Miller capacitance in the
edge. On the 2 pF sizing of the last run it gives 1.934 pJ against 1.796 pJ
(ratio 1.077), but on the 10 pF sizing of the run with overlaps only the
yield-corner fall reads 68.9 ns against 54.3 ns (ratio 1.27), so it was not
kept.

5. Tool sizing, drawn and signed off
====================================

The signed-off driver is the tool's own sizing for 10 pF, 0.4 V and
160 kHz. ``make size`` writes it to ``build/zd_driver.params``, and the
committed copy in ``design/zd_driver.params`` is the one that every view is
generated from. ``zarin bench driver`` writes the xschem schematic, the
symbol and the CACE datasheet, and ``zarin layout driver`` runs the Magic
generator with the same sizes. Both take each finger's width on the 5 nm
grid, so the drawn width of a device may be up to 2.5 nm per finger short of
the params file (MN 27.54 um against 27.55 um). Signoff compares the
committed params file, schematic, symbol, datasheet, LEF and well sizes with
the ones that CI builds, so a change of the model that moves the sizing
fails the sign-off run until the params file is committed again.

Before views are generated, ``make sized-check`` runs the binding rows on
the schematic of the sizing, the mc bench with the row's 40 samples and
seed. The table below was written by ``make sized-check`` on commit bc1230e
(2 cores, 24 December 2026). Its gain is taken against the plain inverter
at the same sizes, as the sign-off run takes it.

.. literalinclude:: runs/sized-check.txt

The tables below set the signed-off sizing beside the second cycle's drawn
cell, and hold the signed-off driver's figures after extraction with wire
resistance against the model's predictions for the same sizes.

.. include:: tables/sizing.rst

At ss -20 C, where the delay check chooses the widths, the model with the
wiring of Section 2.5 gives 59.0 ns for the rise against 61.7 ns after
extraction (``size-13.3``, within 5 %). The wiring estimate of Section 2.5
lies within 15 % of the extracted capacitance of each internal net of the
generated cell, counted as the sum of the capacitors that touch the net
less the capacitance between the two plates of each MIM (``size-13.4``).

==========  ===========  =================
net         estimate     extracted
==========  ===========  =================
XN          14.7 fF      12.7 fF
XP          10.4 fF      10.9 fF
GN          11.0 fF      11.8 fF
GP          7.1 fF       7.4 fF
INB         11.3 fF      12.7 fF
PW          14.8 fF      17.2 fF
==========  ===========  =================

Every binding row is met after extraction. The generator was also run on
the tool's sizing for 40 pF (``design/zd_driver_40p.params``, CB 48.1 um on
a side, MN 42 um in 9 fingers, MP 64.2 um in 13), which is drawn, checked in
DRC and LVS and extracted in the same sign-off run as the cell
``zd_driver_40p``. No bench places that cell, so it carries no rows.

The generator draws finger widths from 0.42 um to 40 um, 1 to 100 fingers,
lengths from 0.26 um to 5 um and capacitor sides from 2 um to 100 um, the
ranges over which its sizes were tried in DRC and LVS. ``zarin layout
driver`` refuses a params file outside them before Magic is started.

6. Second sources
=================

The figures of the tool that signoff does not simulate are compared once
with an independent source, as listed below.

==================  ====================================================  ====================================  ============================
figure              second source                                         result                                test
==================  ====================================================  ====================================  ============================
Cgg table           Cox L at 1.2 V drive, toxe from the kit's model       ratio 1.019 (nfet), 0.999 (pfet)      ``char-7.1``, ``char-7.2``
ID table            an ngspice operating point of a fresh deck            ratio 1.0000 at 0.4 V and 0.2 V       ``char-7.3`` to ``char-7.5``
width ratio         operating points of the finger and of 5 um            within 2 % (2.5 um and five fingers)  ``char-8.2``, ``char-8.6``
body factor         operating points at the body bias and at zero         within 2 % (nfet forward, pfet back)  ``char-9.2``, ``char-9.3``
moves of PW         the pw_kick bench on the drawn schematic, ss 27 C     0.158 V against 0.170 V               ``size-15.3``
boost level         the tran bench's ``vgn_v`` and ``vgp_v``, drawn       within 2 % at tt 27 C, 0.4 V          ``size-6.1``
charge sharing      the expression by hand                                0.7619 V for 2 pF, 60 fF and 40 fF    ``size-5.1``, ``size-5.2``
wiring              the extracted second-cycle cell at ss -20 C           93.7 ns against 89.0 ns (miss)        ``size-13.1``, ``size-13.2``
wiring              the extracted signed-off cell, ss -20 C and each net  59.0 ns against 61.7 ns, nets 15 %    ``size-13.3``, ``size-13.4``
delay and energy    the tran bench on each sized schematic                Section 4                             ``make agreement``
yield and rows      ``signoff sim`` of the sized schematic                Section 5                             ``make sized-check``
rows after layout   the sign-off run of the generated cell                every binding row met                 ``make signoff``
==================  ====================================================  ====================================  ============================

7. Weaknesses
=============

The model errs as follows, each measured in the runs named above.

- The energy of a sizing whose devices are far wider than its load needs
  is predicted short (2 pF, ratio 0.715), because the Miller coupling of
  MP in triode is left out and the crowbar after OUT falls is short.
- The rise of the second cycle's drawn cell at ss -20 C and 0.4 V is 10 %
  long on the schematic and 5.3 % long with wiring, with the boost levels
  within 10 mV of the bench. On the signed-off sizing the same rise reads
  4.5 % short after extraction.
- On the 10 pF sizing of commit adb1187, whose MP is five times its MN,
  the yield-corner rise reads 199 ns against 262 ns (ratio 0.76).
- At ss -20 C and 0.35 V, a corner outside the checks, the fall of the
  20 pF case is several times the bench's. GN follows XN through MTN at the
  falling edge of the first cycles by less than the bench shows, where
  MTN's body, XN, lies below its source.
- At ff and 0.6 V, GP at the crossing of the fall lies 0.22 V to 0.51 V
  above the bench, and the fall reads 0.79 to 1.19 times the bench's.
- MRN carries charge from XN back to VDD for a few nanoseconds at each
  rising edge (about 5 mV of boost at 0.3 V), which the model leaves out.
- The width ratio is taken at VDS 0.2 V for every drain bias, and the width
  grid holds no column just above the bin edges at 0.55 um, 1 um, 3 um and
  5 um, where the pfet ratio jumps by up to 10 %. The body factor is taken
  at VDS 0.2 V as well, and a body bias past 0.4 V reads the table's end.
- The control devices follow MN, MP and CB by fixed ratios, so a check that
  only a control device can meet (the hold of INB at ff 85 C at 0.3 V)
  widens MN and MP to the cap and is refused.
- The mismatch margin is a sum of one-sigma shifts, not a Monte Carlo.
  Section 5 judges the tool's sizing by signoff's Monte Carlo, on the
  schematic and after extraction.
- A sizing takes about a minute on one core.
