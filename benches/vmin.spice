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
* Sweep down from 0.6 V
* ----------------------------------------------------------------------------
* Each step restarts from the zero state with the new supply, so the sixth
* cycle is judged as in the tran bench. Vectors belong to the plot of one
* run, so the sweep state is kept in control variables and each plot is
* destroyed once it is read. The sweep ends at the first supply that fails.
set steps = 36
set step = 0
set passing = 0.61
set failed = 0
while $step < $steps
  let volts = 0.6 - 0.01*$step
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
    set passing = $volts
    let next = $step + 1
    set step = "$&next"
  else
    set failed = $volts
    set step = $steps
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* No passing supply gives one step above the sweep, 0.61 V.
let vdd_min_v = $passing
echo "vdd_min_v = $&vdd_min_v"
if $failed > 0
  echo "first failing supply $failed V"
else
  echo "no failing supply down to the sweep floor"
end
.endc
.end
