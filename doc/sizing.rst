===============================
zarin size driver, sizing rules
===============================

1. Status
=========

``zarin size driver`` is not built yet and is listed under ``zarin:size`` in
the pending list. The committed driver carries the sizes of the first design
study, drawn by hand in ``xschem/zd_driver.sch``. This page holds the rules
that the search must keep once it is written.

2. Search
=========

The search reads the characterised ID and Cgg tables, chooses the output
widths and the boost capacitance CB, and minimises the energy per cycle at
tt 27 C. The constraints are listed below.

.. list-table::
   :header-rows: 1

   * - constraint
     - corner and supply
     - clock
   * - delay at most 80 % of the delay row
     - worst of the nine corners, 0.4 V
     - 160 kHz
   * - yield delay with a margin for mismatch
     - ss 27 C, 0.3 V
     - 160 kHz
   * - XN and XP hold their boost for a whole half period
     - ff 85 C, lowest requested supply
     - the requested ``-fclk``
   * - swing simulated on the sized schematic
     - ff 85 C, lowest requested supply
     - the requested ``-fclk``

3. Boost hold
=============

The boost nodes leak while they are held (XN through MRN and the INB
inverter, XP through MRP and through MTP from MUP). A delay bound alone lets
the energy minimum shrink CB, and a smaller CB droops faster. In the first
design study at ff 85 C and 0.3 V, OUT fell in 28 ns and returned to VDD
2.6 us later, inside the 3.1 us high phase. The model therefore carries the
boost-node leakage from the characterised tables, and a size is refused when
either boost node loses the margin of the INB inverter before the half period
of the requested clock ends. A slower requested clock lengthens the hold, so
the hold is checked at the user's clock and never only at the 160 kHz of the
specification's rows.
