* ============================================================================
* zd_driver_leak_low.spice -- VDD draws 4 Mohm low, 8 Mohm high
* ============================================================================

.subckt zd_driver IN OUT VDD VSS
rlow   VDD   low   4meg
rhigh  VDD   high  8meg
slow   low   VSS   VDD  IN   half
shigh  high  VSS   IN   VSS  half
rin    IN    VSS   2meg
rout   OUT   VSS   1meg
* The switches change over at IN = 0.2 V, which is VDD/2 only at 0.4 V.
.model half sw vt=0.2 ron=1 roff=1e16
.ends zd_driver
