* ============================================================================
* cycle.inc -- delays and output levels of clock cycle k
* ============================================================================
* Control lines read into a bench. They need the vectors k (from 0), per, t0,
* supply and half, and leave d_fall, d_rise, out_low, out_high and swing.

* A crossing is timed only where the window holds it, so a stuck output gives
* the half period instead of a failed measure.
let trin  = t0 + k*per
let tfin  = trin + per/2
let begin = trin - 10n
let stop  = tfin - 1n
meas tran o_before max v(out) from=$&begin to=$&trin
meas tran o_after  min v(out) from=$&trin to=$&stop
let d_fall = per/2
if o_before > half
  if o_after < half
    meas tran d_edge trig v(in) val=$&half td=$&begin rise=1 targ v(out) val=$&half td=$&begin fall=1
    let d_fall = d_edge
  end
end

let begin = tfin - 10n
let stop  = trin + per - 1n
meas tran o_before min v(out) from=$&begin to=$&tfin
meas tran o_after  max v(out) from=$&tfin to=$&stop
let d_rise = per/2
if o_before < half
  if o_after > half
    meas tran d_edge trig v(in) val=$&half td=$&begin fall=1 targ v(out) val=$&half td=$&begin rise=1
    let d_rise = d_edge
  end
end

* swing from fixed samples just before each edge of IN
let before_fall = tfin - 1n
let before_rise = trin + per - 1n
meas tran out_low  find v(out) at=$&before_fall
meas tran out_high find v(out) at=$&before_rise
let swing_low  = 1 - out_low/supply
let swing_high = out_high/supply
let swing = swing_low
if swing_high < swing_low
  let swing = swing_high
end
