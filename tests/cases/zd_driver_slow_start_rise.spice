* ============================================================================
* zd_driver_slow_start_rise.spice -- ideal inverter, slow first rises
* ============================================================================

* The series resistance starts at 100 kohm and decays towards 10 kohm, with
* a time constant of 1.5 us while IN is high (OUT falling) and 4 us while it
* is low (OUT rising).
.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
bout x   OUT i=(v(x)-v(OUT))/(10k*(1+9*exp(-time/(4u-2.5u*v(IN,VSS)/v(VDD,VSS)))))
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
