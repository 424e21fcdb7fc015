* ============================================================================
* zd_driver_no_pw.spice -- stand-in of the first cycle, without PW
* ============================================================================

* The kicked MN stand-in with no net PW, as a cell whose MRP and MTP still
* sit in a well tied to XP.
.subckt zd_driver IN OUT VDD VSS
bphase phase VSS v=v(IN,VSS)/v(VDD,VSS)

*      net            IN low                    IN high
bout   OUT  VSS  v =  0.3*(1-v(phase,VSS))  +   0.1*v(phase,VSS)
bgn    gn   VSS  v =  0.0*(1-v(phase,VSS))  +   1.3*v(phase,VSS)
bgp    gp   VSS  v = -0.5*(1-v(phase,VSS))  +   0.4*v(phase,VSS)
bxn    xn   VSS  v = -0.1*(1-v(phase,VSS))  +   1.2*v(phase,VSS)
bxp    xp   VSS  v = -0.5*(1-v(phase,VSS))  +   0.7*v(phase,VSS)
binb   inb  VSS  v =  0.4*(1-v(phase,VSS))  +   0.1*v(phase,VSS)
.ends zd_driver
