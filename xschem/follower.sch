v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -140 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=NB}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=NC}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 0 0 0 {name=MB1 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 60 -30 80 -30 {lab=bias_sink}
C {lab_pin.sym} 80 -30 2 0 {name=lMB1_15 lab=bias_sink}
N 20 0 0 0 {lab=NB}
C {lab_pin.sym} 0 0 0 0 {name=lMB1_17 lab=NB}
N 60 30 80 30 {lab=VSS}
C {lab_pin.sym} 80 30 2 0 {name=lMB1_19 lab=VSS}
N 60 0 80 0 {lab=VSS}
C {lab_pin.sym} 80 0 2 0 {name=lMB1_21 lab=VSS}
T {two units, 50 uA} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=MB2 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 580 -30 600 -30 {lab=pbias}
C {lab_pin.sym} 600 -30 2 0 {name=lMB2_25 lab=pbias}
N 540 0 520 0 {lab=NC}
C {lab_pin.sym} 520 0 0 0 {name=lMB2_27 lab=NC}
N 580 30 600 30 {lab=bias_sink}
C {lab_pin.sym} 600 30 2 0 {name=lMB2_29 lab=bias_sink}
N 580 0 600 0 {lab=VSS}
C {lab_pin.sym} 600 0 2 0 {name=lMB2_31 lab=VSS}
T {unit cascode} 630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MB3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 30 1120 30 {lab=pbias}
C {lab_pin.sym} 1120 30 2 0 {name=lMB3_35 lab=pbias}
N 1060 0 1040 0 {lab=pbias}
C {lab_pin.sym} 1040 0 0 0 {name=lMB3_37 lab=pbias}
N 1100 -30 1120 -30 {lab=VDD}
C {lab_pin.sym} 1120 -30 2 0 {name=lMB3_39 lab=VDD}
N 1100 0 1120 0 {lab=VDD}
C {lab_pin.sym} 1120 0 2 0 {name=lMB3_41 lab=VDD}
T {pmos bias diode} 1150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 200 0 0 {name=MT l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 230 80 230 {lab=tail}
C {lab_pin.sym} 80 230 2 0 {name=lMT_45 lab=tail}
N 20 200 0 200 {lab=pbias}
C {lab_pin.sym} 0 200 0 0 {name=lMT_47 lab=pbias}
N 60 170 80 170 {lab=VDD}
C {lab_pin.sym} 80 170 2 0 {name=lMT_49 lab=VDD}
N 60 200 80 200 {lab=VDD}
C {lab_pin.sym} 80 200 2 0 {name=lMT_51 lab=VDD}
T {100 uA tail} 110 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=M1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 230 600 230 {lab=mirror}
C {lab_pin.sym} 600 230 2 0 {name=lM1_55 lab=mirror}
N 540 200 520 200 {lab=INN}
C {lab_pin.sym} 520 200 0 0 {name=lM1_57 lab=INN}
N 580 170 600 170 {lab=tail}
C {lab_pin.sym} 600 170 2 0 {name=lM1_59 lab=tail}
N 580 200 600 200 {lab=tail}
C {lab_pin.sym} 600 200 2 0 {name=lM1_61 lab=tail}
T {wide, so the input reaches 1.6 V at 3.0 V} 630 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 200 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 230 1120 230 {lab=stage1}
C {lab_pin.sym} 1120 230 2 0 {name=lM2_65 lab=stage1}
N 1060 200 1040 200 {lab=INP}
C {lab_pin.sym} 1040 200 0 0 {name=lM2_67 lab=INP}
N 1100 170 1120 170 {lab=tail}
C {lab_pin.sym} 1120 170 2 0 {name=lM2_69 lab=tail}
N 1100 200 1120 200 {lab=tail}
C {lab_pin.sym} 1120 200 2 0 {name=lM2_71 lab=tail}
T {matched to XM1} 1150 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 400 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 370 80 370 {lab=mirror}
C {lab_pin.sym} 80 370 2 0 {name=lM3_75 lab=mirror}
N 20 400 0 400 {lab=mirror}
C {lab_pin.sym} 0 400 0 0 {name=lM3_77 lab=mirror}
N 60 430 80 430 {lab=VSS}
C {lab_pin.sym} 80 430 2 0 {name=lM3_79 lab=VSS}
N 60 400 80 400 {lab=VSS}
C {lab_pin.sym} 80 400 2 0 {name=lM3_81 lab=VSS}
T {short, so its pole stays high} 110 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 400 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 370 600 370 {lab=stage1}
C {lab_pin.sym} 600 370 2 0 {name=lM4_85 lab=stage1}
N 540 400 520 400 {lab=mirror}
C {lab_pin.sym} 520 400 0 0 {name=lM4_87 lab=mirror}
N 580 430 600 430 {lab=VSS}
C {lab_pin.sym} 600 430 2 0 {name=lM4_89 lab=VSS}
N 580 400 600 400 {lab=VSS}
C {lab_pin.sym} 600 400 2 0 {name=lM4_91 lab=VSS}
T {matched to XM3} 630 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 400 0 0 {name=M6 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 370 1120 370 {lab=stage2}
C {lab_pin.sym} 1120 370 2 0 {name=lM6_95 lab=stage2}
N 1060 400 1040 400 {lab=stage1}
C {lab_pin.sym} 1040 400 0 0 {name=lM6_97 lab=stage1}
N 1100 430 1120 430 {lab=VSS}
C {lab_pin.sym} 1120 430 2 0 {name=lM6_99 lab=VSS}
N 1100 400 1120 400 {lab=VSS}
C {lab_pin.sym} 1120 400 2 0 {name=lM6_101 lab=VSS}
T {eight times XM3 at its density, 400 uA} 1150 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 600 0 0 {name=M7 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 630 80 630 {lab=stage2}
C {lab_pin.sym} 80 630 2 0 {name=lM7_105 lab=stage2}
N 20 600 0 600 {lab=pbias}
C {lab_pin.sym} 0 600 0 0 {name=lM7_107 lab=pbias}
N 60 570 80 570 {lab=VDD}
C {lab_pin.sym} 80 570 2 0 {name=lM7_109 lab=VDD}
N 60 600 80 600 {lab=VDD}
C {lab_pin.sym} 80 600 2 0 {name=lM7_111 lab=VDD}
T {400 uA load} 110 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 600 0 0 {name=CC model=cap_cmim spiceprefix=X w=10u l=10u m=1}
N 560 570 560 550 {lab=comp}
C {lab_pin.sym} 560 550 1 0 {name=lCC_115 lab=comp}
N 560 630 560 650 {lab=stage2}
C {lab_pin.sym} 560 650 3 0 {name=lCC_117 lab=stage2}
T {miller cap} 630 555 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1080 600 0 0 {name=RZ model=rsil spiceprefix=X w=1u l=250u b=0 m=1 body=VSS}
N 1080 570 1080 550 {lab=stage1}
C {lab_pin.sym} 1080 550 1 0 {name=lRZ_121 lab=stage1}
N 1080 630 1080 650 {lab=comp}
C {lab_pin.sym} 1080 650 3 0 {name=lRZ_123 lab=comp}
T {nulling resistor} 1150 555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 800 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 60 770 80 770 {lab=collector}
C {lab_pin.sym} 80 770 2 0 {name=lQ1_127 lab=collector}
N 20 800 0 800 {lab=stage2}
C {lab_pin.sym} 0 800 0 0 {name=lQ1_129 lab=stage2}
N 60 830 80 830 {lab=OUT}
C {lab_pin.sym} 80 830 2 0 {name=lQ1_131 lab=OUT}
N 60 800 80 800 {lab=VSS}
C {lab_pin.sym} 80 800 2 0 {name=lQ1_133 lab=VSS}
T {four in parallel for low output impedance} 110 755 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 800 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 580 770 600 770 {lab=collector}
C {lab_pin.sym} 600 770 2 0 {name=lQ2_137 lab=collector}
N 540 800 520 800 {lab=stage2}
C {lab_pin.sym} 520 800 0 0 {name=lQ2_139 lab=stage2}
N 580 830 600 830 {lab=OUT}
C {lab_pin.sym} 600 830 2 0 {name=lQ2_141 lab=OUT}
N 580 800 600 800 {lab=VSS}
C {lab_pin.sym} 600 800 2 0 {name=lQ2_143 lab=VSS}
T {output device} 630 755 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 800 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
N 1100 770 1120 770 {lab=collector}
C {lab_pin.sym} 1120 770 2 0 {name=lQ3_147 lab=collector}
N 1060 800 1040 800 {lab=stage2}
C {lab_pin.sym} 1040 800 0 0 {name=lQ3_149 lab=stage2}
N 1100 830 1120 830 {lab=OUT}
C {lab_pin.sym} 1120 830 2 0 {name=lQ3_151 lab=OUT}
N 1100 800 1120 800 {lab=VSS}
C {lab_pin.sym} 1120 800 2 0 {name=lQ3_153 lab=VSS}
T {output device} 1150 755 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 1000 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
N 60 970 80 970 {lab=collector}
C {lab_pin.sym} 80 970 2 0 {name=lQ4_157 lab=collector}
N 20 1000 0 1000 {lab=stage2}
C {lab_pin.sym} 0 1000 0 0 {name=lQ4_159 lab=stage2}
N 60 1030 80 1030 {lab=OUT}
C {lab_pin.sym} 80 1030 2 0 {name=lQ4_161 lab=OUT}
N 60 1000 80 1000 {lab=VSS}
C {lab_pin.sym} 80 1000 2 0 {name=lQ4_163 lab=VSS}
T {output device} 110 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1000 0 0 {name=MC l=0.45u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 970 600 970 {lab=collector}
C {lab_pin.sym} 600 970 2 0 {name=lMC_167 lab=collector}
N 540 1000 520 1000 {lab=cascode_gate}
C {lab_pin.sym} 520 1000 0 0 {name=lMC_169 lab=cascode_gate}
N 580 1030 600 1030 {lab=VDD}
C {lab_pin.sym} 600 1030 2 0 {name=lMC_171 lab=VDD}
N 580 1000 600 1000 {lab=VSS}
C {lab_pin.sym} 600 1000 2 0 {name=lMC_173 lab=VSS}
T {wide, keeps vce up at 3.0 V} 630 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1000 0 0 {name=MG l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 1030 1120 1030 {lab=cascode_gate}
C {lab_pin.sym} 1120 1030 2 0 {name=lMG_177 lab=cascode_gate}
N 1060 1000 1040 1000 {lab=pbias}
C {lab_pin.sym} 1040 1000 0 0 {name=lMG_179 lab=pbias}
N 1100 970 1120 970 {lab=VDD}
C {lab_pin.sym} 1120 970 2 0 {name=lMG_181 lab=VDD}
N 1100 1000 1120 1000 {lab=VDD}
C {lab_pin.sym} 1120 1000 2 0 {name=lMG_183 lab=VDD}
T {25 uA into the gate chain} 1150 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1200 0 0 {name=MD l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1170 80 1170 {lab=cascode_gate}
C {lab_pin.sym} 80 1170 2 0 {name=lMD_187 lab=cascode_gate}
N 20 1200 0 1200 {lab=cascode_gate}
C {lab_pin.sym} 0 1200 0 0 {name=lMD_189 lab=cascode_gate}
N 60 1230 80 1230 {lab=shift}
C {lab_pin.sym} 80 1230 2 0 {name=lMD_191 lab=shift}
N 60 1200 80 1200 {lab=VSS}
C {lab_pin.sym} 80 1200 2 0 {name=lMD_193 lab=VSS}
T {replica of XMC density} 110 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 1200 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
N 580 1170 600 1170 {lab=shift}
C {lab_pin.sym} 600 1170 2 0 {name=lQD_197 lab=shift}
N 540 1200 520 1200 {lab=shift}
C {lab_pin.sym} 520 1200 0 0 {name=lQD_199 lab=shift}
N 580 1230 600 1230 {lab=OUT}
C {lab_pin.sym} 600 1230 2 0 {name=lQD_201 lab=OUT}
N 580 1200 600 1200 {lab=VSS}
C {lab_pin.sym} 600 1200 2 0 {name=lQD_203 lab=VSS}
T {sets vce near one vbe} 630 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1200 0 0 {name=MK1 l=1u w=2u ng=1 m=60 model=sg13_hv_nmos spiceprefix=X}
N 1100 1170 1120 1170 {lab=sink}
C {lab_pin.sym} 1120 1170 2 0 {name=lMK1_207 lab=sink}
N 1060 1200 1040 1200 {lab=NB}
C {lab_pin.sym} 1040 1200 0 0 {name=lMK1_209 lab=NB}
N 1100 1230 1120 1230 {lab=VSS}
C {lab_pin.sym} 1120 1230 2 0 {name=lMK1_211 lab=VSS}
N 1100 1200 1120 1200 {lab=VSS}
C {lab_pin.sym} 1120 1200 2 0 {name=lMK1_213 lab=VSS}
T {60 units, 1.5 mA} 1150 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1400 0 0 {name=MK2 l=0.45u w=2u ng=1 m=60 model=sg13_hv_nmos spiceprefix=X}
N 60 1370 80 1370 {lab=OUT}
C {lab_pin.sym} 80 1370 2 0 {name=lMK2_217 lab=OUT}
N 20 1400 0 1400 {lab=NC}
C {lab_pin.sym} 0 1400 0 0 {name=lMK2_219 lab=NC}
N 60 1430 80 1430 {lab=sink}
C {lab_pin.sym} 80 1430 2 0 {name=lMK2_221 lab=sink}
N 60 1400 80 1400 {lab=VSS}
C {lab_pin.sym} 80 1400 2 0 {name=lMK2_223 lab=VSS}
T {unit cascodes} 110 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1400 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
N 560 1370 560 1350 {lab=OUT}
C {lab_pin.sym} 560 1350 1 0 {name=lCW1_227 lab=OUT}
N 560 1430 560 1450 {lab=VSS}
C {lab_pin.sym} 560 1450 3 0 {name=lCW1_229 lab=VSS}
T {output wire} 630 1355 0 0 0.2 0.2 {}
