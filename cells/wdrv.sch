v {xschem version=3.4.7 file_version=1.2
Write driver
}
G {}
K {}
V {}
S {}
E {}
T {Write driver} -300 -560 0 0 0.5 0.5 {}
T {local inverters of D and WE} -100 -120 0 0 0.3 0.3 {layer=11}
T {pull-down stacks: 0.5u pairs empty 25 fF in about 0.3 ns} 420 432 0 0 0.3 0.3 {layer=11}
T {WE device on the bitline side: in a read a D edge meets only an off device there} 420 456 0 0 0.3 0.3 {layer=11}
T {cross-coupled keepers,} 160 -328 0 0 0.3 0.3 {layer=11}
T {headed off outside WE} 160 -304 0 0 0.3 0.3 {layer=11}
N 20 130 20 110 {lab=DB}
N 20 190 20 210 {lab=VSS}
N 20 160 50 160 {lab=VSS}
N -20 160 -60 160 {lab=D}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=DB}
N 20 0 50 0 {lab=VDD}
N -20 0 -60 0 {lab=D}
N 280 130 280 110 {lab=WEB}
N 280 190 280 210 {lab=VSS}
N 280 160 310 160 {lab=VSS}
N 240 160 200 160 {lab=WE}
N 280 -30 280 -50 {lab=VDD}
N 280 30 280 50 {lab=WEB}
N 280 0 310 0 {lab=VDD}
N 240 0 200 0 {lab=WE}
N 540 130 540 110 {lab=BL}
N 540 190 540 210 {lab=n1}
N 540 160 570 160 {lab=VSS}
N 500 160 460 160 {lab=WE}
N 540 290 540 270 {lab=n1}
N 540 350 540 370 {lab=VSS}
N 540 320 570 320 {lab=VSS}
N 500 320 460 320 {lab=DB}
N 800 130 800 110 {lab=BLB}
N 800 190 800 210 {lab=n2}
N 800 160 830 160 {lab=VSS}
N 760 160 720 160 {lab=WE}
N 800 290 800 270 {lab=n2}
N 800 350 800 370 {lab=VSS}
N 800 320 830 320 {lab=VSS}
N 760 320 720 320 {lab=D}
N 540 -190 540 -210 {lab=hd}
N 540 -130 540 -110 {lab=BL}
N 540 -160 570 -160 {lab=VDD}
N 500 -160 460 -160 {lab=BLB}
N 800 -190 800 -210 {lab=hd}
N 800 -130 800 -110 {lab=BLB}
N 800 -160 830 -160 {lab=VDD}
N 760 -160 720 -160 {lab=BL}
N 670 -350 670 -370 {lab=VDD}
N 670 -290 670 -270 {lab=hd}
N 670 -320 700 -320 {lab=VDD}
N 630 -320 590 -320 {lab=WEB}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL sim_pinnumber=1}
C {iopin.sym} -300 30 0 0 {name=p2 lab=BLB sim_pinnumber=2}
C {ipin.sym} -300 60 0 0 {name=p3 lab=D sim_pinnumber=3}
C {ipin.sym} -300 90 0 0 {name=p4 lab=WE sim_pinnumber=4}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {cells/sym/lvnmos.sym} 0 160 0 0 {name=ND model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=PD model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 260 160 0 0 {name=NW model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 260 0 0 0 {name=PW model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 520 160 0 0 {name=N1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 520 320 0 0 {name=N2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 780 160 0 0 {name=N3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 780 320 0 0 {name=N4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 520 -160 0 0 {name=P1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 780 -160 0 0 {name=P2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 650 -320 0 0 {name=PH model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=DB}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 50 160 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -60 160 0 0 {name=l4 lab=D}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=DB}
C {lab_pin.sym} 50 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l8 lab=D}
C {lab_pin.sym} 280 110 0 1 {name=l9 lab=WEB}
C {lab_pin.sym} 280 210 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 310 160 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 200 160 0 0 {name=l12 lab=WE}
C {lab_pin.sym} 280 -50 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 50 0 1 {name=l14 lab=WEB}
C {lab_pin.sym} 310 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l16 lab=WE}
C {lab_pin.sym} 540 110 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 540 210 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 570 160 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 460 160 0 0 {name=l20 lab=WE}
C {lab_pin.sym} 540 270 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 540 370 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 570 320 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 460 320 0 0 {name=l24 lab=DB}
C {lab_pin.sym} 800 110 0 1 {name=l25 lab=BLB}
C {lab_pin.sym} 800 210 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 830 160 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 160 0 0 {name=l28 lab=WE}
C {lab_pin.sym} 800 270 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 800 370 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 830 320 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 320 0 0 {name=l32 lab=D}
C {lab_pin.sym} 540 -210 0 1 {name=l33 lab=hd}
C {lab_pin.sym} 540 -110 0 1 {name=l34 lab=BL}
C {lab_pin.sym} 570 -160 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 460 -160 0 0 {name=l36 lab=BLB}
C {lab_pin.sym} 800 -210 0 1 {name=l37 lab=hd}
C {lab_pin.sym} 800 -110 0 1 {name=l38 lab=BLB}
C {lab_pin.sym} 830 -160 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 720 -160 0 0 {name=l40 lab=BL}
C {lab_pin.sym} 670 -370 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 670 -270 0 1 {name=l42 lab=hd}
C {lab_pin.sym} 700 -320 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 590 -320 0 0 {name=l44 lab=WEB}
