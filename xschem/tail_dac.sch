v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -200 0 0 {name=p1 lab=OUT}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=D3}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=D2}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=D1}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=D0}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=NB}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=NC}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 0 0 0 {name=M1 l=1u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 -30 80 -30 {lab=F}
C {lab_pin.sym} 80 -30 2 0 {name=lM1_17 lab=F}
N 20 0 0 0 {lab=NB}
C {lab_pin.sym} 0 0 0 0 {name=lM1_19 lab=NB}
N 60 30 80 30 {lab=VSS}
C {lab_pin.sym} 80 30 2 0 {name=lM1_21 lab=VSS}
N 60 0 80 0 {lab=VSS}
C {lab_pin.sym} 80 0 2 0 {name=lM1_23 lab=VSS}
T {18 units, fixed 0.45 mA} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M2 l=0.45u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 -30 600 -30 {lab=OUT}
C {lab_pin.sym} 600 -30 2 0 {name=lM2_27 lab=OUT}
N 540 0 520 0 {lab=NC}
C {lab_pin.sym} 520 0 0 0 {name=lM2_29 lab=NC}
N 580 30 600 30 {lab=F}
C {lab_pin.sym} 600 30 2 0 {name=lM2_31 lab=F}
N 580 0 600 0 {lab=VSS}
C {lab_pin.sym} 600 0 2 0 {name=lM2_33 lab=VSS}
T {cascode of the fixed part} 630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 -30 1120 -30 {lab=S3}
C {lab_pin.sym} 1120 -30 2 0 {name=lM3_37 lab=S3}
N 1060 0 1040 0 {lab=NB}
C {lab_pin.sym} 1040 0 0 0 {name=lM3_39 lab=NB}
N 1100 30 1120 30 {lab=VSS}
C {lab_pin.sym} 1120 30 2 0 {name=lM3_41 lab=VSS}
N 1100 0 1120 0 {lab=VSS}
C {lab_pin.sym} 1120 0 2 0 {name=lM3_43 lab=VSS}
T {2 units, 8 lsb} 1150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 200 0 0 {name=M4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 170 80 170 {lab=C3}
C {lab_pin.sym} 80 170 2 0 {name=lM4_47 lab=C3}
N 20 200 0 200 {lab=NC}
C {lab_pin.sym} 0 200 0 0 {name=lM4_49 lab=NC}
N 60 230 80 230 {lab=S3}
C {lab_pin.sym} 80 230 2 0 {name=lM4_51 lab=S3}
N 60 200 80 200 {lab=VSS}
C {lab_pin.sym} 80 200 2 0 {name=lM4_53 lab=VSS}
T {cascode} 110 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 170 600 170 {lab=OUT}
C {lab_pin.sym} 600 170 2 0 {name=lM5_57 lab=OUT}
N 540 200 520 200 {lab=E3}
C {lab_pin.sym} 520 200 0 0 {name=lM5_59 lab=E3}
N 580 230 600 230 {lab=C3}
C {lab_pin.sym} 600 230 2 0 {name=lM5_61 lab=C3}
N 580 200 600 200 {lab=VSS}
C {lab_pin.sym} 600 200 2 0 {name=lM5_63 lab=VSS}
T {switch, under 0.1 V drop at 50 uA} 630 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 200 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 170 1120 170 {lab=VDD}
C {lab_pin.sym} 1120 170 2 0 {name=lM6_67 lab=VDD}
N 1060 200 1040 200 {lab=X3}
C {lab_pin.sym} 1040 200 0 0 {name=lM6_69 lab=X3}
N 1100 230 1120 230 {lab=C3}
C {lab_pin.sym} 1120 230 2 0 {name=lM6_71 lab=C3}
N 1100 200 1120 200 {lab=VSS}
C {lab_pin.sym} 1120 200 2 0 {name=lM6_73 lab=VSS}
T {dump keeps the branch in saturation when off} 1150 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 400 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 370 80 370 {lab=S2}
C {lab_pin.sym} 80 370 2 0 {name=lM7_77 lab=S2}
N 20 400 0 400 {lab=NB}
C {lab_pin.sym} 0 400 0 0 {name=lM7_79 lab=NB}
N 60 430 80 430 {lab=VSS}
C {lab_pin.sym} 80 430 2 0 {name=lM7_81 lab=VSS}
N 60 400 80 400 {lab=VSS}
C {lab_pin.sym} 80 400 2 0 {name=lM7_83 lab=VSS}
T {1 unit, 4 lsb} 110 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 400 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 370 600 370 {lab=C2}
C {lab_pin.sym} 600 370 2 0 {name=lM8_87 lab=C2}
N 540 400 520 400 {lab=NC}
C {lab_pin.sym} 520 400 0 0 {name=lM8_89 lab=NC}
N 580 430 600 430 {lab=S2}
C {lab_pin.sym} 600 430 2 0 {name=lM8_91 lab=S2}
N 580 400 600 400 {lab=VSS}
C {lab_pin.sym} 600 400 2 0 {name=lM8_93 lab=VSS}
T {cascode} 630 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 400 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 370 1120 370 {lab=OUT}
C {lab_pin.sym} 1120 370 2 0 {name=lM9_97 lab=OUT}
N 1060 400 1040 400 {lab=E2}
C {lab_pin.sym} 1040 400 0 0 {name=lM9_99 lab=E2}
N 1100 430 1120 430 {lab=C2}
C {lab_pin.sym} 1120 430 2 0 {name=lM9_101 lab=C2}
N 1100 400 1120 400 {lab=VSS}
C {lab_pin.sym} 1120 400 2 0 {name=lM9_103 lab=VSS}
T {switch, under 0.1 V drop at 50 uA} 1150 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 600 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 570 80 570 {lab=VDD}
C {lab_pin.sym} 80 570 2 0 {name=lM10_107 lab=VDD}
N 20 600 0 600 {lab=X2}
C {lab_pin.sym} 0 600 0 0 {name=lM10_109 lab=X2}
N 60 630 80 630 {lab=C2}
C {lab_pin.sym} 80 630 2 0 {name=lM10_111 lab=C2}
N 60 600 80 600 {lab=VSS}
C {lab_pin.sym} 80 600 2 0 {name=lM10_113 lab=VSS}
T {dump keeps the branch in saturation when off} 110 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 600 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 570 600 570 {lab=S1}
C {lab_pin.sym} 600 570 2 0 {name=lM11_117 lab=S1}
N 540 600 520 600 {lab=NB}
C {lab_pin.sym} 520 600 0 0 {name=lM11_119 lab=NB}
N 580 630 600 630 {lab=T1}
C {lab_pin.sym} 600 630 2 0 {name=lM11_121 lab=T1}
N 580 600 600 600 {lab=VSS}
C {lab_pin.sym} 600 600 2 0 {name=lM11_123 lab=VSS}
T {2 units in series, 2 lsb} 630 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 600 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 570 1120 570 {lab=T1}
C {lab_pin.sym} 1120 570 2 0 {name=lM12_127 lab=T1}
N 1060 600 1040 600 {lab=NB}
C {lab_pin.sym} 1040 600 0 0 {name=lM12_129 lab=NB}
N 1100 630 1120 630 {lab=VSS}
C {lab_pin.sym} 1120 630 2 0 {name=lM12_131 lab=VSS}
N 1100 600 1120 600 {lab=VSS}
C {lab_pin.sym} 1120 600 2 0 {name=lM12_133 lab=VSS}
T {2 units in series, 2 lsb} 1150 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 800 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 770 80 770 {lab=C1}
C {lab_pin.sym} 80 770 2 0 {name=lM13_137 lab=C1}
N 20 800 0 800 {lab=NC}
C {lab_pin.sym} 0 800 0 0 {name=lM13_139 lab=NC}
N 60 830 80 830 {lab=S1}
C {lab_pin.sym} 80 830 2 0 {name=lM13_141 lab=S1}
N 60 800 80 800 {lab=VSS}
C {lab_pin.sym} 80 800 2 0 {name=lM13_143 lab=VSS}
T {cascode} 110 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 800 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 770 600 770 {lab=OUT}
C {lab_pin.sym} 600 770 2 0 {name=lM14_147 lab=OUT}
N 540 800 520 800 {lab=E1}
C {lab_pin.sym} 520 800 0 0 {name=lM14_149 lab=E1}
N 580 830 600 830 {lab=C1}
C {lab_pin.sym} 600 830 2 0 {name=lM14_151 lab=C1}
N 580 800 600 800 {lab=VSS}
C {lab_pin.sym} 600 800 2 0 {name=lM14_153 lab=VSS}
T {switch, under 0.1 V drop at 50 uA} 630 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 800 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 770 1120 770 {lab=VDD}
C {lab_pin.sym} 1120 770 2 0 {name=lM15_157 lab=VDD}
N 1060 800 1040 800 {lab=X1}
C {lab_pin.sym} 1040 800 0 0 {name=lM15_159 lab=X1}
N 1100 830 1120 830 {lab=C1}
C {lab_pin.sym} 1120 830 2 0 {name=lM15_161 lab=C1}
N 1100 800 1120 800 {lab=VSS}
C {lab_pin.sym} 1120 800 2 0 {name=lM15_163 lab=VSS}
T {dump keeps the branch in saturation when off} 1150 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1000 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 970 80 970 {lab=S0}
C {lab_pin.sym} 80 970 2 0 {name=lM16_167 lab=S0}
N 20 1000 0 1000 {lab=NB}
C {lab_pin.sym} 0 1000 0 0 {name=lM16_169 lab=NB}
N 60 1030 80 1030 {lab=U1}
C {lab_pin.sym} 80 1030 2 0 {name=lM16_171 lab=U1}
N 60 1000 80 1000 {lab=VSS}
C {lab_pin.sym} 80 1000 2 0 {name=lM16_173 lab=VSS}
T {4 units in series, 1 lsb} 110 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1000 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 970 600 970 {lab=U1}
C {lab_pin.sym} 600 970 2 0 {name=lM17_177 lab=U1}
N 540 1000 520 1000 {lab=NB}
C {lab_pin.sym} 520 1000 0 0 {name=lM17_179 lab=NB}
N 580 1030 600 1030 {lab=U2}
C {lab_pin.sym} 600 1030 2 0 {name=lM17_181 lab=U2}
N 580 1000 600 1000 {lab=VSS}
C {lab_pin.sym} 600 1000 2 0 {name=lM17_183 lab=VSS}
T {4 units in series, 1 lsb} 630 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1000 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 970 1120 970 {lab=U2}
C {lab_pin.sym} 1120 970 2 0 {name=lM18_187 lab=U2}
N 1060 1000 1040 1000 {lab=NB}
C {lab_pin.sym} 1040 1000 0 0 {name=lM18_189 lab=NB}
N 1100 1030 1120 1030 {lab=U3}
C {lab_pin.sym} 1120 1030 2 0 {name=lM18_191 lab=U3}
N 1100 1000 1120 1000 {lab=VSS}
C {lab_pin.sym} 1120 1000 2 0 {name=lM18_193 lab=VSS}
T {4 units in series, 1 lsb} 1150 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1200 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1170 80 1170 {lab=U3}
C {lab_pin.sym} 80 1170 2 0 {name=lM19_197 lab=U3}
N 20 1200 0 1200 {lab=NB}
C {lab_pin.sym} 0 1200 0 0 {name=lM19_199 lab=NB}
N 60 1230 80 1230 {lab=VSS}
C {lab_pin.sym} 80 1230 2 0 {name=lM19_201 lab=VSS}
N 60 1200 80 1200 {lab=VSS}
C {lab_pin.sym} 80 1200 2 0 {name=lM19_203 lab=VSS}
T {4 units in series, 1 lsb} 110 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1200 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1170 600 1170 {lab=C0}
C {lab_pin.sym} 600 1170 2 0 {name=lM20_207 lab=C0}
N 540 1200 520 1200 {lab=NC}
C {lab_pin.sym} 520 1200 0 0 {name=lM20_209 lab=NC}
N 580 1230 600 1230 {lab=S0}
C {lab_pin.sym} 600 1230 2 0 {name=lM20_211 lab=S0}
N 580 1200 600 1200 {lab=VSS}
C {lab_pin.sym} 600 1200 2 0 {name=lM20_213 lab=VSS}
T {cascode} 630 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1200 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1170 1120 1170 {lab=OUT}
C {lab_pin.sym} 1120 1170 2 0 {name=lM21_217 lab=OUT}
N 1060 1200 1040 1200 {lab=E0}
C {lab_pin.sym} 1040 1200 0 0 {name=lM21_219 lab=E0}
N 1100 1230 1120 1230 {lab=C0}
C {lab_pin.sym} 1120 1230 2 0 {name=lM21_221 lab=C0}
N 1100 1200 1120 1200 {lab=VSS}
C {lab_pin.sym} 1120 1200 2 0 {name=lM21_223 lab=VSS}
T {switch, under 0.1 V drop at 50 uA} 1150 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1400 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1370 80 1370 {lab=VDD}
C {lab_pin.sym} 80 1370 2 0 {name=lM22_227 lab=VDD}
N 20 1400 0 1400 {lab=X0}
C {lab_pin.sym} 0 1400 0 0 {name=lM22_229 lab=X0}
N 60 1430 80 1430 {lab=C0}
C {lab_pin.sym} 80 1430 2 0 {name=lM22_231 lab=C0}
N 60 1400 80 1400 {lab=VSS}
C {lab_pin.sym} 80 1400 2 0 {name=lM22_233 lab=VSS}
T {dump keeps the branch in saturation when off} 110 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1400 0 0 {name=M23 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 1430 600 1430 {lab=X3}
C {lab_pin.sym} 600 1430 2 0 {name=lM23_237 lab=X3}
N 540 1400 520 1400 {lab=D3}
C {lab_pin.sym} 520 1400 0 0 {name=lM23_239 lab=D3}
N 580 1370 600 1370 {lab=VDD}
C {lab_pin.sym} 600 1370 2 0 {name=lM23_241 lab=VDD}
N 580 1400 600 1400 {lab=VDD}
C {lab_pin.sym} 600 1400 2 0 {name=lM23_243 lab=VDD}
T {code buffer} 630 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1400 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1370 1120 1370 {lab=X3}
C {lab_pin.sym} 1120 1370 2 0 {name=lM24_247 lab=X3}
N 1060 1400 1040 1400 {lab=D3}
C {lab_pin.sym} 1040 1400 0 0 {name=lM24_249 lab=D3}
N 1100 1430 1120 1430 {lab=VSS}
C {lab_pin.sym} 1120 1430 2 0 {name=lM24_251 lab=VSS}
N 1100 1400 1120 1400 {lab=VSS}
C {lab_pin.sym} 1120 1400 2 0 {name=lM24_253 lab=VSS}
T {code buffer} 1150 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1600 0 0 {name=M25 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 1630 80 1630 {lab=E3}
C {lab_pin.sym} 80 1630 2 0 {name=lM25_257 lab=E3}
N 20 1600 0 1600 {lab=X3}
C {lab_pin.sym} 0 1600 0 0 {name=lM25_259 lab=X3}
N 60 1570 80 1570 {lab=VDD}
C {lab_pin.sym} 80 1570 2 0 {name=lM25_261 lab=VDD}
N 60 1600 80 1600 {lab=VDD}
C {lab_pin.sym} 80 1600 2 0 {name=lM25_263 lab=VDD}
T {code buffer} 110 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1600 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1570 600 1570 {lab=E3}
C {lab_pin.sym} 600 1570 2 0 {name=lM26_267 lab=E3}
N 540 1600 520 1600 {lab=X3}
C {lab_pin.sym} 520 1600 0 0 {name=lM26_269 lab=X3}
N 580 1630 600 1630 {lab=VSS}
C {lab_pin.sym} 600 1630 2 0 {name=lM26_271 lab=VSS}
N 580 1600 600 1600 {lab=VSS}
C {lab_pin.sym} 600 1600 2 0 {name=lM26_273 lab=VSS}
T {code buffer} 630 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1600 0 0 {name=M27 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 1630 1120 1630 {lab=X2}
C {lab_pin.sym} 1120 1630 2 0 {name=lM27_277 lab=X2}
N 1060 1600 1040 1600 {lab=D2}
C {lab_pin.sym} 1040 1600 0 0 {name=lM27_279 lab=D2}
N 1100 1570 1120 1570 {lab=VDD}
C {lab_pin.sym} 1120 1570 2 0 {name=lM27_281 lab=VDD}
N 1100 1600 1120 1600 {lab=VDD}
C {lab_pin.sym} 1120 1600 2 0 {name=lM27_283 lab=VDD}
T {code buffer} 1150 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1800 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1770 80 1770 {lab=X2}
C {lab_pin.sym} 80 1770 2 0 {name=lM28_287 lab=X2}
N 20 1800 0 1800 {lab=D2}
C {lab_pin.sym} 0 1800 0 0 {name=lM28_289 lab=D2}
N 60 1830 80 1830 {lab=VSS}
C {lab_pin.sym} 80 1830 2 0 {name=lM28_291 lab=VSS}
N 60 1800 80 1800 {lab=VSS}
C {lab_pin.sym} 80 1800 2 0 {name=lM28_293 lab=VSS}
T {code buffer} 110 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1800 0 0 {name=M29 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 1830 600 1830 {lab=E2}
C {lab_pin.sym} 600 1830 2 0 {name=lM29_297 lab=E2}
N 540 1800 520 1800 {lab=X2}
C {lab_pin.sym} 520 1800 0 0 {name=lM29_299 lab=X2}
N 580 1770 600 1770 {lab=VDD}
C {lab_pin.sym} 600 1770 2 0 {name=lM29_301 lab=VDD}
N 580 1800 600 1800 {lab=VDD}
C {lab_pin.sym} 600 1800 2 0 {name=lM29_303 lab=VDD}
T {code buffer} 630 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1800 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1770 1120 1770 {lab=E2}
C {lab_pin.sym} 1120 1770 2 0 {name=lM30_307 lab=E2}
N 1060 1800 1040 1800 {lab=X2}
C {lab_pin.sym} 1040 1800 0 0 {name=lM30_309 lab=X2}
N 1100 1830 1120 1830 {lab=VSS}
C {lab_pin.sym} 1120 1830 2 0 {name=lM30_311 lab=VSS}
N 1100 1800 1120 1800 {lab=VSS}
C {lab_pin.sym} 1120 1800 2 0 {name=lM30_313 lab=VSS}
T {code buffer} 1150 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2000 0 0 {name=M31 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 2030 80 2030 {lab=X1}
C {lab_pin.sym} 80 2030 2 0 {name=lM31_317 lab=X1}
N 20 2000 0 2000 {lab=D1}
C {lab_pin.sym} 0 2000 0 0 {name=lM31_319 lab=D1}
N 60 1970 80 1970 {lab=VDD}
C {lab_pin.sym} 80 1970 2 0 {name=lM31_321 lab=VDD}
N 60 2000 80 2000 {lab=VDD}
C {lab_pin.sym} 80 2000 2 0 {name=lM31_323 lab=VDD}
T {code buffer} 110 1955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2000 0 0 {name=M32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1970 600 1970 {lab=X1}
C {lab_pin.sym} 600 1970 2 0 {name=lM32_327 lab=X1}
N 540 2000 520 2000 {lab=D1}
C {lab_pin.sym} 520 2000 0 0 {name=lM32_329 lab=D1}
N 580 2030 600 2030 {lab=VSS}
C {lab_pin.sym} 600 2030 2 0 {name=lM32_331 lab=VSS}
N 580 2000 600 2000 {lab=VSS}
C {lab_pin.sym} 600 2000 2 0 {name=lM32_333 lab=VSS}
T {code buffer} 630 1955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2000 0 0 {name=M33 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 2030 1120 2030 {lab=E1}
C {lab_pin.sym} 1120 2030 2 0 {name=lM33_337 lab=E1}
N 1060 2000 1040 2000 {lab=X1}
C {lab_pin.sym} 1040 2000 0 0 {name=lM33_339 lab=X1}
N 1100 1970 1120 1970 {lab=VDD}
C {lab_pin.sym} 1120 1970 2 0 {name=lM33_341 lab=VDD}
N 1100 2000 1120 2000 {lab=VDD}
C {lab_pin.sym} 1120 2000 2 0 {name=lM33_343 lab=VDD}
T {code buffer} 1150 1955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2200 0 0 {name=M34 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 2170 80 2170 {lab=E1}
C {lab_pin.sym} 80 2170 2 0 {name=lM34_347 lab=E1}
N 20 2200 0 2200 {lab=X1}
C {lab_pin.sym} 0 2200 0 0 {name=lM34_349 lab=X1}
N 60 2230 80 2230 {lab=VSS}
C {lab_pin.sym} 80 2230 2 0 {name=lM34_351 lab=VSS}
N 60 2200 80 2200 {lab=VSS}
C {lab_pin.sym} 80 2200 2 0 {name=lM34_353 lab=VSS}
T {code buffer} 110 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2200 0 0 {name=M35 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 2230 600 2230 {lab=X0}
C {lab_pin.sym} 600 2230 2 0 {name=lM35_357 lab=X0}
N 540 2200 520 2200 {lab=D0}
C {lab_pin.sym} 520 2200 0 0 {name=lM35_359 lab=D0}
N 580 2170 600 2170 {lab=VDD}
C {lab_pin.sym} 600 2170 2 0 {name=lM35_361 lab=VDD}
N 580 2200 600 2200 {lab=VDD}
C {lab_pin.sym} 600 2200 2 0 {name=lM35_363 lab=VDD}
T {code buffer} 630 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2200 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 2170 1120 2170 {lab=X0}
C {lab_pin.sym} 1120 2170 2 0 {name=lM36_367 lab=X0}
N 1060 2200 1040 2200 {lab=D0}
C {lab_pin.sym} 1040 2200 0 0 {name=lM36_369 lab=D0}
N 1100 2230 1120 2230 {lab=VSS}
C {lab_pin.sym} 1120 2230 2 0 {name=lM36_371 lab=VSS}
N 1100 2200 1120 2200 {lab=VSS}
C {lab_pin.sym} 1120 2200 2 0 {name=lM36_373 lab=VSS}
T {code buffer} 1150 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2400 0 0 {name=M37 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 2430 80 2430 {lab=E0}
C {lab_pin.sym} 80 2430 2 0 {name=lM37_377 lab=E0}
N 20 2400 0 2400 {lab=X0}
C {lab_pin.sym} 0 2400 0 0 {name=lM37_379 lab=X0}
N 60 2370 80 2370 {lab=VDD}
C {lab_pin.sym} 80 2370 2 0 {name=lM37_381 lab=VDD}
N 60 2400 80 2400 {lab=VDD}
C {lab_pin.sym} 80 2400 2 0 {name=lM37_383 lab=VDD}
T {code buffer} 110 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2400 0 0 {name=M38 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 2370 600 2370 {lab=E0}
C {lab_pin.sym} 600 2370 2 0 {name=lM38_387 lab=E0}
N 540 2400 520 2400 {lab=X0}
C {lab_pin.sym} 520 2400 0 0 {name=lM38_389 lab=X0}
N 580 2430 600 2430 {lab=VSS}
C {lab_pin.sym} 600 2430 2 0 {name=lM38_391 lab=VSS}
N 580 2400 600 2400 {lab=VSS}
C {lab_pin.sym} 600 2400 2 0 {name=lM38_393 lab=VSS}
T {code buffer} 630 2355 0 0 0.2 0.2 {}
