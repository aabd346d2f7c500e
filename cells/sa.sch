v {xschem version=3.4.7 file_version=1.2
StrongARM sense amplifier
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier} -300 -240 0 0 0.5 0.5 {}
T {tail: SAE starts the decision} 340 540 0 0 0.3 0.3 {layer=11}
T {input pair 1.5u/0.2u, side by side with dummies in the layout} -100 400 0 0 0.3 0.3 {layer=11}
T {latch pairs at L = 0.3u: at 0.13u their mismatch set the offset} 160 -120 0 0 0.3 0.3 {layer=11}
T {offset mean + 3 sigma 38 to 65 mV over the five corners (sa bench, CI run of commit 88d0870, 30 samples, schematic)} 160 -96 0 0 0.3 0.3 {layer=11}
T {on the drawn column 55.3 to 79.1 mV over the five corners, trip point without mismatch 3 mV at most (sa bench, signoff sim, commit 10f8cf4)} 160 -72 0 0 0.3 0.3 {layer=11}
T {reset high while SAE is low} -100 -136 0 0 0.3 0.3 {layer=11}
T {buffers N 0.3u, P 0.15u switch low: both latch nodes dip together} 980 -120 0 0 0.3 0.3 {layer=11}
T {before one recovers, and a mid-rail switch point set and cleared the latch at once (ff_hot)} 980 -96 0 0 0.3 0.3 {layer=11}
T {equal buffer loads keep the latch state off the decision} 980 -72 0 0 0.3 0.3 {layer=11}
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
N 280 130 280 110 {lab=ln}
N 280 190 280 210 {lab=x1}
N 280 160 310 160 {lab=VSS}
N 240 160 200 160 {lab=lp}
N 540 130 540 110 {lab=lp}
N 540 190 540 210 {lab=x2}
N 540 160 570 160 {lab=VSS}
N 500 160 460 160 {lab=ln}
N 280 -30 280 -50 {lab=VDD}
N 280 30 280 50 {lab=ln}
N 280 0 310 0 {lab=VDD}
N 240 0 200 0 {lab=lp}
N 540 -30 540 -50 {lab=VDD}
N 540 30 540 50 {lab=lp}
N 540 0 570 0 {lab=VDD}
N 500 0 460 0 {lab=ln}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=ln}
N 20 0 50 0 {lab=VDD}
N -20 0 -60 0 {lab=SAE}
N 800 -30 800 -50 {lab=VDD}
N 800 30 800 50 {lab=lp}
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
N 1060 130 1060 110 {lab=OUTP}
N 1060 190 1060 210 {lab=VSS}
N 1060 160 1090 160 {lab=VSS}
N 1020 160 980 160 {lab=ln}
N 1060 -30 1060 -50 {lab=VDD}
N 1060 30 1060 50 {lab=OUTP}
N 1060 0 1090 0 {lab=VDD}
N 1020 0 980 0 {lab=ln}
N 1320 130 1320 110 {lab=OUTN}
N 1320 190 1320 210 {lab=VSS}
N 1320 160 1350 160 {lab=VSS}
N 1280 160 1240 160 {lab=lp}
N 1320 -30 1320 -50 {lab=VDD}
N 1320 30 1320 50 {lab=OUTN}
N 1320 0 1350 0 {lab=VDD}
N 1280 0 1240 0 {lab=lp}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {ipin.sym} -300 30 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {ipin.sym} -300 60 0 0 {name=p3 lab=SAE sim_pinnumber=3}
C {opin.sym} -300 90 0 0 {name=p4 lab=OUTP sim_pinnumber=4}
C {opin.sym} -300 120 0 0 {name=p5 lab=OUTN sim_pinnumber=5}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VDD sim_pinnumber=6}
C {iopin.sym} -300 180 0 0 {name=p7 lab=VSS sim_pinnumber=7}
C {cells/sym/lvnmos.sym} 390 480 0 0 {name=T model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 410 430 0 1 {name=l1 lab=t}
C {lab_pin.sym} 410 530 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 440 480 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 330 480 0 0 {name=l4 lab=SAE}
C {cells/sym/lvnmos.sym} 260 320 0 0 {name=I1 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.2u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 280 270 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 280 370 0 1 {name=l6 lab=t}
C {lab_pin.sym} 310 320 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 200 320 0 0 {name=l8 lab=INP}
C {cells/sym/lvnmos.sym} 520 320 0 0 {name=I2 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.2u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 540 270 0 1 {name=l9 lab=x2}
C {lab_pin.sym} 540 370 0 1 {name=l10 lab=t}
C {lab_pin.sym} 570 320 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 460 320 0 0 {name=l12 lab=INN}
C {cells/sym/lvnmos.sym} 260 160 0 0 {name=N1 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.3u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 280 110 0 1 {name=l13 lab=ln}
C {lab_pin.sym} 280 210 0 1 {name=l14 lab=x1}
C {lab_pin.sym} 310 160 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 200 160 0 0 {name=l16 lab=lp}
C {cells/sym/lvnmos.sym} 520 160 0 0 {name=N2 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.3u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 540 110 0 1 {name=l17 lab=lp}
C {lab_pin.sym} 540 210 0 1 {name=l18 lab=x2}
C {lab_pin.sym} 570 160 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 460 160 0 0 {name=l20 lab=ln}
C {cells/sym/lvpmos.sym} 260 0 0 0 {name=P1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.3u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 280 -50 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 280 50 0 1 {name=l22 lab=ln}
C {lab_pin.sym} 310 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l24 lab=lp}
C {cells/sym/lvpmos.sym} 520 0 0 0 {name=P2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.3u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 540 -50 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 540 50 0 1 {name=l26 lab=lp}
C {lab_pin.sym} 570 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l28 lab=ln}
C {cells/sym/lvpmos.sym} 0 0 0 0 {name=R1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 -50 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l30 lab=ln}
C {lab_pin.sym} 50 0 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l32 lab=SAE}
C {cells/sym/lvpmos.sym} 780 0 0 0 {name=R2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 800 -50 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 800 50 0 1 {name=l34 lab=lp}
C {lab_pin.sym} 830 0 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l36 lab=SAE}
C {cells/sym/lvpmos.sym} 0 240 0 0 {name=R3 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 20 190 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l38 lab=x1}
C {lab_pin.sym} 50 240 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -60 240 0 0 {name=l40 lab=SAE}
C {cells/sym/lvpmos.sym} 780 240 0 0 {name=R4 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 800 190 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 800 290 0 1 {name=l42 lab=x2}
C {lab_pin.sym} 830 240 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 720 240 0 0 {name=l44 lab=SAE}
C {cells/sym/lvnmos.sym} 1040 160 0 0 {name=BN1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 1060 110 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 1060 210 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1090 160 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 980 160 0 0 {name=l48 lab=ln}
C {cells/sym/lvpmos.sym} 1040 0 0 0 {name=BP1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 1060 -50 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1060 50 0 1 {name=l50 lab=OUTP}
C {lab_pin.sym} 1090 0 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l52 lab=ln}
C {cells/sym/lvnmos.sym} 1300 160 0 0 {name=BN2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 1320 110 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 1320 210 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1350 160 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1240 160 0 0 {name=l56 lab=lp}
C {cells/sym/lvpmos.sym} 1300 0 0 0 {name=BP2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0}
C {lab_pin.sym} 1320 -50 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1320 50 0 1 {name=l58 lab=OUTN}
C {lab_pin.sym} 1350 0 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l60 lab=lp}
