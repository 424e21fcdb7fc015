* ============================================================================
* zd_driver_restart_late.spice -- stand-in reaching its low level late
* ============================================================================

* For the stress bench at 1 MHz and 0.4 V, where IN falls at 30 us after the
* stop high. OUT stays at VDD until 5 ns before that edge, drops to VSS, and
* rises again 20 ns after it.
.subckt zd_driver IN OUT VDD VSS
vout   OUT  VSS  pwl(0 0.4  29.995u 0.4  29.997u 0  30.020u 0  30.022u 0.4)
rgn    gn   VSS  1meg
rgp    gp   VDD  1meg
rxn    xn   VDD  1meg
rxp    xp   VSS  1meg
rpw    pw   VSS  1meg
rinb   inb  VSS  1meg
.ends zd_driver
