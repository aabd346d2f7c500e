Gombit read SNM butterfly

* feed supplies and controls through source resistance
vsupply supply 0 {vdd}
rsupply supply vdd 1 $ supply grid
vwordline wordline 0 {vdd}
rwordline wordline wl 100 $ wordline driver
vprecharge precharge 0 0
rprecharge precharge pch_b 100 $ precharge line driver

* hold the cell in read condition
xpch bl blb pch_b vdd pch
xcell bl blb wl vdd 0 bitcell

* force q or qb through resistors that alter switches
vforceq forceq 0 0
rforceq forceq xcell.q 1e12
vforceqb forceqb 0 0
rforceqb forceqb xcell.qb 1e12

.csparam vtop={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xcell.q) v(xcell.qb)

* sweep q, record qb
alter rforceq 1e-3
dc vforceq 0 $&vtop 2m
wrdata force_q.txt v(xcell.q) v(xcell.qb)

* sweep qb, record q
alter rforceq 1e12
alter rforceqb 1e-3
dc vforceqb 0 $&vtop 2m
wrdata force_qb.txt v(xcell.q) v(xcell.qb)
.endc

.end
