v {xschem version=3.4.7 file_version=1.2
Inverter
}
G {}
K {}
V {}
S {}
E {}
T {Inverter} -300 -240 0 0 0.5 0.5 {}
T {two fingers each, as drawn: a predecode line carries four row gates and its wire} -100 -112 0 0 0.3 0.3 {layer=11}
T {N 0.8u (was 0.5u): the line's fall ends the wordline within its window at ss_cold} 60 212 0 0 0.3 0.3 {layer=11}
T {P 1.3u (was 0.8u): the line's rise, into the row gates' wider inputs, launches the wordline no later} 60 -52 0 0 0.3 0.3 {layer=11}
N 20 130 20 110 {lab=Y}
N 20 190 20 210 {lab=VSS}
N 20 160 50 160 {lab=VSS}
N -20 160 -60 160 {lab=A}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=Y}
N 20 0 50 0 {lab=VDD}
N -20 0 -60 0 {lab=A}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} -300 30 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} -300 90 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {cells/sym/lvnmos.sym} 0 160 0 0 {name=N model=sg13_lv_nmos spiceprefix=X w=0.8u l=0.13u ng=2 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=P model=sg13_lv_pmos spiceprefix=X w=1.3u l=0.13u ng=2 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=Y}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 50 160 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -60 160 0 0 {name=l4 lab=A}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 50 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l8 lab=A}
