* Critical pulse column body

* feed supplies and controls through source resistance
vsupply supply 0 {vdd}
rsupply supply vdd 1 $ supply grid
vprecharge precharge 0 0
rprecharge precharge pch_b 100
vwrite write 0 0
rwrite write we 100
vsense sense 0 0
rsense sense sae 100
vdata data 0 0
rdata data d 100
vrow row 0 {vdd}
rrow row row_b 100

* hold every wordline low
xdriver0 row_b wl0 vdd 0 wldrv
xdriver1 row_b wl1 vdd 0 wldrv
xdriver2 row_b wl2 vdd 0 wldrv
xdriver3 row_b wl3 vdd 0 wldrv
xdriver4 row_b wl4 vdd 0 wldrv
xdriver5 row_b wl5 vdd 0 wldrv
xdriver6 row_b wl6 vdd 0 wldrv
xdriver7 row_b wl7 vdd 0 wldrv
xdriver8 row_b wl8 vdd 0 wldrv
xdriver9 row_b wl9 vdd 0 wldrv
xdriver10 row_b wl10 vdd 0 wldrv
xdriver11 row_b wl11 vdd 0 wldrv
xdriver12 row_b wl12 vdd 0 wldrv
xdriver13 row_b wl13 vdd 0 wldrv
xdriver14 row_b wl14 vdd 0 wldrv
xdriver15 row_b wl15 vdd 0 wldrv

* the drawn column, its output into one kit-cell input and wire
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b we sae d q vdd 0 col16
cq q 0 10f

* drain the high node of cell 5
* The pulse is 3 ns wide at half height with 100 ps edges.
idrain xcol.xcell5.q 0 pulse(0 {ipulse} 2n 100p 100p 2.9n 1)

* start from a checkerboard, cell 5 holding q high
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.save v(xcol.xcell5.q) v(xcol.xcell5.qb)
.tran 20p 10.5n

* measure levels before the pulse and settled after it
.meas tran q_before find v(xcol.xcell5.q) at=1.9n
.meas tran qb_before find v(xcol.xcell5.qb) at=1.9n
.meas tran q_after find v(xcol.xcell5.q) at=10.1n
.meas tran qb_after find v(xcol.xcell5.qb) at=10.1n
