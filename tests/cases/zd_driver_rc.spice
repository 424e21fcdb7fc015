* ============================================================================
* zd_driver_rc.spice -- ideal inverter into 10 kohm
* ============================================================================

.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
rout x   OUT 10k
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
