* ============================================================================
* zd_driver_close_xp.spice -- stand-in with the PW side 10 mV ahead
* ============================================================================

* Every net moves linearly with IN between its two phase levels, for VDD =
* 0.4 V. Each worst case leads its runner-up by 10 mV: MN over MP, the PW
* side over the XN side, MRP over MTP, and the XN dip after the high stop
* over the earlier ones.
.subckt zd_driver IN OUT VDD VSS
bphase phase VSS v=v(IN,VSS)/v(VDD,VSS)
vdip   dip  VSS  pwl(0 0  29.90u 0  29.91u -0.01  30.44u -0.01  30.45u 0)

*      net            IN low                    IN high
bout   OUT  VSS  v =  0.30*(1-v(phase,VSS)) +   0.1*v(phase,VSS)
bgn    gn   VSS  v =  0.00*(1-v(phase,VSS)) +   1.30*v(phase,VSS)
bgp    gp   VSS  v = -0.89*(1-v(phase,VSS)) +   0.4*v(phase,VSS)
bxn    xn   VSS  v = -0.28*(1-v(phase,VSS)) +   1.2*v(phase,VSS) + v(dip,VSS)
bxp    xp   VSS  v = -0.50*(1-v(phase,VSS)) +   0.7*v(phase,VSS)
binb   inb  VSS  v =  0.30*(1-v(phase,VSS)) +   0.1*v(phase,VSS)
bpw    pw   VSS  v = -0.20*(1-v(phase,VSS)) +   0.70*v(phase,VSS)
.ends zd_driver
