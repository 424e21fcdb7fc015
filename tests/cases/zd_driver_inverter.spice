* ============================================================================
* zd_driver_inverter.spice -- plain lvt inverter for the energy check
* ============================================================================

* The NMOS is wide and short because the lvt NMOS conducts about 40 times
* less than the lvt PMOS at 0.4 V, and OUT must settle in the half period.
.subckt zd_driver IN OUT VDD VSS
xmn  OUT IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=10
xmp  OUT IN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 nf=2
rgn  gn  VSS 1meg
rgp  gp  VSS 1meg
.ends zd_driver
