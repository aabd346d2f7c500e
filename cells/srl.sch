v {xschem version=3.4.7 file_version=1.2
NOR SR latch
}
G {}
K {}
V {}
S {}
E {}
T {NOR SR latch} -300 -240 0 0 0.5 0.5 {}
T {NOR SR latch, holds Q while the SA resets} -100 -112 0 0 0.3 0.3 {layer=11}
T {series pull-ups 0.6u, pull-downs 0.3u} -100 520 0 0 0.3 0.3 {layer=11}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=qa}
N 20 0 50 0 {lab=VDD}
N -20 0 -60 0 {lab=R}
N 20 210 20 190 {lab=qa}
N 20 270 20 290 {lab=Q}
N 20 240 50 240 {lab=VDD}
N -20 240 -60 240 {lab=QB}
N 280 370 280 350 {lab=Q}
N 280 430 280 450 {lab=VSS}
N 280 400 310 400 {lab=VSS}
N 240 400 200 400 {lab=R}
N 20 370 20 350 {lab=Q}
N 20 430 20 450 {lab=VSS}
N 20 400 50 400 {lab=VSS}
N -20 400 -60 400 {lab=QB}
N 540 -30 540 -50 {lab=VDD}
N 540 30 540 50 {lab=qb_a}
N 540 0 570 0 {lab=VDD}
N 500 0 460 0 {lab=S}
N 540 210 540 190 {lab=qb_a}
N 540 270 540 290 {lab=QB}
N 540 240 570 240 {lab=VDD}
N 500 240 460 240 {lab=Q}
N 800 370 800 350 {lab=QB}
N 800 430 800 450 {lab=VSS}
N 800 400 830 400 {lab=VSS}
N 760 400 720 400 {lab=S}
N 540 370 540 350 {lab=QB}
N 540 430 540 450 {lab=VSS}
N 540 400 570 400 {lab=VSS}
N 500 400 460 400 {lab=Q}
C {ipin.sym} -300 0 0 0 {name=p1 lab=S sim_pinnumber=1}
C {ipin.sym} -300 30 0 0 {name=p2 lab=R sim_pinnumber=2}
C {opin.sym} -300 60 0 0 {name=p3 lab=Q sim_pinnumber=3}
C {opin.sym} -300 90 0 0 {name=p4 lab=QB sim_pinnumber=4}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=PA model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=qa}
C {lab_pin.sym} 50 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l4 lab=R}
C {cells/sym/lvpmos.sym} 0 240 0 0 {name=PB model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=qa}
C {lab_pin.sym} 20 290 0 1 {name=l6 lab=Q}
C {lab_pin.sym} 50 240 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -60 240 0 0 {name=l8 lab=QB}
C {cells/sym/lvnmos.sym} 260 400 0 0 {name=NA model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 280 350 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 280 450 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 310 400 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 200 400 0 0 {name=l12 lab=R}
C {cells/sym/lvnmos.sym} 0 400 0 0 {name=NB model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 350 0 1 {name=l13 lab=Q}
C {lab_pin.sym} 20 450 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 50 400 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -60 400 0 0 {name=l16 lab=QB}
C {cells/sym/lvpmos.sym} 520 0 0 0 {name=PC model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 540 -50 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 540 50 0 1 {name=l18 lab=qb_a}
C {lab_pin.sym} 570 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l20 lab=S}
C {cells/sym/lvpmos.sym} 520 240 0 0 {name=PD model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 540 190 0 1 {name=l21 lab=qb_a}
C {lab_pin.sym} 540 290 0 1 {name=l22 lab=QB}
C {lab_pin.sym} 570 240 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 460 240 0 0 {name=l24 lab=Q}
C {cells/sym/lvnmos.sym} 780 400 0 0 {name=NC model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 800 350 0 1 {name=l25 lab=QB}
C {lab_pin.sym} 800 450 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 830 400 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 400 0 0 {name=l28 lab=S}
C {cells/sym/lvnmos.sym} 520 400 0 0 {name=ND model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 540 350 0 1 {name=l29 lab=QB}
C {lab_pin.sym} 540 450 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 570 400 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 460 400 0 0 {name=l32 lab=Q}
