v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -140 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -110 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=TAIL}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=VB}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=NB}
C {ipin.sym} -400 10 0 0 {name=p8 lab=NC}
C {iopin.sym} -400 40 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 70 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 40 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=40u l=40u m=1}
N 40 -30 40 -50 {lab=INP}
C {lab_pin.sym} 40 -50 1 0 {name=lC1_18 lab=INP}
N 40 30 40 50 {lab=BP}
C {lab_pin.sym} 40 50 3 0 {name=lC1_20 lab=BP}
T {2.4 pF with 2 kohm, corner near 33 MHz} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C2 model=cap_cmim spiceprefix=X w=40u l=40u m=1}
N 560 -30 560 -50 {lab=INN}
C {lab_pin.sym} 560 -50 1 0 {name=lC2_24 lab=INN}
N 560 30 560 50 {lab=BN}
C {lab_pin.sym} 560 50 3 0 {name=lC2_26 lab=BN}
T {matches c1} 630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1080 0 0 0 {name=R1 model=rsil spiceprefix=X w=0.5u l=147u b=0 m=1 body=VSS}
N 1080 -30 1080 -50 {lab=BP}
C {lab_pin.sym} 1080 -50 1 0 {name=lR1_30 lab=BP}
N 1080 30 1080 50 {lab=VB}
C {lab_pin.sym} 1080 50 3 0 {name=lR1_32 lab=VB}
T {2 kohm to vb, under 1 mV of base current drop} 1150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 40 200 0 0 {name=R2 model=rsil spiceprefix=X w=0.5u l=147u b=0 m=1 body=VSS}
N 40 170 40 150 {lab=BN}
C {lab_pin.sym} 40 150 1 0 {name=lR2_36 lab=BN}
N 40 230 40 250 {lab=VB}
C {lab_pin.sym} 40 250 3 0 {name=lR2_38 lab=VB}
T {matches r1} 110 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 580 170 600 170 {lab=CA}
C {lab_pin.sym} 600 170 2 0 {name=lQ1_42 lab=CA}
N 540 200 520 200 {lab=BP}
C {lab_pin.sym} 520 200 0 0 {name=lQ1_44 lab=BP}
N 580 230 600 230 {lab=TAIL}
C {lab_pin.sym} 600 230 2 0 {name=lQ1_46 lab=TAIL}
N 580 200 600 200 {lab=VSS}
C {lab_pin.sym} 600 200 2 0 {name=lQ1_48 lab=VSS}
T {8 a side so re stays under 4 ohm} 630 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 1100 170 1120 170 {lab=CA}
C {lab_pin.sym} 1120 170 2 0 {name=lQ2_52 lab=CA}
N 1060 200 1040 200 {lab=BP}
C {lab_pin.sym} 1040 200 0 0 {name=lQ2_54 lab=BP}
N 1100 230 1120 230 {lab=TAIL}
C {lab_pin.sym} 1120 230 2 0 {name=lQ2_56 lab=TAIL}
N 1100 200 1120 200 {lab=VSS}
C {lab_pin.sym} 1120 200 2 0 {name=lQ2_58 lab=VSS}
T {8 a side so re stays under 4 ohm} 1150 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
N 60 370 80 370 {lab=CA}
C {lab_pin.sym} 80 370 2 0 {name=lQ3_62 lab=CA}
N 20 400 0 400 {lab=BP}
C {lab_pin.sym} 0 400 0 0 {name=lQ3_64 lab=BP}
N 60 430 80 430 {lab=TAIL}
C {lab_pin.sym} 80 430 2 0 {name=lQ3_66 lab=TAIL}
N 60 400 80 400 {lab=VSS}
C {lab_pin.sym} 80 400 2 0 {name=lQ3_68 lab=VSS}
T {8 a side so re stays under 4 ohm} 110 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
N 580 370 600 370 {lab=CA}
C {lab_pin.sym} 600 370 2 0 {name=lQ4_72 lab=CA}
N 540 400 520 400 {lab=BP}
C {lab_pin.sym} 520 400 0 0 {name=lQ4_74 lab=BP}
N 580 430 600 430 {lab=TAIL}
C {lab_pin.sym} 600 430 2 0 {name=lQ4_76 lab=TAIL}
N 580 400 600 400 {lab=VSS}
C {lab_pin.sym} 600 400 2 0 {name=lQ4_78 lab=VSS}
T {8 a side so re stays under 4 ohm} 630 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
N 1100 370 1120 370 {lab=CA}
C {lab_pin.sym} 1120 370 2 0 {name=lQ5_82 lab=CA}
N 1060 400 1040 400 {lab=BP}
C {lab_pin.sym} 1040 400 0 0 {name=lQ5_84 lab=BP}
N 1100 430 1120 430 {lab=TAIL}
C {lab_pin.sym} 1120 430 2 0 {name=lQ5_86 lab=TAIL}
N 1100 400 1120 400 {lab=VSS}
C {lab_pin.sym} 1120 400 2 0 {name=lQ5_88 lab=VSS}
T {8 a side so re stays under 4 ohm} 1150 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
N 60 570 80 570 {lab=CA}
C {lab_pin.sym} 80 570 2 0 {name=lQ6_92 lab=CA}
N 20 600 0 600 {lab=BP}
C {lab_pin.sym} 0 600 0 0 {name=lQ6_94 lab=BP}
N 60 630 80 630 {lab=TAIL}
C {lab_pin.sym} 80 630 2 0 {name=lQ6_96 lab=TAIL}
N 60 600 80 600 {lab=VSS}
C {lab_pin.sym} 80 600 2 0 {name=lQ6_98 lab=VSS}
T {8 a side so re stays under 4 ohm} 110 555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 600 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
N 580 570 600 570 {lab=CA}
C {lab_pin.sym} 600 570 2 0 {name=lQ7_102 lab=CA}
N 540 600 520 600 {lab=BP}
C {lab_pin.sym} 520 600 0 0 {name=lQ7_104 lab=BP}
N 580 630 600 630 {lab=TAIL}
C {lab_pin.sym} 600 630 2 0 {name=lQ7_106 lab=TAIL}
N 580 600 600 600 {lab=VSS}
C {lab_pin.sym} 600 600 2 0 {name=lQ7_108 lab=VSS}
T {8 a side so re stays under 4 ohm} 630 555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 600 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
N 1100 570 1120 570 {lab=CA}
C {lab_pin.sym} 1120 570 2 0 {name=lQ8_112 lab=CA}
N 1060 600 1040 600 {lab=BP}
C {lab_pin.sym} 1040 600 0 0 {name=lQ8_114 lab=BP}
N 1100 630 1120 630 {lab=TAIL}
C {lab_pin.sym} 1120 630 2 0 {name=lQ8_116 lab=TAIL}
N 1100 600 1120 600 {lab=VSS}
C {lab_pin.sym} 1120 600 2 0 {name=lQ8_118 lab=VSS}
T {8 a side so re stays under 4 ohm} 1150 555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 800 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
N 60 770 80 770 {lab=CB}
C {lab_pin.sym} 80 770 2 0 {name=lQ9_122 lab=CB}
N 20 800 0 800 {lab=BN}
C {lab_pin.sym} 0 800 0 0 {name=lQ9_124 lab=BN}
N 60 830 80 830 {lab=TAIL}
C {lab_pin.sym} 80 830 2 0 {name=lQ9_126 lab=TAIL}
N 60 800 80 800 {lab=VSS}
C {lab_pin.sym} 80 800 2 0 {name=lQ9_128 lab=VSS}
T {8 a side so re stays under 4 ohm} 110 755 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 800 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
N 580 770 600 770 {lab=CB}
C {lab_pin.sym} 600 770 2 0 {name=lQ10_132 lab=CB}
N 540 800 520 800 {lab=BN}
C {lab_pin.sym} 520 800 0 0 {name=lQ10_134 lab=BN}
N 580 830 600 830 {lab=TAIL}
C {lab_pin.sym} 600 830 2 0 {name=lQ10_136 lab=TAIL}
N 580 800 600 800 {lab=VSS}
C {lab_pin.sym} 600 800 2 0 {name=lQ10_138 lab=VSS}
T {8 a side so re stays under 4 ohm} 630 755 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 800 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
N 1100 770 1120 770 {lab=CB}
C {lab_pin.sym} 1120 770 2 0 {name=lQ11_142 lab=CB}
N 1060 800 1040 800 {lab=BN}
C {lab_pin.sym} 1040 800 0 0 {name=lQ11_144 lab=BN}
N 1100 830 1120 830 {lab=TAIL}
C {lab_pin.sym} 1120 830 2 0 {name=lQ11_146 lab=TAIL}
N 1100 800 1120 800 {lab=VSS}
C {lab_pin.sym} 1120 800 2 0 {name=lQ11_148 lab=VSS}
T {8 a side so re stays under 4 ohm} 1150 755 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 1000 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
N 60 970 80 970 {lab=CB}
C {lab_pin.sym} 80 970 2 0 {name=lQ12_152 lab=CB}
N 20 1000 0 1000 {lab=BN}
C {lab_pin.sym} 0 1000 0 0 {name=lQ12_154 lab=BN}
N 60 1030 80 1030 {lab=TAIL}
C {lab_pin.sym} 80 1030 2 0 {name=lQ12_156 lab=TAIL}
N 60 1000 80 1000 {lab=VSS}
C {lab_pin.sym} 80 1000 2 0 {name=lQ12_158 lab=VSS}
T {8 a side so re stays under 4 ohm} 110 955 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 1000 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
N 580 970 600 970 {lab=CB}
C {lab_pin.sym} 600 970 2 0 {name=lQ13_162 lab=CB}
N 540 1000 520 1000 {lab=BN}
C {lab_pin.sym} 520 1000 0 0 {name=lQ13_164 lab=BN}
N 580 1030 600 1030 {lab=TAIL}
C {lab_pin.sym} 600 1030 2 0 {name=lQ13_166 lab=TAIL}
N 580 1000 600 1000 {lab=VSS}
C {lab_pin.sym} 600 1000 2 0 {name=lQ13_168 lab=VSS}
T {8 a side so re stays under 4 ohm} 630 955 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1000 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
N 1100 970 1120 970 {lab=CB}
C {lab_pin.sym} 1120 970 2 0 {name=lQ14_172 lab=CB}
N 1060 1000 1040 1000 {lab=BN}
C {lab_pin.sym} 1040 1000 0 0 {name=lQ14_174 lab=BN}
N 1100 1030 1120 1030 {lab=TAIL}
C {lab_pin.sym} 1120 1030 2 0 {name=lQ14_176 lab=TAIL}
N 1100 1000 1120 1000 {lab=VSS}
C {lab_pin.sym} 1120 1000 2 0 {name=lQ14_178 lab=VSS}
T {8 a side so re stays under 4 ohm} 1150 955 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 1200 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
N 60 1170 80 1170 {lab=CB}
C {lab_pin.sym} 80 1170 2 0 {name=lQ15_182 lab=CB}
N 20 1200 0 1200 {lab=BN}
C {lab_pin.sym} 0 1200 0 0 {name=lQ15_184 lab=BN}
N 60 1230 80 1230 {lab=TAIL}
C {lab_pin.sym} 80 1230 2 0 {name=lQ15_186 lab=TAIL}
N 60 1200 80 1200 {lab=VSS}
C {lab_pin.sym} 80 1200 2 0 {name=lQ15_188 lab=VSS}
T {8 a side so re stays under 4 ohm} 110 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 1200 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
N 580 1170 600 1170 {lab=CB}
C {lab_pin.sym} 600 1170 2 0 {name=lQ16_192 lab=CB}
N 540 1200 520 1200 {lab=BN}
C {lab_pin.sym} 520 1200 0 0 {name=lQ16_194 lab=BN}
N 580 1230 600 1230 {lab=TAIL}
C {lab_pin.sym} 600 1230 2 0 {name=lQ16_196 lab=TAIL}
N 580 1200 600 1200 {lab=VSS}
C {lab_pin.sym} 600 1200 2 0 {name=lQ16_198 lab=VSS}
T {8 a side so re stays under 4 ohm} 630 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1080 1200 0 0 {name=R3 model=rsil spiceprefix=X w=1u l=54.5u b=0 m=1 body=VSS}
N 1080 1170 1080 1150 {lab=VDD}
C {lab_pin.sym} 1080 1150 1 0 {name=lR3_202 lab=VDD}
N 1080 1230 1080 1250 {lab=CA}
C {lab_pin.sym} 1080 1250 3 0 {name=lR3_204 lab=CA}
T {380 ohm, 10 dB at 1.95 GHz into the next stage and a rectifier} 1150 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 40 1400 0 0 {name=R4 model=rsil spiceprefix=X w=1u l=54.5u b=0 m=1 body=VSS}
N 40 1370 40 1350 {lab=VDD}
C {lab_pin.sym} 40 1350 1 0 {name=lR4_208 lab=VDD}
N 40 1430 40 1450 {lab=CB}
C {lab_pin.sym} 40 1450 3 0 {name=lR4_210 lab=CB}
T {matches r3} 110 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 1400 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
N 580 1370 600 1370 {lab=VDD}
C {lab_pin.sym} 600 1370 2 0 {name=lQ17_214 lab=VDD}
N 540 1400 520 1400 {lab=CB}
C {lab_pin.sym} 520 1400 0 0 {name=lQ17_216 lab=CB}
N 580 1430 600 1430 {lab=OUTP}
C {lab_pin.sym} 600 1430 2 0 {name=lQ17_218 lab=OUTP}
N 580 1400 600 1400 {lab=VSS}
C {lab_pin.sym} 600 1400 2 0 {name=lQ17_220 lab=VSS}
T {follower, two a side for low output impedance} 630 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1400 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
N 1100 1370 1120 1370 {lab=VDD}
C {lab_pin.sym} 1120 1370 2 0 {name=lQ18_224 lab=VDD}
N 1060 1400 1040 1400 {lab=CB}
C {lab_pin.sym} 1040 1400 0 0 {name=lQ18_226 lab=CB}
N 1100 1430 1120 1430 {lab=OUTP}
C {lab_pin.sym} 1120 1430 2 0 {name=lQ18_228 lab=OUTP}
N 1100 1400 1120 1400 {lab=VSS}
C {lab_pin.sym} 1120 1400 2 0 {name=lQ18_230 lab=VSS}
T {follower, two a side for low output impedance} 1150 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 1600 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
N 60 1570 80 1570 {lab=VDD}
C {lab_pin.sym} 80 1570 2 0 {name=lQ19_234 lab=VDD}
N 20 1600 0 1600 {lab=CA}
C {lab_pin.sym} 0 1600 0 0 {name=lQ19_236 lab=CA}
N 60 1630 80 1630 {lab=OUTN}
C {lab_pin.sym} 80 1630 2 0 {name=lQ19_238 lab=OUTN}
N 60 1600 80 1600 {lab=VSS}
C {lab_pin.sym} 80 1600 2 0 {name=lQ19_240 lab=VSS}
T {follower, two a side for low output impedance} 110 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 1600 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
N 580 1570 600 1570 {lab=VDD}
C {lab_pin.sym} 600 1570 2 0 {name=lQ20_244 lab=VDD}
N 540 1600 520 1600 {lab=CA}
C {lab_pin.sym} 520 1600 0 0 {name=lQ20_246 lab=CA}
N 580 1630 600 1630 {lab=OUTN}
C {lab_pin.sym} 600 1630 2 0 {name=lQ20_248 lab=OUTN}
N 580 1600 600 1600 {lab=VSS}
C {lab_pin.sym} 600 1600 2 0 {name=lQ20_250 lab=VSS}
T {follower, two a side for low output impedance} 630 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1600 0 0 {name=M1 l=0.45u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1570 1120 1570 {lab=OUTP}
C {lab_pin.sym} 1120 1570 2 0 {name=lM1_254 lab=OUTP}
N 1060 1600 1040 1600 {lab=NC}
C {lab_pin.sym} 1040 1600 0 0 {name=lM1_256 lab=NC}
N 1100 1630 1120 1630 {lab=SP}
C {lab_pin.sym} 1120 1630 2 0 {name=lM1_258 lab=SP}
N 1100 1600 1120 1600 {lab=VSS}
C {lab_pin.sym} 1120 1600 2 0 {name=lM1_260 lab=VSS}
T {cascode of 16 units} 1150 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1800 0 0 {name=M2 l=1u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1770 80 1770 {lab=SP}
C {lab_pin.sym} 80 1770 2 0 {name=lM2_264 lab=SP}
N 20 1800 0 1800 {lab=NB}
C {lab_pin.sym} 0 1800 0 0 {name=lM2_266 lab=NB}
N 60 1830 80 1830 {lab=VSS}
C {lab_pin.sym} 80 1830 2 0 {name=lM2_268 lab=VSS}
N 60 1800 80 1800 {lab=VSS}
C {lab_pin.sym} 80 1800 2 0 {name=lM2_270 lab=VSS}
T {16 units, 0.4 mA follower sink} 110 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1800 0 0 {name=M3 l=0.45u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1770 600 1770 {lab=OUTN}
C {lab_pin.sym} 600 1770 2 0 {name=lM3_274 lab=OUTN}
N 540 1800 520 1800 {lab=NC}
C {lab_pin.sym} 520 1800 0 0 {name=lM3_276 lab=NC}
N 580 1830 600 1830 {lab=SN}
C {lab_pin.sym} 600 1830 2 0 {name=lM3_278 lab=SN}
N 580 1800 600 1800 {lab=VSS}
C {lab_pin.sym} 600 1800 2 0 {name=lM3_280 lab=VSS}
T {cascode of 16 units} 630 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1800 0 0 {name=M4 l=1u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1770 1120 1770 {lab=SN}
C {lab_pin.sym} 1120 1770 2 0 {name=lM4_284 lab=SN}
N 1060 1800 1040 1800 {lab=NB}
C {lab_pin.sym} 1040 1800 0 0 {name=lM4_286 lab=NB}
N 1100 1830 1120 1830 {lab=VSS}
C {lab_pin.sym} 1120 1830 2 0 {name=lM4_288 lab=VSS}
N 1100 1800 1120 1800 {lab=VSS}
C {lab_pin.sym} 1120 1800 2 0 {name=lM4_290 lab=VSS}
T {16 units, 0.4 mA follower sink} 1150 1755 0 0 0.2 0.2 {}
