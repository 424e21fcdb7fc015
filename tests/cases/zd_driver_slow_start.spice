* ============================================================================
* zd_driver_slow_start.spice -- ideal inverter, resistance settling over time
* ============================================================================

* The series resistance starts at 100 kohm and decays towards 10 kohm with a
* 3 us time constant, so the first edges are several times slower than the
* sixth.
.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
bout x   OUT i=(v(x)-v(OUT))/(10k*(1+9*exp(-time/3u)))
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
