v {xschem version=3.4.7 file_version=1.2
Wordline driver
}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver} -300 -240 0 0 0.5 0.5 {}
T {P 2.5u, N 1.5u for a wordline across 16 extracted columns (cells and Metal3, about 52 fF): 1.5u/1.0u left 84 mV on the far wordline after its window at ss_cold, 2.5u/1.5u leaves 18 mV and lifts the one-phase split there from 206 to 339 mV (access and column benches, extracted column)} -100 -112 0 0 0.3 0.3 {layer=11}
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
C {cells/sym/lvnmos.sym} 0 160 0 0 {name=N model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=P model=sg13_lv_pmos spiceprefix=X w=2.5u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=Y}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 50 160 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -60 160 0 0 {name=l4 lab=A}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 50 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l8 lab=A}
