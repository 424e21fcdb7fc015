* ============================================================================
* zd_driver_rc_fall_70k.spice -- ideal inverter, 70 kohm down and 74 kohm up
* ============================================================================

* The resistance follows IN, so OUT falls through 70 kohm and rises through
* 74 kohm.
.subckt zd_driver IN OUT VDD VSS
ex     x    VSS  VDD IN 1
bout   x    OUT  i=(v(x)-v(OUT))/(74k-4k*v(IN,VSS)/v(VDD,VSS))
rgn    gn   VSS  1meg
rgp    gp   VDD  1meg
rxn    xn   VDD  1meg
rxp    xp   VSS  1meg
rpw    pw   VSS  1meg
rinb   inb  VSS  1meg
.ends zd_driver
