Gombit write margin

* supply and wordline
vsupply vdd 0 {vdd}
vword word 0 {vdd}
rword word wl 100

* swept bitline, through the write driver's resistance
vsweep sweep 0 {vdd}
rsweep_a sweep bl_a 100
rsweep_b sweep blb_b 100

* other bitline held high, as the write driver's keeper does
vhigh high 0 {vdd}
rhigh_a high blb_a 100
rhigh_b high bl_b 100

* cell a stores 1 and is written through BL; cell b stores 0 and is written through BLB
xa bl_a blb_a wl vdd 0 bitcell
xb bl_b blb_b wl vdd 0 bitcell
.nodeset v(xa.q)={vdd} v(xa.qb)=0 v(xb.q)=0 v(xb.qb)={vdd}

.csparam vtop={vdd}
.control
save v(xa.q) v(xa.qb) v(xb.q) v(xb.qb) v(sweep)
dc vsweep $&vtop 0 -1m

* bitline level where each cell's nodes cross
meas dc flip_a find v(sweep) when v(xa.q)=v(xa.qb)
meas dc flip_b find v(sweep) when v(xb.q)=v(xb.qb)
let v_write_mv = min(flip_a, flip_b) * 1000
echo "v_write_mv = $&v_write_mv"
.endc
.end
