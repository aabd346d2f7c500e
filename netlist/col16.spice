* Gombit bit column
* 16 cells on one bitline pair, precharge, write driver, sense amplifier, latch and output buffer.
* BL and BLB stay ports so that the level above places their wire loads.

.subckt col16 BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B WE SAE D Q VDD VSS
* cells, row 0 nearest the sense amplifier
xcell0 BL BLB WL0 VDD VSS bitcell
xcell1 BL BLB WL1 VDD VSS bitcell
xcell2 BL BLB WL2 VDD VSS bitcell
xcell3 BL BLB WL3 VDD VSS bitcell
xcell4 BL BLB WL4 VDD VSS bitcell
xcell5 BL BLB WL5 VDD VSS bitcell
xcell6 BL BLB WL6 VDD VSS bitcell
xcell7 BL BLB WL7 VDD VSS bitcell
xcell8 BL BLB WL8 VDD VSS bitcell
xcell9 BL BLB WL9 VDD VSS bitcell
xcell10 BL BLB WL10 VDD VSS bitcell
xcell11 BL BLB WL11 VDD VSS bitcell
xcell12 BL BLB WL12 VDD VSS bitcell
xcell13 BL BLB WL13 VDD VSS bitcell
xcell14 BL BLB WL14 VDD VSS bitcell
xcell15 BL BLB WL15 VDD VSS bitcell

* precharge and equalize
xpch BL BLB PCH_B VDD pch

* write driver
xwdrv BL BLB D WE VDD VSS wdrv

* sense: sa_p rises when BL is above BLB (a stored 1)
xsa BL BLB SAE sa_p sa_n VDD VSS sa

* latch and output
xsrl sa_p sa_n q_int qb_int VDD VSS srl
xdout q_int Q VDD VSS dout
.ends
