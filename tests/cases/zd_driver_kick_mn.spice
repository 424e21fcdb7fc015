* ============================================================================
* zd_driver_kick_mn.spice -- stand-in with the worst stress on MN
* ============================================================================

* Every net moves linearly with IN between its two phase levels, so each
* probe of the stress bench peaks at one of the two levels.
.subckt zd_driver IN OUT VDD VSS
bphase phase VSS v=v(IN,VSS)/v(VDD,VSS)

*      net            IN low                    IN high
bout   OUT  VSS  v =  0.3*(1-v(phase,VSS))  +   0.1*v(phase,VSS)
bgn    gn   VSS  v =  0.0*(1-v(phase,VSS))  +   1.3*v(phase,VSS)
bgp    gp   VSS  v = -0.5*(1-v(phase,VSS))  +   0.4*v(phase,VSS)
bxn    xn   VSS  v = -0.1*(1-v(phase,VSS))  +   1.2*v(phase,VSS)
bxp    xp   VSS  v = -0.5*(1-v(phase,VSS))  +   0.7*v(phase,VSS)
bpw    pw   VSS  v = -0.5*(1-v(phase,VSS))  +   0.7*v(phase,VSS)
binb   inb  VSS  v =  0.4*(1-v(phase,VSS))  +   0.1*v(phase,VSS)
.ends zd_driver
