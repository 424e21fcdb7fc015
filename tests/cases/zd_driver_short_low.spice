* ============================================================================
* zd_driver_short_low.spice -- ideal inverter, low level held at 5 % of VDD
* ============================================================================

.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
rout x   OUT 10k
rtop OUT VDD 190k
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
