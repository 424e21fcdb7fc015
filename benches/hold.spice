* hold -- zd_driver output through a stopped clock, lowest clock frequency
* ============================================================================
* hold.spice -- zd_driver hold through a stopped clock
* ============================================================================

* Each hold is timed over a window of 320 periods (2 ms at 160 kHz) from the
* last edge of IN. The hold is quiet, so a 200 ns maximum step is used. It
* moves hold_us by 0.3 % against a 1 ns step at ff 85 C and keeps a run of the
* extracted cell near 13 s.
.param per={1/fclk} t0=0.5u hold_periods=320 tmax=200n
.csparam per={per}
.csparam supply={vdd}
.csparam t0={t0}
.csparam hold_periods={hold_periods}
.csparam tmax={tmax}

* ----------------------------------------------------------------------------
* Clock stopped high
* ----------------------------------------------------------------------------
* IN is two pulse trains in series: five cycles, then IN rises at the start of
* the sixth cycle and stays high to the end of the run.
vdd_high  vdd_high 0        {vdd}
vin_high  in_high  held     pulse(0 {vdd} {t0}       5n 5n {per/2-5n}             {per}                  5)
vheld     held     0        pulse(0 {vdd} {t0+5*per} 5n 5n {(hold_periods+1)*per} {(hold_periods+2)*per} 1)
cl_high   out_high 0        {cload}
xhigh in_high out_high vdd_high 0 zd_driver

* ----------------------------------------------------------------------------
* Clock stopped low
* ----------------------------------------------------------------------------
* Six cycles, then IN stays low from the falling edge of the sixth.
vdd_low   vdd_low  0        {vdd}
vin_low   in_low   0        pulse(0 {vdd} {t0}       5n 5n {per/2-5n}             {per}                  6)
cl_low    out_low  0        {cload}
xlow in_low out_low vdd_low 0 zd_driver

.control
set num_threads=1
let window = hold_periods*per
let tstop  = t0 + 5.5*per + window + 10n
tran 1n $&tstop 0 $&tmax uic

let half = supply/2
let band = 0.05*supply

* ----------------------------------------------------------------------------
* Distance of OUT from its held rail
* ----------------------------------------------------------------------------
let away_high  = v(out_high)
let away_low   = supply - v(out_low)
let start_high = t0 + 5*per
let start_low  = t0 + 5.5*per

* ----------------------------------------------------------------------------
* Time in the band after the last edge of IN
* ----------------------------------------------------------------------------
* OUT must first enter the band and then leave it. An output that never
* enters holds nothing, so its hold is 0. One that stays in the band to the
* end of the window is given the window, a lower bound of its hold. The search
* for the exit starts 1 ns past the entry, so that it never finds the entry.
* The peak is the largest distance from the rail from half a period after the
* edge to the end of the window.
foreach side high low
  let begin = start_$side - 10n
  meas tran t_edge when v(in_$side)=$&half cross=1 td=$&begin
  let close = t_edge + window
  let after = t_edge
  let hold_$side = 0
  let left_$side = 0
  meas tran near_min min away_$side from=$&t_edge to=$&close
  meas tran at_edge find away_$side at=$&t_edge
  if near_min < band
    let entered = t_edge
    if at_edge ge band
      meas tran t_enter when away_$side=$&band fall=1 td=$&t_edge
      let entered = t_enter
    end
    let after = entered + 1n
    let hold_$side = window
  end
  meas tran near_max max away_$side from=$&after to=$&close
  let settled = t_edge + per/2
  meas tran far_max max away_$side from=$&settled to=$&close
  let peak_$side = far_max
  if near_min < band
    if near_max > band
      meas tran t_leave when away_$side=$&band rise=1 td=$&after
      let hold_$side = t_leave - t_edge
      let left_$side = t_leave
    end
  end
end

* ----------------------------------------------------------------------------
* Shorter hold and the lowest clock frequency
* ----------------------------------------------------------------------------
set worst = high
let hold = hold_high
let left = left_high
if hold_low < hold_high
  set worst = low
  let hold = hold_low
  let left = left_low
end

let hold_high_us = hold_high*1e6
let hold_low_us  = hold_low*1e6
let hold_us      = hold*1e6
let peak_high_pct = 100*peak_high/supply
let peak_low_pct  = 100*peak_low/supply
echo "hold_high_us = $&hold_high_us"
echo "hold_low_us = $&hold_low_us"
echo "hold_us = $&hold_us"
echo "peak_high_pct = $&peak_high_pct"
echo "peak_low_pct = $&peak_low_pct"

* Where the hold is the whole window, fmin_khz is an upper bound. Where OUT
* never entered the band it is left out, so that the row reads no figure and
* fails rather than printing an infinite frequency.
if hold > 0
  let fmin_khz = 1e-3/(2*hold)
  echo "fmin_khz = $&fmin_khz"
end

* place of the worst hold, echoed without an equals sign
if left > 0
  let at_us  = left*1e6
  let at_per = (left - t0)/per
  echo "worst hold $worst at $&at_us us, period $&at_per"
else
  if hold > 0
    echo "worst hold none within $&hold_periods periods, fmin_khz is an upper bound"
  else
    echo "worst hold $worst never entered the band, fmin_khz not printed"
  end
end
.endc
.end
