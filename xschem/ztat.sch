v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=VBG}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=FB}
C {opin.sym} -400 -140 0 0 {name=p3 lab=VZ}
C {opin.sym} -400 -110 0 0 {name=p4 lab=ZB}
C {opin.sym} -400 -80 0 0 {name=p5 lab=ZC}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=NB}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=NC}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 0 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 -30 80 -30 {lab=gate}
C {lab_pin.sym} 80 -30 2 0 {name=lM1_17 lab=gate}
N 20 0 0 0 {lab=VBG}
C {lab_pin.sym} 0 0 0 0 {name=lM1_19 lab=VBG}
N 60 30 80 30 {lab=tail}
C {lab_pin.sym} 80 30 2 0 {name=lM1_21 lab=tail}
N 60 0 80 0 {lab=VSS}
C {lab_pin.sym} 80 0 2 0 {name=lM1_23 lab=VSS}
T {wide, near threshold, so the tail keeps 0.4 V under a 1.2 V input} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 -30 600 -30 {lab=mirror}
C {lab_pin.sym} 600 -30 2 0 {name=lM2_27 lab=mirror}
N 540 0 520 0 {lab=FB}
C {lab_pin.sym} 520 0 0 0 {name=lM2_29 lab=FB}
N 580 30 600 30 {lab=tail}
C {lab_pin.sym} 600 30 2 0 {name=lM2_31 lab=tail}
N 580 0 600 0 {lab=VSS}
C {lab_pin.sym} 600 0 2 0 {name=lM2_33 lab=VSS}
T {matched to the vbg side} 630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 30 1120 30 {lab=mirror}
C {lab_pin.sym} 1120 30 2 0 {name=lM3_37 lab=mirror}
N 1060 0 1040 0 {lab=mirror}
C {lab_pin.sym} 1040 0 0 0 {name=lM3_39 lab=mirror}
N 1100 -30 1120 -30 {lab=VDD}
C {lab_pin.sym} 1120 -30 2 0 {name=lM3_41 lab=VDD}
N 1100 0 1120 0 {lab=VDD}
C {lab_pin.sym} 1120 0 2 0 {name=lM3_43 lab=VDD}
T {load diode on the feedback side} 1150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 200 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 230 80 230 {lab=gate}
C {lab_pin.sym} 80 230 2 0 {name=lM4_47 lab=gate}
N 20 200 0 200 {lab=mirror}
C {lab_pin.sym} 0 200 0 0 {name=lM4_49 lab=mirror}
N 60 170 80 170 {lab=VDD}
C {lab_pin.sym} 80 170 2 0 {name=lM4_51 lab=VDD}
N 60 200 80 200 {lab=VDD}
C {lab_pin.sym} 80 200 2 0 {name=lM4_53 lab=VDD}
T {load output drives the pass gate} 110 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 170 600 170 {lab=tail}
C {lab_pin.sym} 600 170 2 0 {name=lMT_57 lab=tail}
N 540 200 520 200 {lab=NB}
C {lab_pin.sym} 520 200 0 0 {name=lMT_59 lab=NB}
N 580 230 600 230 {lab=VSS}
C {lab_pin.sym} 600 230 2 0 {name=lMT_61 lab=VSS}
N 580 200 600 200 {lab=VSS}
C {lab_pin.sym} 600 200 2 0 {name=lMT_63 lab=VSS}
T {one unit, no cascode for lack of headroom} 630 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 200 0 0 {name=MPZ l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 230 1120 230 {lab=VZ}
C {lab_pin.sym} 1120 230 2 0 {name=lMPZ_67 lab=VZ}
N 1060 200 1040 200 {lab=gate}
C {lab_pin.sym} 1040 200 0 0 {name=lMPZ_69 lab=gate}
N 1100 170 1120 170 {lab=VDD}
C {lab_pin.sym} 1120 170 2 0 {name=lMPZ_71 lab=VDD}
N 1100 200 1120 200 {lab=VDD}
C {lab_pin.sym} 1120 200 2 0 {name=lMPZ_73 lab=VDD}
T {pass device, 0.2 mA} 1150 155 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 40 400 0 0 {name=RZ model=rsil spiceprefix=X w=1u l=864u b=0 m=1 body=VSS}
N 40 370 40 350 {lab=VZ}
C {lab_pin.sym} 40 350 1 0 {name=lRZ_77 lab=VZ}
N 40 430 40 450 {lab=VSS}
C {lab_pin.sym} 40 450 3 0 {name=lRZ_79 lab=VSS}
T {6 kohm, 0.2 mA at 1.2 V} 110 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 400 0 0 {name=CC model=cap_cmim spiceprefix=X w=25u l=25u m=1}
N 560 370 560 350 {lab=gate}
C {lab_pin.sym} 560 350 1 0 {name=lCC_83 lab=gate}
N 560 430 560 450 {lab=VDD}
C {lab_pin.sym} 560 450 3 0 {name=lCC_85 lab=VDD}
T {dominant pole at the pass gate} 630 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 400 0 0 {name=MPZ2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 430 1120 430 {lab=ZB}
C {lab_pin.sym} 1120 430 2 0 {name=lMPZ2_89 lab=ZB}
N 1060 400 1040 400 {lab=gate}
C {lab_pin.sym} 1040 400 0 0 {name=lMPZ2_91 lab=gate}
N 1100 370 1120 370 {lab=VDD}
C {lab_pin.sym} 1120 370 2 0 {name=lMPZ2_93 lab=VDD}
N 1100 400 1120 400 {lab=VDD}
C {lab_pin.sym} 1120 400 2 0 {name=lMPZ2_95 lab=VDD}
T {one eighth of the pass current, 25 uA} 1150 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 600 0 0 {name=MZC l=0.45u w=12.5u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 570 80 570 {lab=ZB}
C {lab_pin.sym} 80 570 2 0 {name=lMZC_99 lab=ZB}
N 20 600 0 600 {lab=ZC}
C {lab_pin.sym} 0 600 0 0 {name=lMZC_101 lab=ZC}
N 60 630 80 630 {lab=zbs}
C {lab_pin.sym} 80 630 2 0 {name=lMZC_103 lab=zbs}
N 60 600 80 600 {lab=VSS}
C {lab_pin.sym} 80 600 2 0 {name=lMZC_105 lab=VSS}
T {25 dac lsb cascodes} 110 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 600 0 0 {name=MZB l=8u w=50u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 570 600 570 {lab=zbs}
C {lab_pin.sym} 600 570 2 0 {name=lMZB_109 lab=zbs}
N 540 600 520 600 {lab=ZB}
C {lab_pin.sym} 520 600 0 0 {name=lMZB_111 lab=ZB}
N 580 630 600 630 {lab=VSS}
C {lab_pin.sym} 600 630 2 0 {name=lMZB_113 lab=VSS}
N 580 600 600 600 {lab=VSS}
C {lab_pin.sym} 600 600 2 0 {name=lMZB_115 lab=VSS}
T {25 dac lsb sinks, 1 uA each, l of 8 um for matching} 630 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 600 0 0 {name=MPZ3 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 630 1120 630 {lab=ZC}
C {lab_pin.sym} 1120 630 2 0 {name=lMPZ3_119 lab=ZC}
N 1060 600 1040 600 {lab=gate}
C {lab_pin.sym} 1040 600 0 0 {name=lMPZ3_121 lab=gate}
N 1100 570 1120 570 {lab=VDD}
C {lab_pin.sym} 1120 570 2 0 {name=lMPZ3_123 lab=VDD}
N 1100 600 1120 600 {lab=VDD}
C {lab_pin.sym} 1120 600 2 0 {name=lMPZ3_125 lab=VDD}
T {6 uA for the cascode gate} 1150 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 800 0 0 {name=MZCD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 770 80 770 {lab=ZC}
C {lab_pin.sym} 80 770 2 0 {name=lMZCD_129 lab=ZC}
N 20 800 0 800 {lab=ZC}
C {lab_pin.sym} 0 800 0 0 {name=lMZCD_131 lab=ZC}
N 60 830 80 830 {lab=VSS}
C {lab_pin.sym} 80 830 2 0 {name=lMZCD_133 lab=VSS}
N 60 800 80 800 {lab=VSS}
C {lab_pin.sym} 80 800 2 0 {name=lMZCD_135 lab=VSS}
T {sets zc about 0.25 V over the sinks' need} 110 755 0 0 0.2 0.2 {}
