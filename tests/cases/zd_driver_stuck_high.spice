* ============================================================================
* zd_driver_stuck_high.spice -- stand-in whose OUT never leaves VDD
* ============================================================================

.subckt zd_driver IN OUT VDD VSS
rout   OUT  VDD  10k
rgn    gn   VSS  1meg
rgp    gp   VDD  1meg
rxn    xn   VDD  1meg
rxp    xp   VSS  1meg
rpw    pw   VSS  1meg
rinb   inb  VSS  1meg
.ends zd_driver
