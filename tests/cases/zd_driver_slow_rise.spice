* ============================================================================
* zd_driver_slow_rise.spice -- ideal inverter, 10 kohm down and 20 kohm up
* ============================================================================

* The resistance follows IN, so OUT falls through 10 kohm and rises through
* 20 kohm.
.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
bout x   OUT i=(v(x)-v(OUT))/(20k-10k*v(IN,VSS)/v(VDD,VSS))
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
