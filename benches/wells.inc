* zd_driver.wells.inc -- drawn well junctions of zd_driver, written by layout/zd_driver.tcl
.param pw_area = 64.5081 pw_perim = 37.1000
.param xn_area = 28.0370 xn_perim = 21.1800
