* tran -- zd_driver clocked transient, figures of the sixth cycle
* ============================================================================
* tran.spice -- zd_driver clocked transient, sixth cycle
* ============================================================================

.param per={1/fclk} t0=0.5u
.csparam per={per}
.csparam supply={vdd}
.csparam t0={t0}

* ----------------------------------------------------------------------------
* Sources and load
* ----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vin  in  0 pulse(0 {vdd} {t0} 5n 5n {per/2-5n} {per})
cl   out 0 {cload}
xdut in out vdd 0 zd_driver

.control
set num_threads=1
let tstop = t0 + 6*per + 50n
tran 1n $&tstop uic

let half = supply/2
let low  = 0.1*supply
let high = 0.9*supply

* ----------------------------------------------------------------------------
* Delays of every cycle
* ----------------------------------------------------------------------------
let dfall = vector(6)
let drise = vector(6)
let k = 0
while k < 6
.include cycle.inc
  let dfall[k] = d_fall
  let drise[k] = d_rise
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Sixth cycle
* ----------------------------------------------------------------------------
let t6 = t0 + 5*per
let t6f = t6 + per/2
let t7 = t6 + per

let fall_ns = dfall[5]*1e9
let rise_ns = drise[5]*1e9
let delay_ns = fall_ns
if rise_ns > fall_ns
  let delay_ns = rise_ns
end

let begin = t6 - 10n
let stop  = t6f - 1n
let sfall = per/2
meas tran o_before max v(out) from=$&begin to=$&t6
meas tran o_after  min v(out) from=$&t6 to=$&stop
if o_before > high
  if o_after < low
    meas tran s_edge trig v(out) val=$&high td=$&begin fall=1 targ v(out) val=$&low td=$&begin fall=1
    let sfall = s_edge
  end
end
let begin = t6f - 10n
let stop  = t7 - 1n
let srise = per/2
meas tran o_before min v(out) from=$&begin to=$&t6f
meas tran o_after  max v(out) from=$&t6f to=$&stop
if o_before < low
  if o_after > high
    meas tran s_edge trig v(out) val=$&low td=$&begin rise=1 targ v(out) val=$&high td=$&begin rise=1
    let srise = s_edge
  end
end
let slew_ns = sfall*1e9
if srise > sfall
  let slew_ns = srise*1e9
end

* swing of the sixth cycle, the last one that the loop read
let swing_pct = 100*swing

* boosted gate levels in their driving phases
meas tran g_high max v(xdut.gn) from=$&t6 to=$&t6f
meas tran g_low  min v(xdut.gp) from=$&t6f to=$&t7
let vgn_v = g_high
let vgp_v = g_low

* energy from VDD and IN over one whole cycle, and the charge of one rising edge
let power = -v(vdd)*i(vdd) - v(in)*i(vin)
meas tran e_cycle integ power from=$&t6 to=$&t7
let energy_pj = e_cycle*1e12
let edge_end = t6f - 1n
meas tran q_edge integ i(vin) from=$&t6 to=$&edge_end
let cin_pf = -q_edge/supply*1e12

* ----------------------------------------------------------------------------
* Settling from the zero state
* ----------------------------------------------------------------------------
* settle_cycles counts the cycles before the first one from which every
* delay lies within 2 % of the sixth cycle's. A count of 5 means that even
* the fifth cycle was off, so the sixth may not have settled either.
let settle_cycles = 5
let k = 4
let settled = 1
while k >= 0
  let off_fall = abs(dfall[k] - dfall[5])
  let off_rise = abs(drise[k] - drise[5])
  if off_fall > 0.02*dfall[5]
    let settled = 0
  end
  if off_rise > 0.02*drise[5]
    let settled = 0
  end
  if settled > 0
    let settle_cycles = k
  end
  let k = k - 1
end

echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
echo "delay_ns = $&delay_ns"
echo "slew_ns = $&slew_ns"
echo "swing_pct = $&swing_pct"
echo "vgn_v = $&vgn_v"
echo "vgp_v = $&vgp_v"
echo "energy_pj = $&energy_pj"
echo "cin_pf = $&cin_pf"
echo "settle_cycles = $&settle_cycles"
.endc
.end
