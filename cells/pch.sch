v {xschem version=3.4.7 file_version=1.2
Bitline precharge and equalizer
}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equalizer} -300 -240 0 0 0.5 0.5 {}
T {0.2u each keeps PCH_B light; a three-phase read after a write, with P4 to P6 to restore, reads clean at ss_cold (access bench, extracted column)} -100 112 0 0 0.3 0.3 {layer=11}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=BL}
N 20 0 50 0 {lab=VDD}
N -20 0 -60 0 {lab=PCH_B}
N 540 -30 540 -50 {lab=VDD}
N 540 30 540 50 {lab=BLB}
N 540 0 570 0 {lab=VDD}
N 500 0 460 0 {lab=PCH_B}
N 280 -30 280 -50 {lab=BLB}
N 280 30 280 50 {lab=BL}
N 280 0 310 0 {lab=VDD}
N 240 0 200 0 {lab=PCH_B}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL sim_pinnumber=1}
C {iopin.sym} -300 30 0 0 {name=p2 lab=BLB sim_pinnumber=2}
C {ipin.sym} -300 60 0 0 {name=p3 lab=PCH_B sim_pinnumber=3}
C {iopin.sym} -300 90 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=P1 model=sg13_lv_pmos spiceprefix=X w=0.2u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 520 0 0 0 {name=P2 model=sg13_lv_pmos spiceprefix=X w=0.2u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 260 0 0 0 {name=EQ model=sg13_lv_pmos spiceprefix=X w=0.2u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=BL}
C {lab_pin.sym} 50 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l4 lab=PCH_B}
C {lab_pin.sym} 540 -50 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 540 50 0 1 {name=l6 lab=BLB}
C {lab_pin.sym} 570 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=PCH_B}
C {lab_pin.sym} 280 -50 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 280 50 0 1 {name=l10 lab=BL}
C {lab_pin.sym} 310 0 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l12 lab=PCH_B}
