* ============================================================================
* zd_driver_leak_high.spice -- VDD draws 8 Mohm low, 4 Mohm high
* ============================================================================

.subckt zd_driver IN OUT VDD VSS
rlow   VDD   low   8meg
rhigh  VDD   high  4meg
slow   low   VSS   VDD  IN   half
shigh  high  VSS   IN   VSS  half
rin    IN    VSS   2meg
rout   OUT   VSS   1meg
* The switches change over at IN = 0.2 V, which is VDD/2 only at 0.4 V.
.model half sw vt=0.2 ron=1 roff=1e16
.ends zd_driver
