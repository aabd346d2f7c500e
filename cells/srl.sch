v {xschem version=3.4.7 file_version=1.2
NAND SR latch
}
G {}
K {}
V {}
S {}
E {}
T {NAND SR latch} -300 -240 0 0 0.5 0.5 {}
T {NAND SR latch, holds Q while the SA resets} -100 -112 0 0 0.3 0.3 {layer=11}
T {all 0.3u: symmetric, light load on the SA outputs} -100 432 0 0 0.3 0.3 {layer=11}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=Q}
N 20 0 50 0 {lab=VDD}
N -20 0 -60 0 {lab=S_B}
N 280 -30 280 -50 {lab=VDD}
N 280 30 280 50 {lab=Q}
N 280 0 310 0 {lab=VDD}
N 240 0 200 0 {lab=QB}
N 150 130 150 110 {lab=Q}
N 150 190 150 210 {lab=na}
N 150 160 180 160 {lab=VSS}
N 110 160 70 160 {lab=S_B}
N 150 290 150 270 {lab=na}
N 150 350 150 370 {lab=VSS}
N 150 320 180 320 {lab=VSS}
N 110 320 70 320 {lab=QB}
N 540 -30 540 -50 {lab=VDD}
N 540 30 540 50 {lab=QB}
N 540 0 570 0 {lab=VDD}
N 500 0 460 0 {lab=R_B}
N 800 -30 800 -50 {lab=VDD}
N 800 30 800 50 {lab=QB}
N 800 0 830 0 {lab=VDD}
N 760 0 720 0 {lab=Q}
N 670 130 670 110 {lab=QB}
N 670 190 670 210 {lab=nb}
N 670 160 700 160 {lab=VSS}
N 630 160 590 160 {lab=R_B}
N 670 290 670 270 {lab=nb}
N 670 350 670 370 {lab=VSS}
N 670 320 700 320 {lab=VSS}
N 630 320 590 320 {lab=Q}
C {ipin.sym} -300 0 0 0 {name=p1 lab=S_B sim_pinnumber=1}
C {ipin.sym} -300 30 0 0 {name=p2 lab=R_B sim_pinnumber=2}
C {opin.sym} -300 60 0 0 {name=p3 lab=Q sim_pinnumber=3}
C {opin.sym} -300 90 0 0 {name=p4 lab=QB sim_pinnumber=4}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=PA model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 260 0 0 0 {name=PB model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 130 160 0 0 {name=NA model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 130 320 0 0 {name=NB model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 520 0 0 0 {name=PC model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 780 0 0 0 {name=PD model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 650 160 0 0 {name=NC model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 650 320 0 0 {name=ND model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=Q}
C {lab_pin.sym} 50 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l4 lab=S_B}
C {lab_pin.sym} 280 -50 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 50 0 1 {name=l6 lab=Q}
C {lab_pin.sym} 310 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l8 lab=QB}
C {lab_pin.sym} 150 110 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 150 210 0 1 {name=l10 lab=na}
C {lab_pin.sym} 180 160 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 70 160 0 0 {name=l12 lab=S_B}
C {lab_pin.sym} 150 270 0 1 {name=l13 lab=na}
C {lab_pin.sym} 150 370 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 180 320 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 70 320 0 0 {name=l16 lab=QB}
C {lab_pin.sym} 540 -50 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 540 50 0 1 {name=l18 lab=QB}
C {lab_pin.sym} 570 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l20 lab=R_B}
C {lab_pin.sym} 800 -50 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 800 50 0 1 {name=l22 lab=QB}
C {lab_pin.sym} 830 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=Q}
C {lab_pin.sym} 670 110 0 1 {name=l25 lab=QB}
C {lab_pin.sym} 670 210 0 1 {name=l26 lab=nb}
C {lab_pin.sym} 700 160 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 590 160 0 0 {name=l28 lab=R_B}
C {lab_pin.sym} 670 270 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 670 370 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 700 320 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 590 320 0 0 {name=l32 lab=Q}
