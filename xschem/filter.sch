v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=SUM}
C {opin.sym} -400 -170 0 0 {name=p2 lab=FIN}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 40 0 0 0 {name=R2 model=rppd spiceprefix=X w=2u l=11u b=0 m=1 body=VSS}
N 40 -30 40 -50 {lab=SUM}
C {lab_pin.sym} 40 -50 1 0 {name=lR2_12 lab=SUM}
N 40 30 40 50 {lab=FIN}
C {lab_pin.sym} 40 50 3 0 {name=lR2_14 lab=FIN}
T {R2, 1.5 kohm} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C2 model=cap_cmim spiceprefix=X w=15.5u l=15.5u m=1}
N 560 -30 560 -50 {lab=FIN}
C {lab_pin.sym} 560 -50 1 0 {name=lC2_18 lab=FIN}
N 560 30 560 50 {lab=VSS}
C {lab_pin.sym} 560 50 3 0 {name=lC2_20 lab=VSS}
T {C2, 0.36 pF plus the follower input} 630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=22u l=22u m=1}
N 1080 -30 1080 -50 {lab=SUM}
C {lab_pin.sym} 1080 -50 1 0 {name=lC1_24 lab=SUM}
N 1080 30 1080 50 {lab=VOUT}
C {lab_pin.sym} 1080 50 3 0 {name=lC1_26 lab=VOUT}
T {C1, 0.73 pF plus 0.3 pF on SUM} 1150 -45 0 0 0.2 0.2 {}
