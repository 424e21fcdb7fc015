* ============================================================================
* zd_driver_garbled.spice -- stand-in with an unbalanced expression
* ============================================================================

.subckt zd_driver IN OUT VDD VSS
ex     x    VSS  VDD IN 1
rout   x    OUT  10k
bgn    gn   VSS  v=1.3*(v(IN,VSS)/v(VDD,VSS)
rgp    gp   VDD  1meg
rxn    xn   VDD  1meg
rxp    xp   VSS  1meg
rinb   inb  VSS  1meg
.ends zd_driver
