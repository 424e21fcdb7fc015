* garbled -- bench printing a malformed delay figure
* ============================================================================
* garbled.spice -- bench printing a malformed delay figure
* ============================================================================

vdd  vdd 0 {vdd}
rdd  vdd 0 1meg

.control
op
echo "delay_ns = 9.86.2"
.endc
.end
