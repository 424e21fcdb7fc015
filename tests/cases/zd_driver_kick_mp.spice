* ============================================================================
* zd_driver_kick_mp.spice -- stand-in with the worst stress on MP
* ============================================================================

* Every net moves linearly with IN between its two phase levels, so each
* probe of the stress bench peaks at one of the two levels. The levels are
* meant for VDD = 0.6 V.
.subckt zd_driver IN OUT VDD VSS
bphase phase VSS v=v(IN,VSS)/v(VDD,VSS)

*      net            IN low                    IN high
bout   OUT  VSS  v =  0.5*(1-v(phase,VSS))  +   0.1*v(phase,VSS)
bgn    gn   VSS  v =  0.0*(1-v(phase,VSS))  +   1.0*v(phase,VSS)
bgp    gp   VSS  v = -0.8*(1-v(phase,VSS))  +   0.6*v(phase,VSS)
bxn    xn   VSS  v = -0.2*(1-v(phase,VSS))  +   0.9*v(phase,VSS)
bxp    xp   VSS  v = -0.8*(1-v(phase,VSS))  +   0.7*v(phase,VSS)
bpw    pw   VSS  v = -0.8*(1-v(phase,VSS))  +   0.7*v(phase,VSS)
binb   inb  VSS  v =  0.5*(1-v(phase,VSS))  +   0.1*v(phase,VSS)
.ends zd_driver
