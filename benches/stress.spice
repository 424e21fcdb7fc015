* stress -- zd_driver terminal stress and junction bias over stopped clocks
* ============================================================================
* stress.spice -- zd_driver terminal stress and junction bias
* ============================================================================

.param per={1/fclk} t0=0.5u
.csparam per={per}
.csparam supply={vdd}
.csparam t0={t0}

* ----------------------------------------------------------------------------
* Sources and load
* ----------------------------------------------------------------------------
* IN is the sum of four pulse trains in series: six cycles, a stop low for ten
* periods, three cycles, a stop high for ten periods, and two cycles.
vdd     vdd     0       {vdd}
vfirst  in      restart pulse(0 {vdd} {t0}          5n 5n {per/2-5n}    {per}    6)
vagain  restart held    pulse(0 {vdd} {t0+16*per}   5n 5n {per/2-5n}    {per}    3)
vheld   held    final   pulse(0 {vdd} {t0+19*per}   5n 5n {10.5*per-5n} {11*per} 1)
vfinal  final   0       pulse(0 {vdd} {t0+30*per}   5n 5n {per/2-5n}    {per}    2)
cl      out     0       {cload}
xdut in out vdd 0 zd_driver

.control
set num_threads=1
let tstop = t0 + 32*per
tran 1n $&tstop uic

let half = supply/2

* ----------------------------------------------------------------------------
* Gate to source and gate to drain of every device
* ----------------------------------------------------------------------------
let mn_gs  = v(xdut.gn)
let mn_gd  = v(xdut.gn) - v(out)
let mp_gs  = v(xdut.gp) - v(vdd)
let mp_gd  = v(xdut.gp) - v(out)
let mrn_gs = v(xdut.gn) - v(vdd)
let mrn_gd = v(xdut.gn) - v(xdut.xn)
let mtn_gs = v(xdut.inb) - v(xdut.xn)
let mtn_gd = v(xdut.inb) - v(xdut.gn)
let mdn_gs = v(xdut.inb)
let mdn_gd = v(xdut.inb) - v(xdut.gn)
let mrp_gs = v(in)
let mrp_gd = v(in) - v(xdut.xp)
let mtp_gs = v(xdut.inb) - v(xdut.xp)
let mtp_gd = v(xdut.inb) - v(xdut.gp)
let mup_gs = v(xdut.inb) - v(vdd)
let mup_gd = v(xdut.inb) - v(xdut.gp)
let mip_gs = v(in) - v(vdd)
let mip_gd = v(in) - v(xdut.inb)
let min_gs = v(xdut.xn)
let min_gd = v(xdut.xn) - v(xdut.inb)

* ----------------------------------------------------------------------------
* Forward bias of drain and source junctions
* ----------------------------------------------------------------------------
* Every device has one terminal tied to its body, whose junction sits at zero
* bias. Only the other terminal is listed, and the worst case starts from 0.
let mn_d   = -v(out)
let mp_d   = v(out) - v(vdd)
let mrn_s  = v(vdd) - v(xdut.xn)
let mtn_d  = v(xdut.gn) - v(xdut.xn)
let mdn_d  = -v(xdut.gn)
let mrp_s  = v(xdut.xp)
let mtp_d  = v(xdut.xp) - v(xdut.gp)
let mup_d  = v(xdut.gp) - v(vdd)
let mip_d  = v(xdut.inb) - v(vdd)
let min_d  = -v(xdut.inb)

* XN n-well on the substrate, XP p-well on its deep n-well at VDD
let xn_well = -v(xdut.xn)
let xp_well = v(xdut.xp) - v(vdd)

* ----------------------------------------------------------------------------
* Worst cases over the clocked sequence
* ----------------------------------------------------------------------------
* The ideal supply step at t = 0 leaves the XN well at VSS while the source of
* MRN is already at VDD, so the time before the first edge of IN is skipped.
let late = time ge t0

let vmax_v = 0
unset vmax_at
foreach name mn_gs mn_gd mp_gs mp_gd mrn_gs mrn_gd mtn_gs mtn_gd mdn_gs mdn_gd mrp_gs mrp_gd mtp_gs mtp_gd mup_gs mup_gd mip_gs mip_gd min_gs min_gd
  let peak = vecmax(abs($name) * late)
  if peak > vmax_v
    let vmax_v = peak
    let hit = (abs($name) * late) ge peak
    let vmax_t = vecmin(time + tstop*(1 - hit))
    set vmax_at = $name
  end
end

let vfwd_v = 0
unset vfwd_at
foreach name mn_d mp_d mrn_s mtn_d mdn_d mrp_s mtp_d mup_d mip_d min_d
  let peak = vecmax($name * late)
  if peak > vfwd_v
    let vfwd_v = peak
    let hit = ($name * late) ge peak
    let vfwd_t = vecmin(time + tstop*(1 - hit))
    set vfwd_at = $name
  end
end

let vwell_v = 0
unset vwell_at
foreach name xn_well xp_well
  let peak = vecmax($name * late)
  if peak > vwell_v
    let vwell_v = peak
    let hit = ($name * late) ge peak
    let vwell_t = vecmin(time + tstop*(1 - hit))
    set vwell_at = $name
  end
end

* ----------------------------------------------------------------------------
* First output edge after each restart
* ----------------------------------------------------------------------------
* As in the tran bench, a crossing outside its window gives the half period.
let rise_in = t0 + 16*per
let begin   = rise_in - 10n
let stop    = rise_in + per/2 - 1n
let restart_low = per/2
meas tran o_before max v(out) from=$&begin to=$&rise_in
meas tran o_after  min v(out) from=$&rise_in to=$&stop
if o_before > half
  if o_after < half
    meas tran d_edge trig v(in) val=$&half td=$&begin rise=1 targ v(out) val=$&half td=$&begin fall=1
    let restart_low = d_edge
  end
end
let restart_low_ns = restart_low*1e9

let fall_in = t0 + 29.5*per
let begin   = fall_in - 10n
let stop    = fall_in + per/2 - 1n
let restart_high = per/2
meas tran o_before min v(out) from=$&begin to=$&fall_in
meas tran o_after  max v(out) from=$&fall_in to=$&stop
if o_before < half
  if o_after > half
    meas tran d_edge trig v(in) val=$&half td=$&begin fall=1 targ v(out) val=$&half td=$&begin rise=1
    let restart_high = d_edge
  end
end
let restart_high_ns = restart_high*1e9

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "vmax_v = $&vmax_v"
echo "vfwd_v = $&vfwd_v"
echo "vwell_v = $&vwell_v"
echo "restart_low_ns = $&restart_low_ns"
echo "restart_high_ns = $&restart_high_ns"

* place of each worst case, echoed without an equals sign
if $?vmax_at
  let at_us  = vmax_t*1e6
  let at_per = (vmax_t - t0)/per
  echo "worst stress $vmax_at at $&at_us us, period $&at_per"
end
if $?vfwd_at
  let at_us  = vfwd_t*1e6
  let at_per = (vfwd_t - t0)/per
  echo "worst junction $vfwd_at at $&at_us us, period $&at_per"
else
  echo "worst junction none forward-biased"
end
if $?vwell_at
  let at_us  = vwell_t*1e6
  let at_per = (vwell_t - t0)/per
  echo "worst well $vwell_at at $&at_us us, period $&at_per"
else
  echo "worst well none forward-biased"
end
.endc
.end
