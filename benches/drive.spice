* drive -- zd_driver with IN driven through a series resistor
* ============================================================================
* drive.spice -- zd_driver input drive through a series resistor
* ============================================================================

.param per={1/fclk} t0=0.5u rdrive=0
.csparam per={per}
.csparam supply={vdd}
.csparam t0={t0}
.csparam delay_limit={delay_limit}
.csparam swing_limit={swing_limit}

* ----------------------------------------------------------------------------
* Sources and load
* ----------------------------------------------------------------------------
* ngspice warns of a 0 ohm resistor and replaces it, so R = 0 is simulated
* as 1 mohm. Its delay and charge equal those of the tran bench.
vdd    vdd 0 {vdd}
vin    src 0 pulse(0 {vdd} {t0} 5n 5n {per/2-5n} {per})
rdrive src in {max(rdrive, 1m)}
cl     out 0 {cload}
xdut in out vdd 0 zd_driver

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Bisection over the resistor ladder
* ----------------------------------------------------------------------------
* Index -1 is R = 0 and index i from 0 to 60 is 1 kohm times 10^(i/20), so
* the ladder reaches 1 Mohm in steps of 12 %. pass_index is the largest
* passing index and fail_index the smallest failing one. R = 0 is simulated
* first, so the charge of the nominal drive is always measured. fail_index
* starts one past the top, so 1 Mohm is simulated only where every step
* below it passed. Halving keeps a simulated index on each side and ends
* after at most 7 transients.
*
* Bisection assumes that pass and fail are monotonic in R. The delay itself
* need not grow with R (at ff 85 C the rise goes negative as IN slows,
* because OUT turns before IN reaches its midpoint).
*
* Each step restarts from the zero state, so the sixth cycle is judged as in
* the tran bench. Vectors belong to the plot of one run, so the search state
* is kept in control variables and each plot is destroyed once it is read.
set top        = 60
set bottom     = -1
set pass_index = -2
set fail_index = 61
set edges_found = 0
let gap = $fail_index - $pass_index
while gap > 1
  if $pass_index < $bottom
    set index = $bottom
  else
    let middle = floor(($pass_index + $fail_index)/2)
    set index = "$&middle"
  end
  let ohms = 0
  if $index > $bottom
    let ohms = 1e3*10^($index/20)
  end
  set ohms = "$&ohms"
  alterparam rdrive = $ohms
  reset
  let tstop = t0 + 6*per + 50n
  tran 1n $&tstop uic

  let half = supply/2
  let low  = 0.1*supply
  let high = 0.9*supply
  let k = 5
.include cycle.inc

* row test of the sixth cycle, in the units of the limits
  let delay = d_fall
  if d_rise > d_fall
    let delay = d_rise
  end
  let pass = 0
  if delay <= delay_limit
    if swing >= swing_limit
      let pass = 1
    end
  end

* 10-90 % edges of IN in the sixth cycle, timed only where IN starts past
* the level that the edge leaves and reaches the other in its half period
  let t6  = t0 + 5*per
  let t6f = t6 + per/2
  let t7  = t6 + per
  let complete = 1
  let begin = t6 - 10n
  let stop  = t6f - 1n
  meas tran in_before max v(in) from=$&begin to=$&t6
  meas tran in_after  max v(in) from=$&t6 to=$&stop
  let rise_time = 0
  if in_before < low
    if in_after > high
      meas tran in_edge trig v(in) val=$&low td=$&begin rise=1 targ v(in) val=$&high td=$&begin rise=1
      let rise_time = in_edge
    else
      let complete = 0
    end
  else
    let complete = 0
  end
  let begin = t6f - 10n
  let stop  = t7 - 1n
  meas tran in_before min v(in) from=$&begin to=$&t6f
  meas tran in_after  min v(in) from=$&t6f to=$&stop
  let fall_time = 0
  if in_before > high
    if in_after < low
      meas tran in_edge trig v(in) val=$&high td=$&begin fall=1 targ v(in) val=$&low td=$&begin fall=1
      let fall_time = in_edge
    else
      let complete = 0
    end
  else
    let complete = 0
  end

* charge from the source over the rising edge, as the tran bench takes it
  if $index eq $bottom
    let edge_end = t6f - 1n
    meas tran q_edge integ i(vin) from=$&t6 to=$&edge_end
    let q_edge_pc = -q_edge*1e12
    set q_edge_pc = "$&q_edge_pc"
  end

  let kohm      = $ohms/1e3
  let delay_ns  = delay*1e9
  let swing_pct = 100*swing
  echo "step $&kohm kohm: delay $&delay_ns ns, swing $&swing_pct %, pass $&pass"

  if pass > 0
    set pass_index = $index
    let tin_rise_ns = rise_time*1e9
    let tin_fall_ns = fall_time*1e9
    set tin_rise_ns = "$&tin_rise_ns"
    set tin_fall_ns = "$&tin_fall_ns"
    set edges_found = "$&complete"
  else
    set fail_index = $index
  end
  destroy all
  let gap = $fail_index - $pass_index
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A fail at R = 0 leaves no edge of IN that meets the rows, so the edge
* figures are left out and the row that reads them fails for want of a
* figure. A pass at 1 Mohm makes r_max_kohm and the edges lower bounds.
let r_zero_fails = 0
let r_top_passes = 0
let r_max_kohm = 0
if $pass_index < $bottom
  let r_zero_fails = 1
else
  if $pass_index > $bottom
    let r_max_kohm = 10^($pass_index/20)
  end
  if $fail_index > $top
    let r_top_passes = 1
  end
end
echo "r_max_kohm = $&r_max_kohm"
echo "r_zero_fails = $&r_zero_fails"
echo "r_top_passes = $&r_top_passes"
echo "q_edge_pc = $q_edge_pc"

if $pass_index < $bottom
  echo "drive fails at R = 0, no edge of IN meets the rows"
else
  if $edges_found > 0
    echo "tin_rise_ns = $tin_rise_ns"
    echo "tin_fall_ns = $tin_fall_ns"
    let tin_max_ns = $tin_rise_ns
    if $tin_fall_ns > $tin_rise_ns
      let tin_max_ns = $tin_fall_ns
    end
    echo "tin_max_ns = $&tin_max_ns"
  else
    echo "an edge of IN stays inside 10-90 % at r_max_kohm, no edge figures"
  end
  if $fail_index > $top
    echo "no failing R up to 1 Mohm, r_max_kohm and tin_max_ns are lower bounds"
  else
    let failing = 0
    if $fail_index > $bottom
      let failing = 10^($fail_index/20)
    end
    echo "lowest failing R $&failing kohm"
  end
end
.endc
.end
