v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2.4 pF with 2 kohm, corner near 33 MHz} -110 -280 0 0 0.2 0.2 {}
T {matches c1} -110 10 0 0 0.2 0.2 {}
T {2 kohm to vb, under 1 mV
of base current drop} 60 -160 0 0 0.2 0.2 {}
T {matches r1} 60 10 0 0 0.2 0.2 {}
T {8 a side so re stays under 4 ohm} 340 -320 0 0 0.2 0.2 {}
T {380 ohm for 10 dB at 1.95 GHz
into the next stage and a rectifier} 340 -600 0 0 0.2 0.2 {}
T {matches r3} 700 -580 0 0 0.2 0.2 {}
T {followers, two a side
for low output impedance} 880 -300 0 0 0.2 0.2 {}
T {cascode of 16 units} 1260 90 0 0 0.2 0.2 {}
T {16 units, 0.4 mA follower sink} 1260 190 0 0 0.2 0.2 {}
N -400 -620 580 -620 {lab=VDD}
N 320 -620 320 -590 {lab=VDD}
N 580 -620 580 -590 {lab=VDD}
N 320 -530 320 -230 {lab=CA}
N 580 -530 580 -230 {lab=CB}
N 320 -440 1080 -440 {lab=CA}
N 580 -360 820 -360 {lab=CB}
N -400 -290 -200 -290 {lab=INP}
N -200 -230 -200 -200 {lab=BP}
N -200 -200 280 -200 {lab=BP}
N 40 -200 40 -160 {lab=BP}
N 40 -100 40 -60 {lab=VB}
N -400 -60 40 -60 {lab=VB}
N 40 -60 40 -30 {lab=VB}
N -400 0 -200 0 {lab=INN}
N -200 60 700 60 {lab=BN}
N 40 30 40 60 {lab=BN}
N 700 -200 700 60 {lab=BN}
N 620 -200 700 -200 {lab=BN}
N 320 -170 320 -140 {lab=TAIL}
N 580 -170 580 -140 {lab=TAIL}
N 320 -140 580 -140 {lab=TAIL}
N 450 -140 450 -60 {lab=TAIL}
N 320 -200 390 -200 {lab=VSS}
N 510 -200 580 -200 {lab=VSS}
N 860 -410 860 -390 {lab=VDD}
N 1120 -490 1120 -470 {lab=VDD}
N 860 -360 930 -360 {lab=VSS}
N 1120 -440 1190 -440 {lab=VSS}
N 860 -330 860 70 {lab=OUTP}
N 1120 -410 1120 70 {lab=OUTN}
N 860 -220 1400 -220 {lab=OUTP}
N 1120 -160 1400 -160 {lab=OUTN}
N -400 100 820 100 {lab=NC}
N -400 200 820 200 {lab=NB}
N 1060 100 1080 100 {lab=NC}
N 1060 200 1080 200 {lab=NB}
N 860 130 860 170 {lab=SP}
N 1120 130 1120 170 {lab=SN}
N 860 230 860 300 {lab=VSS}
N 1120 230 1120 300 {lab=VSS}
N -400 300 1120 300 {lab=VSS}
N 860 100 940 100 {lab=VSS}
N 860 200 940 200 {lab=VSS}
N 1120 100 1200 100 {lab=VSS}
N 1120 200 1200 200 {lab=VSS}
C {ipin.sym} -400 -290 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 0 0 0 {name=p2 lab=INN}
C {opin.sym} 1400 -220 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1400 -160 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 450 -60 0 0 {name=p5 lab=TAIL}
C {ipin.sym} -400 -60 0 0 {name=p6 lab=VB}
C {ipin.sym} -400 200 0 0 {name=p7 lab=NB}
C {ipin.sym} -400 100 0 0 {name=p8 lab=NC}
C {iopin.sym} -400 -620 2 0 {name=p9 lab=VDD}
C {iopin.sym} -400 300 2 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -260 0 0 {name=C1 model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {sg13g2_pr/cap_cmim.sym} -200 30 0 0 {name=C2 model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {sg13g2_pr/rsil.sym} 40 -130 0 1 {name=R1 model=rsil spiceprefix=X w=0.5u l=147u b=0 m=1 body=VSS}
C {sg13g2_pr/rsil.sym} 40 0 2 0 {name=R2 model=rsil spiceprefix=X w=0.5u l=147u b=0 m=1 body=VSS}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 1 {name=Q2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rsil.sym} 320 -560 0 1 {name=R3 model=rsil spiceprefix=X w=1u l=54.5u b=0 m=1 body=VSS}
C {sg13g2_pr/rsil.sym} 580 -560 0 0 {name=R4 model=rsil spiceprefix=X w=1u l=54.5u b=0 m=1 body=VSS}
C {sg13g2_pr/npn13G2.sym} 840 -360 0 0 {name=Q3[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1100 -440 0 0 {name=Q4[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=M1 l=0.45u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=M2 l=1u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M3 l=0.45u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=M4 l=1u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 390 -200 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} 510 -200 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 930 -360 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 1190 -440 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} 860 -410 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} 1120 -490 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 1060 100 0 0 {name=l7 lab=NC}
C {lab_pin.sym} 1060 200 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 940 100 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 940 200 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1200 100 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1200 200 2 0 {name=l12 lab=VSS}
C {lab_wire.sym} 200 -200 0 0 {name=l13 lab=BP}
C {lab_wire.sym} 300 60 0 0 {name=l14 lab=BN}
C {lab_wire.sym} 780 -440 0 0 {name=l15 lab=CA}
C {lab_wire.sym} 780 -360 0 0 {name=l16 lab=CB}
C {lab_wire.sym} 860 150 0 0 {name=l17 lab=SP}
C {lab_wire.sym} 1120 150 0 0 {name=l18 lab=SN}
