* ============================================================================
* zd_driver_rc_sized.spice -- ideal inverter into the resistance rout
* ============================================================================

.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
rout x   OUT {rout}
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
