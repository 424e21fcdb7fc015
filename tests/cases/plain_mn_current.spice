* plain_mn_current -- drain current of the plain inverter's MN
* ============================================================================
* plain_mn_current.spice -- plain MN drain current at VGS = VDD
* ============================================================================

* VDS is 3VDD/4, the middle of the swing from VDD to VDD/2 that the plain fall
* delay spans. Below threshold the current moves with VDS only through DIBL,
* so the midpoint stands for the average over that swing.
vgate  gate  0 {vdd}
vdrain drain 0 {0.75*vdd}
xmn    drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=27.54 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
op
let drain_a = -i(vdrain)
echo "drain_a = $&drain_a"
.endc
.end
