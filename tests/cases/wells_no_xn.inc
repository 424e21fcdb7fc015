* wells_no_xn.inc -- drawn well junctions with the XN well left out
.param pw_area = 84.7356 pw_perim = 37.9000
