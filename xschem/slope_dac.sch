v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ZB}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=ZC}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=D4}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=D3}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=D2}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=D1}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=D0}
C {opin.sym} -400 10 0 0 {name=p8 lab=SB}
C {opin.sym} -400 40 0 0 {name=p9 lab=SC}
C {iopin.sym} -400 70 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=I0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 30 80 30 {lab=d0n}
C {lab_pin.sym} 80 30 2 0 {name=lI0P_19 lab=d0n}
N 20 0 0 0 {lab=D0}
C {lab_pin.sym} 0 0 0 0 {name=lI0P_21 lab=D0}
N 60 -30 80 -30 {lab=VDD}
C {lab_pin.sym} 80 -30 2 0 {name=lI0P_23 lab=VDD}
N 60 0 80 0 {lab=VDD}
C {lab_pin.sym} 80 0 2 0 {name=lI0P_25 lab=VDD}
T {code buffer} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=I0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 -30 600 -30 {lab=d0n}
C {lab_pin.sym} 600 -30 2 0 {name=lI0N_29 lab=d0n}
N 540 0 520 0 {lab=D0}
C {lab_pin.sym} 520 0 0 0 {name=lI0N_31 lab=D0}
N 580 30 600 30 {lab=VSS}
C {lab_pin.sym} 600 30 2 0 {name=lI0N_33 lab=VSS}
N 580 0 600 0 {lab=VSS}
C {lab_pin.sym} 600 0 2 0 {name=lI0N_35 lab=VSS}
T {code buffer} 630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=B0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 30 1120 30 {lab=b0}
C {lab_pin.sym} 1120 30 2 0 {name=lB0P_39 lab=b0}
N 1060 0 1040 0 {lab=d0n}
C {lab_pin.sym} 1040 0 0 0 {name=lB0P_41 lab=d0n}
N 1100 -30 1120 -30 {lab=VDD}
C {lab_pin.sym} 1120 -30 2 0 {name=lB0P_43 lab=VDD}
N 1100 0 1120 0 {lab=VDD}
C {lab_pin.sym} 1120 0 2 0 {name=lB0P_45 lab=VDD}
T {code buffer} 1150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 200 0 0 {name=B0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 170 80 170 {lab=b0}
C {lab_pin.sym} 80 170 2 0 {name=lB0N_49 lab=b0}
N 20 200 0 200 {lab=d0n}
C {lab_pin.sym} 0 200 0 0 {name=lB0N_51 lab=d0n}
N 60 230 80 230 {lab=VSS}
C {lab_pin.sym} 80 230 2 0 {name=lB0N_53 lab=VSS}
N 60 200 80 200 {lab=VSS}
C {lab_pin.sym} 80 200 2 0 {name=lB0N_55 lab=VSS}
T {code buffer} 110 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=I1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 230 600 230 {lab=d1n}
C {lab_pin.sym} 600 230 2 0 {name=lI1P_59 lab=d1n}
N 540 200 520 200 {lab=D1}
C {lab_pin.sym} 520 200 0 0 {name=lI1P_61 lab=D1}
N 580 170 600 170 {lab=VDD}
C {lab_pin.sym} 600 170 2 0 {name=lI1P_63 lab=VDD}
N 580 200 600 200 {lab=VDD}
C {lab_pin.sym} 600 200 2 0 {name=lI1P_65 lab=VDD}
T {code buffer} 630 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 200 0 0 {name=I1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 170 1120 170 {lab=d1n}
C {lab_pin.sym} 1120 170 2 0 {name=lI1N_69 lab=d1n}
N 1060 200 1040 200 {lab=D1}
C {lab_pin.sym} 1040 200 0 0 {name=lI1N_71 lab=D1}
N 1100 230 1120 230 {lab=VSS}
C {lab_pin.sym} 1120 230 2 0 {name=lI1N_73 lab=VSS}
N 1100 200 1120 200 {lab=VSS}
C {lab_pin.sym} 1120 200 2 0 {name=lI1N_75 lab=VSS}
T {code buffer} 1150 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 400 0 0 {name=B1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 430 80 430 {lab=b1}
C {lab_pin.sym} 80 430 2 0 {name=lB1P_79 lab=b1}
N 20 400 0 400 {lab=d1n}
C {lab_pin.sym} 0 400 0 0 {name=lB1P_81 lab=d1n}
N 60 370 80 370 {lab=VDD}
C {lab_pin.sym} 80 370 2 0 {name=lB1P_83 lab=VDD}
N 60 400 80 400 {lab=VDD}
C {lab_pin.sym} 80 400 2 0 {name=lB1P_85 lab=VDD}
T {code buffer} 110 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 400 0 0 {name=B1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 370 600 370 {lab=b1}
C {lab_pin.sym} 600 370 2 0 {name=lB1N_89 lab=b1}
N 540 400 520 400 {lab=d1n}
C {lab_pin.sym} 520 400 0 0 {name=lB1N_91 lab=d1n}
N 580 430 600 430 {lab=VSS}
C {lab_pin.sym} 600 430 2 0 {name=lB1N_93 lab=VSS}
N 580 400 600 400 {lab=VSS}
C {lab_pin.sym} 600 400 2 0 {name=lB1N_95 lab=VSS}
T {code buffer} 630 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 400 0 0 {name=I2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 430 1120 430 {lab=d2n}
C {lab_pin.sym} 1120 430 2 0 {name=lI2P_99 lab=d2n}
N 1060 400 1040 400 {lab=D2}
C {lab_pin.sym} 1040 400 0 0 {name=lI2P_101 lab=D2}
N 1100 370 1120 370 {lab=VDD}
C {lab_pin.sym} 1120 370 2 0 {name=lI2P_103 lab=VDD}
N 1100 400 1120 400 {lab=VDD}
C {lab_pin.sym} 1120 400 2 0 {name=lI2P_105 lab=VDD}
T {code buffer} 1150 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 600 0 0 {name=I2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 570 80 570 {lab=d2n}
C {lab_pin.sym} 80 570 2 0 {name=lI2N_109 lab=d2n}
N 20 600 0 600 {lab=D2}
C {lab_pin.sym} 0 600 0 0 {name=lI2N_111 lab=D2}
N 60 630 80 630 {lab=VSS}
C {lab_pin.sym} 80 630 2 0 {name=lI2N_113 lab=VSS}
N 60 600 80 600 {lab=VSS}
C {lab_pin.sym} 80 600 2 0 {name=lI2N_115 lab=VSS}
T {code buffer} 110 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 600 0 0 {name=B2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 630 600 630 {lab=b2}
C {lab_pin.sym} 600 630 2 0 {name=lB2P_119 lab=b2}
N 540 600 520 600 {lab=d2n}
C {lab_pin.sym} 520 600 0 0 {name=lB2P_121 lab=d2n}
N 580 570 600 570 {lab=VDD}
C {lab_pin.sym} 600 570 2 0 {name=lB2P_123 lab=VDD}
N 580 600 600 600 {lab=VDD}
C {lab_pin.sym} 600 600 2 0 {name=lB2P_125 lab=VDD}
T {code buffer} 630 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 600 0 0 {name=B2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 570 1120 570 {lab=b2}
C {lab_pin.sym} 1120 570 2 0 {name=lB2N_129 lab=b2}
N 1060 600 1040 600 {lab=d2n}
C {lab_pin.sym} 1040 600 0 0 {name=lB2N_131 lab=d2n}
N 1100 630 1120 630 {lab=VSS}
C {lab_pin.sym} 1120 630 2 0 {name=lB2N_133 lab=VSS}
N 1100 600 1120 600 {lab=VSS}
C {lab_pin.sym} 1120 600 2 0 {name=lB2N_135 lab=VSS}
T {code buffer} 1150 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 800 0 0 {name=I3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 830 80 830 {lab=d3n}
C {lab_pin.sym} 80 830 2 0 {name=lI3P_139 lab=d3n}
N 20 800 0 800 {lab=D3}
C {lab_pin.sym} 0 800 0 0 {name=lI3P_141 lab=D3}
N 60 770 80 770 {lab=VDD}
C {lab_pin.sym} 80 770 2 0 {name=lI3P_143 lab=VDD}
N 60 800 80 800 {lab=VDD}
C {lab_pin.sym} 80 800 2 0 {name=lI3P_145 lab=VDD}
T {code buffer} 110 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 800 0 0 {name=I3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 770 600 770 {lab=d3n}
C {lab_pin.sym} 600 770 2 0 {name=lI3N_149 lab=d3n}
N 540 800 520 800 {lab=D3}
C {lab_pin.sym} 520 800 0 0 {name=lI3N_151 lab=D3}
N 580 830 600 830 {lab=VSS}
C {lab_pin.sym} 600 830 2 0 {name=lI3N_153 lab=VSS}
N 580 800 600 800 {lab=VSS}
C {lab_pin.sym} 600 800 2 0 {name=lI3N_155 lab=VSS}
T {code buffer} 630 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 800 0 0 {name=B3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 830 1120 830 {lab=b3}
C {lab_pin.sym} 1120 830 2 0 {name=lB3P_159 lab=b3}
N 1060 800 1040 800 {lab=d3n}
C {lab_pin.sym} 1040 800 0 0 {name=lB3P_161 lab=d3n}
N 1100 770 1120 770 {lab=VDD}
C {lab_pin.sym} 1120 770 2 0 {name=lB3P_163 lab=VDD}
N 1100 800 1120 800 {lab=VDD}
C {lab_pin.sym} 1120 800 2 0 {name=lB3P_165 lab=VDD}
T {code buffer} 1150 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1000 0 0 {name=B3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 970 80 970 {lab=b3}
C {lab_pin.sym} 80 970 2 0 {name=lB3N_169 lab=b3}
N 20 1000 0 1000 {lab=d3n}
C {lab_pin.sym} 0 1000 0 0 {name=lB3N_171 lab=d3n}
N 60 1030 80 1030 {lab=VSS}
C {lab_pin.sym} 80 1030 2 0 {name=lB3N_173 lab=VSS}
N 60 1000 80 1000 {lab=VSS}
C {lab_pin.sym} 80 1000 2 0 {name=lB3N_175 lab=VSS}
T {code buffer} 110 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1000 0 0 {name=I4P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 1030 600 1030 {lab=d4n}
C {lab_pin.sym} 600 1030 2 0 {name=lI4P_179 lab=d4n}
N 540 1000 520 1000 {lab=D4}
C {lab_pin.sym} 520 1000 0 0 {name=lI4P_181 lab=D4}
N 580 970 600 970 {lab=VDD}
C {lab_pin.sym} 600 970 2 0 {name=lI4P_183 lab=VDD}
N 580 1000 600 1000 {lab=VDD}
C {lab_pin.sym} 600 1000 2 0 {name=lI4P_185 lab=VDD}
T {code buffer} 630 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1000 0 0 {name=I4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 970 1120 970 {lab=d4n}
C {lab_pin.sym} 1120 970 2 0 {name=lI4N_189 lab=d4n}
N 1060 1000 1040 1000 {lab=D4}
C {lab_pin.sym} 1040 1000 0 0 {name=lI4N_191 lab=D4}
N 1100 1030 1120 1030 {lab=VSS}
C {lab_pin.sym} 1120 1030 2 0 {name=lI4N_193 lab=VSS}
N 1100 1000 1120 1000 {lab=VSS}
C {lab_pin.sym} 1120 1000 2 0 {name=lI4N_195 lab=VSS}
T {code buffer} 1150 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1200 0 0 {name=B4P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 1230 80 1230 {lab=b4}
C {lab_pin.sym} 80 1230 2 0 {name=lB4P_199 lab=b4}
N 20 1200 0 1200 {lab=d4n}
C {lab_pin.sym} 0 1200 0 0 {name=lB4P_201 lab=d4n}
N 60 1170 80 1170 {lab=VDD}
C {lab_pin.sym} 80 1170 2 0 {name=lB4P_203 lab=VDD}
N 60 1200 80 1200 {lab=VDD}
C {lab_pin.sym} 80 1200 2 0 {name=lB4P_205 lab=VDD}
T {code buffer} 110 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1200 0 0 {name=B4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1170 600 1170 {lab=b4}
C {lab_pin.sym} 600 1170 2 0 {name=lB4N_209 lab=b4}
N 540 1200 520 1200 {lab=d4n}
C {lab_pin.sym} 520 1200 0 0 {name=lB4N_211 lab=d4n}
N 580 1230 600 1230 {lab=VSS}
C {lab_pin.sym} 600 1230 2 0 {name=lB4N_213 lab=VSS}
N 580 1200 600 1200 {lab=VSS}
C {lab_pin.sym} 600 1200 2 0 {name=lB4N_215 lab=VSS}
T {code buffer} 630 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1200 0 0 {name=FB l=8u w=168u ng=84 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1170 1120 1170 {lab=fixs}
C {lab_pin.sym} 1120 1170 2 0 {name=lFB_219 lab=fixs}
N 1060 1200 1040 1200 {lab=ZB}
C {lab_pin.sym} 1040 1200 0 0 {name=lFB_221 lab=ZB}
N 1100 1230 1120 1230 {lab=VSS}
C {lab_pin.sym} 1120 1230 2 0 {name=lFB_223 lab=VSS}
N 1100 1200 1120 1200 {lab=VSS}
C {lab_pin.sym} 1120 1200 2 0 {name=lFB_225 lab=VSS}
T {84 lsb always on, the 0.84 floor, l of 8 um for matching} 1150 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1400 0 0 {name=FC l=0.45u w=42u ng=84 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1370 80 1370 {lab=sum}
C {lab_pin.sym} 80 1370 2 0 {name=lFC_229 lab=sum}
N 20 1400 0 1400 {lab=ZC}
C {lab_pin.sym} 0 1400 0 0 {name=lFC_231 lab=ZC}
N 60 1430 80 1430 {lab=fixs}
C {lab_pin.sym} 80 1430 2 0 {name=lFC_233 lab=fixs}
N 60 1400 80 1400 {lab=VSS}
C {lab_pin.sym} 80 1400 2 0 {name=lFC_235 lab=VSS}
T {cascode of the fixed part} 110 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1400 0 0 {name=S0B l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1370 600 1370 {lab=s0b}
C {lab_pin.sym} 600 1370 2 0 {name=lS0B_239 lab=s0b}
N 540 1400 520 1400 {lab=ZB}
C {lab_pin.sym} 520 1400 0 0 {name=lS0B_241 lab=ZB}
N 580 1430 600 1430 {lab=VSS}
C {lab_pin.sym} 600 1430 2 0 {name=lS0B_243 lab=VSS}
N 580 1400 600 1400 {lab=VSS}
C {lab_pin.sym} 600 1400 2 0 {name=lS0B_245 lab=VSS}
T {1 lsb at 1 uA each, l of 8 um for matching} 630 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1400 0 0 {name=S0C l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1370 1120 1370 {lab=s0c}
C {lab_pin.sym} 1120 1370 2 0 {name=lS0C_249 lab=s0c}
N 1060 1400 1040 1400 {lab=ZC}
C {lab_pin.sym} 1040 1400 0 0 {name=lS0C_251 lab=ZC}
N 1100 1430 1120 1430 {lab=s0b}
C {lab_pin.sym} 1120 1430 2 0 {name=lS0C_253 lab=s0b}
N 1100 1400 1120 1400 {lab=VSS}
C {lab_pin.sym} 1120 1400 2 0 {name=lS0C_255 lab=VSS}
T {cascode keeps the sink ratio} 1150 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1600 0 0 {name=S0S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1570 80 1570 {lab=sum}
C {lab_pin.sym} 80 1570 2 0 {name=lS0S_259 lab=sum}
N 20 1600 0 1600 {lab=b0}
C {lab_pin.sym} 0 1600 0 0 {name=lS0S_261 lab=b0}
N 60 1630 80 1630 {lab=s0c}
C {lab_pin.sym} 80 1630 2 0 {name=lS0S_263 lab=s0c}
N 60 1600 80 1600 {lab=VSS}
C {lab_pin.sym} 80 1600 2 0 {name=lS0S_265 lab=VSS}
T {bit switch above the cascode} 110 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1600 0 0 {name=S1B l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1570 600 1570 {lab=s1b}
C {lab_pin.sym} 600 1570 2 0 {name=lS1B_269 lab=s1b}
N 540 1600 520 1600 {lab=ZB}
C {lab_pin.sym} 520 1600 0 0 {name=lS1B_271 lab=ZB}
N 580 1630 600 1630 {lab=VSS}
C {lab_pin.sym} 600 1630 2 0 {name=lS1B_273 lab=VSS}
N 580 1600 600 1600 {lab=VSS}
C {lab_pin.sym} 600 1600 2 0 {name=lS1B_275 lab=VSS}
T {2 lsb at 1 uA each, l of 8 um for matching} 630 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1600 0 0 {name=S1C l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1570 1120 1570 {lab=s1c}
C {lab_pin.sym} 1120 1570 2 0 {name=lS1C_279 lab=s1c}
N 1060 1600 1040 1600 {lab=ZC}
C {lab_pin.sym} 1040 1600 0 0 {name=lS1C_281 lab=ZC}
N 1100 1630 1120 1630 {lab=s1b}
C {lab_pin.sym} 1120 1630 2 0 {name=lS1C_283 lab=s1b}
N 1100 1600 1120 1600 {lab=VSS}
C {lab_pin.sym} 1120 1600 2 0 {name=lS1C_285 lab=VSS}
T {cascode keeps the sink ratio} 1150 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1800 0 0 {name=S1S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1770 80 1770 {lab=sum}
C {lab_pin.sym} 80 1770 2 0 {name=lS1S_289 lab=sum}
N 20 1800 0 1800 {lab=b1}
C {lab_pin.sym} 0 1800 0 0 {name=lS1S_291 lab=b1}
N 60 1830 80 1830 {lab=s1c}
C {lab_pin.sym} 80 1830 2 0 {name=lS1S_293 lab=s1c}
N 60 1800 80 1800 {lab=VSS}
C {lab_pin.sym} 80 1800 2 0 {name=lS1S_295 lab=VSS}
T {bit switch above the cascode} 110 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1800 0 0 {name=S2B l=8u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1770 600 1770 {lab=s2b}
C {lab_pin.sym} 600 1770 2 0 {name=lS2B_299 lab=s2b}
N 540 1800 520 1800 {lab=ZB}
C {lab_pin.sym} 520 1800 0 0 {name=lS2B_301 lab=ZB}
N 580 1830 600 1830 {lab=VSS}
C {lab_pin.sym} 600 1830 2 0 {name=lS2B_303 lab=VSS}
N 580 1800 600 1800 {lab=VSS}
C {lab_pin.sym} 600 1800 2 0 {name=lS2B_305 lab=VSS}
T {4 lsb at 1 uA each, l of 8 um for matching} 630 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1800 0 0 {name=S2C l=0.45u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1770 1120 1770 {lab=s2c}
C {lab_pin.sym} 1120 1770 2 0 {name=lS2C_309 lab=s2c}
N 1060 1800 1040 1800 {lab=ZC}
C {lab_pin.sym} 1040 1800 0 0 {name=lS2C_311 lab=ZC}
N 1100 1830 1120 1830 {lab=s2b}
C {lab_pin.sym} 1120 1830 2 0 {name=lS2C_313 lab=s2b}
N 1100 1800 1120 1800 {lab=VSS}
C {lab_pin.sym} 1120 1800 2 0 {name=lS2C_315 lab=VSS}
T {cascode keeps the sink ratio} 1150 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2000 0 0 {name=S2S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1970 80 1970 {lab=sum}
C {lab_pin.sym} 80 1970 2 0 {name=lS2S_319 lab=sum}
N 20 2000 0 2000 {lab=b2}
C {lab_pin.sym} 0 2000 0 0 {name=lS2S_321 lab=b2}
N 60 2030 80 2030 {lab=s2c}
C {lab_pin.sym} 80 2030 2 0 {name=lS2S_323 lab=s2c}
N 60 2000 80 2000 {lab=VSS}
C {lab_pin.sym} 80 2000 2 0 {name=lS2S_325 lab=VSS}
T {bit switch above the cascode} 110 1955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2000 0 0 {name=S3B l=8u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1970 600 1970 {lab=s3b}
C {lab_pin.sym} 600 1970 2 0 {name=lS3B_329 lab=s3b}
N 540 2000 520 2000 {lab=ZB}
C {lab_pin.sym} 520 2000 0 0 {name=lS3B_331 lab=ZB}
N 580 2030 600 2030 {lab=VSS}
C {lab_pin.sym} 600 2030 2 0 {name=lS3B_333 lab=VSS}
N 580 2000 600 2000 {lab=VSS}
C {lab_pin.sym} 600 2000 2 0 {name=lS3B_335 lab=VSS}
T {8 lsb at 1 uA each, l of 8 um for matching} 630 1955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2000 0 0 {name=S3C l=0.45u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1970 1120 1970 {lab=s3c}
C {lab_pin.sym} 1120 1970 2 0 {name=lS3C_339 lab=s3c}
N 1060 2000 1040 2000 {lab=ZC}
C {lab_pin.sym} 1040 2000 0 0 {name=lS3C_341 lab=ZC}
N 1100 2030 1120 2030 {lab=s3b}
C {lab_pin.sym} 1120 2030 2 0 {name=lS3C_343 lab=s3b}
N 1100 2000 1120 2000 {lab=VSS}
C {lab_pin.sym} 1120 2000 2 0 {name=lS3C_345 lab=VSS}
T {cascode keeps the sink ratio} 1150 1955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2200 0 0 {name=S3S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 2170 80 2170 {lab=sum}
C {lab_pin.sym} 80 2170 2 0 {name=lS3S_349 lab=sum}
N 20 2200 0 2200 {lab=b3}
C {lab_pin.sym} 0 2200 0 0 {name=lS3S_351 lab=b3}
N 60 2230 80 2230 {lab=s3c}
C {lab_pin.sym} 80 2230 2 0 {name=lS3S_353 lab=s3c}
N 60 2200 80 2200 {lab=VSS}
C {lab_pin.sym} 80 2200 2 0 {name=lS3S_355 lab=VSS}
T {bit switch above the cascode} 110 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2200 0 0 {name=S4B l=8u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 2170 600 2170 {lab=s4b}
C {lab_pin.sym} 600 2170 2 0 {name=lS4B_359 lab=s4b}
N 540 2200 520 2200 {lab=ZB}
C {lab_pin.sym} 520 2200 0 0 {name=lS4B_361 lab=ZB}
N 580 2230 600 2230 {lab=VSS}
C {lab_pin.sym} 600 2230 2 0 {name=lS4B_363 lab=VSS}
N 580 2200 600 2200 {lab=VSS}
C {lab_pin.sym} 600 2200 2 0 {name=lS4B_365 lab=VSS}
T {16 lsb at 1 uA each, l of 8 um for matching} 630 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2200 0 0 {name=S4C l=0.45u w=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 2170 1120 2170 {lab=s4c}
C {lab_pin.sym} 1120 2170 2 0 {name=lS4C_369 lab=s4c}
N 1060 2200 1040 2200 {lab=ZC}
C {lab_pin.sym} 1040 2200 0 0 {name=lS4C_371 lab=ZC}
N 1100 2230 1120 2230 {lab=s4b}
C {lab_pin.sym} 1120 2230 2 0 {name=lS4C_373 lab=s4b}
N 1100 2200 1120 2200 {lab=VSS}
C {lab_pin.sym} 1120 2200 2 0 {name=lS4C_375 lab=VSS}
T {cascode keeps the sink ratio} 1150 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2400 0 0 {name=S4S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 2370 80 2370 {lab=sum}
C {lab_pin.sym} 80 2370 2 0 {name=lS4S_379 lab=sum}
N 20 2400 0 2400 {lab=b4}
C {lab_pin.sym} 0 2400 0 0 {name=lS4S_381 lab=b4}
N 60 2430 80 2430 {lab=s4c}
C {lab_pin.sym} 80 2430 2 0 {name=lS4S_383 lab=s4c}
N 60 2400 80 2400 {lab=VSS}
C {lab_pin.sym} 80 2400 2 0 {name=lS4S_385 lab=VSS}
T {bit switch above the cascode} 110 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2400 0 0 {name=PS l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 2430 600 2430 {lab=sum}
C {lab_pin.sym} 600 2430 2 0 {name=lPS_389 lab=sum}
N 540 2400 520 2400 {lab=sum}
C {lab_pin.sym} 520 2400 0 0 {name=lPS_391 lab=sum}
N 580 2370 600 2370 {lab=VDD}
C {lab_pin.sym} 600 2370 2 0 {name=lPS_393 lab=VDD}
N 580 2400 600 2400 {lab=VDD}
C {lab_pin.sym} 600 2400 2 0 {name=lPS_395 lab=VDD}
T {sum diode, 100 uA at code 16} 630 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2400 0 0 {name=PO l=2u w=124.8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 2430 1120 2430 {lab=SB}
C {lab_pin.sym} 1120 2430 2 0 {name=lPO_399 lab=SB}
N 1060 2400 1040 2400 {lab=sum}
C {lab_pin.sym} 1040 2400 0 0 {name=lPO_401 lab=sum}
N 1100 2370 1120 2370 {lab=VDD}
C {lab_pin.sym} 1120 2370 2 0 {name=lPO_403 lab=VDD}
N 1100 2400 1120 2400 {lab=VDD}
C {lab_pin.sym} 1120 2400 2 0 {name=lPO_405 lab=VDD}
T {1.95 of the sum into the sb reference, which puts the tt slope at 20 mV/dB} 1150 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2600 0 0 {name=SBC l=0.45u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 2570 80 2570 {lab=SB}
C {lab_pin.sym} 80 2570 2 0 {name=lSBC_409 lab=SB}
N 20 2600 0 2600 {lab=SC}
C {lab_pin.sym} 0 2600 0 0 {name=lSBC_411 lab=SC}
N 60 2630 80 2630 {lab=sbs}
C {lab_pin.sym} 80 2630 2 0 {name=lSBC_413 lab=sbs}
N 60 2600 80 2600 {lab=VSS}
C {lab_pin.sym} 80 2600 2 0 {name=lSBC_415 lab=VSS}
T {cascode of the eight units} 110 2555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2600 0 0 {name=SBB l=1u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 2570 600 2570 {lab=sbs}
C {lab_pin.sym} 600 2570 2 0 {name=lSBB_419 lab=sbs}
N 540 2600 520 2600 {lab=SB}
C {lab_pin.sym} 520 2600 0 0 {name=lSBB_421 lab=SB}
N 580 2630 600 2630 {lab=VSS}
C {lab_pin.sym} 600 2630 2 0 {name=lSBB_423 lab=VSS}
N 580 2600 600 2600 {lab=VSS}
C {lab_pin.sym} 600 2600 2 0 {name=lSBB_425 lab=VSS}
T {eight units, diode through its cascode, so its mismatch to the rectifier tails stays near 1.5 %} 630 2555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2600 0 0 {name=PC l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 2630 1120 2630 {lab=SC}
C {lab_pin.sym} 1120 2630 2 0 {name=lPC_429 lab=SC}
N 1060 2600 1040 2600 {lab=sum}
C {lab_pin.sym} 1040 2600 0 0 {name=lPC_431 lab=sum}
N 1100 2570 1120 2570 {lab=VDD}
C {lab_pin.sym} 1120 2570 2 0 {name=lPC_433 lab=VDD}
N 1100 2600 1120 2600 {lab=VDD}
C {lab_pin.sym} 1120 2600 2 0 {name=lPC_435 lab=VDD}
T {25 uA into the sc diode} 1150 2555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2800 0 0 {name=SCD l=1.8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 2770 80 2770 {lab=SC}
C {lab_pin.sym} 80 2770 2 0 {name=lSCD_439 lab=SC}
N 20 2800 0 2800 {lab=SC}
C {lab_pin.sym} 0 2800 0 0 {name=lSCD_441 lab=SC}
N 60 2830 80 2830 {lab=VSS}
C {lab_pin.sym} 80 2830 2 0 {name=lSCD_443 lab=VSS}
N 60 2800 80 2800 {lab=VSS}
C {lab_pin.sym} 80 2800 2 0 {name=lSCD_445 lab=VSS}
T {same diode as the ptat nc leg} 110 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 2800 0 0 {name=CSB model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 560 2770 560 2750 {lab=SB}
C {lab_pin.sym} 560 2750 1 0 {name=lCSB_449 lab=SB}
N 560 2830 560 2850 {lab=VSS}
C {lab_pin.sym} 560 2850 3 0 {name=lCSB_451 lab=VSS}
T {quiets the tail gate line} 630 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 2800 0 0 {name=CSC model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 1080 2770 1080 2750 {lab=SC}
C {lab_pin.sym} 1080 2750 1 0 {name=lCSC_455 lab=SC}
N 1080 2830 1080 2850 {lab=VSS}
C {lab_pin.sym} 1080 2850 3 0 {name=lCSC_457 lab=VSS}
T {quiets the cascode gate line} 1150 2755 0 0 0.2 0.2 {}
