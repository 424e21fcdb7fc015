* ============================================================================
* zd_driver_vmin_swing.spice -- ideal inverter losing its low level
* ============================================================================

* The pull-up rtop shrinks as VDD^4 and reaches 90 kohm at VDD = vcross,
* where the low level sits at 10 % of VDD, a swing of 0.9.
.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
rout x   OUT 10k
rtop OUT VDD {90k*pow(vdd/vcross, 4)}
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
