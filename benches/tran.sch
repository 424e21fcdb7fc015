v {xschem version=3.4.5 file_version=1.2}
# zd_driver.tran.sch -- written by zarin bench driver from benches/tran.spice and benches/cycle.inc
# Not to be edited by hand. Change the sources and run zarin bench driver again.
G {}
K {}
V {}
S {}
E {}
T {zd_driver  tran bench for CACE} -300 -200 0 0 0.4 0.4 {}
C {vsource.sym} -300 200 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 230 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -150 200 0 0 {name=vin value="pulse(0 \{vdd\} \{t0\} 5n 5n \{per/2-5n\} \{per\})" savecurrent=false}
C {lab_pin.sym} -150 170 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} -150 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {capa.sym} 0 200 0 0 {name=cl value="\{cload\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=0}
C {zd_driver.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 0 0 1 {name=l8 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -60 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l10 sig_type=std_logic lab=0}
C {code_shown.sym} -300 320 0 0 {name=bench only_toplevel=false value="* The kit's ss and ff sections take the typical MIM capacitance, where signoff
* pairs ss with the low and ff with the high one.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option klu
.param vdd=CACE\{vdd\} cload=CACE\{cload\} fclk=CACE\{fclk\}
.param per=\{1/fclk\} t0=0.5u
.csparam per=\{per\}
.csparam supply=\{vdd\}
.csparam t0=\{t0\}
.control
set num_threads=1
let tstop = t0 + 6*per + 50n
tran 1n $&tstop uic
let half = supply/2
let low  = 0.1*supply
let high = 0.9*supply
let dfall = vector(6)
let drise = vector(6)
let k = 0
while k < 6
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
  let dfall[k] = d_fall
  let drise[k] = d_rise
  let k = k + 1
end
let t6 = t0 + 5*per
let t6f = t6 + per/2
let t7 = t6 + per
let fall_ns = dfall[5]*1e9
let rise_ns = drise[5]*1e9
let delay_ns = fall_ns
if rise_ns > fall_ns
  let delay_ns = rise_ns
end
let begin = t6 - 10n
let stop  = t6f - 1n
let sfall = per/2
meas tran o_before max v(out) from=$&begin to=$&t6
meas tran o_after  min v(out) from=$&t6 to=$&stop
if o_before > high
  if o_after < low
    meas tran s_edge trig v(out) val=$&high td=$&begin fall=1 targ v(out) val=$&low td=$&begin fall=1
    let sfall = s_edge
  end
end
let begin = t6f - 10n
let stop  = t7 - 1n
let srise = per/2
meas tran o_before min v(out) from=$&begin to=$&t6f
meas tran o_after  max v(out) from=$&t6f to=$&stop
if o_before < low
  if o_after > high
    meas tran s_edge trig v(out) val=$&low td=$&begin rise=1 targ v(out) val=$&high td=$&begin rise=1
    let srise = s_edge
  end
end
let slew_ns = sfall*1e9
if srise > sfall
  let slew_ns = srise*1e9
end
let swing_pct = 100*swing
meas tran g_high max v(xdut.gn) from=$&t6 to=$&t6f
meas tran g_low  min v(xdut.gp) from=$&t6f to=$&t7
let vgn_v = g_high
let vgp_v = g_low
let power = -v(vdd)*i(vdd) - v(in)*i(vin)
meas tran e_cycle integ power from=$&t6 to=$&t7
let energy_pj = e_cycle*1e12
let edge_end = t6f - 1n
meas tran q_edge integ i(vin) from=$&t6 to=$&edge_end
let cin_pf = -q_edge/supply*1e12
let settle_cycles = 5
let k = 4
let settled = 1
while k >= 0
  let off_fall = abs(dfall[k] - dfall[5])
  let off_rise = abs(drise[k] - drise[5])
  if off_fall > 0.02*dfall[5]
    let settled = 0
  end
  if off_rise > 0.02*drise[5]
    let settled = 0
  end
  if settled > 0
    let settle_cycles = k
  end
  let k = k - 1
end
echo \\"fall_ns = $&fall_ns\\"
echo \\"rise_ns = $&rise_ns\\"
echo \\"delay_ns = $&delay_ns\\"
echo \\"slew_ns = $&slew_ns\\"
echo \\"swing_pct = $&swing_pct\\"
echo \\"vgn_v = $&vgn_v\\"
echo \\"vgp_v = $&vgp_v\\"
echo \\"energy_pj = $&energy_pj\\"
echo \\"cin_pf = $&cin_pf\\"
echo \\"settle_cycles = $&settle_cycles\\"
echo $&fall_ns $&rise_ns $&delay_ns $&slew_ns $&swing_pct $&vgn_v $&vgp_v $&energy_pj $&cin_pf $&settle_cycles > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
