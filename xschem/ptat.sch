v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -200 0 0 {name=p1 lab=NB}
C {opin.sym} -400 -170 0 0 {name=p2 lab=NC}
C {opin.sym} -400 -140 0 0 {name=p3 lab=VB}
C {opin.sym} -400 -110 0 0 {name=p4 lab=VF}
C {opin.sym} -400 -80 0 0 {name=p5 lab=IINT}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 60 -30 80 -30 {lab=c1}
C {lab_pin.sym} 80 -30 2 0 {name=lQ1_15 lab=c1}
N 20 0 0 0 {lab=base}
C {lab_pin.sym} 0 0 0 0 {name=lQ1_17 lab=base}
N 60 30 80 30 {lab=VSS}
C {lab_pin.sym} 80 30 2 0 {name=lQ1_19 lab=VSS}
N 60 0 80 0 {lab=VSS}
C {lab_pin.sym} 80 0 2 0 {name=lQ1_21 lab=VSS}
T {unit side of the delta-vbe pair} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
N 580 -30 600 -30 {lab=c2}
C {lab_pin.sym} 600 -30 2 0 {name=lQ2A_25 lab=c2}
N 540 0 520 0 {lab=base}
C {lab_pin.sym} 520 0 0 0 {name=lQ2A_27 lab=base}
N 580 30 600 30 {lab=rptop}
C {lab_pin.sym} 600 30 2 0 {name=lQ2A_29 lab=rptop}
N 580 0 600 0 {lab=VSS}
C {lab_pin.sym} 600 0 2 0 {name=lQ2A_31 lab=VSS}
T {eight separate instances for ln8} 630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
N 1100 -30 1120 -30 {lab=c2}
C {lab_pin.sym} 1120 -30 2 0 {name=lQ2B_35 lab=c2}
N 1060 0 1040 0 {lab=base}
C {lab_pin.sym} 1040 0 0 0 {name=lQ2B_37 lab=base}
N 1100 30 1120 30 {lab=rptop}
C {lab_pin.sym} 1120 30 2 0 {name=lQ2B_39 lab=rptop}
N 1100 0 1120 0 {lab=VSS}
C {lab_pin.sym} 1120 0 2 0 {name=lQ2B_41 lab=VSS}
T {eight separate instances for ln8} 1150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 200 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
N 60 170 80 170 {lab=c2}
C {lab_pin.sym} 80 170 2 0 {name=lQ2C_45 lab=c2}
N 20 200 0 200 {lab=base}
C {lab_pin.sym} 0 200 0 0 {name=lQ2C_47 lab=base}
N 60 230 80 230 {lab=rptop}
C {lab_pin.sym} 80 230 2 0 {name=lQ2C_49 lab=rptop}
N 60 200 80 200 {lab=VSS}
C {lab_pin.sym} 80 200 2 0 {name=lQ2C_51 lab=VSS}
T {eight separate instances for ln8} 110 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 200 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
N 580 170 600 170 {lab=c2}
C {lab_pin.sym} 600 170 2 0 {name=lQ2D_55 lab=c2}
N 540 200 520 200 {lab=base}
C {lab_pin.sym} 520 200 0 0 {name=lQ2D_57 lab=base}
N 580 230 600 230 {lab=rptop}
C {lab_pin.sym} 600 230 2 0 {name=lQ2D_59 lab=rptop}
N 580 200 600 200 {lab=VSS}
C {lab_pin.sym} 600 200 2 0 {name=lQ2D_61 lab=VSS}
T {eight separate instances for ln8} 630 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 200 0 0 {name=Q2E model=npn13G2 spiceprefix=X Nx=1}
N 1100 170 1120 170 {lab=c2}
C {lab_pin.sym} 1120 170 2 0 {name=lQ2E_65 lab=c2}
N 1060 200 1040 200 {lab=base}
C {lab_pin.sym} 1040 200 0 0 {name=lQ2E_67 lab=base}
N 1100 230 1120 230 {lab=rptop}
C {lab_pin.sym} 1120 230 2 0 {name=lQ2E_69 lab=rptop}
N 1100 200 1120 200 {lab=VSS}
C {lab_pin.sym} 1120 200 2 0 {name=lQ2E_71 lab=VSS}
T {eight separate instances for ln8} 1150 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 400 0 0 {name=Q2F model=npn13G2 spiceprefix=X Nx=1}
N 60 370 80 370 {lab=c2}
C {lab_pin.sym} 80 370 2 0 {name=lQ2F_75 lab=c2}
N 20 400 0 400 {lab=base}
C {lab_pin.sym} 0 400 0 0 {name=lQ2F_77 lab=base}
N 60 430 80 430 {lab=rptop}
C {lab_pin.sym} 80 430 2 0 {name=lQ2F_79 lab=rptop}
N 60 400 80 400 {lab=VSS}
C {lab_pin.sym} 80 400 2 0 {name=lQ2F_81 lab=VSS}
T {eight separate instances for ln8} 110 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 400 0 0 {name=Q2G model=npn13G2 spiceprefix=X Nx=1}
N 580 370 600 370 {lab=c2}
C {lab_pin.sym} 600 370 2 0 {name=lQ2G_85 lab=c2}
N 540 400 520 400 {lab=base}
C {lab_pin.sym} 520 400 0 0 {name=lQ2G_87 lab=base}
N 580 430 600 430 {lab=rptop}
C {lab_pin.sym} 600 430 2 0 {name=lQ2G_89 lab=rptop}
N 580 400 600 400 {lab=VSS}
C {lab_pin.sym} 600 400 2 0 {name=lQ2G_91 lab=VSS}
T {eight separate instances for ln8} 630 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 400 0 0 {name=Q2H model=npn13G2 spiceprefix=X Nx=1}
N 1100 370 1120 370 {lab=c2}
C {lab_pin.sym} 1120 370 2 0 {name=lQ2H_95 lab=c2}
N 1060 400 1040 400 {lab=base}
C {lab_pin.sym} 1040 400 0 0 {name=lQ2H_97 lab=base}
N 1100 430 1120 430 {lab=rptop}
C {lab_pin.sym} 1120 430 2 0 {name=lQ2H_99 lab=rptop}
N 1100 400 1120 400 {lab=VSS}
C {lab_pin.sym} 1120 400 2 0 {name=lQ2H_101 lab=VSS}
T {eight separate instances for ln8} 1150 355 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 40 600 0 0 {name=RP model=rsil spiceprefix=X w=1u l=322u b=0 m=1 body=VSS}
N 40 570 40 550 {lab=rptop}
C {lab_pin.sym} 40 550 1 0 {name=lRP_105 lab=rptop}
N 40 630 40 650 {lab=VSS}
C {lab_pin.sym} 40 650 3 0 {name=lRP_107 lab=VSS}
T {2.24 kohm sets 25 uA at 27 C} 110 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 600 0 0 {name=MC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 570 600 570 {lab=x1}
C {lab_pin.sym} 600 570 2 0 {name=lMC1_111 lab=x1}
N 540 600 520 600 {lab=vcas}
C {lab_pin.sym} 520 600 0 0 {name=lMC1_113 lab=vcas}
N 580 630 600 630 {lab=c1}
C {lab_pin.sym} 600 630 2 0 {name=lMC1_115 lab=c1}
N 580 600 600 600 {lab=VSS}
C {lab_pin.sym} 600 600 2 0 {name=lMC1_117 lab=VSS}
T {holds vce1 near vbe} 630 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 600 0 0 {name=MC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 570 1120 570 {lab=pb}
C {lab_pin.sym} 1120 570 2 0 {name=lMC2_121 lab=pb}
N 1060 600 1040 600 {lab=vcas}
C {lab_pin.sym} 1040 600 0 0 {name=lMC2_123 lab=vcas}
N 1100 630 1120 630 {lab=c2}
C {lab_pin.sym} 1120 630 2 0 {name=lMC2_125 lab=c2}
N 1100 600 1120 600 {lab=VSS}
C {lab_pin.sym} 1120 600 2 0 {name=lMC2_127 lab=VSS}
T {holds vce2 near vbe} 1150 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 800 0 0 {name=MP1 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 830 80 830 {lab=x1}
C {lab_pin.sym} 80 830 2 0 {name=lMP1_131 lab=x1}
N 20 800 0 800 {lab=pb}
C {lab_pin.sym} 0 800 0 0 {name=lMP1_133 lab=pb}
N 60 770 80 770 {lab=VDD}
C {lab_pin.sym} 80 770 2 0 {name=lMP1_135 lab=VDD}
N 60 800 80 800 {lab=VDD}
C {lab_pin.sym} 80 800 2 0 {name=lMP1_137 lab=VDD}
T {long l for mirror accuracy} 110 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 800 0 0 {name=MP2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 830 600 830 {lab=pb}
C {lab_pin.sym} 600 830 2 0 {name=lMP2_141 lab=pb}
N 540 800 520 800 {lab=pb}
C {lab_pin.sym} 520 800 0 0 {name=lMP2_143 lab=pb}
N 580 770 600 770 {lab=VDD}
C {lab_pin.sym} 600 770 2 0 {name=lMP2_145 lab=VDD}
N 580 800 600 800 {lab=VDD}
C {lab_pin.sym} 600 800 2 0 {name=lMP2_147 lab=VDD}
T {mirror diode on the ln8 side} 630 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 800 0 0 {name=MF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 770 1120 770 {lab=VB}
C {lab_pin.sym} 1120 770 2 0 {name=lMF_151 lab=VB}
N 1060 800 1040 800 {lab=x1}
C {lab_pin.sym} 1040 800 0 0 {name=lMF_153 lab=x1}
N 1100 830 1120 830 {lab=base}
C {lab_pin.sym} 1120 830 2 0 {name=lMF_155 lab=base}
N 1100 800 1120 800 {lab=VSS}
C {lab_pin.sym} 1120 800 2 0 {name=lMF_157 lab=VSS}
T {base driver, its drain current also sets vb} 1150 755 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 40 1000 0 0 {name=RA model=rsil spiceprefix=X w=0.5u l=1000u b=0 m=1 body=VSS}
N 40 970 40 950 {lab=base}
C {lab_pin.sym} 40 950 1 0 {name=lRA_161 lab=base}
N 40 1030 40 1050 {lab=VSS}
C {lab_pin.sym} 40 1050 3 0 {name=lRA_163 lab=VSS}
T {vbe over rsil gives the ctat part of the vb drop} 110 955 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1000 0 0 {name=CX model=cap_cmim spiceprefix=X w=20u l=20u m=1}
N 560 970 560 950 {lab=x1}
C {lab_pin.sym} 560 950 1 0 {name=lCX_167 lab=x1}
N 560 1030 560 1050 {lab=VSS}
C {lab_pin.sym} 560 1050 3 0 {name=lCX_169 lab=VSS}
T {dominant pole of the core loop} 630 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1000 0 0 {name=MP3 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 1030 1120 1030 {lab=vcas}
C {lab_pin.sym} 1120 1030 2 0 {name=lMP3_173 lab=vcas}
N 1060 1000 1040 1000 {lab=pb}
C {lab_pin.sym} 1040 1000 0 0 {name=lMP3_175 lab=pb}
N 1100 970 1120 970 {lab=VDD}
C {lab_pin.sym} 1120 970 2 0 {name=lMP3_177 lab=VDD}
N 1100 1000 1120 1000 {lab=VDD}
C {lab_pin.sym} 1120 1000 2 0 {name=lMP3_179 lab=VDD}
T {cascode gate leg} 1150 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1200 0 0 {name=MCD l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1170 80 1170 {lab=vcas}
C {lab_pin.sym} 80 1170 2 0 {name=lMCD_183 lab=vcas}
N 20 1200 0 1200 {lab=vcas}
C {lab_pin.sym} 0 1200 0 0 {name=lMCD_185 lab=vcas}
N 60 1230 80 1230 {lab=dtop}
C {lab_pin.sym} 80 1230 2 0 {name=lMCD_187 lab=dtop}
N 60 1200 80 1200 {lab=VSS}
C {lab_pin.sym} 80 1200 2 0 {name=lMCD_189 lab=VSS}
T {four times the core cascode, so the collectors sit 0.15 V under vbe and cannot rise far in a start-up} 110 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 1200 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
N 580 1170 600 1170 {lab=dtop}
C {lab_pin.sym} 600 1170 2 0 {name=lQD_193 lab=dtop}
N 540 1200 520 1200 {lab=dtop}
C {lab_pin.sym} 520 1200 0 0 {name=lQD_195 lab=dtop}
N 580 1230 600 1230 {lab=VSS}
C {lab_pin.sym} 600 1230 2 0 {name=lQD_197 lab=VSS}
N 580 1200 600 1200 {lab=VSS}
C {lab_pin.sym} 600 1200 2 0 {name=lQD_199 lab=VSS}
T {one vbe under the cascode gate} 630 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1200 0 0 {name=MP4 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 1230 1120 1230 {lab=NB}
C {lab_pin.sym} 1120 1230 2 0 {name=lMP4_203 lab=NB}
N 1060 1200 1040 1200 {lab=pb}
C {lab_pin.sym} 1040 1200 0 0 {name=lMP4_205 lab=pb}
N 1100 1170 1120 1170 {lab=VDD}
C {lab_pin.sym} 1120 1170 2 0 {name=lMP4_207 lab=VDD}
N 1100 1200 1120 1200 {lab=VDD}
C {lab_pin.sym} 1120 1200 2 0 {name=lMP4_209 lab=VDD}
T {25 uA into the nb reference} 1150 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1400 0 0 {name=MNC0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1370 80 1370 {lab=NB}
C {lab_pin.sym} 80 1370 2 0 {name=lMNC0_213 lab=NB}
N 20 1400 0 1400 {lab=NC}
C {lab_pin.sym} 0 1400 0 0 {name=lMNC0_215 lab=NC}
N 60 1430 80 1430 {lab=nbs}
C {lab_pin.sym} 80 1430 2 0 {name=lMNC0_217 lab=nbs}
N 60 1400 80 1400 {lab=VSS}
C {lab_pin.sym} 80 1400 2 0 {name=lMNC0_219 lab=VSS}
T {unit cascode} 110 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1400 0 0 {name=MNB0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1370 600 1370 {lab=nbs}
C {lab_pin.sym} 600 1370 2 0 {name=lMNB0_223 lab=nbs}
N 540 1400 520 1400 {lab=NB}
C {lab_pin.sym} 520 1400 0 0 {name=lMNB0_225 lab=NB}
N 580 1430 600 1430 {lab=VSS}
C {lab_pin.sym} 600 1430 2 0 {name=lMNB0_227 lab=VSS}
N 580 1400 600 1400 {lab=VSS}
C {lab_pin.sym} 600 1400 2 0 {name=lMNB0_229 lab=VSS}
T {unit sink, diode through its cascode} 630 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1400 0 0 {name=MP5 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 1430 1120 1430 {lab=NC}
C {lab_pin.sym} 1120 1430 2 0 {name=lMP5_233 lab=NC}
N 1060 1400 1040 1400 {lab=pb}
C {lab_pin.sym} 1040 1400 0 0 {name=lMP5_235 lab=pb}
N 1100 1370 1120 1370 {lab=VDD}
C {lab_pin.sym} 1120 1370 2 0 {name=lMP5_237 lab=VDD}
N 1100 1400 1120 1400 {lab=VDD}
C {lab_pin.sym} 1120 1400 2 0 {name=lMP5_239 lab=VDD}
T {25 uA into the nc diode} 1150 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1600 0 0 {name=MNCD l=1.8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1570 80 1570 {lab=NC}
C {lab_pin.sym} 80 1570 2 0 {name=lMNCD_243 lab=NC}
N 20 1600 0 1600 {lab=NC}
C {lab_pin.sym} 0 1600 0 0 {name=lMNCD_245 lab=NC}
N 60 1630 80 1630 {lab=VSS}
C {lab_pin.sym} 80 1630 2 0 {name=lMNCD_247 lab=VSS}
N 60 1600 80 1600 {lab=VSS}
C {lab_pin.sym} 80 1600 2 0 {name=lMNCD_249 lab=VSS}
T {long l puts nc about 0.3 V over the unit's need} 110 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1600 0 0 {name=CNB model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 560 1570 560 1550 {lab=NB}
C {lab_pin.sym} 560 1550 1 0 {name=lCNB_253 lab=NB}
N 560 1630 560 1650 {lab=VSS}
C {lab_pin.sym} 560 1650 3 0 {name=lCNB_255 lab=VSS}
T {quiets the unit gate line} 630 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1600 0 0 {name=CNC model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 1080 1570 1080 1550 {lab=NC}
C {lab_pin.sym} 1080 1550 1 0 {name=lCNC_259 lab=NC}
N 1080 1630 1080 1650 {lab=VSS}
C {lab_pin.sym} 1080 1650 3 0 {name=lCNC_261 lab=VSS}
T {quiets the cascode gate line} 1150 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1800 0 0 {name=MS2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 1830 80 1830 {lab=kick}
C {lab_pin.sym} 80 1830 2 0 {name=lMS2_265 lab=kick}
N 20 1800 0 1800 {lab=VSS}
C {lab_pin.sym} 0 1800 0 0 {name=lMS2_267 lab=VSS}
N 60 1770 80 1770 {lab=VDD}
C {lab_pin.sym} 80 1770 2 0 {name=lMS2_269 lab=VDD}
N 60 1800 80 1800 {lab=VDD}
C {lab_pin.sym} 80 1800 2 0 {name=lMS2_271 lab=VDD}
T {weak pull-up, a few uA} 110 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1800 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1770 600 1770 {lab=kick}
C {lab_pin.sym} 600 1770 2 0 {name=lMS3_275 lab=kick}
N 540 1800 520 1800 {lab=NB}
C {lab_pin.sym} 520 1800 0 0 {name=lMS3_277 lab=NB}
N 580 1830 600 1830 {lab=VSS}
C {lab_pin.sym} 600 1830 2 0 {name=lMS3_279 lab=VSS}
N 580 1800 600 1800 {lab=VSS}
C {lab_pin.sym} 600 1800 2 0 {name=lMS3_281 lab=VSS}
T {unit current overrides the pull-up when running} 630 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1800 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1770 1120 1770 {lab=pb}
C {lab_pin.sym} 1120 1770 2 0 {name=lMS1_285 lab=pb}
N 1060 1800 1040 1800 {lab=kick}
C {lab_pin.sym} 1040 1800 0 0 {name=lMS1_287 lab=kick}
N 1100 1830 1120 1830 {lab=VSS}
C {lab_pin.sym} 1120 1830 2 0 {name=lMS1_289 lab=VSS}
N 1100 1800 1120 1800 {lab=VSS}
C {lab_pin.sym} 1120 1800 2 0 {name=lMS1_291 lab=VSS}
T {weak, about one leg current, so the kick cannot overdrive the cascode gate} 1150 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 40 2000 0 0 {name=RB model=rsil spiceprefix=X w=0.5u l=360u b=0 m=1 body=VSS}
N 40 1970 40 1950 {lab=VDD}
C {lab_pin.sym} 40 1950 1 0 {name=lRB_295 lab=VDD}
N 40 2030 40 2050 {lab=VB}
C {lab_pin.sym} 40 2050 3 0 {name=lRB_297 lab=VB}
T {vb drop resistor} 110 1955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2000 0 0 {name=MVBC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1970 600 1970 {lab=VB}
C {lab_pin.sym} 600 1970 2 0 {name=lMVBC_301 lab=VB}
N 540 2000 520 2000 {lab=NC}
C {lab_pin.sym} 520 2000 0 0 {name=lMVBC_303 lab=NC}
N 580 2030 600 2030 {lab=vbn}
C {lab_pin.sym} 600 2030 2 0 {name=lMVBC_305 lab=vbn}
N 580 2000 600 2000 {lab=VSS}
C {lab_pin.sym} 600 2000 2 0 {name=lMVBC_307 lab=VSS}
T {ptat part of the vb drop} 630 1955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2000 0 0 {name=MVBB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1970 1120 1970 {lab=vbn}
C {lab_pin.sym} 1120 1970 2 0 {name=lMVBB_311 lab=vbn}
N 1060 2000 1040 2000 {lab=NB}
C {lab_pin.sym} 1040 2000 0 0 {name=lMVBB_313 lab=NB}
N 1100 2030 1120 2030 {lab=VSS}
C {lab_pin.sym} 1120 2030 2 0 {name=lMVBB_315 lab=VSS}
N 1100 2000 1120 2000 {lab=VSS}
C {lab_pin.sym} 1120 2000 2 0 {name=lMVBB_317 lab=VSS}
T {ptat part of the vb drop} 1150 1955 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 2200 0 0 {name=CVB model=cap_cmim spiceprefix=X w=40u l=40u m=1}
N 40 2170 40 2150 {lab=VB}
C {lab_pin.sym} 40 2150 1 0 {name=lCVB_321 lab=VB}
N 40 2230 40 2250 {lab=VDD}
C {lab_pin.sym} 40 2250 3 0 {name=lCVB_323 lab=VDD}
T {vb rides on vdd} 110 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 560 2200 0 0 {name=RVF model=rsil spiceprefix=X w=0.5u l=287u b=0 m=1 body=VSS}
N 560 2170 560 2150 {lab=VDD}
C {lab_pin.sym} 560 2150 1 0 {name=lRVF_327 lab=VDD}
N 560 2230 560 2250 {lab=vfb}
C {lab_pin.sym} 560 2250 3 0 {name=lRVF_329 lab=vfb}
T {4 kohm at 25 uA copies the limiter load drop} 630 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2200 0 0 {name=MVFC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 2170 1120 2170 {lab=vfb}
C {lab_pin.sym} 1120 2170 2 0 {name=lMVFC_333 lab=vfb}
N 1060 2200 1040 2200 {lab=NC}
C {lab_pin.sym} 1040 2200 0 0 {name=lMVFC_335 lab=NC}
N 1100 2230 1120 2230 {lab=vfn}
C {lab_pin.sym} 1120 2230 2 0 {name=lMVFC_337 lab=vfn}
N 1100 2200 1120 2200 {lab=VSS}
C {lab_pin.sym} 1120 2200 2 0 {name=lMVFC_339 lab=VSS}
T {unit for the load replica} 1150 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2400 0 0 {name=MVFB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 2370 80 2370 {lab=vfn}
C {lab_pin.sym} 80 2370 2 0 {name=lMVFB_343 lab=vfn}
N 20 2400 0 2400 {lab=NB}
C {lab_pin.sym} 0 2400 0 0 {name=lMVFB_345 lab=NB}
N 60 2430 80 2430 {lab=VSS}
C {lab_pin.sym} 80 2430 2 0 {name=lMVFB_347 lab=VSS}
N 60 2400 80 2400 {lab=VSS}
C {lab_pin.sym} 80 2400 2 0 {name=lMVFB_349 lab=VSS}
T {unit for the load replica} 110 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 2400 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
N 580 2370 600 2370 {lab=VDD}
C {lab_pin.sym} 600 2370 2 0 {name=lQF_353 lab=VDD}
N 540 2400 520 2400 {lab=vfb}
C {lab_pin.sym} 520 2400 0 0 {name=lQF_355 lab=vfb}
N 580 2430 600 2430 {lab=VF}
C {lab_pin.sym} 600 2430 2 0 {name=lQF_357 lab=VF}
N 580 2400 600 2400 {lab=VSS}
C {lab_pin.sym} 600 2400 2 0 {name=lQF_359 lab=VSS}
T {follower replica, vce about 1 V} 630 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2400 0 0 {name=MFC l=0.45u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 2370 1120 2370 {lab=VF}
C {lab_pin.sym} 1120 2370 2 0 {name=lMFC_363 lab=VF}
N 1060 2400 1040 2400 {lab=NC}
C {lab_pin.sym} 1040 2400 0 0 {name=lMFC_365 lab=NC}
N 1100 2430 1120 2430 {lab=vfs}
C {lab_pin.sym} 1120 2430 2 0 {name=lMFC_367 lab=vfs}
N 1100 2400 1120 2400 {lab=VSS}
C {lab_pin.sym} 1120 2400 2 0 {name=lMFC_369 lab=VSS}
T {16 units, 0.4 mA} 1150 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2600 0 0 {name=MFB l=1u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 2570 80 2570 {lab=vfs}
C {lab_pin.sym} 80 2570 2 0 {name=lMFB_373 lab=vfs}
N 20 2600 0 2600 {lab=NB}
C {lab_pin.sym} 0 2600 0 0 {name=lMFB_375 lab=NB}
N 60 2630 80 2630 {lab=VSS}
C {lab_pin.sym} 80 2630 2 0 {name=lMFB_377 lab=VSS}
N 60 2600 80 2600 {lab=VSS}
C {lab_pin.sym} 80 2600 2 0 {name=lMFB_379 lab=VSS}
T {16 units, 0.4 mA} 110 2555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 2600 0 0 {name=CVF model=cap_cmim spiceprefix=X w=20u l=20u m=1}
N 560 2570 560 2550 {lab=VF}
C {lab_pin.sym} 560 2550 1 0 {name=lCVF_383 lab=VF}
N 560 2630 560 2650 {lab=VSS}
C {lab_pin.sym} 560 2650 3 0 {name=lCVF_385 lab=VSS}
T {keeps rf off the rectifier bias} 630 2555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2600 0 0 {name=MPCD l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 2630 1120 2630 {lab=pc}
C {lab_pin.sym} 1120 2630 2 0 {name=lMPCD_389 lab=pc}
N 1060 2600 1040 2600 {lab=pc}
C {lab_pin.sym} 1040 2600 0 0 {name=lMPCD_391 lab=pc}
N 1100 2570 1120 2570 {lab=VDD}
C {lab_pin.sym} 1120 2570 2 0 {name=lMPCD_393 lab=VDD}
N 1100 2600 1120 2600 {lab=VDD}
C {lab_pin.sym} 1120 2600 2 0 {name=lMPCD_395 lab=VDD}
T {low w/l sets the pmos cascode gate} 1150 2555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2800 0 0 {name=MPCC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 2770 80 2770 {lab=pc}
C {lab_pin.sym} 80 2770 2 0 {name=lMPCC_399 lab=pc}
N 20 2800 0 2800 {lab=NC}
C {lab_pin.sym} 0 2800 0 0 {name=lMPCC_401 lab=NC}
N 60 2830 80 2830 {lab=pcn}
C {lab_pin.sym} 80 2830 2 0 {name=lMPCC_403 lab=pcn}
N 60 2800 80 2800 {lab=VSS}
C {lab_pin.sym} 80 2800 2 0 {name=lMPCC_405 lab=VSS}
T {unit for the cascode gate} 110 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2800 0 0 {name=MPCB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 2770 600 2770 {lab=pcn}
C {lab_pin.sym} 600 2770 2 0 {name=lMPCB_409 lab=pcn}
N 540 2800 520 2800 {lab=NB}
C {lab_pin.sym} 520 2800 0 0 {name=lMPCB_411 lab=NB}
N 580 2830 600 2830 {lab=VSS}
C {lab_pin.sym} 600 2830 2 0 {name=lMPCB_413 lab=VSS}
N 580 2800 600 2800 {lab=VSS}
C {lab_pin.sym} 600 2800 2 0 {name=lMPCB_415 lab=VSS}
T {unit for the cascode gate} 630 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2800 0 0 {name=MPI l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 2830 1120 2830 {lab=iintm}
C {lab_pin.sym} 1120 2830 2 0 {name=lMPI_419 lab=iintm}
N 1060 2800 1040 2800 {lab=pb}
C {lab_pin.sym} 1040 2800 0 0 {name=lMPI_421 lab=pb}
N 1100 2770 1120 2770 {lab=VDD}
C {lab_pin.sym} 1120 2770 2 0 {name=lMPI_423 lab=VDD}
N 1100 2800 1120 2800 {lab=VDD}
C {lab_pin.sym} 1120 2800 2 0 {name=lMPI_425 lab=VDD}
T {3.75 mirror units, 94 uA, so 0.31 mV/K on rsum as the chain knee drift needs} 1150 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 3000 0 0 {name=MPIC l=0.5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 3030 80 3030 {lab=IINT}
C {lab_pin.sym} 80 3030 2 0 {name=lMPIC_429 lab=IINT}
N 20 3000 0 3000 {lab=pc}
C {lab_pin.sym} 0 3000 0 0 {name=lMPIC_431 lab=pc}
N 60 2970 80 2970 {lab=iintm}
C {lab_pin.sym} 80 2970 2 0 {name=lMPIC_433 lab=iintm}
N 60 3000 80 3000 {lab=VDD}
C {lab_pin.sym} 80 3000 2 0 {name=lMPIC_435 lab=VDD}
T {cascode for the summer swing} 110 2955 0 0 0.2 0.2 {}
