* ============================================================================
* zd_driver_slow_fall.spice -- ideal inverter, 20 kohm down and 10 kohm up
* ============================================================================

* The resistance follows IN, so OUT falls through 20 kohm and rises through
* 10 kohm.
.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
bout x   OUT i=(v(x)-v(OUT))/(10k+10k*v(IN,VSS)/v(VDD,VSS))
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
