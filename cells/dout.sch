v {xschem version=3.4.7 file_version=1.2
Data output buffer
}
G {}
K {}
V {}
S {}
E {}
T {Data output buffer} -300 -240 0 0 0.5 0.5 {}
T {two stages into 10 fF plus one kit-cell input} -100 -112 0 0 0.3 0.3 {layer=11}
T {second stage 2x the first; P/N = 1.67} -100 272 0 0 0.3 0.3 {layer=11}
N 20 130 20 110 {lab=m}
N 20 190 20 210 {lab=VSS}
N 20 160 50 160 {lab=VSS}
N -20 160 -60 160 {lab=A}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=m}
N 20 0 50 0 {lab=VDD}
N -20 0 -60 0 {lab=A}
N 280 130 280 110 {lab=Y}
N 280 190 280 210 {lab=VSS}
N 280 160 310 160 {lab=VSS}
N 240 160 200 160 {lab=m}
N 280 -30 280 -50 {lab=VDD}
N 280 30 280 50 {lab=Y}
N 280 0 310 0 {lab=VDD}
N 240 0 200 0 {lab=m}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} -300 30 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} -300 90 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {cells/sym/lvnmos.sym} 0 160 0 0 {name=N1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=P1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 260 160 0 0 {name=N2 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 260 0 0 0 {name=P2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=m}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 50 160 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -60 160 0 0 {name=l4 lab=A}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=m}
C {lab_pin.sym} 50 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l8 lab=A}
C {lab_pin.sym} 280 110 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 280 210 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 310 160 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 200 160 0 0 {name=l12 lab=m}
C {lab_pin.sym} 280 -50 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 50 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 310 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l16 lab=m}
