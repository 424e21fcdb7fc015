* ============================================================================
* no_driver.spice -- cell netlist without a zd_driver subcircuit
* ============================================================================

.subckt zd_buffer IN OUT VDD VSS
rout IN  OUT 10k
.ends zd_buffer
