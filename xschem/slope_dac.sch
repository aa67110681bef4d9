v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -500 2 0 {name=p1 lab=VDD}
C {iopin.sym} 0 220 2 0 {name=p2 lab=VSS}
C {ipin.sym} 100 -180 0 0 {name=p3 lab=D4}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=I4P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=I4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -240 0 0 {name=B4P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 -120 0 0 {name=B4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 -180 160 -180 {lab=D4}
N 180 -240 160 -240 {lab=D4}
N 160 -240 160 -180 {lab=D4}
N 160 -180 160 -120 {lab=D4}
N 160 -120 180 -120 {lab=D4}
N 220 -210 220 -180 {lab=d4n}
N 220 -180 220 -150 {lab=d4n}
N 220 -180 280 -180 {lab=d4n}
C {lab_wire.sym} 280 -180 0 0 {name=l4 lab=d4n}
N 280 -180 310 -180 {lab=d4n}
N 330 -240 310 -240 {lab=d4n}
N 310 -240 310 -180 {lab=d4n}
N 310 -180 310 -120 {lab=d4n}
N 310 -120 330 -120 {lab=d4n}
N 370 -210 370 -180 {lab=b4}
N 370 -180 370 -150 {lab=b4}
N 220 -240 220 -270 {lab=VDD}
N 220 -270 220 -290 {lab=VDD}
N 220 -290 370 -290 {lab=VDD}
N 370 -290 370 -270 {lab=VDD}
N 370 -270 370 -240 {lab=VDD}
C {lab_pin.sym} 220 -290 0 0 {name=l5 lab=VDD}
N 220 -120 220 -90 {lab=VSS}
N 220 -90 220 220 {lab=VSS}
N 370 -120 370 -90 {lab=VSS}
N 370 -90 370 220 {lab=VSS}
T {code buffer} 240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -180 0 0 {name=S4S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -20 0 0 {name=S4C l=0.45u w=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 110 0 0 {name=S4B l=8u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 370 -180 430 -180 {lab=b4}
C {lab_wire.sym} 430 -180 0 0 {name=l6 lab=b4}
N 430 -180 480 -180 {lab=b4}
N 520 -210 520 -330 {lab=sum}
N 520 -150 520 -100 {lab=s4c}
C {lab_wire.sym} 520 -100 0 0 {name=l7 lab=s4c}
N 520 -100 520 -50 {lab=s4c}
N 520 10 520 60 {lab=s4b}
C {lab_wire.sym} 520 60 0 0 {name=l8 lab=s4b}
N 520 60 520 80 {lab=s4b}
N 520 110 520 140 {lab=VSS}
N 520 140 520 220 {lab=VSS}
C {ipin.sym} 460 -20 0 0 {name=p9 lab=ZC}
C {ipin.sym} 460 110 0 0 {name=p10 lab=ZB}
N 460 -20 480 -20 {lab=ZC}
N 460 110 480 110 {lab=ZB}
N 520 -180 525 -180 {lab=VSS}
N 525 -180 525 -185 {lab=VSS}
N 525 -185 610 -185 {lab=VSS}
C {lab_pin.sym} 610 -185 2 0 {name=l11 lab=VSS}
N 520 -20 525 -20 {lab=VSS}
N 525 -20 525 -25 {lab=VSS}
N 525 -25 610 -25 {lab=VSS}
C {lab_pin.sym} 610 -25 2 0 {name=l12 lab=VSS}
T {bit switch} 530 -280 0 0 0.2 0.2 {}
T {cascode keeps
the sink ratio} 530 22 0 0 0.2 0.2 {}
T {16 lsb of 1 uA,
l of 8 um to match} 530 152 0 0 0.2 0.2 {}
C {ipin.sym} 700 -180 0 0 {name=p13 lab=D3}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=I3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=I3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -240 0 0 {name=B3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 -120 0 0 {name=B3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 -180 760 -180 {lab=D3}
N 780 -240 760 -240 {lab=D3}
N 760 -240 760 -180 {lab=D3}
N 760 -180 760 -120 {lab=D3}
N 760 -120 780 -120 {lab=D3}
N 820 -210 820 -180 {lab=d3n}
N 820 -180 820 -150 {lab=d3n}
N 820 -180 880 -180 {lab=d3n}
C {lab_wire.sym} 880 -180 0 0 {name=l14 lab=d3n}
N 880 -180 910 -180 {lab=d3n}
N 930 -240 910 -240 {lab=d3n}
N 910 -240 910 -180 {lab=d3n}
N 910 -180 910 -120 {lab=d3n}
N 910 -120 930 -120 {lab=d3n}
N 970 -210 970 -180 {lab=b3}
N 970 -180 970 -150 {lab=b3}
N 820 -240 820 -270 {lab=VDD}
N 820 -270 820 -290 {lab=VDD}
N 820 -290 970 -290 {lab=VDD}
N 970 -290 970 -270 {lab=VDD}
N 970 -270 970 -240 {lab=VDD}
C {lab_pin.sym} 820 -290 0 0 {name=l15 lab=VDD}
N 820 -120 820 -90 {lab=VSS}
N 820 -90 820 220 {lab=VSS}
N 970 -120 970 -90 {lab=VSS}
N 970 -90 970 220 {lab=VSS}
T {code buffer} 840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -180 0 0 {name=S3S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -20 0 0 {name=S3C l=0.45u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 110 0 0 {name=S3B l=8u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 970 -180 1030 -180 {lab=b3}
C {lab_wire.sym} 1030 -180 0 0 {name=l16 lab=b3}
N 1030 -180 1080 -180 {lab=b3}
N 1120 -210 1120 -330 {lab=sum}
N 1120 -150 1120 -100 {lab=s3c}
C {lab_wire.sym} 1120 -100 0 0 {name=l17 lab=s3c}
N 1120 -100 1120 -50 {lab=s3c}
N 1120 10 1120 60 {lab=s3b}
C {lab_wire.sym} 1120 60 0 0 {name=l18 lab=s3b}
N 1120 60 1120 80 {lab=s3b}
N 1120 110 1120 140 {lab=VSS}
N 1120 140 1120 220 {lab=VSS}
C {lab_pin.sym} 1060 -20 0 0 {name=l19 lab=ZC}
C {lab_pin.sym} 1060 110 0 0 {name=l20 lab=ZB}
N 1060 -20 1080 -20 {lab=ZC}
N 1060 110 1080 110 {lab=ZB}
N 1120 -180 1125 -180 {lab=VSS}
N 1125 -180 1125 -185 {lab=VSS}
N 1125 -185 1210 -185 {lab=VSS}
C {lab_pin.sym} 1210 -185 2 0 {name=l21 lab=VSS}
N 1120 -20 1125 -20 {lab=VSS}
N 1125 -20 1125 -25 {lab=VSS}
N 1125 -25 1210 -25 {lab=VSS}
C {lab_pin.sym} 1210 -25 2 0 {name=l22 lab=VSS}
T {bit switch} 1130 -280 0 0 0.2 0.2 {}
T {cascode keeps
the sink ratio} 1130 22 0 0 0.2 0.2 {}
T {8 lsb of 1 uA,
l of 8 um to match} 1130 152 0 0 0.2 0.2 {}
C {ipin.sym} 1300 -180 0 0 {name=p23 lab=D2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -240 0 0 {name=I2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -120 0 0 {name=I2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -240 0 0 {name=B2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -120 0 0 {name=B2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 -180 1360 -180 {lab=D2}
N 1380 -240 1360 -240 {lab=D2}
N 1360 -240 1360 -180 {lab=D2}
N 1360 -180 1360 -120 {lab=D2}
N 1360 -120 1380 -120 {lab=D2}
N 1420 -210 1420 -180 {lab=d2n}
N 1420 -180 1420 -150 {lab=d2n}
N 1420 -180 1480 -180 {lab=d2n}
C {lab_wire.sym} 1480 -180 0 0 {name=l24 lab=d2n}
N 1480 -180 1510 -180 {lab=d2n}
N 1530 -240 1510 -240 {lab=d2n}
N 1510 -240 1510 -180 {lab=d2n}
N 1510 -180 1510 -120 {lab=d2n}
N 1510 -120 1530 -120 {lab=d2n}
N 1570 -210 1570 -180 {lab=b2}
N 1570 -180 1570 -150 {lab=b2}
N 1420 -240 1420 -270 {lab=VDD}
N 1420 -270 1420 -290 {lab=VDD}
N 1420 -290 1570 -290 {lab=VDD}
N 1570 -290 1570 -270 {lab=VDD}
N 1570 -270 1570 -240 {lab=VDD}
C {lab_pin.sym} 1420 -290 0 0 {name=l25 lab=VDD}
N 1420 -120 1420 -90 {lab=VSS}
N 1420 -90 1420 220 {lab=VSS}
N 1570 -120 1570 -90 {lab=VSS}
N 1570 -90 1570 220 {lab=VSS}
T {code buffer} 1440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -180 0 0 {name=S2S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -20 0 0 {name=S2C l=0.45u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 110 0 0 {name=S2B l=8u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1570 -180 1630 -180 {lab=b2}
C {lab_wire.sym} 1630 -180 0 0 {name=l26 lab=b2}
N 1630 -180 1680 -180 {lab=b2}
N 1720 -210 1720 -330 {lab=sum}
N 1720 -150 1720 -100 {lab=s2c}
C {lab_wire.sym} 1720 -100 0 0 {name=l27 lab=s2c}
N 1720 -100 1720 -50 {lab=s2c}
N 1720 10 1720 60 {lab=s2b}
C {lab_wire.sym} 1720 60 0 0 {name=l28 lab=s2b}
N 1720 60 1720 80 {lab=s2b}
N 1720 110 1720 140 {lab=VSS}
N 1720 140 1720 220 {lab=VSS}
C {lab_pin.sym} 1660 -20 0 0 {name=l29 lab=ZC}
C {lab_pin.sym} 1660 110 0 0 {name=l30 lab=ZB}
N 1660 -20 1680 -20 {lab=ZC}
N 1660 110 1680 110 {lab=ZB}
N 1720 -180 1725 -180 {lab=VSS}
N 1725 -180 1725 -185 {lab=VSS}
N 1725 -185 1810 -185 {lab=VSS}
C {lab_pin.sym} 1810 -185 2 0 {name=l31 lab=VSS}
N 1720 -20 1725 -20 {lab=VSS}
N 1725 -20 1725 -25 {lab=VSS}
N 1725 -25 1810 -25 {lab=VSS}
C {lab_pin.sym} 1810 -25 2 0 {name=l32 lab=VSS}
T {bit switch} 1730 -280 0 0 0.2 0.2 {}
T {cascode keeps
the sink ratio} 1730 22 0 0 0.2 0.2 {}
T {4 lsb of 1 uA,
l of 8 um to match} 1730 152 0 0 0.2 0.2 {}
C {ipin.sym} 1900 -180 0 0 {name=p33 lab=D1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -240 0 0 {name=I1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -120 0 0 {name=I1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 -240 0 0 {name=B1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 -120 0 0 {name=B1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1900 -180 1960 -180 {lab=D1}
N 1980 -240 1960 -240 {lab=D1}
N 1960 -240 1960 -180 {lab=D1}
N 1960 -180 1960 -120 {lab=D1}
N 1960 -120 1980 -120 {lab=D1}
N 2020 -210 2020 -180 {lab=d1n}
N 2020 -180 2020 -150 {lab=d1n}
N 2020 -180 2080 -180 {lab=d1n}
C {lab_wire.sym} 2080 -180 0 0 {name=l34 lab=d1n}
N 2080 -180 2110 -180 {lab=d1n}
N 2130 -240 2110 -240 {lab=d1n}
N 2110 -240 2110 -180 {lab=d1n}
N 2110 -180 2110 -120 {lab=d1n}
N 2110 -120 2130 -120 {lab=d1n}
N 2170 -210 2170 -180 {lab=b1}
N 2170 -180 2170 -150 {lab=b1}
N 2020 -240 2020 -270 {lab=VDD}
N 2020 -270 2020 -290 {lab=VDD}
N 2020 -290 2170 -290 {lab=VDD}
N 2170 -290 2170 -270 {lab=VDD}
N 2170 -270 2170 -240 {lab=VDD}
C {lab_pin.sym} 2020 -290 0 0 {name=l35 lab=VDD}
N 2020 -120 2020 -90 {lab=VSS}
N 2020 -90 2020 220 {lab=VSS}
N 2170 -120 2170 -90 {lab=VSS}
N 2170 -90 2170 220 {lab=VSS}
T {code buffer} 2040 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -180 0 0 {name=S1S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -20 0 0 {name=S1C l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 110 0 0 {name=S1B l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2170 -180 2230 -180 {lab=b1}
C {lab_wire.sym} 2230 -180 0 0 {name=l36 lab=b1}
N 2230 -180 2280 -180 {lab=b1}
N 2320 -210 2320 -330 {lab=sum}
N 2320 -150 2320 -100 {lab=s1c}
C {lab_wire.sym} 2320 -100 0 0 {name=l37 lab=s1c}
N 2320 -100 2320 -50 {lab=s1c}
N 2320 10 2320 60 {lab=s1b}
C {lab_wire.sym} 2320 60 0 0 {name=l38 lab=s1b}
N 2320 60 2320 80 {lab=s1b}
N 2320 110 2320 140 {lab=VSS}
N 2320 140 2320 220 {lab=VSS}
C {lab_pin.sym} 2260 -20 0 0 {name=l39 lab=ZC}
C {lab_pin.sym} 2260 110 0 0 {name=l40 lab=ZB}
N 2260 -20 2280 -20 {lab=ZC}
N 2260 110 2280 110 {lab=ZB}
N 2320 -180 2325 -180 {lab=VSS}
N 2325 -180 2325 -185 {lab=VSS}
N 2325 -185 2410 -185 {lab=VSS}
C {lab_pin.sym} 2410 -185 2 0 {name=l41 lab=VSS}
N 2320 -20 2325 -20 {lab=VSS}
N 2325 -20 2325 -25 {lab=VSS}
N 2325 -25 2410 -25 {lab=VSS}
C {lab_pin.sym} 2410 -25 2 0 {name=l42 lab=VSS}
T {bit switch} 2330 -280 0 0 0.2 0.2 {}
T {cascode keeps
the sink ratio} 2330 22 0 0 0.2 0.2 {}
T {2 lsb of 1 uA,
l of 8 um to match} 2330 152 0 0 0.2 0.2 {}
C {ipin.sym} 2500 -180 0 0 {name=p43 lab=D0}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -240 0 0 {name=I0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -120 0 0 {name=I0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 -240 0 0 {name=B0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 -120 0 0 {name=B0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2500 -180 2560 -180 {lab=D0}
N 2580 -240 2560 -240 {lab=D0}
N 2560 -240 2560 -180 {lab=D0}
N 2560 -180 2560 -120 {lab=D0}
N 2560 -120 2580 -120 {lab=D0}
N 2620 -210 2620 -180 {lab=d0n}
N 2620 -180 2620 -150 {lab=d0n}
N 2620 -180 2680 -180 {lab=d0n}
C {lab_wire.sym} 2680 -180 0 0 {name=l44 lab=d0n}
N 2680 -180 2710 -180 {lab=d0n}
N 2730 -240 2710 -240 {lab=d0n}
N 2710 -240 2710 -180 {lab=d0n}
N 2710 -180 2710 -120 {lab=d0n}
N 2710 -120 2730 -120 {lab=d0n}
N 2770 -210 2770 -180 {lab=b0}
N 2770 -180 2770 -150 {lab=b0}
N 2620 -240 2620 -270 {lab=VDD}
N 2620 -270 2620 -290 {lab=VDD}
N 2620 -290 2770 -290 {lab=VDD}
N 2770 -290 2770 -270 {lab=VDD}
N 2770 -270 2770 -240 {lab=VDD}
C {lab_pin.sym} 2620 -290 0 0 {name=l45 lab=VDD}
N 2620 -120 2620 -90 {lab=VSS}
N 2620 -90 2620 220 {lab=VSS}
N 2770 -120 2770 -90 {lab=VSS}
N 2770 -90 2770 220 {lab=VSS}
T {code buffer} 2640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -180 0 0 {name=S0S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -20 0 0 {name=S0C l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 110 0 0 {name=S0B l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2770 -180 2830 -180 {lab=b0}
C {lab_wire.sym} 2830 -180 0 0 {name=l46 lab=b0}
N 2830 -180 2880 -180 {lab=b0}
N 2920 -210 2920 -330 {lab=sum}
N 2920 -150 2920 -100 {lab=s0c}
C {lab_wire.sym} 2920 -100 0 0 {name=l47 lab=s0c}
N 2920 -100 2920 -50 {lab=s0c}
N 2920 10 2920 60 {lab=s0b}
C {lab_wire.sym} 2920 60 0 0 {name=l48 lab=s0b}
N 2920 60 2920 80 {lab=s0b}
N 2920 110 2920 140 {lab=VSS}
N 2920 140 2920 220 {lab=VSS}
C {lab_pin.sym} 2860 -20 0 0 {name=l49 lab=ZC}
C {lab_pin.sym} 2860 110 0 0 {name=l50 lab=ZB}
N 2860 -20 2880 -20 {lab=ZC}
N 2860 110 2880 110 {lab=ZB}
N 2920 -180 2925 -180 {lab=VSS}
N 2925 -180 2925 -185 {lab=VSS}
N 2925 -185 3010 -185 {lab=VSS}
C {lab_pin.sym} 3010 -185 2 0 {name=l51 lab=VSS}
N 2920 -20 2925 -20 {lab=VSS}
N 2925 -20 2925 -25 {lab=VSS}
N 2925 -25 3010 -25 {lab=VSS}
C {lab_pin.sym} 3010 -25 2 0 {name=l52 lab=VSS}
T {bit switch} 2930 -280 0 0 0.2 0.2 {}
T {cascode keeps
the sink ratio} 2930 22 0 0 0.2 0.2 {}
T {1 lsb of 1 uA,
l of 8 um to match} 2930 152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 -20 0 0 {name=FC l=0.45u w=42u ng=84 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 110 0 0 {name=FB l=8u w=168u ng=84 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -20 0 0 {name=l53 lab=ZC}
N 3140 -20 3160 -20 {lab=ZC}
C {lab_pin.sym} 3140 110 0 0 {name=l54 lab=ZB}
N 3140 110 3160 110 {lab=ZB}
N 3200 -330 3200 -50 {lab=sum}
N 3200 10 3200 60 {lab=fixs}
C {lab_wire.sym} 3200 60 0 0 {name=l55 lab=fixs}
N 3200 60 3200 80 {lab=fixs}
N 3200 110 3200 140 {lab=VSS}
N 3200 140 3200 220 {lab=VSS}
N 3200 -20 3205 -20 {lab=VSS}
N 3205 -20 3205 -25 {lab=VSS}
N 3205 -25 3290 -25 {lab=VSS}
C {lab_pin.sym} 3290 -25 2 0 {name=l56 lab=VSS}
T {cascode of
the fixed part} 3210 22 0 0 0.2 0.2 {}
T {84 lsb always on, the 0.84
floor, l of 8 um for matching} 3210 152 0 0 0.2 0.2 {}
N 520 -330 1120 -330 {lab=sum}
N 1120 -330 1720 -330 {lab=sum}
N 1720 -330 2320 -330 {lab=sum}
N 2320 -330 2920 -330 {lab=sum}
N 2920 -330 3200 -330 {lab=sum}
N 3200 -330 3300 -330 {lab=sum}
N 3300 -330 3400 -330 {lab=sum}
C {lab_wire.sym} 3300 -330 0 0 {name=l57 lab=sum}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 -420 0 1 {name=PS l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3400 -420 3400 -450 {lab=VDD}
N 3400 -450 3400 -500 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 -360 0 1 {name=PSC l=0.5u w=128u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3400 -360 3370 -360 {lab=VDD}
C {lab_pin.sym} 3370 -360 0 0 {name=l70 lab=VDD}
N 3440 -360 3560 -360 {lab=pcas}
C {lab_wire.sym} 3520 -360 0 0 {name=l78 lab=pcas}
N 3480 -420 3480 -450 {lab=sum}
C {lab_pin.sym} 3480 -450 3 0 {name=l71 lab=sum}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 -360 0 0 {name=PCC l=0.5u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3600 -360 3630 -360 {lab=VDD}
C {lab_pin.sym} 3630 -360 2 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -360 0 0 {name=POC l=0.5u w=518.4u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3860 -360 3890 -360 {lab=VDD}
C {lab_pin.sym} 3890 -360 2 0 {name=l73 lab=VDD}
N 3820 -360 3780 -360 {lab=pcas}
C {lab_pin.sym} 3780 -360 0 0 {name=l74 lab=pcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 -420 0 0 {name=PC l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3440 -420 3480 -420 {lab=sum}
N 3480 -420 3560 -420 {lab=sum}
N 3600 -420 3600 -450 {lab=VDD}
N 3600 -450 3600 -500 {lab=VDD}
T {sum diode, 100 uA at code 16} 3220 -490 0 0 0.2 0.2 {}
T {25 uA into the sc diode} 3620 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 110 0 0 {name=SCD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3600 -330 3600 -300 {lab=SC}
N 3600 -300 3600 -20 {lab=SC}
N 3600 -20 3600 30 {lab=SC}
N 3600 30 3600 80 {lab=SC}
N 3600 30 3520 30 {lab=SC}
N 3520 30 3520 110 {lab=SC}
N 3520 110 3560 110 {lab=SC}
N 3600 110 3600 140 {lab=VSS}
N 3600 140 3600 220 {lab=VSS}
N 3600 -300 3680 -300 {lab=SC}
C {opin.sym} 3680 -300 0 0 {name=p58 lab=SC}
T {same diode as
the ptat nc leg} 3620 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -420 0 0 {name=PO l=2u w=259.2u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 -420 0 0 {name=l59 lab=sum}
N 3780 -420 3820 -420 {lab=sum}
N 3860 -420 3860 -450 {lab=VDD}
N 3860 -450 3860 -500 {lab=VDD}
T {4.05 of the sum into the sb reference,
which centres the slope over mismatch at
20 mV/dB on the extracted core} 3880 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 -20 0 0 {name=SBC l=0.45u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 110 0 1 {name=SBB l=1u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3600 -20 3820 -20 {lab=SC}
N 3860 -330 3860 -300 {lab=SB}
N 3860 -300 3860 -50 {lab=SB}
N 3860 10 3860 60 {lab=sbs}
C {lab_wire.sym} 3860 60 0 0 {name=l60 lab=sbs}
N 3860 60 3860 80 {lab=sbs}
N 3860 110 3860 140 {lab=VSS}
N 3860 140 3860 220 {lab=VSS}
N 3860 -20 3865 -20 {lab=VSS}
N 3865 -20 3865 -25 {lab=VSS}
N 3865 -25 3950 -25 {lab=VSS}
C {lab_pin.sym} 3950 -25 2 0 {name=l61 lab=VSS}
N 3860 -300 4040 -300 {lab=SB}
N 4040 -300 4040 0 {lab=SB}
N 4040 0 4040 110 {lab=SB}
N 4040 110 3900 110 {lab=SB}
N 4040 -300 4100 -300 {lab=SB}
C {opin.sym} 4100 -300 0 0 {name=p62 lab=SB}
T {cascode of the
16 units} 3870 22 0 0 0.2 0.2 {}
T {16 units, diode through
its cascode, so its mismatch
to the rectifier tails
stays near 1 %} 3870 152 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4120 90 0 1 {name=CSB model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 4040 0 4120 0 {lab=SB}
N 4120 0 4120 60 {lab=SB}
N 4120 120 4120 220 {lab=VSS}
T {quiets the tail gate line} 4140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4560 90 0 1 {name=CSC model=cap_cmim spiceprefix=X w=30u l=30u m=1}
C {lab_pin.sym} 4560 20 0 0 {name=l63 lab=SC}
N 4560 20 4560 60 {lab=SC}
N 4560 120 4560 220 {lab=VSS}
T {quiets the cascode gate line} 4580 20 0 0 0.2 0.2 {}
N 0 -500 3400 -500 {lab=VDD}
N 3400 -500 3600 -500 {lab=VDD}
N 3600 -500 3860 -500 {lab=VDD}
N 0 220 220 220 {lab=VSS}
N 220 220 370 220 {lab=VSS}
N 370 220 520 220 {lab=VSS}
N 520 220 820 220 {lab=VSS}
N 820 220 970 220 {lab=VSS}
N 970 220 1120 220 {lab=VSS}
N 1120 220 1420 220 {lab=VSS}
N 1420 220 1570 220 {lab=VSS}
N 1570 220 1720 220 {lab=VSS}
N 1720 220 2020 220 {lab=VSS}
N 2020 220 2170 220 {lab=VSS}
N 2170 220 2320 220 {lab=VSS}
N 2320 220 2620 220 {lab=VSS}
N 2620 220 2770 220 {lab=VSS}
N 2770 220 2920 220 {lab=VSS}
N 2920 220 3200 220 {lab=VSS}
N 3200 220 3600 220 {lab=VSS}
N 3600 220 3860 220 {lab=VSS}
N 3860 220 4120 220 {lab=VSS}
N 4120 220 4300 220 {lab=VSS}
N 4300 220 4560 220 {lab=VSS}
N 3860 -500 4300 -500 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -420 0 0 {name=PB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4300 -450 4300 -500 {lab=VDD}
N 4300 -420 4300 -450 {lab=VDD}
N 4260 -420 4240 -420 {lab=pcas}
N 4240 -420 4240 -370 {lab=pcas}
N 4240 -370 4300 -370 {lab=pcas}
N 4300 -390 4300 -370 {lab=pcas}
N 4300 -370 4300 -230 {lab=pcas}
C {lab_wire.sym} 4300 -300 0 0 {name=l75 lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 -200 0 0 {name=PBN l=8u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4260 -200 4220 -200 {lab=ZB}
C {lab_pin.sym} 4220 -200 0 0 {name=l76 lab=ZB}
N 4300 -200 4330 -200 {lab=VSS}
C {lab_pin.sym} 4330 -200 2 0 {name=l77 lab=VSS}
N 4300 -170 4300 220 {lab=VSS}
T {weak diode, pcas about
1.8 V under vdd} 4330 -460 0 0 0.2 0.2 {}
T {ten units, 10 uA
from the zb line} 4330 -160 0 0 0.2 0.2 {}
T {cascodes at twice the w of
their mirror devices, so
every mirror leg sees the
same vsd at any supply} 3640 -600 0 0 0.2 0.2 {}
