* mc -- zd_driver pass or fail of one mismatch sample
* ============================================================================
* mc.spice -- zd_driver pass or fail of one mismatch sample
* ============================================================================

.param per={1/fclk} t0=0.5u
.csparam per={per}
.csparam supply={vdd}
.csparam t0={t0}
.csparam delay_limit={delay_limit}
.csparam swing_limit={swing_limit}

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

* ----------------------------------------------------------------------------
* Sixth cycle
* ----------------------------------------------------------------------------
let half = supply/2
let k = 5
.include cycle.inc

let delay = d_fall
if d_rise > d_fall
  let delay = d_rise
end

* The limits are in seconds and as a fraction, the units of the row's
* parameters, so delay and swing are compared before they are scaled.
let pass = 0
if delay <= delay_limit
  if swing >= swing_limit
    let pass = 1
  end
end

let fall_ns   = d_fall*1e9
let rise_ns   = d_rise*1e9
let delay_ns  = delay*1e9
let swing_pct = 100*swing
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
echo "delay_ns = $&delay_ns"
echo "swing_pct = $&swing_pct"
echo "pass = $&pass"
.endc
.end
