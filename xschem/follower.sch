v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -480 2 0 {name=p1 lab=VDD}
C {iopin.sym} 0 320 2 0 {name=p2 lab=VSS}
C {ipin.sym} 80 -180 0 0 {name=p3 lab=NC}
C {ipin.sym} 80 0 0 0 {name=p4 lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -400 0 1 {name=MB3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -180 0 0 {name=MB2 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 0 0 0 {name=MB1 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {pmos bias diode} 20 -350 0 0 0.2 0.2 {}
T {unit cascodes} 220 -130 0 0 0.2 0.2 {}
T {two units, 50 uA} 220 50 0 0 0.2 0.2 {}
N 200 -400 200 -430 {lab=VDD}
N 200 -430 200 -480 {lab=VDD}
N 200 -370 200 -320 {lab=pbias}
N 200 -320 200 -210 {lab=pbias}
N 200 -320 280 -320 {lab=pbias}
N 280 -320 280 -400 {lab=pbias}
N 240 -400 280 -400 {lab=pbias}
N 280 -400 400 -400 {lab=pbias}
N 400 -400 460 -400 {lab=pbias}
C {lab_wire.sym} 400 -400 0 0 {name=l5 lab=pbias}
N 80 -180 160 -180 {lab=NC}
N 80 0 160 0 {lab=NB}
N 200 -150 200 -90 {lab=bias_sink}
C {lab_wire.sym} 200 -90 0 0 {name=l6 lab=bias_sink}
N 200 -90 200 -30 {lab=bias_sink}
N 200 0 200 30 {lab=VSS}
N 200 30 200 320 {lab=VSS}
N 200 -180 205 -180 {lab=VSS}
N 205 -180 205 -185 {lab=VSS}
N 205 -185 270 -185 {lab=VSS}
C {lab_pin.sym} 270 -185 2 0 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -400 0 0 {name=MT l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {200 uA tail} 520 -460 0 0 0.2 0.2 {}
N 500 -400 500 -430 {lab=VDD}
N 500 -430 500 -480 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -280 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -280 0 1 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide pair, so the input
reaches 1.6 V at 3.0 V, and
200 uA, so the follower stays
well above the filter's f0} 420 -230 0 0 0.2 0.2 {}
C {ipin.sym} 300 -280 0 0 {name=p8 lab=INN}
N 300 -280 360 -280 {lab=INN}
C {ipin.sym} 700 -280 2 0 {name=p9 lab=INP}
N 640 -280 700 -280 {lab=INP}
N 400 -280 400 -310 {lab=tail}
N 400 -310 400 -330 {lab=tail}
N 400 -330 460 -330 {lab=tail}
C {lab_wire.sym} 460 -330 0 0 {name=l10 lab=tail}
N 460 -330 500 -330 {lab=tail}
N 500 -330 600 -330 {lab=tail}
N 600 -330 600 -310 {lab=tail}
N 600 -310 600 -280 {lab=tail}
N 500 -370 500 -330 {lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 1 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {short, so its
pole stays high} 420 60 0 0 0.2 0.2 {}
N 400 -250 400 -150 {lab=mirror}
C {lab_wire.sym} 400 -150 0 0 {name=l11 lab=mirror}
N 400 -150 400 -60 {lab=mirror}
N 400 -60 400 -30 {lab=mirror}
N 400 -60 480 -60 {lab=mirror}
N 480 -60 480 0 {lab=mirror}
N 440 0 480 0 {lab=mirror}
N 480 0 560 0 {lab=mirror}
N 400 0 400 30 {lab=VSS}
N 400 30 400 320 {lab=VSS}
N 600 0 600 30 {lab=VSS}
N 600 30 600 320 {lab=VSS}
N 600 -250 600 -220 {lab=stage1}
N 600 -220 650 -220 {lab=stage1}
N 650 -220 690 -220 {lab=stage1}
C {lab_wire.sym} 650 -220 0 1 {name=l12 lab=stage1}
N 600 -220 600 -30 {lab=stage1}
N 690 -220 1060 -220 {lab=stage1}
N 690 -220 690 40 {lab=stage1}
N 690 40 1130 40 {lab=stage1}
C {sg13g2_pr/rsil.sym} 1060 -190 0 0 {name=RZ model=rsil spiceprefix=X w=1u l=120u b=0 m=1 body=VSS}
C {sg13g2_pr/cap_cmim.sym} 1060 -100 0 0 {name=CC model=cap_cmim spiceprefix=X w=12u l=12u m=1}
T {nulling resistor, 0.84 kohm,
its zero above the crossing, so
no shelf of gain near 0 db} 880 -260 0 0 0.2 0.2 {}
T {miller cap, 0.22 pF, for 60 deg
at fast_cold and every level} 1080 -30 0 0 0.2 0.2 {}
N 1060 -160 1060 -145 {lab=comp}
C {lab_wire.sym} 1060 -145 0 0 {name=l13 lab=comp}
N 1060 -145 1060 -130 {lab=comp}
N 1060 -70 1060 -60 {lab=stage2}
N 1060 -60 1190 -60 {lab=stage2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 40 0 0 {name=M6 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 -400 0 0 {name=M7 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1110 -400 0 0 {name=l14 lab=pbias}
N 1110 -400 1150 -400 {lab=pbias}
N 1190 -400 1190 -430 {lab=VDD}
N 1190 -430 1190 -480 {lab=VDD}
T {400 uA load} 1215 -465 0 0 0.2 0.2 {}
T {four times XM3
at its density, 400 uA} 880 60 0 0 0.2 0.2 {}
N 1130 40 1150 40 {lab=stage1}
N 1190 40 1190 70 {lab=VSS}
N 1190 70 1190 320 {lab=VSS}
N 1190 -370 1190 -220 {lab=stage2}
N 1190 -220 1190 -60 {lab=stage2}
N 1190 -60 1190 10 {lab=stage2}
C {lab_wire.sym} 1230 -220 0 1 {name=l15 lab=stage2}
N 1190 -220 1230 -220 {lab=stage2}
N 1230 -220 1290 -220 {lab=stage2}
C {sg13g2_pr/npn13G2.sym} 1310 -220 0 0 {name=Q1[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -320 0 1 {name=MC l=0.45u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1330 -350 1330 -440 {lab=VDD}
N 1330 -440 1330 -480 {lab=VDD}
N 1330 -290 1330 -270 {lab=collector}
C {lab_wire.sym} 1330 -270 0 0 {name=l16 lab=collector}
N 1330 -270 1330 -250 {lab=collector}
N 1330 -220 1410 -220 {lab=VSS}
C {lab_pin.sym} 1410 -220 2 0 {name=l17 lab=VSS}
N 1330 -320 1330 -290 {lab=collector}
C {sg13g2_pr/isolbox.sym} 1330 -440 3 0 {name=D1 model=isolbox spiceprefix=X l=20u w=40u}
N 1270 -440 1270 -270 {lab=collector}
N 1270 -270 1330 -270 {lab=collector}
N 1390 -440 1420 -440 {lab=VSS}
C {lab_pin.sym} 1420 -440 2 0 {name=l18 lab=VSS}
T {four in parallel for
low output impedance} 1350 -170 0 0 0.2 0.2 {}
T {wide, in its own isolated
p-well with the body on the
collector, so no body effect
keeps vce up at 3.0 V} 1380 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1510 -400 0 0 {name=MG l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 -400 0 0 {name=l19 lab=pbias}
N 1450 -400 1490 -400 {lab=pbias}
N 1530 -400 1530 -430 {lab=VDD}
N 1530 -430 1530 -480 {lab=VDD}
T {25 uA into the gate chain} 1560 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1510 -180 0 0 {name=MD l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica of XMC density} 1560 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1510 -60 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
T {sets vce near one vbe} 1560 -20 0 0 0.2 0.2 {}
N 1530 -370 1530 -340 {lab=cascode_gate}
N 1530 -340 1530 -320 {lab=cascode_gate}
C {lab_wire.sym} 1530 -340 0 0 {name=l20 lab=cascode_gate}
N 1370 -320 1530 -320 {lab=cascode_gate}
N 1530 -320 1530 -240 {lab=cascode_gate}
N 1530 -240 1530 -210 {lab=cascode_gate}
N 1530 -240 1470 -240 {lab=cascode_gate}
N 1470 -240 1470 -180 {lab=cascode_gate}
N 1470 -180 1490 -180 {lab=cascode_gate}
N 1530 -150 1530 -120 {lab=shift}
N 1530 -120 1530 -90 {lab=shift}
C {lab_wire.sym} 1530 -120 0 0 {name=l21 lab=shift}
N 1530 -120 1470 -120 {lab=shift}
N 1470 -120 1470 -60 {lab=shift}
N 1470 -60 1490 -60 {lab=shift}
N 1530 -180 1535 -180 {lab=VSS}
N 1535 -180 1535 -185 {lab=VSS}
N 1535 -185 1610 -185 {lab=VSS}
C {lab_pin.sym} 1610 -185 2 0 {name=l22 lab=VSS}
N 1530 -60 1590 -60 {lab=VSS}
C {lab_pin.sym} 1590 -60 2 0 {name=l23 lab=VSS}
N 1330 -190 1330 20 {lab=OUT}
N 1330 20 1430 20 {lab=OUT}
N 1430 20 1530 20 {lab=OUT}
N 1530 20 1530 -30 {lab=OUT}
N 1530 20 1680 20 {lab=OUT}
N 1680 20 1730 20 {lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 -100 0 0 {name=CB model=cap_cmim spiceprefix=X w=25u l=25u m=1}
N 1530 -240 1680 -240 {lab=cascode_gate}
N 1680 -240 1680 -130 {lab=cascode_gate}
N 1680 -70 1680 20 {lab=OUT}
T {carries fast output steps to the
cascode gate, which 25 uA cannot
slew, so the output device does
not saturate on the rise} 1700 -230 0 0 0.2 0.2 {}
C {opin.sym} 1730 20 0 0 {name=p24 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 110 0 0 {name=MK2 l=0.45u w=2u ng=1 m=60 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 230 0 0 {name=MK1 l=1u w=2u ng=1 m=60 model=sg13_hv_nmos spiceprefix=X}
N 1430 20 1430 80 {lab=OUT}
C {lab_pin.sym} 1370 110 0 0 {name=l25 lab=NC}
N 1370 110 1390 110 {lab=NC}
C {lab_pin.sym} 1370 230 0 0 {name=l26 lab=NB}
N 1370 230 1390 230 {lab=NB}
N 1430 140 1430 170 {lab=sink}
C {lab_wire.sym} 1430 170 0 0 {name=l27 lab=sink}
N 1430 170 1430 200 {lab=sink}
N 1430 230 1430 260 {lab=VSS}
N 1430 260 1430 320 {lab=VSS}
N 1430 110 1435 110 {lab=VSS}
N 1435 110 1435 105 {lab=VSS}
N 1435 105 1510 105 {lab=VSS}
C {lab_pin.sym} 1510 105 2 0 {name=l28 lab=VSS}
T {unit cascodes} 1460 170 0 0 0.2 0.2 {}
T {60 units, 1.5 mA} 1460 280 0 0 0.2 0.2 {}
N 0 -480 200 -480 {lab=VDD}
N 200 -480 500 -480 {lab=VDD}
N 500 -480 1190 -480 {lab=VDD}
N 1190 -480 1330 -480 {lab=VDD}
N 1330 -480 1530 -480 {lab=VDD}
N 0 320 200 320 {lab=VSS}
N 200 320 400 320 {lab=VSS}
N 400 320 600 320 {lab=VSS}
N 600 320 1190 320 {lab=VSS}
N 1190 320 1430 320 {lab=VSS}
