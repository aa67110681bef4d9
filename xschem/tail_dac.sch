v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {code buffer} -20 150 0 0 0.2 0.2 {}
T {dump keeps the branch
in saturation when off} 290 70 0 0 0.2 0.2 {}
T {switch, under 0.1 V drop at 50 uA} 670 -140 0 0 0.2 0.2 {}
T {cascode} 785 225 0 0 0.2 0.2 {}
T {2 units, 8 lsb} 785 325 0 0 0.2 0.2 {}
T {code buffer} 930 150 0 0 0.2 0.2 {}
T {dump} 1240 70 0 0 0.2 0.2 {}
T {switch} 1620 -140 0 0 0.2 0.2 {}
T {cascode} 1735 225 0 0 0.2 0.2 {}
T {1 unit, 4 lsb} 1735 325 0 0 0.2 0.2 {}
T {code buffer} 1880 150 0 0 0.2 0.2 {}
T {dump} 2190 70 0 0 0.2 0.2 {}
T {switch} 2570 -140 0 0 0.2 0.2 {}
T {cascode} 2685 225 0 0 0.2 0.2 {}
T {2 units in series, 2 lsb} 2685 325 0 0 0.2 0.2 {}
T {code buffer} 2830 150 0 0 0.2 0.2 {}
T {dump} 3140 70 0 0 0.2 0.2 {}
T {switch} 3520 -140 0 0 0.2 0.2 {}
T {cascode} 3635 225 0 0 0.2 0.2 {}
T {4 units in series, 1 lsb} 3635 325 0 0 0.2 0.2 {}
T {cascode of the fixed part} 4040 225 0 0 0.2 0.2 {}
T {18 units, fixed 0.45 mA} 4040 325 0 0 0.2 0.2 {}
N -40 0 20 0 {lab=D3}
N 60 -30 60 30 {lab=X3}
N 20 -60 20 60 {lab=D3}
N 60 -110 60 -90 {lab=VDD}
N 60 -110 150 -110 {lab=VDD}
N 150 -110 150 -60 {lab=VDD}
N 60 -60 150 -60 {lab=VDD}
N 60 90 60 120 {lab=VSS}
N 60 120 150 120 {lab=VSS}
N 150 60 150 120 {lab=VSS}
N 60 60 150 60 {lab=VSS}
N 500 -30 500 30 {lab=E3}
N 460 -60 460 60 {lab=X3}
N 500 -110 500 -90 {lab=VDD}
N 500 -110 590 -110 {lab=VDD}
N 590 -110 590 -60 {lab=VDD}
N 500 -60 590 -60 {lab=VDD}
N 500 90 500 120 {lab=VSS}
N 500 120 590 120 {lab=VSS}
N 590 60 590 120 {lab=VSS}
N 500 60 590 60 {lab=VSS}
N 60 0 240 0 {lab=X3}
N 200 -150 200 0 {lab=X3}
N 200 -150 460 -150 {lab=X3}
N 460 -150 460 -60 {lab=X3}
N 500 0 620 0 {lab=E3}
N 280 -60 280 -30 {lab=VDD}
N 280 0 360 0 {lab=VSS}
N 660 -250 660 -30 {lab=OUT}
N 280 30 280 160 {lab=C3}
N 280 160 660 160 {lab=C3}
N 660 30 660 200 {lab=C3}
N 660 260 660 300 {lab=S3}
N -300 230 620 230 {lab=NC}
N -300 330 620 330 {lab=NB}
N 660 330 760 330 {lab=VSS}
N 660 360 660 720 {lab=VSS}
N 660 0 760 0 {lab=VSS}
N 660 230 760 230 {lab=VSS}
N 760 0 760 720 {lab=VSS}
N 910 0 970 0 {lab=D2}
N 1010 -30 1010 30 {lab=X2}
N 970 -60 970 60 {lab=D2}
N 1010 -110 1010 -90 {lab=VDD}
N 1010 -110 1100 -110 {lab=VDD}
N 1100 -110 1100 -60 {lab=VDD}
N 1010 -60 1100 -60 {lab=VDD}
N 1010 90 1010 120 {lab=VSS}
N 1010 120 1100 120 {lab=VSS}
N 1100 60 1100 120 {lab=VSS}
N 1010 60 1100 60 {lab=VSS}
N 1450 -30 1450 30 {lab=E2}
N 1410 -60 1410 60 {lab=X2}
N 1450 -110 1450 -90 {lab=VDD}
N 1450 -110 1540 -110 {lab=VDD}
N 1540 -110 1540 -60 {lab=VDD}
N 1450 -60 1540 -60 {lab=VDD}
N 1450 90 1450 120 {lab=VSS}
N 1450 120 1540 120 {lab=VSS}
N 1540 60 1540 120 {lab=VSS}
N 1450 60 1540 60 {lab=VSS}
N 1010 0 1190 0 {lab=X2}
N 1150 -150 1150 0 {lab=X2}
N 1150 -150 1410 -150 {lab=X2}
N 1410 -150 1410 -60 {lab=X2}
N 1450 0 1570 0 {lab=E2}
N 1230 -60 1230 -30 {lab=VDD}
N 1230 0 1310 0 {lab=VSS}
N 1610 -250 1610 -30 {lab=OUT}
N 1230 30 1230 160 {lab=C2}
N 1230 160 1610 160 {lab=C2}
N 1610 30 1610 200 {lab=C2}
N 1610 260 1610 300 {lab=S2}
N 1550 230 1570 230 {lab=NC}
N 1550 330 1570 330 {lab=NB}
N 1610 330 1710 330 {lab=VSS}
N 1610 360 1610 720 {lab=VSS}
N 1610 0 1710 0 {lab=VSS}
N 1610 230 1710 230 {lab=VSS}
N 1710 0 1710 720 {lab=VSS}
N 1860 0 1920 0 {lab=D1}
N 1960 -30 1960 30 {lab=X1}
N 1920 -60 1920 60 {lab=D1}
N 1960 -110 1960 -90 {lab=VDD}
N 1960 -110 2050 -110 {lab=VDD}
N 2050 -110 2050 -60 {lab=VDD}
N 1960 -60 2050 -60 {lab=VDD}
N 1960 90 1960 120 {lab=VSS}
N 1960 120 2050 120 {lab=VSS}
N 2050 60 2050 120 {lab=VSS}
N 1960 60 2050 60 {lab=VSS}
N 2400 -30 2400 30 {lab=E1}
N 2360 -60 2360 60 {lab=X1}
N 2400 -110 2400 -90 {lab=VDD}
N 2400 -110 2490 -110 {lab=VDD}
N 2490 -110 2490 -60 {lab=VDD}
N 2400 -60 2490 -60 {lab=VDD}
N 2400 90 2400 120 {lab=VSS}
N 2400 120 2490 120 {lab=VSS}
N 2490 60 2490 120 {lab=VSS}
N 2400 60 2490 60 {lab=VSS}
N 1960 0 2140 0 {lab=X1}
N 2100 -150 2100 0 {lab=X1}
N 2100 -150 2360 -150 {lab=X1}
N 2360 -150 2360 -60 {lab=X1}
N 2400 0 2520 0 {lab=E1}
N 2180 -60 2180 -30 {lab=VDD}
N 2180 0 2260 0 {lab=VSS}
N 2560 -250 2560 -30 {lab=OUT}
N 2180 30 2180 160 {lab=C1}
N 2180 160 2560 160 {lab=C1}
N 2560 30 2560 200 {lab=C1}
N 2560 260 2560 300 {lab=S1}
N 2500 230 2520 230 {lab=NC}
N 2500 330 2520 330 {lab=NB}
N 2560 330 2660 330 {lab=VSS}
N 2560 360 2560 400 {lab=T1}
N 2500 430 2520 430 {lab=NB}
N 2560 430 2660 430 {lab=VSS}
N 2560 460 2560 720 {lab=VSS}
N 2560 0 2660 0 {lab=VSS}
N 2560 230 2660 230 {lab=VSS}
N 2660 0 2660 720 {lab=VSS}
N 2810 0 2870 0 {lab=D0}
N 2910 -30 2910 30 {lab=X0}
N 2870 -60 2870 60 {lab=D0}
N 2910 -110 2910 -90 {lab=VDD}
N 2910 -110 3000 -110 {lab=VDD}
N 3000 -110 3000 -60 {lab=VDD}
N 2910 -60 3000 -60 {lab=VDD}
N 2910 90 2910 120 {lab=VSS}
N 2910 120 3000 120 {lab=VSS}
N 3000 60 3000 120 {lab=VSS}
N 2910 60 3000 60 {lab=VSS}
N 3350 -30 3350 30 {lab=E0}
N 3310 -60 3310 60 {lab=X0}
N 3350 -110 3350 -90 {lab=VDD}
N 3350 -110 3440 -110 {lab=VDD}
N 3440 -110 3440 -60 {lab=VDD}
N 3350 -60 3440 -60 {lab=VDD}
N 3350 90 3350 120 {lab=VSS}
N 3350 120 3440 120 {lab=VSS}
N 3440 60 3440 120 {lab=VSS}
N 3350 60 3440 60 {lab=VSS}
N 2910 0 3090 0 {lab=X0}
N 3050 -150 3050 0 {lab=X0}
N 3050 -150 3310 -150 {lab=X0}
N 3310 -150 3310 -60 {lab=X0}
N 3350 0 3470 0 {lab=E0}
N 3130 -60 3130 -30 {lab=VDD}
N 3130 0 3210 0 {lab=VSS}
N 3510 -250 3510 -30 {lab=OUT}
N 3130 30 3130 160 {lab=C0}
N 3130 160 3510 160 {lab=C0}
N 3510 30 3510 200 {lab=C0}
N 3510 260 3510 300 {lab=S0}
N 3450 230 3470 230 {lab=NC}
N 3450 330 3470 330 {lab=NB}
N 3510 330 3610 330 {lab=VSS}
N 3510 360 3510 400 {lab=U1}
N 3450 430 3470 430 {lab=NB}
N 3510 430 3610 430 {lab=VSS}
N 3510 460 3510 500 {lab=U2}
N 3450 530 3470 530 {lab=NB}
N 3510 530 3610 530 {lab=VSS}
N 3510 560 3510 600 {lab=U3}
N 3450 630 3470 630 {lab=NB}
N 3510 630 3610 630 {lab=VSS}
N 3510 660 3510 720 {lab=VSS}
N 3510 0 3610 0 {lab=VSS}
N 3510 230 3610 230 {lab=VSS}
N 3610 0 3610 720 {lab=VSS}
N 3920 -250 3920 200 {lab=OUT}
N 3920 260 3920 300 {lab=F}
N 3920 360 3920 720 {lab=VSS}
N 3860 230 3880 230 {lab=NC}
N 3860 330 3880 330 {lab=NB}
N 3920 230 4020 230 {lab=VSS}
N 3920 330 4020 330 {lab=VSS}
N 4020 230 4020 720 {lab=VSS}
N 660 -250 4100 -250 {lab=OUT}
N -300 720 4020 720 {lab=VSS}
N -300 -110 60 -110 {lab=VDD}
C {opin.sym} 4100 -250 0 0 {name=p1 lab=OUT}
C {ipin.sym} -40 0 0 0 {name=p2 lab=D3}
C {ipin.sym} 910 0 0 0 {name=p3 lab=D2}
C {ipin.sym} 1860 0 0 0 {name=p4 lab=D1}
C {ipin.sym} 2810 0 0 0 {name=p5 lab=D0}
C {ipin.sym} -300 330 0 0 {name=p6 lab=NB}
C {ipin.sym} -300 230 0 0 {name=p7 lab=NC}
C {iopin.sym} -300 -110 2 0 {name=p8 lab=VDD}
C {iopin.sym} -300 720 2 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -60 0 0 {name=M23 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 60 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 150 120 2 0 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -60 0 0 {name=M25 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 60 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 590 -110 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 590 120 2 0 {name=l3 lab=VSS}
C {lab_wire.sym} 230 0 0 0 {name=l4 lab=X3}
C {lab_wire.sym} 610 0 0 0 {name=l5 lab=E3}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -60 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 360 0 2 0 {name=l7 lab=VSS}
C {lab_wire.sym} 380 160 0 0 {name=l8 lab=C3}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 230 0 0 {name=M4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 330 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 660 280 0 0 {name=l9 lab=S3}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 -60 0 0 {name=M27 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 60 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -110 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1100 120 2 0 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 -60 0 0 {name=M29 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 60 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -110 2 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1540 120 2 0 {name=l13 lab=VSS}
C {lab_wire.sym} 1180 0 0 0 {name=l14 lab=X2}
C {lab_wire.sym} 1560 0 0 0 {name=l15 lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1210 0 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1590 0 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 -60 2 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1310 0 2 0 {name=l17 lab=VSS}
C {lab_wire.sym} 1330 160 0 0 {name=l18 lab=C2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1590 230 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 230 0 0 {name=l19 lab=NC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1590 330 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 330 0 0 {name=l20 lab=NB}
C {lab_wire.sym} 1610 280 0 0 {name=l21 lab=S2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -60 0 0 {name=M31 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 60 0 0 {name=M32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2050 -110 2 0 {name=l22 lab=VDD}
C {lab_pin.sym} 2050 120 2 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -60 0 0 {name=M33 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 60 0 0 {name=M34 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2490 -110 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 2490 120 2 0 {name=l25 lab=VSS}
C {lab_wire.sym} 2130 0 0 0 {name=l26 lab=X1}
C {lab_wire.sym} 2510 0 0 0 {name=l27 lab=E1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 0 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 0 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -60 2 0 {name=l28 lab=VDD}
C {lab_pin.sym} 2260 0 2 0 {name=l29 lab=VSS}
C {lab_wire.sym} 2280 160 0 0 {name=l30 lab=C1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 230 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 230 0 0 {name=l31 lab=NC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 330 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 330 0 0 {name=l32 lab=NB}
C {lab_wire.sym} 2560 380 0 0 {name=l33 lab=T1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 430 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 430 0 0 {name=l34 lab=NB}
C {lab_wire.sym} 2560 280 0 0 {name=l35 lab=S1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2890 -60 0 0 {name=M35 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2890 60 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 -110 2 0 {name=l36 lab=VDD}
C {lab_pin.sym} 3000 120 2 0 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3330 -60 0 0 {name=M37 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3330 60 0 0 {name=M38 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 -110 2 0 {name=l38 lab=VDD}
C {lab_pin.sym} 3440 120 2 0 {name=l39 lab=VSS}
C {lab_wire.sym} 3080 0 0 0 {name=l40 lab=X0}
C {lab_wire.sym} 3460 0 0 0 {name=l41 lab=E0}
C {sg13g2_pr/sg13_hv_nmos.sym} 3110 0 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3490 0 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 -60 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 3210 0 2 0 {name=l43 lab=VSS}
C {lab_wire.sym} 3230 160 0 0 {name=l44 lab=C0}
C {sg13g2_pr/sg13_hv_nmos.sym} 3490 230 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3450 230 0 0 {name=l45 lab=NC}
C {sg13g2_pr/sg13_hv_nmos.sym} 3490 330 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3450 330 0 0 {name=l46 lab=NB}
C {lab_wire.sym} 3510 380 0 0 {name=l47 lab=U1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3490 430 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3450 430 0 0 {name=l48 lab=NB}
C {lab_wire.sym} 3510 480 0 0 {name=l49 lab=U2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3490 530 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3450 530 0 0 {name=l50 lab=NB}
C {lab_wire.sym} 3510 580 0 0 {name=l51 lab=U3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3490 630 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3450 630 0 0 {name=l52 lab=NB}
C {lab_wire.sym} 3510 280 0 0 {name=l53 lab=S0}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 230 0 0 {name=M2 l=0.45u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 330 0 0 {name=M1 l=1u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 3920 280 0 0 {name=l54 lab=F}
C {lab_pin.sym} 3860 230 0 0 {name=l55 lab=NC}
C {lab_pin.sym} 3860 330 0 0 {name=l56 lab=NB}
