* leak_op -- zd_driver supply current at the operating point with IN low
* ============================================================================
* leak_op.spice -- zd_driver operating point with IN tied low
* ============================================================================

vdd   vdd  0  {vdd}
vin   in   0  0
cl    out  0  {cload}
xdut in out vdd 0 zd_driver

.control
set num_threads=1
op
let iop_na = -i(vdd)*1e9
echo "iop_na = $&iop_na"
.endc
.end
