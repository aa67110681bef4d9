v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.69 kohm} 140 35 0 0 0.2 0.2 {}
T {0.60 pF plus the follower input} 280 140 0 0 0.2 0.2 {}
T {0.44 pF plus 0.3 pF on SUM} -230 -100 0 0 0.2 0.2 {}
T {sallen-key with rsum as its first resistor. c1 small
against c2, so that the follower's lag at slow_hot
leaves the step without overshoot} -200 -280 0 0 0.2 0.2 {}
N -200 0 120 0 {lab=SUM}
N 120 0 120 20 {lab=SUM}
N 120 80 120 100 {lab=FIN}
N 120 100 400 100 {lab=FIN}
N 260 100 260 130 {lab=FIN}
N 260 190 260 260 {lab=VSS}
N 260 260 400 260 {lab=VSS}
N 0 -60 0 0 {lab=SUM}
N 0 -200 0 -120 {lab=VOUT}
N 0 -200 400 -200 {lab=VOUT}
C {ipin.sym} -200 0 0 0 {name=p1 lab=SUM}
C {opin.sym} 400 100 0 0 {name=p2 lab=FIN}
C {iopin.sym} 400 -200 0 0 {name=p3 lab=VOUT}
C {iopin.sym} 400 260 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 120 50 0 1 {name=R2 model=rppd spiceprefix=X w=2u l=5u b=0 m=1 body=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 160 0 1 {name=C2 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -90 2 0 {name=C1 model=cap_cmim spiceprefix=X w=17u l=17u m=1}
