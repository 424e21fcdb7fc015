* ============================================================================
* zd_driver_drive.spice -- ideal inverter behind a known input capacitance
* ============================================================================

* IN carries cin_low below VDD/2 and cin_high above it. The upper part is a
* capacitor to a node that follows IN up to VDD/2 and stays there above it.
* The inverter turns where IN crosses turn_level times VDD and drives OUT
* through 1 kohm, and rtop pulls OUT up against it.
.subckt zd_driver IN OUT VDD VSS
clow  IN   VSS  {cin_low}
cup   IN   y    {cin_high-cin_low}
by    y    VSS  v=0.5*v(VDD,VSS)-2m*ln(1+exp((0.5*v(VDD,VSS)-v(IN,VSS))/2m))
bx    x    VSS  v=0.5*v(VDD,VSS)*(1-tanh((v(IN,VSS)-{turn_level}*v(VDD,VSS))/1m))
rout  x    OUT  1k
rtop  OUT  VDD  {rtop}
.ends zd_driver
