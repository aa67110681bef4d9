v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -420 2 0 {name=p1 lab=VDD}
C {iopin.sym} 0 260 2 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -320 0 0 {name=MSP l=0.75u w=486u ng=54 m=1 model=sg13_hv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -320 0 0 {name=MB3 l=1u w=6.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -180 0 0 {name=MB2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MB1 l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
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
N 360 30 360 260 {lab=VSS}
N 360 -180 365 -180 {lab=VSS}
N 365 -180 365 -185 {lab=VSS}
N 365 -185 430 -185 {lab=VSS}
C {lab_pin.sym} 430 -185 2 0 {name=l8 lab=VSS}
T {vsg about 1.65 V, keeps XMS1
out of triode at 1.8 mA} 300 -490 0 0 0.2 0.2 {}
T {four unit cascodes} 380 -120 0 0 0.2 0.2 {}
T {four unit sinks, 100 uA} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -320 0 1 {name=MS1 l=0.75u w=486u ng=54 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -180 0 0 {name=MS3 l=0.5u w=324u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -320 0 0 {name=MS2 l=0.75u w=486u ng=54 m=1 model=sg13_hv_pmos spiceprefix=X}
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
T {wide, keeps SUMIN within 1 V of VDD at 1.5 mA,
l of 0.75 um at the same w/l cuts the fold error by a third} 600 -405 0 0 0.2 0.2 {}
T {1:1 with XMS1} 920 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 1 {name=MNC[4:1] l=0.5u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 100 0 1 {name=MN[4:1] l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 0 870 0 {lab=VSS}
C {lab_pin.sym} 870 0 0 0 {name=l30 lab=VSS}
N 900 30 900 70 {}
N 900 100 900 130 {lab=VSS}
N 940 0 970 0 {lab=sink_bias}
C {lab_pin.sym} 970 0 2 0 {name=l31 lab=sink_bias}
N 940 100 970 100 {lab=replica_sink}
C {lab_pin.sym} 970 100 2 0 {name=l32 lab=replica_sink}
T {the sinks take the idle current off
the fold output, where their cascodes
have volts of headroom, because SUM
idles near 0.2 V} 640 110 0 0 0.2 0.2 {}
N 900 -150 900 -100 {lab=SUM}
N 900 -100 900 -60 {lab=SUM}
N 900 -30 1060 -30 {lab=fold_out}
N 1060 -30 1060 -250 {lab=fold_out}
N 1060 -250 900 -250 {lab=fold_out}
N 900 -100 980 -100 {lab=SUM}
C {opin.sym} 980 -100 0 0 {name=p15 lab=SUM}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=RS model=rsil spiceprefix=X w=2u l=287u b=0 m=1 body=VSS}
N 900 -60 600 -60 {lab=SUM}
N 600 -60 600 -30 {lab=SUM}
N 600 30 600 260 {lab=VSS}
N 900 130 900 260 {lab=VSS}
T {wide-swing cascode,
as wide as XMS1} 590 -140 0 0 0.2 0.2 {}
T {matched to XMS3} 910 -150 0 0 0.2 0.2 {}
T {four units: two idle currents stay
on SUM, so VOUT at -55 dBm is above
the follower's 0.4 V floor} 930 140 0 0 0.2 0.2 {}
T {rsum, 1 kohm, wide
for the 1.8 mA peak} 615 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -320 0 1 {name=MR1 l=0.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -180 0 0 {name=MR3 l=0.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -320 0 0 {name=MR2 l=0.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -180 0 1 {name=MR4 l=0.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 1 {name=MNC0 l=0.5u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 100 0 0 {name=MN0 l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2060 0 2030 0 {lab=VSS}
C {lab_pin.sym} 2030 0 0 0 {name=l33 lab=VSS}
N 2100 0 2130 0 {lab=sink_bias}
C {lab_pin.sym} 2130 0 2 0 {name=l34 lab=sink_bias}
N 2060 30 2060 70 {}
N 2060 100 2060 130 {lab=VSS}
N 1980 100 2020 100 {lab=replica_sink}
C {lab_pin.sym} 1680 -180 0 0 {name=l16 lab=cascode_bias}
N 1680 -180 1700 -180 {lab=cascode_bias}
N 2100 -180 2120 -180 {lab=cascode_bias}
C {lab_pin.sym} 2120 -180 2 0 {name=l17 lab=cascode_bias}
N 1740 -320 1740 -350 {lab=VDD}
N 1740 -350 1740 -420 {lab=VDD}
N 2060 -320 2060 -350 {lab=VDD}
N 2060 -350 2060 -420 {lab=VDD}
N 1740 -290 1740 -250 {lab=replica_in}
C {lab_wire.sym} 1740 -250 0 0 {name=l18 lab=replica_in}
N 1740 -250 1740 -210 {lab=replica_in}
N 2060 -290 2060 -250 {lab=replica_out}
C {lab_wire.sym} 2060 -250 0 1 {name=l19 lab=replica_out}
N 2060 -250 2060 -210 {lab=replica_out}
N 1780 -320 1900 -320 {lab=REPIN}
N 1900 -320 2020 -320 {lab=REPIN}
C {ipin.sym} 1660 -100 0 0 {name=p20 lab=REPIN}
N 1660 -100 1740 -100 {lab=REPIN}
N 1740 -100 1740 -150 {lab=REPIN}
N 1740 -100 1900 -100 {lab=REPIN}
N 1900 -100 1900 -320 {lab=REPIN}
N 1740 -180 1745 -180 {lab=VDD}
N 1745 -180 1745 -185 {lab=VDD}
N 1745 -185 1820 -185 {lab=VDD}
C {lab_pin.sym} 1820 -185 2 0 {name=l21 lab=VDD}
N 2060 -180 2055 -180 {lab=VDD}
N 2055 -180 2055 -185 {lab=VDD}
N 2055 -185 1980 -185 {lab=VDD}
C {lab_pin.sym} 1980 -185 0 0 {name=l22 lab=VDD}
N 2060 -150 2060 -60 {lab=replica_sink}
N 2060 -60 2060 -30 {lab=replica_sink}
N 2060 -60 1980 -60 {lab=replica_sink}
N 1980 -60 1980 40 {lab=replica_sink}
C {lab_wire.sym} 1980 40 0 0 {name=l40 lab=replica_sink}
N 1980 40 1980 100 {lab=replica_sink}
N 2060 130 2060 260 {lab=VSS}
T {one sixth of XMS1, same vsg at idle} 1760 -405 0 0 0.2 0.2 {}
T {1:1 with XMR1} 2080 -380 0 0 0.2 0.2 {}
T {one sixth of XMS3} 1750 -140 0 0 0.2 0.2 {}
T {matched to XMR3} 2070 -150 0 0 0.2 0.2 {}
T {long l, matched to the six
sinks, vov low for 0.4 V} 2080 140 0 0 0.2 0.2 {}
N 0 -420 120 -420 {lab=VDD}
N 120 -420 360 -420 {lab=VDD}
N 360 -420 580 -420 {lab=VDD}
N 580 -420 900 -420 {lab=VDD}
N 900 -420 1740 -420 {lab=VDD}
N 1740 -420 2060 -420 {lab=VDD}
N 0 260 360 260 {lab=VSS}
N 360 260 600 260 {lab=VSS}
N 600 260 900 260 {lab=VSS}
N 900 260 2060 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1080 -300 0 1 {name=CCB model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 1080 -330 1080 -420 {lab=VDD}
N 1080 -270 1080 -230 {lab=cascode_bias}
C {lab_pin.sym} 1080 -230 0 0 {name=l41 lab=cascode_bias}
T {holds cascode_bias against
kicks from the fold cascodes} 980 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -320 0 1 {name=MBD l=1u w=6.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -320 0 0 {name=MBP l=1u w=6.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -350 1220 -420 {lab=VDD}
N 1220 -320 1220 -350 {lab=VDD}
N 1340 -350 1340 -420 {lab=VDD}
N 1340 -320 1340 -350 {lab=VDD}
N 1260 -320 1300 -320 {}
N 1220 -290 1220 -260 {}
N 1220 -260 1280 -260 {}
N 1280 -260 1280 -320 {}
N 1220 -260 1220 -210 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -180 0 0 {name=MBN2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -60 0 0 {name=MBN1 l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1150 -180 1180 -180 {lab=NC}
C {lab_pin.sym} 1150 -180 0 0 {name=l35 lab=NC}
N 1150 -60 1180 -60 {lab=NB}
C {lab_pin.sym} 1150 -60 0 0 {name=l36 lab=NB}
N 1220 -150 1220 -90 {}
N 1220 -180 1250 -180 {lab=VSS}
C {lab_pin.sym} 1250 -180 2 0 {name=l37 lab=VSS}
N 1220 -60 1220 -30 {lab=VSS}
N 1220 -30 1220 260 {lab=VSS}
N 1340 -290 1340 -10 {lab=sink_bias}
C {lab_pin.sym} 1340 -120 2 0 {name=l38 lab=sink_bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 60 0 0 {name=MCT l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 150 0 0 {name=MCB l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1340 -10 1340 30 {lab=sink_bias}
N 1340 90 1340 120 {}
N 1340 60 1370 60 {lab=VSS}
C {lab_pin.sym} 1370 60 2 0 {name=l39 lab=VSS}
N 1340 150 1340 180 {lab=VSS}
N 1340 180 1340 260 {lab=VSS}
N 1300 60 1280 60 {lab=sink_bias}
N 1280 60 1280 150 {lab=sink_bias}
N 1280 150 1300 150 {lab=sink_bias}
N 1280 60 1280 -10 {lab=sink_bias}
N 1280 -10 1340 -10 {lab=sink_bias}
C {sg13g2_pr/cap_cmim.sym} 1460 100 0 1 {name=CSK model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 1340 -10 1460 -10 {lab=sink_bias}
N 1460 -10 1460 70 {lab=sink_bias}
N 1460 130 1460 260 {lab=VSS}
T {100 uA from the nb line} 1100 0 0 0 0.2 0.2 {}
T {diode over a triode device, sets
the sinks' vds near 0.4 V, about
twice their saturation voltage} 1360 190 0 0 0.2 0.2 {}
T {quiet gate line} 1480 110 0 0 0.2 0.2 {}
