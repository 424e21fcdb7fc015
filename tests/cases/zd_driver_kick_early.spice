* ============================================================================
* zd_driver_kick_early.spice -- stand-in kicked only before the first edge
* ============================================================================

* XN dips 0.7 V below VDD and GN is kicked to 1.5 V, both before IN first
* rises at 0.5 us. Every other net sits at its idle level.
.subckt zd_driver IN OUT VDD VSS
vout   OUT  VDD  0
vgn    gn   VSS  pwl(0 0   0.40u 0   0.41u 1.5  0.43u 1.5  0.44u 0)
vxn    xn   VDD  pwl(0 0   0.45u 0   0.46u -0.7 0.48u -0.7 0.49u 0)
rgp    gp   VDD  1meg
rxp    xp   VSS  1meg
vpw    pw   VSS  0
rinb   inb  VDD  1meg
.ends zd_driver
