v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -140 0 0 {name=p3 lab=OUT}
C {opin.sym} -400 -110 0 0 {name=p4 lab=SPARE}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=SB}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=SC}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 60 -30 80 -30 {lab=SPARE}
C {lab_pin.sym} 80 -30 2 0 {name=lQ1_16 lab=SPARE}
N 20 0 0 0 {lab=INP}
C {lab_pin.sym} 0 0 0 0 {name=lQ1_18 lab=INP}
N 60 30 80 30 {lab=EA}
C {lab_pin.sym} 80 30 2 0 {name=lQ1_20 lab=EA}
N 60 0 80 0 {lab=VSS}
C {lab_pin.sym} 80 0 2 0 {name=lQ1_22 lab=VSS}
T {large side of pair a, 8 to 1 offsets it by vt ln 8} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 580 -30 600 -30 {lab=SPARE}
C {lab_pin.sym} 600 -30 2 0 {name=lQ2_26 lab=SPARE}
N 540 0 520 0 {lab=INP}
C {lab_pin.sym} 520 0 0 0 {name=lQ2_28 lab=INP}
N 580 30 600 30 {lab=EA}
C {lab_pin.sym} 600 30 2 0 {name=lQ2_30 lab=EA}
N 580 0 600 0 {lab=VSS}
C {lab_pin.sym} 600 0 2 0 {name=lQ2_32 lab=VSS}
T {large side of pair a, 8 to 1 offsets it by vt ln 8} 630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
N 1100 -30 1120 -30 {lab=SPARE}
C {lab_pin.sym} 1120 -30 2 0 {name=lQ3_36 lab=SPARE}
N 1060 0 1040 0 {lab=INP}
C {lab_pin.sym} 1040 0 0 0 {name=lQ3_38 lab=INP}
N 1100 30 1120 30 {lab=EA}
C {lab_pin.sym} 1120 30 2 0 {name=lQ3_40 lab=EA}
N 1100 0 1120 0 {lab=VSS}
C {lab_pin.sym} 1120 0 2 0 {name=lQ3_42 lab=VSS}
T {large side of pair a, 8 to 1 offsets it by vt ln 8} 1150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
N 60 170 80 170 {lab=SPARE}
C {lab_pin.sym} 80 170 2 0 {name=lQ4_46 lab=SPARE}
N 20 200 0 200 {lab=INP}
C {lab_pin.sym} 0 200 0 0 {name=lQ4_48 lab=INP}
N 60 230 80 230 {lab=EA}
C {lab_pin.sym} 80 230 2 0 {name=lQ4_50 lab=EA}
N 60 200 80 200 {lab=VSS}
C {lab_pin.sym} 80 200 2 0 {name=lQ4_52 lab=VSS}
T {large side of pair a, 8 to 1 offsets it by vt ln 8} 110 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
N 580 170 600 170 {lab=SPARE}
C {lab_pin.sym} 600 170 2 0 {name=lQ5_56 lab=SPARE}
N 540 200 520 200 {lab=INP}
C {lab_pin.sym} 520 200 0 0 {name=lQ5_58 lab=INP}
N 580 230 600 230 {lab=EA}
C {lab_pin.sym} 600 230 2 0 {name=lQ5_60 lab=EA}
N 580 200 600 200 {lab=VSS}
C {lab_pin.sym} 600 200 2 0 {name=lQ5_62 lab=VSS}
T {large side of pair a, 8 to 1 offsets it by vt ln 8} 630 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
N 1100 170 1120 170 {lab=SPARE}
C {lab_pin.sym} 1120 170 2 0 {name=lQ6_66 lab=SPARE}
N 1060 200 1040 200 {lab=INP}
C {lab_pin.sym} 1040 200 0 0 {name=lQ6_68 lab=INP}
N 1100 230 1120 230 {lab=EA}
C {lab_pin.sym} 1120 230 2 0 {name=lQ6_70 lab=EA}
N 1100 200 1120 200 {lab=VSS}
C {lab_pin.sym} 1120 200 2 0 {name=lQ6_72 lab=VSS}
T {large side of pair a, 8 to 1 offsets it by vt ln 8} 1150 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
N 60 370 80 370 {lab=SPARE}
C {lab_pin.sym} 80 370 2 0 {name=lQ7_76 lab=SPARE}
N 20 400 0 400 {lab=INP}
C {lab_pin.sym} 0 400 0 0 {name=lQ7_78 lab=INP}
N 60 430 80 430 {lab=EA}
C {lab_pin.sym} 80 430 2 0 {name=lQ7_80 lab=EA}
N 60 400 80 400 {lab=VSS}
C {lab_pin.sym} 80 400 2 0 {name=lQ7_82 lab=VSS}
T {large side of pair a, 8 to 1 offsets it by vt ln 8} 110 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 400 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
N 580 370 600 370 {lab=SPARE}
C {lab_pin.sym} 600 370 2 0 {name=lQ8_86 lab=SPARE}
N 540 400 520 400 {lab=INP}
C {lab_pin.sym} 520 400 0 0 {name=lQ8_88 lab=INP}
N 580 430 600 430 {lab=EA}
C {lab_pin.sym} 600 430 2 0 {name=lQ8_90 lab=EA}
N 580 400 600 400 {lab=VSS}
C {lab_pin.sym} 600 400 2 0 {name=lQ8_92 lab=VSS}
T {large side of pair a, 8 to 1 offsets it by vt ln 8} 630 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 400 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
N 1100 370 1120 370 {lab=OUT}
C {lab_pin.sym} 1120 370 2 0 {name=lQ9_96 lab=OUT}
N 1060 400 1040 400 {lab=INN}
C {lab_pin.sym} 1040 400 0 0 {name=lQ9_98 lab=INN}
N 1100 430 1120 430 {lab=EA}
C {lab_pin.sym} 1120 430 2 0 {name=lQ9_100 lab=EA}
N 1100 400 1120 400 {lab=VSS}
C {lab_pin.sym} 1120 400 2 0 {name=lQ9_102 lab=VSS}
T {small side of pair a} 1150 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 600 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
N 60 570 80 570 {lab=SPARE}
C {lab_pin.sym} 80 570 2 0 {name=lQ10_106 lab=SPARE}
N 20 600 0 600 {lab=INN}
C {lab_pin.sym} 0 600 0 0 {name=lQ10_108 lab=INN}
N 60 630 80 630 {lab=EB}
C {lab_pin.sym} 80 630 2 0 {name=lQ10_110 lab=EB}
N 60 600 80 600 {lab=VSS}
C {lab_pin.sym} 80 600 2 0 {name=lQ10_112 lab=VSS}
T {large side of pair b} 110 555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 600 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
N 580 570 600 570 {lab=SPARE}
C {lab_pin.sym} 600 570 2 0 {name=lQ11_116 lab=SPARE}
N 540 600 520 600 {lab=INN}
C {lab_pin.sym} 520 600 0 0 {name=lQ11_118 lab=INN}
N 580 630 600 630 {lab=EB}
C {lab_pin.sym} 600 630 2 0 {name=lQ11_120 lab=EB}
N 580 600 600 600 {lab=VSS}
C {lab_pin.sym} 600 600 2 0 {name=lQ11_122 lab=VSS}
T {large side of pair b} 630 555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 600 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
N 1100 570 1120 570 {lab=SPARE}
C {lab_pin.sym} 1120 570 2 0 {name=lQ12_126 lab=SPARE}
N 1060 600 1040 600 {lab=INN}
C {lab_pin.sym} 1040 600 0 0 {name=lQ12_128 lab=INN}
N 1100 630 1120 630 {lab=EB}
C {lab_pin.sym} 1120 630 2 0 {name=lQ12_130 lab=EB}
N 1100 600 1120 600 {lab=VSS}
C {lab_pin.sym} 1120 600 2 0 {name=lQ12_132 lab=VSS}
T {large side of pair b} 1150 555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 800 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
N 60 770 80 770 {lab=SPARE}
C {lab_pin.sym} 80 770 2 0 {name=lQ13_136 lab=SPARE}
N 20 800 0 800 {lab=INN}
C {lab_pin.sym} 0 800 0 0 {name=lQ13_138 lab=INN}
N 60 830 80 830 {lab=EB}
C {lab_pin.sym} 80 830 2 0 {name=lQ13_140 lab=EB}
N 60 800 80 800 {lab=VSS}
C {lab_pin.sym} 80 800 2 0 {name=lQ13_142 lab=VSS}
T {large side of pair b} 110 755 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 800 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
N 580 770 600 770 {lab=SPARE}
C {lab_pin.sym} 600 770 2 0 {name=lQ14_146 lab=SPARE}
N 540 800 520 800 {lab=INN}
C {lab_pin.sym} 520 800 0 0 {name=lQ14_148 lab=INN}
N 580 830 600 830 {lab=EB}
C {lab_pin.sym} 600 830 2 0 {name=lQ14_150 lab=EB}
N 580 800 600 800 {lab=VSS}
C {lab_pin.sym} 600 800 2 0 {name=lQ14_152 lab=VSS}
T {large side of pair b} 630 755 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 800 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
N 1100 770 1120 770 {lab=SPARE}
C {lab_pin.sym} 1120 770 2 0 {name=lQ15_156 lab=SPARE}
N 1060 800 1040 800 {lab=INN}
C {lab_pin.sym} 1040 800 0 0 {name=lQ15_158 lab=INN}
N 1100 830 1120 830 {lab=EB}
C {lab_pin.sym} 1120 830 2 0 {name=lQ15_160 lab=EB}
N 1100 800 1120 800 {lab=VSS}
C {lab_pin.sym} 1120 800 2 0 {name=lQ15_162 lab=VSS}
T {large side of pair b} 1150 755 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 1000 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
N 60 970 80 970 {lab=SPARE}
C {lab_pin.sym} 80 970 2 0 {name=lQ16_166 lab=SPARE}
N 20 1000 0 1000 {lab=INN}
C {lab_pin.sym} 0 1000 0 0 {name=lQ16_168 lab=INN}
N 60 1030 80 1030 {lab=EB}
C {lab_pin.sym} 80 1030 2 0 {name=lQ16_170 lab=EB}
N 60 1000 80 1000 {lab=VSS}
C {lab_pin.sym} 80 1000 2 0 {name=lQ16_172 lab=VSS}
T {large side of pair b} 110 955 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 1000 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
N 580 970 600 970 {lab=SPARE}
C {lab_pin.sym} 600 970 2 0 {name=lQ17_176 lab=SPARE}
N 540 1000 520 1000 {lab=INN}
C {lab_pin.sym} 520 1000 0 0 {name=lQ17_178 lab=INN}
N 580 1030 600 1030 {lab=EB}
C {lab_pin.sym} 600 1030 2 0 {name=lQ17_180 lab=EB}
N 580 1000 600 1000 {lab=VSS}
C {lab_pin.sym} 600 1000 2 0 {name=lQ17_182 lab=VSS}
T {large side of pair b} 630 955 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1000 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
N 1100 970 1120 970 {lab=OUT}
C {lab_pin.sym} 1120 970 2 0 {name=lQ18_186 lab=OUT}
N 1060 1000 1040 1000 {lab=INP}
C {lab_pin.sym} 1040 1000 0 0 {name=lQ18_188 lab=INP}
N 1100 1030 1120 1030 {lab=EB}
C {lab_pin.sym} 1120 1030 2 0 {name=lQ18_190 lab=EB}
N 1100 1000 1120 1000 {lab=VSS}
C {lab_pin.sym} 1120 1000 2 0 {name=lQ18_192 lab=VSS}
T {small side of pair b} 1150 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1200 0 0 {name=M1 l=0.45u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1170 80 1170 {lab=EA}
C {lab_pin.sym} 80 1170 2 0 {name=lM1_196 lab=EA}
N 20 1200 0 1200 {lab=SC}
C {lab_pin.sym} 0 1200 0 0 {name=lM1_198 lab=SC}
N 60 1230 80 1230 {lab=TA}
C {lab_pin.sym} 80 1230 2 0 {name=lM1_200 lab=TA}
N 60 1200 80 1200 {lab=VSS}
C {lab_pin.sym} 80 1200 2 0 {name=lM1_202 lab=VSS}
T {cascode} 110 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1200 0 0 {name=M2 l=1u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1170 600 1170 {lab=TA}
C {lab_pin.sym} 600 1170 2 0 {name=lM2_206 lab=TA}
N 540 1200 520 1200 {lab=SB}
C {lab_pin.sym} 520 1200 0 0 {name=lM2_208 lab=SB}
N 580 1230 600 1230 {lab=VSS}
C {lab_pin.sym} 600 1230 2 0 {name=lM2_210 lab=VSS}
N 580 1200 600 1200 {lab=VSS}
C {lab_pin.sym} 600 1200 2 0 {name=lM2_212 lab=VSS}
T {12 units, 0.3 mA for a 200 uA step} 630 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1200 0 0 {name=M3 l=0.45u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1170 1120 1170 {lab=EB}
C {lab_pin.sym} 1120 1170 2 0 {name=lM3_216 lab=EB}
N 1060 1200 1040 1200 {lab=SC}
C {lab_pin.sym} 1040 1200 0 0 {name=lM3_218 lab=SC}
N 1100 1230 1120 1230 {lab=TB}
C {lab_pin.sym} 1120 1230 2 0 {name=lM3_220 lab=TB}
N 1100 1200 1120 1200 {lab=VSS}
C {lab_pin.sym} 1120 1200 2 0 {name=lM3_222 lab=VSS}
T {cascode} 1150 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1400 0 0 {name=M4 l=1u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1370 80 1370 {lab=TB}
C {lab_pin.sym} 80 1370 2 0 {name=lM4_226 lab=TB}
N 20 1400 0 1400 {lab=SB}
C {lab_pin.sym} 0 1400 0 0 {name=lM4_228 lab=SB}
N 60 1430 80 1430 {lab=VSS}
C {lab_pin.sym} 80 1430 2 0 {name=lM4_230 lab=VSS}
N 60 1400 80 1400 {lab=VSS}
C {lab_pin.sym} 80 1400 2 0 {name=lM4_232 lab=VSS}
T {matches m2} 110 1355 0 0 0.2 0.2 {}
