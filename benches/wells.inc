* wells.inc -- drawn well junctions of zd_driver, written by layout/zd_driver.tcl
.param pw_area = 84.7356 pw_perim = 37.9000
.param xn_area = 31.8744 xn_perim = 23.0000
