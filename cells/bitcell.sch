v {xschem version=3.4.7 file_version=1.2
6T bitcell
}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell} -300 -240 0 0 0.5 0.5 {}
T {pull-ups: minimum, PU/AX = 0.5 keeps the write easy} 160 -120 0 0 0.3 0.3 {layer=11}
T {pull-downs: cell ratio PD/AX = 1.67 for read SNM} 160 256 0 0 0.3 0.3 {layer=11}
T {access: 0.3u sets the read current and the DNM trade} -100 296 0 0 0.3 0.3 {layer=11}
T {junction areas: z = 0.34u at a contacted end, half where two devices share it} -100 352 0 0 0.3 0.3 {layer=11}
N 280 -30 280 -50 {lab=VDD}
N 280 30 280 50 {lab=q}
N 280 0 310 0 {lab=VDD}
N 240 0 200 0 {lab=qb}
N 540 -30 540 -50 {lab=VDD}
N 540 30 540 50 {lab=qb}
N 540 0 570 0 {lab=VDD}
N 500 0 460 0 {lab=q}
N 280 130 280 110 {lab=q}
N 280 190 280 210 {lab=VSS}
N 280 160 310 160 {lab=VSS}
N 240 160 200 160 {lab=qb}
N 540 130 540 110 {lab=qb}
N 540 190 540 210 {lab=VSS}
N 540 160 570 160 {lab=VSS}
N 500 160 460 160 {lab=q}
N 20 130 20 110 {lab=BL}
N 20 190 20 210 {lab=q}
N 20 160 50 160 {lab=VSS}
N -20 160 -60 160 {lab=WL}
N 800 130 800 110 {lab=BLB}
N 800 190 800 210 {lab=qb}
N 800 160 830 160 {lab=VSS}
N 760 160 720 160 {lab=WL}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL sim_pinnumber=1}
C {iopin.sym} -300 30 0 0 {name=p2 lab=BLB sim_pinnumber=2}
C {ipin.sym} -300 60 0 0 {name=p3 lab=WL sim_pinnumber=3}
C {iopin.sym} -300 90 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {cells/sym/lvpmos.sym} 260 0 0 0 {name=PU1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0.026p ad=0.051p ps=0.64u pd=0.98u}
C {cells/sym/lvpmos.sym} 520 0 0 0 {name=PU2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0.026p ad=0.051p ps=0.64u pd=0.98u}
C {cells/sym/lvnmos.sym} 260 160 0 0 {name=PD1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.085p ad=0.085p ps=0.84u pd=0.84u}
C {cells/sym/lvnmos.sym} 520 160 0 0 {name=PD2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.085p ad=0.085p ps=0.84u pd=0.84u}
C {cells/sym/lvnmos.sym} 0 160 0 0 {name=AX1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u}
C {cells/sym/lvnmos.sym} 780 160 0 0 {name=AX2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u}
C {lab_pin.sym} 280 -50 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 50 0 1 {name=l2 lab=q}
C {lab_pin.sym} 310 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l4 lab=qb}
C {lab_pin.sym} 540 -50 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 540 50 0 1 {name=l6 lab=qb}
C {lab_pin.sym} 570 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=q}
C {lab_pin.sym} 280 110 0 1 {name=l9 lab=q}
C {lab_pin.sym} 280 210 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 310 160 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 200 160 0 0 {name=l12 lab=qb}
C {lab_pin.sym} 540 110 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 540 210 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 570 160 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 460 160 0 0 {name=l16 lab=q}
C {lab_pin.sym} 20 110 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 20 210 0 1 {name=l18 lab=q}
C {lab_pin.sym} 50 160 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -60 160 0 0 {name=l20 lab=WL}
C {lab_pin.sym} 800 110 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 800 210 0 1 {name=l22 lab=qb}
C {lab_pin.sym} 830 160 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 160 0 0 {name=l24 lab=WL}
