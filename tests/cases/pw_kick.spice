* pw_kick -- PW against XP across the first rising edge of IN
* ============================================================================
* pw_kick.spice -- PW against XP across the first rising edge of IN
* ============================================================================

.param per={1/fclk} t0=0.5u
.csparam t0={t0}

vdd  vdd 0  {vdd}
vin  in  0  pulse(0 {vdd} {t0} 5n 5n {per/2-5n} {per})
cl   out 0  {cload}
xdut in out vdd 0 zd_driver

.control
set num_threads=1
let tstop = t0 + 20n
tran 0.1n $&tstop uic

* ----------------------------------------------------------------------------
* Kicks of XP, GP and PW
* ----------------------------------------------------------------------------
let before = t0 - 1n
let after  = t0 + 6n
meas tran xp_before find v(xdut.xp) at=$&before
meas tran pw_before find v(xdut.pw) at=$&before
meas tran xp_after  find v(xdut.xp) at=$&after
meas tran pw_after  find v(xdut.pw) at=$&after
meas tran gp_before find v(xdut.gp) at=$&before
meas tran gp_after  find v(xdut.gp) at=$&after
let kick_v = xp_after - xp_before
let gp_v   = gp_after - gp_before
let pw_v   = pw_after - pw_before
echo "kick_v = $&kick_v"
echo "gp_v = $&gp_v"
echo "pw_v = $&pw_v"
.endc
.end
