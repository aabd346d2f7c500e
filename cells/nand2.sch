v {xschem version=3.4.7 file_version=1.2
Two-input NAND
}
G {}
K {}
V {}
S {}
E {}
T {Two-input NAND} -300 -240 0 0 0.5 0.5 {}
T {parallel pull-ups 0.8u each (were 0.5u): one lifts the wordline driver input (5u of gate) to end the wordline within its window at ss_cold} -100 -112 0 0 0.3 0.3 {layer=11}
T {series pull-downs 0.84u each (were 0.7u),} 316 232 0 0 0.3 0.3 {layer=11}
T {for the launch into the wider wordline driver;} 316 256 0 0 0.3 0.3 {layer=11}
T {the widest the row pitch takes beside the input pads} 316 280 0 0 0.3 0.3 {layer=11}
N 150 130 150 110 {lab=Y}
N 150 190 150 210 {lab=n1}
N 150 160 180 160 {lab=VSS}
N 110 160 70 160 {lab=A}
N 150 290 150 270 {lab=n1}
N 150 350 150 370 {lab=VSS}
N 150 320 180 320 {lab=VSS}
N 110 320 70 320 {lab=B}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=Y}
N 20 0 50 0 {lab=VDD}
N -20 0 -60 0 {lab=A}
N 280 -30 280 -50 {lab=VDD}
N 280 30 280 50 {lab=Y}
N 280 0 310 0 {lab=VDD}
N 240 0 200 0 {lab=B}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {ipin.sym} -300 30 0 0 {name=p2 lab=B sim_pinnumber=2}
C {opin.sym} -300 60 0 0 {name=p3 lab=Y sim_pinnumber=3}
C {iopin.sym} -300 90 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {cells/sym/lvnmos.sym} 130 160 0 0 {name=NA model=sg13_lv_nmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 130 320 0 0 {name=NB model=sg13_lv_nmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=PA model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 260 0 0 0 {name=PB model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 150 110 0 1 {name=l1 lab=Y}
C {lab_pin.sym} 150 210 0 1 {name=l2 lab=n1}
C {lab_pin.sym} 180 160 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 70 160 0 0 {name=l4 lab=A}
C {lab_pin.sym} 150 270 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 150 370 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 180 320 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 70 320 0 0 {name=l8 lab=B}
C {lab_pin.sym} 20 -50 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 50 0 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l12 lab=A}
C {lab_pin.sym} 280 -50 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 50 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 310 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l16 lab=B}
