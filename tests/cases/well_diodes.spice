* well_diodes -- zero-bias capacitance of the bench's well junctions
* ============================================================================
* well_diodes.spice -- zero-bias capacitance of the well junctions
* ============================================================================

* The junctions, their models and sizes come with the cell file. Both wells
* are driven at 0 V with 1 V AC against VDD and VSS at 0 V.
vdd     vdd      0  0
vpw     xdut.pw  0  dc 0 ac 1
vxn     xdut.xn  0  dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg

* capacitance in fF from the reactive current
let scale = -1e15/(2*pi*1e6)
let pw_ff = imag(i(vpw))*scale
let xn_ff = imag(i(vxn))*scale
echo "pw_ff = $&pw_ff"
echo "xn_ff = $&xn_ff"
.endc
.end
