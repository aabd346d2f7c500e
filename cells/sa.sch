v {xschem version=3.4.7 file_version=1.2
StrongARM sense amplifier
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier} -300 -240 0 0 0.5 0.5 {}
T {tail} 56 480 0 0 0.3 0.3 {layer=11}
T {input pair: W L = 0.2 um2} -100 312 0 0 0.3 0.3 {layer=11}
T {keeps offset sigma near 12 mV} -100 336 0 0 0.3 0.3 {layer=11}
T {latch} 160 -112 0 0 0.3 0.3 {layer=11}
T {reset high while SAE is low} -100 -136 0 0 0.3 0.3 {layer=11}
N 410 450 410 430 {lab=t}
N 410 510 410 530 {lab=VSS}
N 410 480 440 480 {lab=VSS}
N 370 480 330 480 {lab=SAE}
N 280 290 280 270 {lab=x1}
N 280 350 280 370 {lab=t}
N 280 320 310 320 {lab=VSS}
N 240 320 200 320 {lab=INP}
N 540 290 540 270 {lab=x2}
N 540 350 540 370 {lab=t}
N 540 320 570 320 {lab=VSS}
N 500 320 460 320 {lab=INN}
N 280 130 280 110 {lab=OUTN}
N 280 190 280 210 {lab=x1}
N 280 160 310 160 {lab=VSS}
N 240 160 200 160 {lab=OUTP}
N 540 130 540 110 {lab=OUTP}
N 540 190 540 210 {lab=x2}
N 540 160 570 160 {lab=VSS}
N 500 160 460 160 {lab=OUTN}
N 280 -30 280 -50 {lab=VDD}
N 280 30 280 50 {lab=OUTN}
N 280 0 310 0 {lab=VDD}
N 240 0 200 0 {lab=OUTP}
N 540 -30 540 -50 {lab=VDD}
N 540 30 540 50 {lab=OUTP}
N 540 0 570 0 {lab=VDD}
N 500 0 460 0 {lab=OUTN}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=OUTN}
N 20 0 50 0 {lab=VDD}
N -20 0 -60 0 {lab=SAE}
N 800 -30 800 -50 {lab=VDD}
N 800 30 800 50 {lab=OUTP}
N 800 0 830 0 {lab=VDD}
N 760 0 720 0 {lab=SAE}
N 20 210 20 190 {lab=VDD}
N 20 270 20 290 {lab=x1}
N 20 240 50 240 {lab=VDD}
N -20 240 -60 240 {lab=SAE}
N 800 210 800 190 {lab=VDD}
N 800 270 800 290 {lab=x2}
N 800 240 830 240 {lab=VDD}
N 760 240 720 240 {lab=SAE}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {ipin.sym} -300 30 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {ipin.sym} -300 60 0 0 {name=p3 lab=SAE sim_pinnumber=3}
C {opin.sym} -300 90 0 0 {name=p4 lab=OUTP sim_pinnumber=4}
C {opin.sym} -300 120 0 0 {name=p5 lab=OUTN sim_pinnumber=5}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VDD sim_pinnumber=6}
C {iopin.sym} -300 180 0 0 {name=p7 lab=VSS sim_pinnumber=7}
C {cells/sym/lvnmos.sym} 390 480 0 0 {name=T model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 260 320 0 0 {name=I1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.2u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 520 320 0 0 {name=I2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.2u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 260 160 0 0 {name=N1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvnmos.sym} 520 160 0 0 {name=N2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 260 0 0 0 {name=P1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 520 0 0 0 {name=P2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=R1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 780 0 0 0 {name=R2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 0 240 0 0 {name=R3 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {cells/sym/lvpmos.sym} 780 240 0 0 {name=R4 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 410 430 0 1 {name=l1 lab=t}
C {lab_pin.sym} 410 530 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 440 480 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 330 480 0 0 {name=l4 lab=SAE}
C {lab_pin.sym} 280 270 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 280 370 0 1 {name=l6 lab=t}
C {lab_pin.sym} 310 320 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 200 320 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 540 270 0 1 {name=l9 lab=x2}
C {lab_pin.sym} 540 370 0 1 {name=l10 lab=t}
C {lab_pin.sym} 570 320 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 460 320 0 0 {name=l12 lab=INN}
C {lab_pin.sym} 280 110 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 280 210 0 1 {name=l14 lab=x1}
C {lab_pin.sym} 310 160 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 200 160 0 0 {name=l16 lab=OUTP}
C {lab_pin.sym} 540 110 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 540 210 0 1 {name=l18 lab=x2}
C {lab_pin.sym} 570 160 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 460 160 0 0 {name=l20 lab=OUTN}
C {lab_pin.sym} 280 -50 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 280 50 0 1 {name=l22 lab=OUTN}
C {lab_pin.sym} 310 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l24 lab=OUTP}
C {lab_pin.sym} 540 -50 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 540 50 0 1 {name=l26 lab=OUTP}
C {lab_pin.sym} 570 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l28 lab=OUTN}
C {lab_pin.sym} 20 -50 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l30 lab=OUTN}
C {lab_pin.sym} 50 0 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l32 lab=SAE}
C {lab_pin.sym} 800 -50 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 800 50 0 1 {name=l34 lab=OUTP}
C {lab_pin.sym} 830 0 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l36 lab=SAE}
C {lab_pin.sym} 20 190 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l38 lab=x1}
C {lab_pin.sym} 50 240 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -60 240 0 0 {name=l40 lab=SAE}
C {lab_pin.sym} 800 190 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 800 290 0 1 {name=l42 lab=x2}
C {lab_pin.sym} 830 240 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 720 240 0 0 {name=l44 lab=SAE}
