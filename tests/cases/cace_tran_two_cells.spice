* ============================================================================
* cace_tran_two_cells.spice -- tran deck with two instances of the driver
* ============================================================================

vdd  vdd 0 {vdd}
vin  in  0 pulse(0 {vdd} 0.5u 5n 5n 3u 6.25u)
cl   out 0 {cload}
xdut in out vdd 0 zd_driver
xtwo in out2 vdd 0 zd_driver
.control
tran 1n 40u uic
meas tran delay_ns find v(out) at=10u
echo "delay_ns = $&delay_ns"
.endc
.end
