* ============================================================================
* zd_driver_kick_late.spice -- stand-in kicked just after the first edge
* ============================================================================

* The waveforms of the early stand-in mirrored about 0.5 us, where IN first
* rises.
.subckt zd_driver IN OUT VDD VSS
vout   OUT  VDD  0
vgn    gn   VSS  pwl(0 0   0.56u 0   0.57u 1.5  0.59u 1.5  0.60u 0)
vxn    xn   VDD  pwl(0 0   0.51u 0   0.52u -0.7 0.54u -0.7 0.55u 0)
rgp    gp   VDD  1meg
rxp    xp   VSS  1meg
vpw    pw   VSS  0
rinb   inb  VDD  1meg
.ends zd_driver
