* ============================================================================
* zd_driver_pull_up.spice -- ideal inverter, low level held by rtop
* ============================================================================

* OUT falls through 10 kohm against rtop to VDD, so the low level sits at
* 10k / (10k + rtop) of VDD and rises to VDD.
.subckt zd_driver IN OUT VDD VSS
ex   x   VSS VDD IN 1
rout x   OUT 10k
rtop OUT VDD {rtop}
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
