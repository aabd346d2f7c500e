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

* end row under row 0, with its wordline and q at VSS: BL and BLB each get one unshared contact at
* an end of the array and 17 access devices (the layout mirrors the rows in pairs)
xend_pu1 VSS end_qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.026p ad=0.051p ps=0.64u pd=0.98u
xend_pu2 end_qb VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.026p ad=0.051p ps=0.64u pd=0.98u
xend_pd1 VSS end_qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.085p ad=0.085p ps=0.84u pd=0.84u
xend_pd2 end_qb VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.085p ad=0.085p ps=0.84u pd=0.84u
xend_ax1 BL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u
xend_ax2 BLB VSS end_qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u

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
