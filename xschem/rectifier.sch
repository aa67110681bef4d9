v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {large side of pair a, 8 to 1
offsets it by vt ln 8} 130 -210 0 0 0.2 0.2 {}
T {small side of pair a} 390 -200 0 0 0.2 0.2 {}
T {large side of pair b} 630 -200 0 0 0.2 0.2 {}
T {small side of pair b} 890 -200 0 0 0.2 0.2 {}
T {cascode} 380 90 0 0 0.2 0.2 {}
T {12 units, 0.3 mA for a 200 uA step} 380 190 0 0 0.2 0.2 {}
T {cascode} 880 90 0 0 0.2 0.2 {}
T {matches m2} 880 190 0 0 0.2 0.2 {}
T {no connection in this cell} -120 -410 0 0 0.2 0.2 {}
N 120 -320 1100 -320 {lab=SPARE}
N 380 -260 1100 -260 {lab=OUT}
N 120 -320 120 -130 {lab=SPARE}
N 380 -260 380 -130 {lab=OUT}
N 620 -320 620 -130 {lab=SPARE}
N 880 -260 880 -130 {lab=OUT}
N 120 -70 120 -40 {lab=EA}
N 380 -70 380 -40 {lab=EA}
N 120 -40 380 -40 {lab=EA}
N 250 -40 250 70 {lab=EA}
N 620 -70 620 -40 {lab=EB}
N 880 -70 880 -40 {lab=EB}
N 620 -40 880 -40 {lab=EB}
N 750 -40 750 70 {lab=EB}
N 250 130 250 170 {lab=TA}
N 750 130 750 170 {lab=TB}
N 250 230 250 300 {lab=VSS}
N 750 230 750 300 {lab=VSS}
N -200 300 750 300 {lab=VSS}
N -200 -100 80 -100 {lab=INP}
N -200 0 500 0 {lab=INN}
N 500 -100 500 0 {lab=INN}
N 420 -100 580 -100 {lab=INN}
N 920 -100 960 -100 {lab=INP}
N -200 100 210 100 {lab=SC}
N -200 200 210 200 {lab=SB}
N 690 100 710 100 {lab=SC}
N 690 200 710 200 {lab=SB}
N 120 -100 190 -100 {lab=VSS}
N 310 -100 380 -100 {lab=VSS}
N 620 -100 690 -100 {lab=VSS}
N 810 -100 880 -100 {lab=VSS}
N 250 100 330 100 {lab=VSS}
N 250 200 330 200 {lab=VSS}
N 750 100 830 100 {lab=VSS}
N 750 200 830 200 {lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 0 0 0 {name=p2 lab=INN}
C {opin.sym} 1100 -260 0 0 {name=p3 lab=OUT}
C {opin.sym} 1100 -320 0 0 {name=p4 lab=SPARE}
C {ipin.sym} -200 200 0 0 {name=p5 lab=SB}
C {ipin.sym} -200 100 0 0 {name=p6 lab=SC}
C {iopin.sym} -200 -400 2 0 {name=p7 lab=VDD}
C {iopin.sym} -200 300 2 0 {name=p8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=Q3[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 900 -100 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 100 0 0 {name=M1 l=0.45u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 200 0 0 {name=M2 l=1u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 730 100 0 0 {name=M3 l=0.45u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 730 200 0 0 {name=M4 l=1u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -100 2 0 {name=l1 lab=INP}
C {lab_pin.sym} 690 100 0 0 {name=l2 lab=SC}
C {lab_pin.sym} 690 200 0 0 {name=l3 lab=SB}
C {lab_pin.sym} 190 -100 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} 310 -100 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 690 -100 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} 810 -100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 330 100 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 330 200 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 830 100 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 830 200 2 0 {name=l11 lab=VSS}
C {lab_wire.sym} 200 -40 0 0 {name=l12 lab=EA}
C {lab_wire.sym} 700 -40 0 0 {name=l13 lab=EB}
C {lab_wire.sym} 250 150 0 0 {name=l14 lab=TA}
C {lab_wire.sym} 750 150 0 0 {name=l15 lab=TB}
