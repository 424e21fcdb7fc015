* ============================================================================
* zd_driver_close_xn.spice -- stand-in with the XN side 10 mV ahead
* ============================================================================

* Every net moves linearly with IN between its two phase levels, for VDD =
* 0.4 V. Each worst case leads its runner-up by 10 mV: MP over MN, the XN
* side over MTP, MTP over MRP, and the first XN dip over the later ones.
.subckt zd_driver IN OUT VDD VSS
bphase phase VSS v=v(IN,VSS)/v(VDD,VSS)
vdip   dip  VSS  pwl(0 0  0.95u 0  0.96u -0.01  1.44u -0.01  1.45u 0)

*      net            IN low                    IN high
bout   OUT  VSS  v =  0.30*(1-v(phase,VSS)) +   0.1*v(phase,VSS)
bgn    gn   VSS  v =  0.00*(1-v(phase,VSS)) +   1.29*v(phase,VSS)
bgp    gp   VSS  v = -0.90*(1-v(phase,VSS)) +   0.4*v(phase,VSS)
bxn    xn   VSS  v = -0.29*(1-v(phase,VSS)) +   1.2*v(phase,VSS) + v(dip,VSS)
bxp    xp   VSS  v = -0.50*(1-v(phase,VSS)) +   0.7*v(phase,VSS)
binb   inb  VSS  v =  0.30*(1-v(phase,VSS)) +   0.1*v(phase,VSS)
bpw    pw   VSS  v = -0.21*(1-v(phase,VSS)) +   0.68*v(phase,VSS)
.ends zd_driver
