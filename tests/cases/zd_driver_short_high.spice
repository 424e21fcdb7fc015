* ============================================================================
* zd_driver_short_high.spice -- ideal inverter, high level held at 80 % of VDD
* ============================================================================

.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
rout x   OUT 10k
rbot OUT VSS 40k
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
