* ============================================================================
* zd_driver_wells_forward.spice -- stand-in pushing both wells forward
* ============================================================================

* PW is pulled 0.8 V above VDD and XN 0.8 V below VSS, each through 1 Mohm,
* so only the well junctions of the bench hold them back.
.subckt zd_driver IN OUT VDD VSS
vpush  high VDD  0.8
vpull  low  VSS  -0.8
rpw    pw   high 1meg
rxn    xn   low  1meg
rout   OUT  VDD  10k
rgn    gn   VSS  1meg
rgp    gp   VDD  1meg
rxp    xp   VSS  1meg
rinb   inb  VSS  1meg
.ends zd_driver
