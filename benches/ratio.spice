* ratio -- plain inverter delay over zd_driver delay
* ============================================================================
* ratio.spice -- boost gain against a plain inverter of equal size
* ============================================================================

.param per={1/fclk} t0=0.5u
.param settle={per} hold={6*per} tail={per}
.csparam per={per}
.csparam supply={vdd}
.csparam t0={t0}
.csparam settle={settle}
.csparam hold={hold}
.csparam tail={tail}

* ----------------------------------------------------------------------------
* Supply and boosted driver
* ----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vin  in  0 pulse(0 {vdd} {t0} 5n 5n {per/2-5n} {per})
cl   out 0 {cload}
xdut in out vdd 0 zd_driver

* ----------------------------------------------------------------------------
* Plain inverter
* ----------------------------------------------------------------------------
* PLAIN_IN is low for one period, high for six and low for one more. The high
* hold is set by the fall through MN at tt -20 C, about 12 us to VDD/2 and
* 25 us to within 5 % of VSS, and the low holds by the rise through MP, which
* takes under 0.3 us. MN and MP of the plain inverter, at the driver's
* drawn sizes, are in plain.inc, which zarin bench driver writes.
vplain    plain_in  0 pulse(0 {vdd} {settle} 5n 5n {hold-5n} {2*(settle+hold+tail)} 1)
cplain    plain_out 0 {cload}
.include plain.inc

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Boosted delay, sixth cycle
* ----------------------------------------------------------------------------
let tstop = t0 + 6*per + 50n
tran 1n $&tstop uic

let half = supply/2
let k = 5
.include cycle.inc
let fall_ns = d_fall*1e9
let rise_ns = d_rise*1e9
let delay_ns = fall_ns
if rise_ns > fall_ns
  let delay_ns = rise_ns
end

* The next run opens a new plot, so the boosted delay is kept as text.
set boosted_ns = "$&delay_ns"

echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
echo "delay_ns = $&delay_ns"

* ----------------------------------------------------------------------------
* Plain delays, single edges
* ----------------------------------------------------------------------------
* A second run times the plain edges with a 20 ns step, because they last
* microseconds. Against a 1 ns step no figure moves by more than 0.4 %. The
* driver in this run is not measured.
let tstop = settle + hold + tail
tran 20n $&tstop 0 20n uic

let half = supply/2
let edge_up   = settle
let edge_down = settle + hold

let begin = edge_up - 10n
let stop  = edge_down - 1n
meas tran o_before max v(plain_out) from=$&begin to=$&edge_up
meas tran o_after  min v(plain_out) from=$&edge_up to=$&stop
let plain_fall = hold
if o_before > half
  if o_after < half
    meas tran p_edge trig v(plain_in) val=$&half td=$&begin rise=1 targ v(plain_out) val=$&half td=$&begin fall=1
    let plain_fall = p_edge
  end
end

let begin = edge_down - 10n
let stop  = tstop
meas tran o_before min v(plain_out) from=$&begin to=$&edge_down
meas tran o_after  max v(plain_out) from=$&edge_down to=$&stop
let plain_rise = tail
if o_before < half
  if o_after > half
    meas tran p_edge trig v(plain_in) val=$&half td=$&begin fall=1 targ v(plain_out) val=$&half td=$&begin rise=1
    let plain_rise = p_edge
  end
end

let plain_fall_ns = plain_fall*1e9
let plain_rise_ns = plain_rise*1e9
let plain_ns = plain_fall_ns
if plain_rise_ns > plain_fall_ns
  let plain_ns = plain_rise_ns
end
let gain = plain_ns/$boosted_ns

echo "plain_fall_ns = $&plain_fall_ns"
echo "plain_rise_ns = $&plain_rise_ns"
echo "plain_ns = $&plain_ns"
echo "gain = $&gain"
.endc
.end
