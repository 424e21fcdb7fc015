* ============================================================================
* zd_driver_hold.spice -- inverter whose OUT gives way after a set hold
* ============================================================================

* OUT is the inverse of IN until IN has stayed high for {high_return} or low
* for {low_return} seconds, and then moves to {high_level} or {low_level} of
* VDD. Each timer ramps at 1 V/ms (1 nA into 1 pF) and is emptied at once when
* IN crosses 0.2 V the other way, which is VDD/2 only at 0.4 V.
.subckt zd_driver IN OUT VDD VSS
ex      x       VSS     VDD     IN      1
rout    x       OUT     10k

* return with IN held high
ihigh   VSS     th      1n
cth     th      VSS     1p
sth     th      VSS     VDD     IN      reset
ehigh   top     VSS     VDD     VSS     {high_level}
shigh   OUT     top     th      VSS     trip_high

* return with IN held low
ilow    VSS     tl      1n
ctl     tl      VSS     1p
stl     tl      VSS     IN      VSS     reset
elow    bottom  VSS     VDD     VSS     {low_level}
slow    OUT     bottom  tl      VSS     trip_low

.model reset     sw vt=0.2               ron=1   roff=1e15
.model trip_high sw vt={1e3*high_return} ron=0.1 roff=1e15
.model trip_low  sw vt={1e3*low_return}  ron=0.1 roff=1e15
.ends zd_driver
