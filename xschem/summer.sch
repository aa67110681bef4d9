v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -420 2 0 {name=p1 lab=VDD}
C {iopin.sym} 0 180 2 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -320 0 0 {name=MSP l=0.5u w=162u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=SPARE}
N 80 -320 60 -320 {lab=SPARE}
N 60 -320 60 -240 {lab=SPARE}
N 0 -240 60 -240 {lab=SPARE}
N 60 -240 120 -240 {lab=SPARE}
N 120 -240 120 -290 {lab=SPARE}
N 120 -320 120 -350 {lab=VDD}
N 120 -350 120 -420 {lab=VDD}
T {matched to XMS1 for
the spare collectors} 20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -320 0 0 {name=MB3 l=1u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -180 0 0 {name=MB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} 260 -180 0 0 {name=p4 lab=NC}
C {ipin.sym} 260 0 0 0 {name=p5 lab=NB}
N 260 -180 320 -180 {lab=NC}
N 260 0 320 0 {lab=NB}
N 360 -320 360 -350 {lab=VDD}
N 360 -350 360 -420 {lab=VDD}
N 320 -320 300 -320 {lab=cascode_bias}
N 300 -320 300 -240 {lab=cascode_bias}
N 300 -240 360 -240 {lab=cascode_bias}
N 360 -290 360 -240 {lab=cascode_bias}
N 360 -240 360 -210 {lab=cascode_bias}
N 360 -240 500 -240 {lab=cascode_bias}
N 500 -240 500 -210 {lab=cascode_bias}
C {lab_wire.sym} 500 -210 0 0 {name=l6 lab=cascode_bias}
N 500 -210 500 -180 {lab=cascode_bias}
N 360 -150 360 -90 {lab=bias_sink}
C {lab_wire.sym} 360 -90 0 0 {name=l7 lab=bias_sink}
N 360 -90 360 -30 {lab=bias_sink}
N 360 0 360 30 {lab=VSS}
N 360 30 360 180 {lab=VSS}
N 360 -180 365 -180 {lab=VSS}
N 365 -180 365 -185 {lab=VSS}
N 365 -185 430 -185 {lab=VSS}
C {lab_pin.sym} 430 -185 2 0 {name=l8 lab=VSS}
T {vsg about 1.65 V, keeps XMS1
out of triode at 1.8 mA} 380 -380 0 0 0.2 0.2 {}
T {unit cascode} 380 -120 0 0 0.2 0.2 {}
T {unit sink, 25 uA} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -320 0 1 {name=MS1 l=0.5u w=162u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -180 0 0 {name=MS3 l=0.5u w=324u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -320 0 0 {name=MS2 l=0.5u w=162u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -180 0 1 {name=MS4 l=0.5u w=324u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 -180 540 -180 {lab=cascode_bias}
N 580 -320 580 -350 {lab=VDD}
N 580 -350 580 -420 {lab=VDD}
N 900 -320 900 -350 {lab=VDD}
N 900 -350 900 -420 {lab=VDD}
N 580 -290 580 -250 {lab=fold_in}
C {lab_wire.sym} 580 -250 0 0 {name=l9 lab=fold_in}
N 580 -250 580 -210 {lab=fold_in}
N 900 -290 900 -250 {lab=fold_out}
C {lab_wire.sym} 900 -250 0 1 {name=l10 lab=fold_out}
N 900 -250 900 -210 {lab=fold_out}
N 620 -320 740 -320 {lab=SUMIN}
N 740 -320 860 -320 {lab=SUMIN}
C {ipin.sym} 480 -100 0 0 {name=p11 lab=SUMIN}
N 480 -100 580 -100 {lab=SUMIN}
N 580 -100 580 -150 {lab=SUMIN}
N 580 -100 740 -100 {lab=SUMIN}
N 740 -100 740 -320 {lab=SUMIN}
N 580 -180 585 -180 {lab=VDD}
N 585 -180 585 -185 {lab=VDD}
N 585 -185 660 -185 {lab=VDD}
C {lab_pin.sym} 660 -185 2 0 {name=l12 lab=VDD}
N 900 -180 895 -180 {lab=VDD}
N 895 -180 895 -185 {lab=VDD}
N 895 -185 820 -185 {lab=VDD}
C {lab_pin.sym} 820 -185 0 0 {name=l13 lab=VDD}
N 940 -180 960 -180 {lab=cascode_bias}
C {lab_pin.sym} 960 -180 2 0 {name=l14 lab=cascode_bias}
T {sets SUMIN near VDD - 1.1 V at 1 mA} 600 -405 0 0 0.2 0.2 {}
T {1:1 with XMS1} 920 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 1 {name=MN[6:1] l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 -150 900 -100 {lab=SUM}
N 900 -100 900 -60 {lab=SUM}
N 900 -60 900 -30 {lab=SUM}
N 900 -100 980 -100 {lab=SUM}
C {opin.sym} 980 -100 0 0 {name=p15 lab=SUM}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=RS model=rsil spiceprefix=X w=2u l=287u b=0 m=1 body=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
N 900 -60 600 -60 {lab=SUM}
N 600 -60 500 -60 {lab=SUM}
N 500 -60 500 -30 {lab=SUM}
N 600 -60 600 -30 {lab=SUM}
N 600 30 600 180 {lab=VSS}
N 500 30 500 180 {lab=VSS}
N 900 0 900 30 {lab=VSS}
N 900 30 900 180 {lab=VSS}
T {wide-swing cascode,
twice XMS1 for low vsg} 590 -140 0 0 0.2 0.2 {}
T {matched to XMS3} 910 -150 0 0 0.2 0.2 {}
T {six units, one
per rectifier} 930 40 0 0 0.2 0.2 {}
T {rsum, 1 kohm, wide
for the 1.8 mA peak} 615 55 0 0 0.2 0.2 {}
T {wire to
the filter} 515 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -320 0 1 {name=MR1 l=0.5u w=27u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -180 0 0 {name=MR3 l=0.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -320 0 0 {name=MR2 l=0.5u w=27u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -180 0 1 {name=MR4 l=0.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 0 0 0 {name=MN0 l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -180 0 0 {name=l16 lab=cascode_bias}
N 1280 -180 1300 -180 {lab=cascode_bias}
N 1700 -180 1720 -180 {lab=cascode_bias}
C {lab_pin.sym} 1720 -180 2 0 {name=l17 lab=cascode_bias}
N 1340 -320 1340 -350 {lab=VDD}
N 1340 -350 1340 -420 {lab=VDD}
N 1660 -320 1660 -350 {lab=VDD}
N 1660 -350 1660 -420 {lab=VDD}
N 1340 -290 1340 -250 {lab=replica_in}
C {lab_wire.sym} 1340 -250 0 0 {name=l18 lab=replica_in}
N 1340 -250 1340 -210 {lab=replica_in}
N 1660 -290 1660 -250 {lab=replica_out}
C {lab_wire.sym} 1660 -250 0 1 {name=l19 lab=replica_out}
N 1660 -250 1660 -210 {lab=replica_out}
N 1380 -320 1500 -320 {lab=REPIN}
N 1500 -320 1620 -320 {lab=REPIN}
C {ipin.sym} 1260 -100 0 0 {name=p20 lab=REPIN}
N 1260 -100 1340 -100 {lab=REPIN}
N 1340 -100 1340 -150 {lab=REPIN}
N 1340 -100 1500 -100 {lab=REPIN}
N 1500 -100 1500 -320 {lab=REPIN}
N 1340 -180 1345 -180 {lab=VDD}
N 1345 -180 1345 -185 {lab=VDD}
N 1345 -185 1420 -185 {lab=VDD}
C {lab_pin.sym} 1420 -185 2 0 {name=l21 lab=VDD}
N 1660 -180 1655 -180 {lab=VDD}
N 1655 -180 1655 -185 {lab=VDD}
N 1655 -185 1580 -185 {lab=VDD}
C {lab_pin.sym} 1580 -185 0 0 {name=l22 lab=VDD}
N 1660 -150 1660 -60 {lab=replica_sink}
N 1660 -60 1660 -30 {lab=replica_sink}
N 1660 -60 1580 -60 {lab=replica_sink}
N 1580 -60 1580 0 {lab=replica_sink}
N 940 0 1100 0 {lab=replica_sink}
C {lab_wire.sym} 1100 0 0 0 {name=l23 lab=replica_sink}
N 1100 0 1580 0 {lab=replica_sink}
N 1580 0 1620 0 {lab=replica_sink}
N 1660 0 1660 30 {lab=VSS}
N 1660 30 1660 180 {lab=VSS}
T {one sixth of XMS1, same vsg at idle} 1360 -405 0 0 0.2 0.2 {}
T {1:1 with XMR1} 1680 -380 0 0 0.2 0.2 {}
T {one sixth of XMS3} 1350 -140 0 0 0.2 0.2 {}
T {matched to XMR3} 1670 -150 0 0 0.2 0.2 {}
T {long l against the swing of SUM,
vov low enough for 0.4 V} 1680 50 0 0 0.2 0.2 {}
N 0 -420 120 -420 {lab=VDD}
N 120 -420 360 -420 {lab=VDD}
N 360 -420 580 -420 {lab=VDD}
N 580 -420 900 -420 {lab=VDD}
N 900 -420 1340 -420 {lab=VDD}
N 1340 -420 1660 -420 {lab=VDD}
N 0 180 360 180 {lab=VSS}
N 360 180 500 180 {lab=VSS}
N 500 180 600 180 {lab=VSS}
N 600 180 900 180 {lab=VSS}
N 900 180 1660 180 {lab=VSS}
