* leak -- zd_driver supply current with the clock stopped low and high
* ============================================================================
* leak.spice -- zd_driver supply current with the clock stopped
* ============================================================================

* The leakage row sets no clock, so the deck sets its own. Nothing is timed,
* so a 20 ns maximum step is used, which moves ileak_na by under 0.1 % against
* a 1 ns step.
.param fclk=160k
.param per={1/fclk} t0=0.5u tmax=20n
.csparam per={per}
.csparam t0={t0}
.csparam tmax={tmax}

* ----------------------------------------------------------------------------
* Clock stopped low
* ----------------------------------------------------------------------------
* Five cycles, then IN stays low for the rest of the run.
vdd_low   vdd_low  0        {vdd}
vin_low   in_low   0        pulse(0 {vdd} {t0}       5n 5n {per/2-5n} {per}    5)
cl_low    out_low  0        {cload}
xlow in_low out_low vdd_low 0 zd_driver

* ----------------------------------------------------------------------------
* Clock stopped high
* ----------------------------------------------------------------------------
* IN is two pulse trains in series: five cycles, then IN held high for ten
* periods.
vdd_high  vdd_high 0        {vdd}
vin_high  in_high  held     pulse(0 {vdd} {t0}       5n 5n {per/2-5n} {per}    5)
vheld     held     0        pulse(0 {vdd} {t0+5*per} 5n 5n {10*per}   {20*per} 1)
cl_high   out_high 0        {cload}
xhigh in_high out_high vdd_high 0 zd_driver

.control
set num_threads=1
let tstop = t0 + 15*per
tran 1n $&tstop 0 $&tmax uic

* ----------------------------------------------------------------------------
* Currents at the end of each hold
* ----------------------------------------------------------------------------
* The current is averaged over the last period rather than sampled. The boost
* nodes still droop slowly in the hold, and a single sample would depend on
* where the solver placed its steps.
let begin = tstop - per
meas tran supply_low  avg i(vdd_low)  from=$&begin to=$&tstop
meas tran supply_high avg i(vdd_high) from=$&begin to=$&tstop
meas tran clock_low   avg i(vin_low)  from=$&begin to=$&tstop
meas tran clock_high  avg i(vin_high) from=$&begin to=$&tstop

* Only the VDD sources count. The IN source holds a level into gates and the
* boost capacitors, so its current is their droop and gate leakage rather than
* a path from the supply, and it is printed apart.
let ileak_low_na  = -supply_low*1e9
let ileak_high_na = -supply_high*1e9
let ileak_na = ileak_low_na
if ileak_high_na > ileak_low_na
  let ileak_na = ileak_high_na
end
let iin_low_na  = -clock_low*1e9
let iin_high_na = -clock_high*1e9

echo "ileak_low_na = $&ileak_low_na"
echo "ileak_high_na = $&ileak_high_na"
echo "ileak_na = $&ileak_na"
echo "iin_low_na = $&iin_low_na"
echo "iin_high_na = $&iin_high_na"
.endc
.end
