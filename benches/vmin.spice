* vmin -- zd_driver lowest supply that meets the yield limits
* ============================================================================
* vmin.spice -- zd_driver lowest supply that meets the yield limits
* ============================================================================

.param per={1/fclk} t0=0.5u
.csparam per={per}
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

* ----------------------------------------------------------------------------
* Bisection from 0.2 V to 0.6 V
* ----------------------------------------------------------------------------
* Supplies are counted in 10 mV steps. hi is the lowest passing step and lo
* the highest failing one. They start one step outside the range, so 0.6 V
* and then 0.2 V are simulated first, and halving then keeps a simulated
* supply on each side. Inside the range the run ends with the minimum and
* the step below it both simulated, after at most 8 transients.
*
* Bisection assumes that pass and fail are monotonic in VDD. The earlier
* downward sweep stopped at its first failure and did not need that, so a
* cell that fails in a window above a passing supply can give another figure.
*
* Each run restarts from the zero state with its own supply, so the sixth
* cycle is judged as in the tran bench. Vectors belong to the plot of one
* run, so the search state is kept in control variables and each plot is
* destroyed once it is read.
set top    = 60
set bottom = 20
set hi     = 61
set lo     = 19
let gap    = $hi - $lo
while gap > 1
  if $hi > $top
    set index = $top
  else
    if $lo < $bottom
      set index = $bottom
    else
      let middle = floor(($lo + $hi)/2)
      set index = "$&middle"
    end
  end
  let volts = $index/100
  set volts = "$&volts"
  alterparam vdd = $volts
  reset
  let tstop = t0 + 6*per + 50n
  tran 1n $&tstop uic

  let supply = $volts
  let half = supply/2
  let k = 5
.include cycle.inc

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
  let delay_ns  = delay*1e9
  let swing_pct = 100*swing
  echo "step $volts V: delay $&delay_ns ns, swing $&swing_pct %, pass $&pass"

  if pass > 0
    set hi = $index
  else
    set lo = $index
  end
  destroy all
  let gap = $hi - $lo
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A fail at 0.6 V gives one step above the range, 0.61 V.
let vdd_min_v = $hi/100
echo "vdd_min_v = $&vdd_min_v"
if $lo < $bottom
  echo "no failing supply down to the 0.2 V floor"
else
  let failing = $lo/100
  echo "highest failing supply $&failing V"
end
.endc
.end
