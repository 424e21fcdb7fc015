========================================
zd_driver, findings of the design review
========================================

1. Findings
===========

The plan of the driver was reviewed before any design work, and the cases
below came out of that review, of a second reading of the plan, and of the
review of the first drawn cell with a mutant draw of its benches. Rows 16 to
18 are the findings of the second round, which reviewed the second design
cycle before it was drawn. Rows 19 to 22 are the findings of the third
round, the measurements of the second cell and of the tool, and rows 23 to
29 come from the review of the change to the sizing model. That review was
given the description of the change before it was built into the tool, and
the change was built while the review ran, so rows 23 and 24 describe what
the built model does and rows 25 to 29 stay open as they say. Rows 36 and
37 are the two findings of the third round that concern the drive of IN and
the layout of the junctions. Each row
names the case that fails, its severity, the fix and the test or run that
covers it. A finding whose part is not built yet names the row of the pending
list under which it stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - no.
     - failing case
     - severity
     - fix
     - test, run or pending row
   * - 1
     - Edges counted from a zero state pick start-up edges. At ss 27 C and
       0.3 V the falling delay grows over the first six cycles (79 ns to
       117 ns), so a third-cycle figure is optimistic.
     - medium
     - Every measure of the tran bench is windowed on its own edge and the
       sixth cycle is measured. ``settle_cycles`` counts the cycles before
       the first one whose delays lie within 2 % of the sixth.
     - ``bench-2.1`` (a stand-in whose first edges are slow reports the
       sixth-cycle edge and settles after 3 cycles)
   * - 2
     - A stuck output (lvt devices swapped, a quarter of CB) forms no
       crossing, the measure fails and the run is voided instead of failing
       its rows.
     - high
     - A crossing is timed only when the window holds it, otherwise the
       delay is the half period. Swing is sampled at fixed times.
     - ``bench-1.1`` and ``bench-1.2`` (the driver without MN prints a delay
       of 3125 ns and a swing of -0.16 %). ``mc-4.1`` (the same cell gives
       a sample that fails with a delay of 3125 ns).
   * - 3
     - The quarter-CB fault was expected to survive, but energy-optimal
       sizing puts CB near the delay bound, and a quarter of it leaves a gain
       of about 1.8.
     - high
     - The fault is applied to the sized design and must fail the gain row.
       A survivor is listed, never caught by weakening the design.
     - The fault ``quarter_cb`` patches ``design/zd_driver.params``, from
       which the schematic and the layout are generated. On the tool's
       sizing, whose CB (26.7 um on a side) is the energy optimum of the
       search with the delay check 26 % inside its bound, it survives with
       a gain of 37.1 at tt 85 C, see ``driver:faults:quarter_cb``.
   * - 4
     - MUP leaks through MTP into XP while GP is held, and the next rising
       edge of IN kicks XP above VSS (0.53 V at ff 85 C, 0.4 V with MUP at
       2/0.35 um).
     - medium
     - MUP is drawn at 4/0.5 um. Junction areas are in every netlist, and
       the forward bias is printed at 0.4 V and 0.6 V.
     - The stress bench, with ``stress-1.1`` and ``stress-1.2`` for its
       worst-case picks. The junction bias rows are missed (0.652 V at
       ff 85 C and 0.6 V, zd_driver datasheet, Section 5.2), so
       ``stretch:junction_bias`` and ``stretch:junction_bias_low`` stay
       open.
   * - 5
     - MIN conducts for the whole low phase. At 3 um the supply current with
       the clock stopped low is about 100 nA at tt 27 C, twice the leakage
       row.
     - medium
     - MIN is drawn at 1.5/0.35 um, and LVS holds the layout to that size.
     - The leak bench gives 44.5 nA at tt 27 C with IN held low after
       extraction. ``leak-2.1`` compares the bench with an operating point
       of the schematic.
   * - 6
     - Verilog delays taken from the latest sign-off report cannot be
       rebuilt from a clean checkout.
     - medium
     - A committed corner-delay table, written after a passing run.
     - Not built yet, see ``zarin:handover``.
   * - 7
     - The yield limits are in seconds and as a fraction, while the bench
       figures are in ns and percent, so a direct comparison passes every
       sample.
     - medium
     - The pass figure is formed in the units of the parameters.
     - ``mc-1.1`` and ``mc-1.2`` (499 ns passes, 501 ns fails) and
       ``mc-2.1`` and ``mc-2.2`` (a swing of 0.901 passes, 0.899 fails).
   * - 8
     - Tool inputs: a missing table built silently, tables without identity,
       any installed kit accepted, ``M`` and trailing text undefined.
     - medium
     - Identity headers, errors naming the ``zarin char`` command, ``m`` is
       milli, unknown kits refused.
     - ``size-1.1`` to ``size-2.8`` (suffixes in either case, ``m`` as
       milli, a bare ``F`` as femto, trailing and garbled text),
       ``size-3.1`` to ``size-3.8`` (supplies just outside 0.3 V to 0.6 V,
       missing and unknown options, ``nokit``, a missing table that names
       the ``zarin char`` command and leaves no params file), ``char-1.1``
       to ``char-2.9`` (missing, garbled and mismatched tables) and
       ``char-5.1`` to ``char-5.7`` (kit, device, ``-l`` and ``-j``).
   * - 9
     - The planted Cgg fault moves the worse delay at tt 27 C, 0.4 V and
       10 pF by only 9 %, inside the 25 % window.
     - high
     - Both edges are compared apart, and a 0.3 V point joins the 2, 10 and
       40 pF points.
     - The ``no_cgg`` entry of ``signoff/driver.toml`` runs ``make
       agreement`` on a copy patched by ``tests/faults/no_cgg.patch``. Its
       catch and the clean comparison are tabulated in Section 4 of the
       sizing notes, and ``agreement-2.1`` to ``agreement-2.8`` test how a
       miss is judged against the pending list.
   * - 10
     - The gain, energy and leakage rows were held at tt 27 C only, although
       the specification names the typical process at every temperature.
     - high
     - The locked rows hold at tt -20 C, 27 C and 85 C.
     - The energy and gain rows are measured and met at the three
       temperatures. The leakage row is missed at tt 85 C (393 nA), see
       ``stretch:leakage``.
   * - 11
     - The sizing search has no condition that the boost lasts for the half
       period, so minimising energy shrinks CB until the boost droops inside
       the high phase, and a slow requested clock is never checked.
     - high
     - The hold of XN and XP for half a period of the requested clock at
       ff 85 C is a constraint of the search (sizing notes, Section 2.4).
     - The hold rows of every ``zarin size driver`` table, ``size-7.1``
       (a request at 20 kHz) and the droop of the drawn design in
       ``hold-1.1``.
   * - 12
     - A restart test that stops the clock only low misses the stop high.
       Held high, XN drains towards VDD, and the next falling edge of IN
       takes it to about 0 V, so MRN's p+ at VDD is forward-biased against
       its n-well.
     - medium
     - The stress bench stops the clock low and then high, for ten periods
       each, and reports the worse case.
     - The stress bench and ``stress-1.2``. After the stop high XN falls to
       about 0.04 V and MRN's source junction sees 0.56 V at ff 27 C and
       0.6 V on the first cell's extracted netlist and 0.57 V on the
       second's (``vxn_v``). The junction bias rows stay open.
   * - 13
     - The first drawn cell misses the yield row after extraction. At
       ss 27 C and 0.3 V the nominal fall is 456 ns, and mismatch samples
       fall between 213 ns and 1190 ns (about 0.62 of 24 samples pass).
       MRN, a 1 um pfet at VGS = -VDD, does not finish resetting XN in the
       low phase, so the kick, the boosted GN and INB all come late, and its
       threshold mismatch sets most of the spread.
     - high
     - The second design cycle widens MRN, enlarges the mirrored MIM pair
       and sizes MIN from the extracted yield (zarin-drive architecture,
       Section 3.6). The second cell has MRN 3/0.35, CN and CP of 31.4 um
       on a side and MIN 3/0.35.
     - The mc bench in the sign-off run, 40 samples after extraction with
       wire resistance: 22 of 40 passed on the first cell (0.55) and 40 of
       40 pass on the second (1.0), and 199 of 200 outside CI (datasheet,
       Section 5.4). ``mc-1.1`` to ``mc-4.1`` test the pass figure.
   * - 14
     - The settle loop of the tran bench started at cycle 8 instead of 4
       passed every test, because ngspice reads an index past the end of a
       vector as its last element and only warns.
     - low
     - The test harness fails a run whose log holds an ngspice warning, and
       ``settle_cycles`` is tested for its exact value with stand-ins whose
       falls or rises settle last.
     - ``bench-6.5`` for the warning, ``bench-2.1`` to ``bench-2.3`` for
       the count (3, 3 and 4 cycles).
   * - 15
     - The level check before the restart from the stop high, taking the
       maximum of OUT in its window instead of the minimum, passed every
       test, since no stand-in reached its low level late in the stop.
     - low
     - A stand-in whose OUT reaches VSS 5 ns before IN falls.
     - ``stress-3.4`` (the restart rise is timed at 18.5 ns instead of the
       half period).
   * - 16
     - The quarter-CB fault cannot fail the gain row of the drawn cell. With
       CN and CP at 2 pF, a quarter still drives the gates to about 0.7 V at
       0.4 V, so the driver stays tens of times faster than the plain
       inverter (second round of the review, row 11).
     - medium
     - The fault stays a ``[[fault]]`` entry with CB where the yield row puts
       it, and a survivor is listed with its measured gain under
       ``driver:faults:quarter_cb``.
     - The ``[[fault]]`` run of the sign-off run (Section 6 of the
       datasheet), now on the tool's sizing, where it survives as well
       (gain 37.1 at tt 85 C).
   * - 17
     - The well junctions of PW and XN are not in the extracted netlist. The
       kit's Magic deck extracts the p-well over the deep n-well as an
       overlap capacitance and gives no diode, so junction figures of the
       extracted netlist would read low by about 0.1 V (second round,
       row 12).
     - medium
     - The layout script writes the drawn area and perimeter of both wells
       to ``benches/wells.inc``, signoff compares that file with the one
       rebuilt from the layout, and the stress bench adds both junctions as
       the kit's well diodes on the internal nets.
     - The stress bench in the sign-off run, the ``[[rebuilt]]`` entry of
       ``benches/wells.inc``, and the stress tests of the diode units and
       polarity (datasheet, Section 5.7).
   * - 18
     - The kept study scripts reproduce only some figures of their tables
       (three of thirteen junction-bias cases, four of fourteen yield rows,
       no mismatch attribution), so the second cycle cannot rest on the
       others (second round, row 13).
     - low
     - Every figure that the second cycle relies on is measured in the
       project's own benches on the extracted netlist.
     - The sign-off run of the second cell, and the MIN comparison of 40 and
       200 mismatch samples at 1.5 um, 2 um and 3 um (datasheet,
       Section 5.4).

   * - 19
     - The model errs at the corners that choose the sizes. The sizing of
       adb1187 for 10 pF, 0.4 V and 160 kHz falls in 612 ns at ss 27 C and
       0.3 V on its schematic against the model's 295 ns, passes 16 of 40
       mismatch samples, and the printed delay at ss -20 C is 1.28 to 1.56
       times the bench's (third round, row 14).
     - high
     - The ID of each device is scaled by the current of its own finger
       width, the low phase follows GN as MDN empties it and MRN resets XN
       only as GN falls, GN and GP carry their residue to the next edge,
       and the agreement compares each case at four corners. The tool's
       sizing is simulated on its schematic by ``make sized-check``.
     - ``make agreement`` (Section 4 of the sizing notes), ``make
       sized-check``, ``char-8.1`` to ``char-8.5``. Open misses stand
       under ``zarin:agreement:*``.
   * - 20
     - The hold check passes drivers that lose their level at ff 85 C. The
       10 pF sizing of adb1187 gives a swing of 94.96 % against the row's
       95 %, with 0.100 V of hold to spare in the model (third round,
       row 15).
     - high
     - With the width ratio the model leaves that sizing -0.014 V of hold,
       so it is refused, and the agreement compares the swing at ff 85 C
       as a side of the row.
     - ``agreement-1.3`` to ``agreement-1.7``, ``agreement-2.10`` and the
       swing rows of ``make agreement``.
   * - 21
     - Every check runs at the supply of its row, so a 0.35 V sizing is
       checked for delay at 0.4 V only, and its rise at ss -20 C and
       0.35 V is 522 ns (third round, row 16).
     - medium
     - Each check also runs at the requested supply. Below 0.4 V the delay
       check takes the yield row's 500 ns at the typical corners and the
       yield corner, and the printed table names the supply of each line.
     - ``size-12.1`` to ``size-12.4``, and the case ``20p_0.35v`` of
       ``make agreement``.
   * - 22
     - Tool inputs. ``-o`` naming a folder exits 0 and leaves a temporary
       file, ``-cload 10`` is read as 10 F and refused after 37 s, and the
       default table folder follows the current folder (third round,
       row 21).
     - low
     - ``-o`` is checked before the search, ``-cload`` (100 fF to 1 nF) and
       ``-fclk`` (1 kHz to 10 MHz) are refused at once outside their
       range, and the tables default to the project's ``build/char``.
     - ``size-8.1`` to ``size-10.2``.
   * - 23
     - The review of the model change found that GN's level after the
       falling edge decides the yield-corner fall. INB is pulled below VSS
       while IN falls, so MTN stays on and GN follows XN, and a start that
       is 60 mV off moves the fall sixfold.
     - high
     - INB is taken below VSS by the charge that the kicked channel of MTN
       and the gate-drain overlaps of MIN and MIP couple into it, and GN
       follows XN through MTN until INB has risen. The Miller step of MN is
       added for OUT rising.
     - The yield rows of ``make agreement`` (fall within 25 % for 10 pF,
       40 pF and 20 pF).
   * - 24
     - The wiring of a drawn cell makes the model miss the schematic bench
       by far more than 25 % (review of the model change).
     - high
     - The wiring is used in the checks of the sizing only. The agreement
       compares the model without wiring against the schematic, and the
       wiring is checked against the extracted drawn driver.
     - ``make agreement``, and the drawn driver at ss -20 C (89.1 ns against
       89.0 ns, Section 5 of the sizing notes).
   * - 25
     - MRN carries charge back from XN to VDD for a few nanoseconds at the
       rising edge, about 5 mV of boost at 0.3 V, and at 0.3 V the loss
       adds up over the cycles (review of the model change).
     - medium
     - Not built. The yield-corner falls agree within 25 %.
     - Open, named in Section 7 of the sizing notes.
   * - 26
     - The width ratio is read at the finger width, while ngspice takes the
       model bin of a multi-finger device from its total width. MP at
       23.7 um in five fingers carries 0.79 to 0.91 of the 5 um current
       per micron at ss 27 C, where the table gives 1.04 to 1.18 (review of
       the model change).
     - medium
     - The bin is taken from the total width: the operating point of a
       23.7 um pfet in five fingers and in four, at ss 27 C and VSG 0.3 V,
       carries 1.119 and 1.110 times the 5 um current per micron, where
       the single-finger ratio at 4.74 um is 1.063. The reviewer's 0.79 to
       0.91 was not reproduced. Devices of more than one finger now take
       their ratio from a table of four-finger devices (3 um to 6.25 um a
       finger), which gives 1.110 at that point.
     - ``char-8.1``, ``char-8.6`` (the five-finger operating point against
       the four-finger table, within 2 %) and ``char-8.7``.
   * - 27
     - The checks below 0.4 V refuse every 0.3 V request at ss -20 C, a
       corner at which no row of the specification is set, and the refusal
       names the width cap instead of the corner (review of the model
       change).
     - medium
     - Below 0.4 V the delay check takes only the typical corners and the
       yield corner, and a refusal at the width cap names the checks that
       widened MN and MP.
     - ``size-12.2``, ``size-14.1`` (10 pF at 0.3 V is refused, widened by
       the hold at ff 85 C and the falls at ss 27 C, ss -20 C and tt -20 C),
       ``zarin:agreement:10p_0.3v:all:all``.
   * - 28
     - Model bins end inside the width grid, so the pfet ratio drops from
       1.590 at 0.55 um to 1.425 at 0.56 um at VSG 0.3 V (review of the
       model change).
     - low
     - Not built. No device of the sized drivers has a finger between
       0.55 um and 0.7 um.
     - Open, named in Section 7 of the sizing notes.
   * - 29
     - The off-state width ratio depends on the drain bias (0.88 to 1.46
       for a 1.25 um nfet between 0.05 V and 0.4 V), and only the 0.2 V
       ratio is used (review of the model change).
     - low
     - Not built. The review found no figure that it decides.
     - Open, named in Section 7 of the sizing notes.
   * - 30
     - PW, the floating body of MRP, is lifted above VSS by the kicks of XP
       in the first cycles, so MRP resets XP faster than the tables at
       zero body bias give. The 40 pF rise at the yield corner read
       241.9 ns against 130.0 ns (ratio 1.86).
     - medium
     - PW is a node of the model, moved by its own capacitances with XP,
       GP, IN and INB, and a table of ID over body bias scales MRP, MTP,
       MBX and MBS. The rows below were found by a review of this change,
       which ran after a first version was built and was then applied.
     - ``char-9.1`` to ``char-9.7``, ``size-15.1`` to ``size-15.3``, and
       the yield rows of ``make agreement`` (40 pF rise 191.4 ns against
       232.2 ns on its own sizing).
   * - 31
     - Half the channel of a transfer switch put on its boosted gate pulls
       GP 30 mV to 40 mV below ngspice at the ss corners and doubles the
       crowbar there (40 pF at ss -20 C and 0.4 V, 14.9 pJ against
       11.1 pJ) (review of the PW change).
     - medium
     - Only the overlap of the switch is coupled into the gate.
     - The yield-corner falls and the tt energies of ``make agreement``.
   * - 32
     - The share of PW was taken from all its moving capacitances, most of
       them MRP's gate on IN, and applied to the slow moves of XP as well,
       so PW ended the high phase too low at ss -20 C (20 pF at 0.35 V,
       -0.078 V against -0.057 V) and XP reset too little (review of the
       PW change).
     - medium
     - PW moves by each capacitance with its own node, the gate of MRP
       only with IN, and the phases use the shares of XP and GP alone.
     - ``size-15.3`` (0.158 V against 0.170 V across the first edge), and
       the drawn driver at ss -20 C, where XP, PW and GP lie within 10 mV
       of the bench (Section 2.5 of the sizing notes).
   * - 33
     - At ff 85 C and 0.6 V PW reached 0.37 V after the rising edge against
       0.17 V in ngspice, and 0.41 V in the first cycle, past the end of
       the body table (review of the PW change).
     - low
     - With row 32 the 40 pF sizing gives 0.222 V after the edge and
       -0.133 V at the end of the low phase (ngspice -0.098 V). A bias past
       the table's ends still reads its end without a warning.
     - The model on that sizing, outside CI. Open for the warning.
   * - 34
     - Two errors that the previous model had: 20 pF at ss -20 C and its
       own 0.35 V falls in 96.9 ns in the model against 26.3 ns in ngspice,
       and at ff and 0.6 V GP at the crossing of the fall lies 0.22 V to
       0.51 V above ngspice (review of the PW change).
     - low
     - Not built. Neither corner is one at which a check chooses a size.
     - Open, named in Section 7 of the sizing notes.
   * - 35
     - The energy of the 2 pF case at tt 27 C is predicted short (1.283 pJ
       against 1.796 pJ), because MP in triode holds GP down through its
       channel after OUT falls and the crowbar is longer.
     - medium
     - Three attempts were recorded and none kept (Section 4 of the sizing
       notes).
     - ``zarin:agreement:2p:tt_27:energy``.
   * - 36
     - IN is driven ideally. IN carries both boost capacitors (0.4 pF to
       3.3 pF by corner), and every bench drives it with 5 ns ideal edges,
       so the drive that IN needs is unknown (third round, row 18).
     - medium
     - The drive bench drives IN through a series resistor and searches the
       largest resistor at which the delay and swing rows are still met.
       The datasheet states the slowest edge of IN that this allows and
       the charge per edge from the input capacitance at each corner.
     - The printed row ``input_edge`` of the sign-off run (drive bench at
       ss -20 C, tt 27 C and ff 85 C), ``drive-*`` (stand-ins of known
       input capacitance, RC edges against the time constant, the charge
       against the tran bench's input capacitance).
   * - 37
     - The layout does not guard the junctions that the datasheet shows
       forward-biased. The XN n-well has no collector ring of its own, the
       deep n-well tap ring is li with one via to VDD, PW is strapped only
       at MBX and MBS, MN's sources return through the guard ring, the IN
       pin is the whole MIM plate, OUT is an inner bar and the VDD rail
       stops short of the edge (third round, row 20).
     - medium
     - The generator draws a p+ collector ring on VSS with m1 around the XN
       n-well, a closed m1 strap on the deep n-well's tap ring tied to the
       VDD rail along its bottom side, m1 with contacts along the rings of
       MTP, MRP, MBX and MBS, and a PW cut to the boxes of its four
       devices. MN's sources land on their own VSS rail, and every pin
       reaches the cell edge on one layer, with an m5 obstruction over the
       plates in the LEF.
     - ``make guard-ring`` and the fault ``guard_ring_open``, ``make
       mirrored-pair`` and the fault ``cap_moved``, ``make lef-check`` and
       ``lefpins-*``, ``rules-*``, ``layout-4.2`` (drawn wells against
       KLayout), and the sign-off run named in the datasheet.
   * - 38
     - Documents gave the cell for 0.3 V; its swing row fails there at
       tt -20, ss -20 and ff 85 C. The ss -20 C drive bound fails once PW
       settles.
     - medium
     - Datasheet, README and pending list say so.
     - ``zarin:crossings``

2. Hazards added
================

The reviews added the hazards below to the list that every change of the
circuit or the layout is checked against.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - hazard
     - where it bites
     - how it is kept out or shown
   * - boost node pulled below its n-well after a stop with IN high
     - XN, MRN's p+ at VDD forward-biased against the XN well
     - the stress bench stops the clock high as well as low, and the
       junction bias rows print the worse case
   * - boost kick from a discharged boost node at the first edge
     - XP kicked about VDD above VSS at power-up, at every corner
     - printed by the junction bias rows, which are open
   * - boost droop over a long high phase
     - ff 85 C, 0.4 V, OUT leaves its low level with IN held high
     - the hold bench and its printed lowest clock, ``hold-1.1``, and the
       hold rule of the sizing search
   * - switched p-well lagging its boost node at the first edges
     - MRP's drain in PW at the first falling edge from a discharged XP,
       before MBX turns on, at every corner
     - the stress bench's ``vxp_v`` and the junction bias rows, which are
       open
