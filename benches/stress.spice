* stress -- zd_driver terminal stress and junction bias over stopped clocks
* ============================================================================
* stress.spice -- zd_driver terminal stress and junction bias
* ============================================================================

.param per={1/fclk} t0=0.5u
.param wells=1
.csparam per={per}
.csparam supply={vdd}
.csparam t0={t0}
.include wells.inc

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

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------
* Neither the Magic extraction nor the schematic holds the PW to deep n-well
* and XN n-well to substrate junctions, so they are added here on the cell's
* own nets with the drawn sizes of wells.inc (um2, um). Setting wells=0 takes
* both out.
*
* ngspice makes a new node for an inner net that the cell lacks, so the
* junctions hang from sense sources whose current is checked after the run.
* A 1 Tohm leak beside each junction keeps that current above zero on a net
* of the cell, with or without the junctions. On a node of its own it is 0.
vpwsense  xdut.pw  pwdiode  0
vxnsense  xdut.xn  xndiode  0
rpwleak   pwdiode  vdd      1e12
rxnleak   xndiode  0        1e12
dpw       pwdiode  vdd      pw2dn_bottom    area={pw_area}  m={wells}
dpwside   pwdiode  vdd      pw2dn_sidewall  area={pw_perim} m={wells}
dxn       0        xndiode  ps2nw_bottom    area={xn_area}  m={wells}
dxnside   0        xndiode  ps2nw_sidewall  area={xn_perim} m={wells}

* The cards are the kit's sky130_fd_pr__model__parasitic__diode_pw2dn and
* _ps2nw (parasitics/*.model.spice), each split into a bottom and a sidewall
* diode. ngspice 45 steps the sidewall charge once the forward bias passes
* fcs times php (0.27 V), where a transient can stop with a time step too
* small, so the sidewall is given as a bottom junction of its own with area
* read as perimeter. The combined library has no ps2nw diode, and its pw2dn sets ikr
* to 0, which ngspice reports with a warning.
*
* The area term follows the corner through the library's own well
* capacitance, which matches the kit's area multiplier. The library has no
* sidewall corner, so the tt sidewall multiplier is kept at every corner.
* Series resistance, high injection and breakdown stay with the bottom part.
.param pw2dn_area_mult = {sw_pw_dnw_cj/3.8945e-4}
.param ps2nw_area_mult = {sw_nw_pw_cj/9.155e-5}

.model pw2dn_bottom d
+ level = 3         tlevc = 1         tref  = 30
+ cj    = {3.8945e-16*pw2dn_area_mult}
+ mj    = 0.33982   pb    = 0.58758   cta   = 0.0016157 tpb   = 0.0025003
+ js    = 1.4693e-17 n    = 1.0791    eg    = 1.17      xti   = 3.0
+ rs    = 900       ik    = 2.08e3    bv    = 16.38     ibv   = 0.00106

.model pw2dn_sidewall d
+ level = 3         tlevc = 1         tref  = 30
+ cj    = {3.743e-16*0.96304}
+ mj    = 0.23357   pb    = 0.5348    cta   = 0.0008    tpb   = 0.001675
+ js    = 7.41e-18  n     = 1.0791    eg    = 1.17      xti   = 3.0

.model ps2nw_bottom d
+ level = 3         tlevc = 1         tref  = 30
+ cj    = {9.155e-17*ps2nw_area_mult}
+ mj    = 0.4509    pb    = 0.5348    cta   = 0.00165   tpb   = 0.0022563
+ js    = 4.21e-18  n     = 1.0791    eg    = 1.17      xti   = 5.2
+ rs    = 900       ik    = 2.08e3    bv    = 16.848    ibv   = 0.00106

.model ps2nw_sidewall d
+ level = 3         tlevc = 1         tref  = 30
+ cj    = {5.822e-16*0.98954}
+ mj    = 0.2433    pb    = 0.5348    cta   = 0.0008    tpb   = 0.00165
+ js    = 4.94e-18  n     = 1.0791    eg    = 1.17      xti   = 5.2

.control
set num_threads=1
let tstop = t0 + 32*per
tran 1n $&tstop uic

let half = supply/2

* ----------------------------------------------------------------------------
* Well junction nets
* ----------------------------------------------------------------------------
if vecmax(abs(i(vpwsense))) < 1e-15
  echo "Error: xdut.pw is not a net of the cell, the PW junction hangs free"
end
if vecmax(abs(i(vxnsense))) < 1e-15
  echo "Error: xdut.xn is not a net of the cell, the XN junction hangs free"
end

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
let mbx_gs = -v(xdut.xp)
let mbx_gd = -v(xdut.pw)
let mbs_gs = v(xdut.xp)
let mbs_gd = v(xdut.xp) - v(xdut.pw)

* ----------------------------------------------------------------------------
* Forward bias of drain and source junctions
* ----------------------------------------------------------------------------
* A terminal tied to its own body has a junction at zero bias and is not
* listed, so every worst case starts from 0. MRP, MTP, MBX and MBS are n+ in
* PW, and MRN and MTN are p+ in the XN n-well.
let mn_d   = -v(out)
let mp_d   = v(out) - v(vdd)
let mrn_s  = v(vdd) - v(xdut.xn)
let mtn_d  = v(xdut.gn) - v(xdut.xn)
let mdn_d  = -v(xdut.gn)
let mrp_s  = v(xdut.pw)
let mrp_d  = v(xdut.pw) - v(xdut.xp)
let mtp_d  = v(xdut.pw) - v(xdut.gp)
let mtp_s  = v(xdut.pw) - v(xdut.xp)
let mup_d  = v(xdut.gp) - v(vdd)
let mip_d  = v(xdut.inb) - v(vdd)
let min_d  = -v(xdut.inb)
let mbx_s  = v(xdut.pw) - v(xdut.xp)
let mbs_s  = v(xdut.pw)

* XN n-well on the substrate, PW on its deep n-well at VDD
let xn_well = -v(xdut.xn)
let pw_well = v(xdut.pw) - v(vdd)

* ----------------------------------------------------------------------------
* Worst cases over the clocked sequence
* ----------------------------------------------------------------------------
* The ideal supply step at t = 0 leaves the XN well at VSS while the source of
* MRN is already at VDD, so the time before the first edge of IN is skipped.
let late = time ge t0

let vmax_v = 0
unset vmax_at
foreach name mn_gs mn_gd mp_gs mp_gd mrn_gs mrn_gd mtn_gs mtn_gd mdn_gs mdn_gd mrp_gs mrp_gd mtp_gs mtp_gd mup_gs mup_gd mip_gs mip_gd min_gs min_gd mbx_gs mbx_gd mbs_gs mbs_gd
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
foreach name mn_d mp_d mrn_s mtn_d mdn_d mrp_s mrp_d mtp_d mtp_s mup_d mip_d min_d mbx_s mbs_s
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
foreach name xn_well pw_well
  let peak = vecmax($name * late)
  if peak > vwell_v
    let vwell_v = peak
    let hit = ($name * late) ge peak
    let vwell_t = vecmin(time + tstop*(1 - hit))
    set vwell_at = $name
  end
end

* PW side and XN side apart, for the datasheet
let vxp_v = 0
unset vxp_at
foreach name mrp_s mrp_d mtp_d mtp_s mbx_s mbs_s pw_well
  let peak = vecmax($name * late)
  if peak > vxp_v
    let vxp_v = peak
    let hit = ($name * late) ge peak
    let vxp_t = vecmin(time + tstop*(1 - hit))
    set vxp_at = $name
  end
end

let vxn_v = 0
unset vxn_at
let peak = vecmax(mrn_s * late)
if peak > vxn_v
  let vxn_v = peak
  let hit = (mrn_s * late) ge peak
  let vxn_t = vecmin(time + tstop*(1 - hit))
  set vxn_at = mrn_s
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
echo "vxp_v = $&vxp_v"
echo "vxn_v = $&vxn_v"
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
if $?vxp_at
  let at_us  = vxp_t*1e6
  let at_per = (vxp_t - t0)/per
  echo "worst xp side $vxp_at at $&at_us us, period $&at_per"
else
  echo "worst xp side none forward-biased"
end
if $?vxn_at
  let at_us  = vxn_t*1e6
  let at_per = (vxn_t - t0)/per
  echo "worst xn side $vxn_at at $&at_us us, period $&at_per"
else
  echo "worst xn side none forward-biased"
end
.endc
.end
