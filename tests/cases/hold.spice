* hold -- zd_driver output through a long high phase of IN
* ============================================================================
* hold.spice -- zd_driver output through a long high phase of IN
* ============================================================================

.param per={1/fclk} t0=0.5u
.csparam per={per}
.csparam supply={vdd}
.csparam t0={t0}

* ----------------------------------------------------------------------------
* Sources and load
* ----------------------------------------------------------------------------
* IN is two pulse trains in series: five cycles, then IN held high for ten
* periods.
vdd     vdd     0       {vdd}
vclock  in      held    pulse(0 {vdd} {t0}        5n 5n {per/2-5n} {per}    5)
vheld   held    0       pulse(0 {vdd} {t0+5*per}  5n 5n {10*per}   {20*per} 1)
cl      out     0       {cload}
xdut in out vdd 0 zd_driver

.control
set num_threads=1
let tstop = t0 + 15*per
tran 1n $&tstop uic

* ----------------------------------------------------------------------------
* Levels at the end of the hold
* ----------------------------------------------------------------------------
let sample = tstop - 1n
meas tran out_end find v(out)      at=$&sample
meas tran gn_end  find v(xdut.gn)  at=$&sample
meas tran xn_end  find v(xdut.xn)  at=$&sample
meas tran inb_end find v(xdut.inb) at=$&sample
meas tran gp_end  find v(xdut.gp)  at=$&sample

let out_v = out_end
let gn_v  = gn_end
let xn_v  = xn_end
let inb_v = inb_end
let gp_v  = gp_end
echo "out_v = $&out_v"
echo "gn_v = $&gn_v"
echo "xn_v = $&xn_v"
echo "inb_v = $&inb_v"
echo "gp_v = $&gp_v"
.endc
.end
