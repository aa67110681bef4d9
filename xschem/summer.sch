v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=SUMIN}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=SPARE}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=REPIN}
C {opin.sym} -400 -110 0 0 {name=p4 lab=SUM}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=NB}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=NC}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=MS1 l=0.5u w=162u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 30 80 30 {lab=fold_in}
C {lab_pin.sym} 80 30 2 0 {name=lMS1_16 lab=fold_in}
N 20 0 0 0 {lab=SUMIN}
C {lab_pin.sym} 0 0 0 0 {name=lMS1_18 lab=SUMIN}
N 60 -30 80 -30 {lab=VDD}
C {lab_pin.sym} 80 -30 2 0 {name=lMS1_20 lab=VDD}
N 60 0 80 0 {lab=VDD}
C {lab_pin.sym} 80 0 2 0 {name=lMS1_22 lab=VDD}
T {sets SUMIN near VDD - 1.1 V at 1 mA} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=MS3 l=0.5u w=324u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 30 600 30 {lab=SUMIN}
C {lab_pin.sym} 600 30 2 0 {name=lMS3_26 lab=SUMIN}
N 540 0 520 0 {lab=cascode_bias}
C {lab_pin.sym} 520 0 0 0 {name=lMS3_28 lab=cascode_bias}
N 580 -30 600 -30 {lab=fold_in}
C {lab_pin.sym} 600 -30 2 0 {name=lMS3_30 lab=fold_in}
N 580 0 600 0 {lab=VDD}
C {lab_pin.sym} 600 0 2 0 {name=lMS3_32 lab=VDD}
T {wide-swing cascode, twice XMS1 for low vsg} 630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MS2 l=0.5u w=162u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 30 1120 30 {lab=fold_out}
C {lab_pin.sym} 1120 30 2 0 {name=lMS2_36 lab=fold_out}
N 1060 0 1040 0 {lab=SUMIN}
C {lab_pin.sym} 1040 0 0 0 {name=lMS2_38 lab=SUMIN}
N 1100 -30 1120 -30 {lab=VDD}
C {lab_pin.sym} 1120 -30 2 0 {name=lMS2_40 lab=VDD}
N 1100 0 1120 0 {lab=VDD}
C {lab_pin.sym} 1120 0 2 0 {name=lMS2_42 lab=VDD}
T {1:1 with XMS1} 1150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 200 0 0 {name=MS4 l=0.5u w=324u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 230 80 230 {lab=SUM}
C {lab_pin.sym} 80 230 2 0 {name=lMS4_46 lab=SUM}
N 20 200 0 200 {lab=cascode_bias}
C {lab_pin.sym} 0 200 0 0 {name=lMS4_48 lab=cascode_bias}
N 60 170 80 170 {lab=fold_out}
C {lab_pin.sym} 80 170 2 0 {name=lMS4_50 lab=fold_out}
N 60 200 80 200 {lab=VDD}
C {lab_pin.sym} 80 200 2 0 {name=lMS4_52 lab=VDD}
T {matched to XMS3} 110 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=MSP l=0.5u w=162u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 230 600 230 {lab=SPARE}
C {lab_pin.sym} 600 230 2 0 {name=lMSP_56 lab=SPARE}
N 540 200 520 200 {lab=SPARE}
C {lab_pin.sym} 520 200 0 0 {name=lMSP_58 lab=SPARE}
N 580 170 600 170 {lab=VDD}
C {lab_pin.sym} 600 170 2 0 {name=lMSP_60 lab=VDD}
N 580 200 600 200 {lab=VDD}
C {lab_pin.sym} 600 200 2 0 {name=lMSP_62 lab=VDD}
T {matched to XMS1 for the spare collectors} 630 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 200 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 170 1120 170 {lab=bias_sink}
C {lab_pin.sym} 1120 170 2 0 {name=lMB1_66 lab=bias_sink}
N 1060 200 1040 200 {lab=NB}
C {lab_pin.sym} 1040 200 0 0 {name=lMB1_68 lab=NB}
N 1100 230 1120 230 {lab=VSS}
C {lab_pin.sym} 1120 230 2 0 {name=lMB1_70 lab=VSS}
N 1100 200 1120 200 {lab=VSS}
C {lab_pin.sym} 1120 200 2 0 {name=lMB1_72 lab=VSS}
T {unit sink, 25 uA} 1150 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 400 0 0 {name=MB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 370 80 370 {lab=cascode_bias}
C {lab_pin.sym} 80 370 2 0 {name=lMB2_76 lab=cascode_bias}
N 20 400 0 400 {lab=NC}
C {lab_pin.sym} 0 400 0 0 {name=lMB2_78 lab=NC}
N 60 430 80 430 {lab=bias_sink}
C {lab_pin.sym} 80 430 2 0 {name=lMB2_80 lab=bias_sink}
N 60 400 80 400 {lab=VSS}
C {lab_pin.sym} 80 400 2 0 {name=lMB2_82 lab=VSS}
T {unit cascode} 110 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 400 0 0 {name=MB3 l=1u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 430 600 430 {lab=cascode_bias}
C {lab_pin.sym} 600 430 2 0 {name=lMB3_86 lab=cascode_bias}
N 540 400 520 400 {lab=cascode_bias}
C {lab_pin.sym} 520 400 0 0 {name=lMB3_88 lab=cascode_bias}
N 580 370 600 370 {lab=VDD}
C {lab_pin.sym} 600 370 2 0 {name=lMB3_90 lab=VDD}
N 580 400 600 400 {lab=VDD}
C {lab_pin.sym} 600 400 2 0 {name=lMB3_92 lab=VDD}
T {vsg about 1.65 V, keeps XMS1 out of triode at 1.8 mA} 630 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 400 0 0 {name=MR1 l=0.5u w=27u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 430 1120 430 {lab=replica_in}
C {lab_pin.sym} 1120 430 2 0 {name=lMR1_96 lab=replica_in}
N 1060 400 1040 400 {lab=REPIN}
C {lab_pin.sym} 1040 400 0 0 {name=lMR1_98 lab=REPIN}
N 1100 370 1120 370 {lab=VDD}
C {lab_pin.sym} 1120 370 2 0 {name=lMR1_100 lab=VDD}
N 1100 400 1120 400 {lab=VDD}
C {lab_pin.sym} 1120 400 2 0 {name=lMR1_102 lab=VDD}
T {one sixth of XMS1, same vsg at idle} 1150 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 600 0 0 {name=MR3 l=0.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 630 80 630 {lab=REPIN}
C {lab_pin.sym} 80 630 2 0 {name=lMR3_106 lab=REPIN}
N 20 600 0 600 {lab=cascode_bias}
C {lab_pin.sym} 0 600 0 0 {name=lMR3_108 lab=cascode_bias}
N 60 570 80 570 {lab=replica_in}
C {lab_pin.sym} 80 570 2 0 {name=lMR3_110 lab=replica_in}
N 60 600 80 600 {lab=VDD}
C {lab_pin.sym} 80 600 2 0 {name=lMR3_112 lab=VDD}
T {one sixth of XMS3} 110 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 600 0 0 {name=MR2 l=0.5u w=27u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 630 600 630 {lab=replica_out}
C {lab_pin.sym} 600 630 2 0 {name=lMR2_116 lab=replica_out}
N 540 600 520 600 {lab=REPIN}
C {lab_pin.sym} 520 600 0 0 {name=lMR2_118 lab=REPIN}
N 580 570 600 570 {lab=VDD}
C {lab_pin.sym} 600 570 2 0 {name=lMR2_120 lab=VDD}
N 580 600 600 600 {lab=VDD}
C {lab_pin.sym} 600 600 2 0 {name=lMR2_122 lab=VDD}
T {1:1 with XMR1} 630 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 600 0 0 {name=MR4 l=0.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 630 1120 630 {lab=replica_sink}
C {lab_pin.sym} 1120 630 2 0 {name=lMR4_126 lab=replica_sink}
N 1060 600 1040 600 {lab=cascode_bias}
C {lab_pin.sym} 1040 600 0 0 {name=lMR4_128 lab=cascode_bias}
N 1100 570 1120 570 {lab=replica_out}
C {lab_pin.sym} 1120 570 2 0 {name=lMR4_130 lab=replica_out}
N 1100 600 1120 600 {lab=VDD}
C {lab_pin.sym} 1120 600 2 0 {name=lMR4_132 lab=VDD}
T {matched to XMR3} 1150 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 800 0 0 {name=MN0 l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 770 80 770 {lab=replica_sink}
C {lab_pin.sym} 80 770 2 0 {name=lMN0_136 lab=replica_sink}
N 20 800 0 800 {lab=replica_sink}
C {lab_pin.sym} 0 800 0 0 {name=lMN0_138 lab=replica_sink}
N 60 830 80 830 {lab=VSS}
C {lab_pin.sym} 80 830 2 0 {name=lMN0_140 lab=VSS}
N 60 800 80 800 {lab=VSS}
C {lab_pin.sym} 80 800 2 0 {name=lMN0_142 lab=VSS}
T {long l against the swing of SUM, vov low enough for 0.4 V} 110 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 800 0 0 {name=MN1 l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 770 600 770 {lab=SUM}
C {lab_pin.sym} 600 770 2 0 {name=lMN1_146 lab=SUM}
N 540 800 520 800 {lab=replica_sink}
C {lab_pin.sym} 520 800 0 0 {name=lMN1_148 lab=replica_sink}
N 580 830 600 830 {lab=VSS}
C {lab_pin.sym} 600 830 2 0 {name=lMN1_150 lab=VSS}
N 580 800 600 800 {lab=VSS}
C {lab_pin.sym} 600 800 2 0 {name=lMN1_152 lab=VSS}
T {one of six} 630 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 800 0 0 {name=MN2 l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 770 1120 770 {lab=SUM}
C {lab_pin.sym} 1120 770 2 0 {name=lMN2_156 lab=SUM}
N 1060 800 1040 800 {lab=replica_sink}
C {lab_pin.sym} 1040 800 0 0 {name=lMN2_158 lab=replica_sink}
N 1100 830 1120 830 {lab=VSS}
C {lab_pin.sym} 1120 830 2 0 {name=lMN2_160 lab=VSS}
N 1100 800 1120 800 {lab=VSS}
C {lab_pin.sym} 1120 800 2 0 {name=lMN2_162 lab=VSS}
T {one of six} 1150 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1000 0 0 {name=MN3 l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 970 80 970 {lab=SUM}
C {lab_pin.sym} 80 970 2 0 {name=lMN3_166 lab=SUM}
N 20 1000 0 1000 {lab=replica_sink}
C {lab_pin.sym} 0 1000 0 0 {name=lMN3_168 lab=replica_sink}
N 60 1030 80 1030 {lab=VSS}
C {lab_pin.sym} 80 1030 2 0 {name=lMN3_170 lab=VSS}
N 60 1000 80 1000 {lab=VSS}
C {lab_pin.sym} 80 1000 2 0 {name=lMN3_172 lab=VSS}
T {one of six} 110 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1000 0 0 {name=MN4 l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 970 600 970 {lab=SUM}
C {lab_pin.sym} 600 970 2 0 {name=lMN4_176 lab=SUM}
N 540 1000 520 1000 {lab=replica_sink}
C {lab_pin.sym} 520 1000 0 0 {name=lMN4_178 lab=replica_sink}
N 580 1030 600 1030 {lab=VSS}
C {lab_pin.sym} 600 1030 2 0 {name=lMN4_180 lab=VSS}
N 580 1000 600 1000 {lab=VSS}
C {lab_pin.sym} 600 1000 2 0 {name=lMN4_182 lab=VSS}
T {one of six} 630 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1000 0 0 {name=MN5 l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 970 1120 970 {lab=SUM}
C {lab_pin.sym} 1120 970 2 0 {name=lMN5_186 lab=SUM}
N 1060 1000 1040 1000 {lab=replica_sink}
C {lab_pin.sym} 1040 1000 0 0 {name=lMN5_188 lab=replica_sink}
N 1100 1030 1120 1030 {lab=VSS}
C {lab_pin.sym} 1120 1030 2 0 {name=lMN5_190 lab=VSS}
N 1100 1000 1120 1000 {lab=VSS}
C {lab_pin.sym} 1120 1000 2 0 {name=lMN5_192 lab=VSS}
T {one of six} 1150 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1200 0 0 {name=MN6 l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 1170 80 1170 {lab=SUM}
C {lab_pin.sym} 80 1170 2 0 {name=lMN6_196 lab=SUM}
N 20 1200 0 1200 {lab=replica_sink}
C {lab_pin.sym} 0 1200 0 0 {name=lMN6_198 lab=replica_sink}
N 60 1230 80 1230 {lab=VSS}
C {lab_pin.sym} 80 1230 2 0 {name=lMN6_200 lab=VSS}
N 60 1200 80 1200 {lab=VSS}
C {lab_pin.sym} 80 1200 2 0 {name=lMN6_202 lab=VSS}
T {one of six} 110 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 560 1200 0 0 {name=RS model=rsil spiceprefix=X w=2u l=287u b=0 m=1 body=VSS}
N 560 1170 560 1150 {lab=SUM}
C {lab_pin.sym} 560 1150 1 0 {name=lRS_206 lab=SUM}
N 560 1230 560 1250 {lab=VSS}
C {lab_pin.sym} 560 1250 3 0 {name=lRS_208 lab=VSS}
T {rsum, 1 kohm, wide for the 1.8 mA peak} 630 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
N 1080 1170 1080 1150 {lab=SUM}
C {lab_pin.sym} 1080 1150 1 0 {name=lCW1_212 lab=SUM}
N 1080 1230 1080 1250 {lab=VSS}
C {lab_pin.sym} 1080 1250 3 0 {name=lCW1_214 lab=VSS}
T {wire to the filter} 1150 1155 0 0 0.2 0.2 {}
