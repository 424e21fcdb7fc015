* ============================================================================
* zd_driver_vmin_delay.spice -- ideal inverter slowing as VDD falls
* ============================================================================

* The series resistance grows as VDD^-4 and reaches rcross at VDD = vcross,
* so the delay crosses rcross 10 pF ln 2 there.
.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
rout x   OUT {rcross*pow(vcross/vdd, 4)}
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
