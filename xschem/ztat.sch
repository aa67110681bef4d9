v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -300 2 0 {name=p1 lab=VDD}
C {iopin.sym} 0 220 2 0 {name=p2 lab=VSS}
C {ipin.sym} 80 0 0 0 {name=p3 lab=FB}
C {ipin.sym} 80 110 0 0 {name=p4 lab=NB}
C {ipin.sym} 80 170 0 0 {name=p5 lab=NC}
T {unused} 90 163 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -220 0 1 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -220 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode load on the feedback
side, four times the area
of one unit for the offset} 20 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 1 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide pair near threshold keeps
0.4 V on the tail under a 1.2 V input,
l of 2 um so vz errs 0.13 %} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 110 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit, no cascode
for lack of headroom} 400 100 0 0 0.2 0.2 {}
C {ipin.sym} 600 0 2 0 {name=p6 lab=VBG}
N 560 0 600 0 {lab=VBG}
N 80 0 140 0 {lab=FB}
N 80 110 300 110 {lab=NB}
N 180 -220 180 -250 {lab=VDD}
N 520 -220 520 -250 {lab=VDD}
N 180 -250 180 -300 {lab=VDD}
N 520 -250 520 -300 {lab=VDD}
N 220 -220 260 -220 {lab=mirror}
N 260 -220 480 -220 {lab=mirror}
N 260 -220 260 -160 {lab=mirror}
N 260 -160 180 -160 {lab=mirror}
N 180 -190 180 -160 {lab=mirror}
N 180 -160 180 -100 {lab=mirror}
C {lab_wire.sym} 180 -100 0 0 {name=l7 lab=mirror}
N 180 -100 180 -30 {lab=mirror}
N 520 -190 520 -130 {lab=gate}
N 520 -130 520 -30 {lab=gate}
N 180 30 180 60 {lab=tail}
N 180 60 260 60 {lab=tail}
C {lab_wire.sym} 260 60 0 0 {name=l8 lab=tail}
N 260 60 340 60 {lab=tail}
N 340 60 520 60 {lab=tail}
N 520 60 520 30 {lab=tail}
N 340 60 340 80 {lab=tail}
N 340 110 340 140 {lab=VSS}
N 340 140 340 220 {lab=VSS}
N 180 0 185 0 {lab=VSS}
N 185 0 185 -5 {lab=VSS}
N 185 -5 250 -5 {lab=VSS}
C {lab_pin.sym} 250 -5 2 0 {name=l9 lab=VSS}
N 520 0 515 0 {lab=VSS}
N 515 0 515 -5 {lab=VSS}
N 515 -5 450 -5 {lab=VSS}
C {lab_pin.sym} 450 -5 0 0 {name=l10 lab=VSS}
N 520 -130 580 -130 {lab=gate}
C {lab_wire.sym} 580 -130 0 0 {name=l11 lab=gate}
N 580 -130 680 -130 {lab=gate}
C {sg13g2_pr/cap_cmim.sym} 680 -190 2 0 {name=CC model=cap_cmim spiceprefix=X w=25u l=25u m=1}
N 680 -160 680 -130 {lab=gate}
N 680 -220 680 -300 {lab=VDD}
T {dominant pole
at the pass gate} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -220 0 0 {name=MPZ l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 -130 1060 -130 {lab=gate}
N 1060 -130 1060 -220 {lab=gate}
N 1060 -220 1080 -220 {lab=gate}
N 1120 -220 1120 -250 {lab=VDD}
N 1120 -250 1120 -300 {lab=VDD}
T {pass device, 0.2 mA, l of 2 um
halves the mirror error} 1140 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1120 60 0 0 {name=RZ model=rsil spiceprefix=X w=1u l=864u b=0 m=1 body=VSS}
T {0.2 mA at 1.2 V} 1140 110 0 0 0.2 0.2 {}
N 1120 -190 1120 -80 {lab=VZ}
N 1120 -80 1120 30 {lab=VZ}
N 1120 -80 1180 -80 {lab=VZ}
C {opin.sym} 1180 -80 0 0 {name=p12 lab=VZ}
N 1120 90 1120 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -220 0 0 {name=MPZ3 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -220 0 0 {name=l13 lab=gate}
N 1280 -220 1320 -220 {lab=gate}
N 1360 -220 1360 -250 {lab=VDD}
N 1360 -250 1360 -300 {lab=VDD}
T {6 uA for the
cascode gate} 1370 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 60 0 0 {name=MZCD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {zc about 0.25 V over
the sinks' need} 1370 110 0 0 0.2 0.2 {}
N 1360 -190 1360 -100 {lab=ZC}
N 1360 -100 1360 -60 {lab=ZC}
N 1360 -60 1360 -10 {lab=ZC}
N 1360 -10 1360 30 {lab=ZC}
N 1360 -10 1300 -10 {lab=ZC}
N 1300 -10 1300 60 {lab=ZC}
N 1300 60 1320 60 {lab=ZC}
N 1360 60 1360 90 {lab=VSS}
N 1360 90 1360 220 {lab=VSS}
N 1360 -100 1420 -100 {lab=ZC}
C {opin.sym} 1420 -100 0 0 {name=p14 lab=ZC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -220 0 0 {name=MPZ2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -220 0 0 {name=l15 lab=gate}
N 1520 -220 1560 -220 {lab=gate}
N 1600 -220 1600 -250 {lab=VDD}
N 1600 -250 1600 -300 {lab=VDD}
T {half the pass current,
100 uA, l as mpz's} 1620 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -60 0 0 {name=MZC l=0.45u w=50u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 -60 1560 -60 {lab=ZC}
T {100 dac lsb cascodes} 1620 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 60 0 1 {name=MZB l=8u w=200u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
T {100 dac lsb sinks of 1 uA,
l of 8 um for matching} 1660 100 0 0 0.2 0.2 {}
N 1600 -190 1600 -140 {lab=ZB}
N 1600 -140 1600 -90 {lab=ZB}
N 1600 -30 1600 0 {lab=zbs}
C {lab_wire.sym} 1600 0 0 0 {name=l16 lab=zbs}
N 1600 0 1600 30 {lab=zbs}
N 1600 -140 1780 -140 {lab=ZB}
N 1780 -140 1780 60 {lab=ZB}
N 1780 60 1640 60 {lab=ZB}
N 1780 -140 1840 -140 {lab=ZB}
C {opin.sym} 1840 -140 0 0 {name=p17 lab=ZB}
N 1600 60 1600 90 {lab=VSS}
N 1600 90 1600 220 {lab=VSS}
N 1600 -60 1605 -60 {lab=VSS}
N 1605 -60 1605 -65 {lab=VSS}
N 1605 -65 1670 -65 {lab=VSS}
C {lab_pin.sym} 1670 -65 2 0 {name=l18 lab=VSS}
N 0 -300 180 -300 {lab=VDD}
N 180 -300 520 -300 {lab=VDD}
N 520 -300 680 -300 {lab=VDD}
N 680 -300 1120 -300 {lab=VDD}
N 1120 -300 1360 -300 {lab=VDD}
N 1360 -300 1600 -300 {lab=VDD}
N 0 220 340 220 {lab=VSS}
N 340 220 1120 220 {lab=VSS}
N 1120 220 1360 220 {lab=VSS}
N 1360 220 1600 220 {lab=VSS}
