v {xschem version=3.4.7 file_version=1.2
Three-input NAND
}
G {}
K {}
V {}
S {}
E {}
T {Three-input NAND} -300 -240 0 0 0.5 0.5 {}
T {parallel pull-ups 0.8u each (were 0.5u): WLEN falling ends the wordline through this edge, into the two-finger inverter} -100 -112 0 0 0.3 0.3 {layer=11}
T {series pull-downs 1.0u each (were 0.8u),} 420 312 0 0 0.3 0.3 {layer=11}
T {for the launch into the wider inverter: the stack is the launch's slowest gate} 420 336 0 0 0.3 0.3 {layer=11}
N 280 130 280 110 {lab=Y}
N 280 190 280 210 {lab=n1}
N 280 160 310 160 {lab=VSS}
N 240 160 200 160 {lab=A}
N 280 290 280 270 {lab=n1}
N 280 350 280 370 {lab=n2}
N 280 320 310 320 {lab=VSS}
N 240 320 200 320 {lab=B}
N 280 450 280 430 {lab=n2}
N 280 510 280 530 {lab=VSS}
N 280 480 310 480 {lab=VSS}
N 240 480 200 480 {lab=C}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=Y}
N 20 0 50 0 {lab=VDD}
N -20 0 -60 0 {lab=A}
N 280 -30 280 -50 {lab=VDD}
N 280 30 280 50 {lab=Y}
N 280 0 310 0 {lab=VDD}
N 240 0 200 0 {lab=B}
N 540 -30 540 -50 {lab=VDD}
N 540 30 540 50 {lab=Y}
N 540 0 570 0 {lab=VDD}
N 500 0 460 0 {lab=C}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {ipin.sym} -300 30 0 0 {name=p2 lab=B sim_pinnumber=2}
C {ipin.sym} -300 60 0 0 {name=p3 lab=C sim_pinnumber=3}
C {opin.sym} -300 90 0 0 {name=p4 lab=Y sim_pinnumber=4}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {cells/sym/lvnmos.sym} 260 160 0 0 {name=NA model=sg13_lv_nmos spiceprefix=X w=1.0u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 260 320 0 0 {name=NB model=sg13_lv_nmos spiceprefix=X w=1.0u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 260 480 0 0 {name=NC model=sg13_lv_nmos spiceprefix=X w=1.0u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=PA model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 260 0 0 0 {name=PB model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 520 0 0 0 {name=PC model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 280 110 0 1 {name=l1 lab=Y}
C {lab_pin.sym} 280 210 0 1 {name=l2 lab=n1}
C {lab_pin.sym} 310 160 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 200 160 0 0 {name=l4 lab=A}
C {lab_pin.sym} 280 270 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 280 370 0 1 {name=l6 lab=n2}
C {lab_pin.sym} 310 320 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 200 320 0 0 {name=l8 lab=B}
C {lab_pin.sym} 280 430 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 280 530 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 310 480 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 200 480 0 0 {name=l12 lab=C}
C {lab_pin.sym} 20 -50 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 50 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l16 lab=A}
C {lab_pin.sym} 280 -50 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 280 50 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 310 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l20 lab=B}
C {lab_pin.sym} 540 -50 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 540 50 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 570 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l24 lab=C}
