v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -480 2 0 {name=p1 lab=VDD}
C {iopin.sym} -500 200 2 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -400 0 0 {name=MS2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 -40 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -200 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -400 0 0 {name=l3 lab=VSS}
N -380 -400 -340 -400 {lab=VSS}
N -380 -40 -340 -40 {lab=sense}
N -380 60 -380 -40 {lab=sense}
N 220 60 -380 60 {lab=sense}
N -300 -400 -300 -430 {lab=VDD}
N -300 -40 -300 -10 {lab=VSS}
N -100 -200 -100 -170 {lab=VSS}
N -300 -430 -300 -480 {lab=VDD}
N -300 -370 -300 -280 {lab=kick}
C {lab_wire.sym} -300 -280 0 0 {name=l5 lab=kick}
N -300 -280 -300 -200 {lab=kick}
N -300 -200 -300 -70 {lab=kick}
N -300 -200 -200 -200 {lab=kick}
N -200 -200 -140 -200 {lab=kick}
N -300 -10 -300 200 {lab=VSS}
N -100 -230 -100 -280 {lab=pb}
C {lab_pin.sym} -100 -280 2 0 {name=l6 lab=pb}
N -100 -170 -100 200 {lab=VSS}
T {weak pull-up, a few uA} -270 -360 0 0 0.2 0.2 {}
T {four times ms5, so it sinks
the leg current and outruns
the pull-up once the core runs} -270 10 0 0 0.2 0.2 {}
T {weak, about one leg current,
so the kick cannot overdrive
the cascode gate} -90 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -40 0 0 {name=MS6 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -200 -200 -200 -40 {lab=kick}
N -200 -40 100 -40 {lab=kick}
N 140 -70 140 -100 {lab=NB}
C {lab_pin.sym} 140 -100 3 0 {name=l60 lab=NB}
N 140 -40 140 -10 {lab=VSS}
N 140 -10 140 200 {lab=VSS}
T {holds nb at vss while
the kick is on, as the
nb line has no path of
its own with the core off,
and empties it in about 0.2 us} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -400 0 0 {name=MS4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -200 0 0 {name=MS5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -400 0 0 {name=l58 lab=pb}
N 200 -400 240 -400 {lab=pb}
N 280 -400 280 -430 {lab=VDD}
N 280 -430 280 -480 {lab=VDD}
N 280 -370 280 -300 {lab=sense}
C {lab_wire.sym} 250 -300 0 0 {name=l59 lab=sense}
N 280 -300 280 -230 {lab=sense}
N 280 -300 220 -300 {lab=sense}
N 220 -300 220 -200 {lab=sense}
N 220 -200 240 -200 {lab=sense}
N 220 -200 220 60 {lab=sense}
N 280 -200 280 -170 {lab=VSS}
N 280 -170 280 200 {lab=VSS}
T {a quarter of mp2, so
about 6 uA while the
core runs} 300 -360 0 0 0.2 0.2 {}
T {sense diode, its gate
falls to vss with pb dead
whatever leaks into nb} 300 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -400 0 1 {name=MP1 l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -400 0 0 {name=MP2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -200 0 0 {name=MC1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -200 0 1 {name=MC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 620 -40 0 1 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1080 -40 0 0 {name=Q2[63:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rsil.sym} 1100 90 0 0 {name=RP model=rsil spiceprefix=X w=1u l=536.7u b=0 m=1 body=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 700 90 0 0 {name=RA model=rsil spiceprefix=X w=0.5u l=1000u b=0 m=1 body=VSS}
C {sg13g2_pr/cap_cmim.sym} 440 -150 0 0 {name=CX model=cap_cmim spiceprefix=X w=20u l=20u m=1}
N 600 -400 600 -430 {lab=VDD}
N 1100 -400 1100 -430 {lab=VDD}
N 600 -430 600 -480 {lab=VDD}
N 1100 -430 1100 -480 {lab=VDD}
N 640 -400 850 -400 {lab=pb}
C {lab_wire.sym} 850 -400 0 0 {name=l7 lab=pb}
N 850 -400 1040 -400 {lab=pb}
N 1040 -400 1060 -400 {lab=pb}
N 1100 -370 1100 -330 {lab=pb}
N 1100 -330 1100 -300 {lab=pb}
N 1100 -300 1100 -230 {lab=pb}
N 1100 -330 1040 -330 {lab=pb}
N 1040 -330 1040 -400 {lab=pb}
N 600 -370 600 -320 {lab=x1}
N 600 -320 600 -300 {lab=x1}
N 600 -300 600 -230 {lab=x1}
N 600 -320 520 -320 {lab=x1}
C {lab_wire.sym} 520 -320 0 0 {name=l8 lab=x1}
N 520 -320 440 -320 {lab=x1}
N 440 -320 440 -180 {lab=x1}
N 440 -120 440 200 {lab=VSS}
N 600 -300 760 -300 {lab=x1}
N 760 -300 760 -200 {lab=x1}
N 760 -200 780 -200 {lab=x1}
C {lab_pin.sym} 540 -200 0 0 {name=l9 lab=vcas}
N 540 -200 560 -200 {lab=vcas}
N 600 -170 600 -120 {lab=c1}
C {lab_wire.sym} 600 -120 0 0 {name=l10 lab=c1}
N 600 -120 600 -70 {lab=c1}
N 1100 -170 1100 -120 {lab=c2}
C {lab_wire.sym} 1100 -120 0 1 {name=l11 lab=c2}
N 1100 -120 1100 -70 {lab=c2}
N 600 -10 600 200 {lab=VSS}
N 600 -40 520 -40 {lab=VSS}
C {lab_pin.sym} 520 -40 0 0 {name=l12 lab=VSS}
N 1100 -40 1180 -40 {lab=VSS}
C {lab_pin.sym} 1180 -40 2 0 {name=l13 lab=VSS}
N 640 -40 700 -40 {lab=base}
N 700 -40 820 -40 {lab=base}
N 820 -40 900 -40 {lab=base}
C {lab_wire.sym} 900 -40 0 0 {name=l14 lab=base}
N 900 -40 1060 -40 {lab=base}
N 700 -40 700 60 {lab=base}
N 700 120 700 200 {lab=VSS}
N 820 -170 820 -40 {lab=base}
N 820 -230 820 -270 {lab=VDD}
C {lab_pin.sym} 820 -270 2 0 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -200 0 0 {name=MF2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 940 -100 0 0 {name=RA2 model=rsil spiceprefix=X w=0.5u l=987u b=0 m=1 body=VSS}
N 760 -300 900 -300 {lab=x1}
N 900 -300 900 -200 {lab=x1}
N 940 -230 940 -270 {lab=VB}
C {lab_pin.sym} 940 -270 0 0 {name=l94 lab=VB}
N 940 -170 940 -150 {lab=replica}
C {lab_wire.sym} 940 -150 0 0 {name=l96 lab=replica}
N 940 -150 940 -130 {lab=replica}
N 940 -70 980 -70 {lab=VSS}
C {lab_pin.sym} 980 -70 2 0 {name=l95 lab=VSS}
N 940 -200 945 -200 {lab=VSS}
N 945 -200 945 -205 {lab=VSS}
N 1100 -10 1100 25 {lab=rptop}
C {lab_wire.sym} 1100 25 0 1 {name=l16 lab=rptop}
N 1100 25 1100 60 {lab=rptop}
N 1100 120 1100 200 {lab=VSS}
N 600 -200 605 -200 {lab=VSS}
N 605 -200 605 -205 {lab=VSS}
N 605 -205 690 -205 {lab=VSS}
C {lab_pin.sym} 690 -205 2 0 {name=l17 lab=VSS}
N 820 -200 825 -200 {lab=VSS}
N 825 -200 825 -205 {lab=VSS}
N 825 -205 945 -205 {lab=VSS}
N 945 -205 960 -205 {lab=VSS}
N 960 -205 1095 -205 {lab=VSS}
N 1095 -205 1095 -200 {lab=VSS}
N 1095 -200 1100 -200 {lab=VSS}
N 960 -205 960 -185 {lab=VSS}
C {lab_pin.sym} 960 -185 2 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -400 0 0 {name=MP3 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -200 0 0 {name=MCD l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1320 -40 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
N 1340 -400 1340 -430 {lab=VDD}
N 1340 -430 1340 -480 {lab=VDD}
N 1100 -300 1280 -300 {lab=pb}
N 1280 -300 1280 -400 {lab=pb}
N 1280 -400 1300 -400 {lab=pb}
N 1340 -370 1340 -280 {lab=vcas}
N 1340 -280 1340 -230 {lab=vcas}
C {lab_wire.sym} 1340 -280 0 0 {name=l19 lab=vcas}
N 1340 -280 1260 -280 {lab=vcas}
N 1260 -280 1260 -200 {lab=vcas}
N 1140 -200 1260 -200 {lab=vcas}
N 1260 -200 1300 -200 {lab=vcas}
N 1340 -170 1340 -120 {lab=dtop}
N 1340 -120 1340 -70 {lab=dtop}
C {lab_wire.sym} 1340 -120 0 0 {name=l20 lab=dtop}
N 1340 -120 1260 -120 {lab=dtop}
N 1260 -120 1260 -40 {lab=dtop}
N 1260 -40 1300 -40 {lab=dtop}
N 1340 -10 1340 200 {lab=VSS}
N 1340 -40 1400 -40 {lab=VSS}
C {lab_pin.sym} 1400 -40 2 0 {name=l21 lab=VSS}
N 1340 -200 1345 -200 {lab=VSS}
N 1345 -200 1345 -205 {lab=VSS}
N 1345 -205 1430 -205 {lab=VSS}
C {lab_pin.sym} 1430 -205 2 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -400 0 0 {name=MP5 l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -40 0 0 {name=MNCD l=1.8u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MP4 l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=MNC0 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -40 0 1 {name=MNB0 l=1u w=29.6u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 -400 1580 -430 {lab=VDD}
N 1580 -430 1580 -480 {lab=VDD}
C {lab_pin.sym} 1500 -400 0 0 {name=l23 lab=pb}
N 1500 -400 1540 -400 {lab=pb}
N 1820 -400 1820 -430 {lab=VDD}
N 1820 -430 1820 -480 {lab=VDD}
C {lab_pin.sym} 1740 -400 0 0 {name=l24 lab=pb}
N 1740 -400 1780 -400 {lab=pb}
N 1580 -370 1580 -300 {lab=NC}
N 1580 -300 1580 -200 {lab=NC}
N 1580 -200 1580 -120 {lab=NC}
N 1580 -120 1580 -70 {lab=NC}
N 1580 -120 1520 -120 {lab=NC}
N 1520 -120 1520 -40 {lab=NC}
N 1520 -40 1540 -40 {lab=NC}
N 1580 -40 1580 -10 {lab=VSS}
N 1580 -10 1580 200 {lab=VSS}
N 1580 -300 1660 -300 {lab=NC}
C {opin.sym} 1660 -300 0 0 {name=p25 lab=NC}
N 1580 -200 1780 -200 {lab=NC}
N 1820 -370 1820 -300 {lab=NB}
N 1820 -300 1820 -230 {lab=NB}
N 1820 -170 1820 -120 {lab=nbs}
C {lab_wire.sym} 1820 -120 0 0 {name=l26 lab=nbs}
N 1820 -120 1820 -70 {lab=nbs}
N 1820 -300 1980 -300 {lab=NB}
N 1980 -300 1980 -40 {lab=NB}
N 1980 -40 1860 -40 {lab=NB}
N 1980 -300 2040 -300 {lab=NB}
C {opin.sym} 2040 -300 0 0 {name=p27 lab=NB}
N 1820 -40 1790 -40 {lab=VSS}
C {lab_pin.sym} 1790 -40 0 0 {name=l90 lab=VSS}
N 1820 170 1820 200 {lab=VSS}
N 1820 -200 1825 -200 {lab=VSS}
N 1825 -200 1825 -205 {lab=VSS}
N 1825 -205 1910 -205 {lab=VSS}
C {lab_pin.sym} 1910 -205 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/rsil.sym} 2200 -400 0 0 {name=RB model=rsil spiceprefix=X w=0.5u l=360u b=0 m=1 body=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -200 0 0 {name=MVBC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -40 0 0 {name=MVBB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2200 -430 2200 -480 {lab=VDD}
N 2200 -370 2200 -300 {lab=VB}
N 2200 -300 2200 -230 {lab=VB}
N 2200 -300 2280 -300 {lab=VB}
C {opin.sym} 2280 -300 0 0 {name=p29 lab=VB}
N 2200 -170 2200 -120 {lab=vbn}
C {lab_wire.sym} 2200 -120 0 0 {name=l30 lab=vbn}
N 2200 -120 2200 -70 {lab=vbn}
N 2200 -40 2200 -10 {lab=VSS}
N 2200 -10 2200 200 {lab=VSS}
N 2200 -200 2205 -200 {lab=VSS}
N 2205 -200 2205 -205 {lab=VSS}
N 2205 -205 2290 -205 {lab=VSS}
C {lab_pin.sym} 2290 -205 2 0 {name=l31 lab=VSS}
C {sg13g2_pr/rsil.sym} 2460 -400 0 0 {name=RVF model=rsil spiceprefix=X w=0.5u l=287u b=0 m=1 body=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -200 0 0 {name=MVFC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -40 0 0 {name=MVFB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2740 -300 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -200 0 0 {name=MFC l=0.45u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -40 0 0 {name=MFB l=1u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2460 -430 2460 -480 {lab=VDD}
N 2460 -370 2460 -300 {lab=vfb}
C {lab_wire.sym} 2460 -300 0 1 {name=l32 lab=vfb}
N 2460 -300 2460 -230 {lab=vfb}
N 2460 -300 2720 -300 {lab=vfb}
N 2460 -170 2460 -120 {lab=vfn}
C {lab_wire.sym} 2460 -120 0 0 {name=l33 lab=vfn}
N 2460 -120 2460 -70 {lab=vfn}
N 2460 -40 2460 -10 {lab=VSS}
N 2460 -10 2460 200 {lab=VSS}
N 2760 -330 2760 -480 {lab=VDD}
N 2760 -300 2820 -300 {lab=VSS}
C {lab_pin.sym} 2820 -300 2 0 {name=l34 lab=VSS}
N 2760 -270 2760 -250 {lab=VF}
N 2760 -250 2760 -230 {lab=VF}
N 2760 -250 2860 -250 {lab=VF}
C {opin.sym} 2860 -250 0 0 {name=p35 lab=VF}
N 2760 -170 2760 -120 {lab=vfs}
C {lab_wire.sym} 2760 -120 0 0 {name=l36 lab=vfs}
N 2760 -120 2760 -70 {lab=vfs}
N 2760 -40 2760 -10 {lab=VSS}
N 2760 -10 2760 200 {lab=VSS}
N 2460 -200 2465 -200 {lab=VSS}
N 2465 -200 2465 -205 {lab=VSS}
N 2465 -205 2550 -205 {lab=VSS}
C {lab_pin.sym} 2550 -205 2 0 {name=l37 lab=VSS}
N 2760 -200 2765 -200 {lab=VSS}
N 2765 -200 2765 -205 {lab=VSS}
N 2765 -205 2850 -205 {lab=VSS}
C {lab_pin.sym} 2850 -205 2 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -400 0 0 {name=MPCD l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -200 0 0 {name=MPCC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -40 0 0 {name=MPCB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -400 0 0 {name=MPI l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -200 0 0 {name=MPIC l=0.5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3060 -400 3060 -430 {lab=VDD}
N 3060 -430 3060 -480 {lab=VDD}
N 3060 -370 3060 -320 {lab=pc}
N 3060 -320 3060 -300 {lab=pc}
N 3060 -300 3060 -230 {lab=pc}
C {lab_wire.sym} 3060 -320 0 0 {name=l39 lab=pc}
N 3060 -320 3000 -320 {lab=pc}
N 3000 -320 3000 -400 {lab=pc}
N 3000 -400 3020 -400 {lab=pc}
N 3060 -300 3240 -300 {lab=pc}
N 3240 -300 3240 -200 {lab=pc}
N 3240 -200 3260 -200 {lab=pc}
N 3060 -170 3060 -120 {lab=pcn}
C {lab_wire.sym} 3060 -120 0 0 {name=l40 lab=pcn}
N 3060 -120 3060 -70 {lab=pcn}
N 3060 -40 3060 -10 {lab=VSS}
N 3060 -10 3060 200 {lab=VSS}
N 3060 -200 3065 -200 {lab=VSS}
N 3065 -200 3065 -205 {lab=VSS}
N 3065 -205 3150 -205 {lab=VSS}
C {lab_pin.sym} 3150 -205 2 0 {name=l41 lab=VSS}
N 3300 -400 3300 -430 {lab=VDD}
N 3300 -430 3300 -480 {lab=VDD}
C {lab_pin.sym} 3220 -400 0 0 {name=l42 lab=pb}
N 3220 -400 3260 -400 {lab=pb}
N 3300 -370 3300 -300 {lab=iintm}
C {lab_wire.sym} 3300 -300 0 1 {name=l43 lab=iintm}
N 3300 -300 3300 -230 {lab=iintm}
N 3300 -170 3300 -100 {lab=IINT}
N 3300 -100 3560 -100 {lab=IINT}
C {opin.sym} 3560 -100 0 0 {name=p44 lab=IINT}
N 3300 -200 3305 -200 {lab=VDD}
N 3305 -200 3305 -205 {lab=VDD}
N 3305 -205 3390 -205 {lab=VDD}
C {lab_pin.sym} 3390 -205 2 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2120 -200 0 0 {name=l46 lab=NC}
N 2120 -200 2160 -200 {lab=NC}
C {lab_pin.sym} 2380 -200 0 0 {name=l47 lab=NC}
N 2380 -200 2420 -200 {lab=NC}
C {lab_pin.sym} 2680 -200 0 0 {name=l48 lab=NC}
N 2680 -200 2720 -200 {lab=NC}
C {lab_pin.sym} 2980 -200 0 0 {name=l49 lab=NC}
N 2980 -200 3020 -200 {lab=NC}
C {lab_pin.sym} 2120 -40 0 0 {name=l50 lab=NB}
N 2120 -40 2160 -40 {lab=NB}
C {lab_pin.sym} 2380 -40 0 0 {name=l51 lab=NB}
N 2380 -40 2420 -40 {lab=NB}
C {lab_pin.sym} 2680 -40 0 0 {name=l52 lab=NB}
N 2680 -40 2720 -40 {lab=NB}
C {lab_pin.sym} 2980 -40 0 0 {name=l53 lab=NB}
N 2980 -40 3020 -40 {lab=NB}
C {sg13g2_pr/cap_cmim.sym} 1700 280 2 1 {name=CNC model=cap_cmim spiceprefix=X w=40u l=40u m=1}
N 1700 250 1700 200 {lab=VSS}
N 1700 310 1700 330 {lab=NC}
C {lab_pin.sym} 1700 330 0 0 {name=l54 lab=NC}
T {quiets the cascode
gate line} 1715 322 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 280 2 1 {name=CNB model=cap_cmim spiceprefix=X w=40u l=40u m=1}
N 2140 250 2140 200 {lab=VSS}
N 2140 310 2140 330 {lab=NB}
C {lab_pin.sym} 2140 330 0 0 {name=l55 lab=NB}
T {quiets the unit
gate line} 2155 322 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2580 280 2 1 {name=CVF model=cap_cmim spiceprefix=X w=20u l=20u m=1}
N 2580 250 2580 200 {lab=VSS}
N 2580 310 2580 330 {lab=VF}
C {lab_pin.sym} 2580 330 0 0 {name=l56 lab=VF}
T {keeps rf off the
rectifier bias} 2595 322 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -550 0 0 {name=CVB model=cap_cmim spiceprefix=X w=40u l=40u m=1}
N 2200 -520 2200 -480 {lab=VDD}
N 2200 -580 2200 -600 {lab=VB}
C {lab_pin.sym} 2200 -600 2 0 {name=l57 lab=VB}
T {vb rides on vdd} 2250 -600 0 0 0.2 0.2 {}
T {four times mp2, so
the ratio is 32} 410 -358 0 0 0.2 0.2 {}
T {mirror diode on
the ln8 side} 1110 -358 0 0 0.2 0.2 {}
T {four times mc2,
holds vce1 near vbe} 610 -158 0 0 0.2 0.2 {}
T {holds vce2 near vbe} 970 -158 0 0 0.2 0.2 {}
T {base driver} 830 -140 0 0 0.2 0.2 {}
T {copy of mf and ra for
the ctat part of the
vb drop, so a low vb
cannot starve the core} 955 -292 0 0 0.2 0.2 {}
T {1.3 % short, for the
core's base currents} 960 -118 0 0 0.2 0.2 {}
T {eight units on the small side,
each with 10 % area mismatch; 16
and 128 lose the fast_cold op point
beside the start-up's nb clamp} 470 2 0 0 0.2 0.2 {}
T {64 units at a quarter
of q1's current, ln 32} 900 -20 0 0 0.2 0.2 {}
T {vt ln 32 over it
sets 25 uA at 27 C} 1115 140 0 0 0.2 0.2 {}
T {vbe over rsil gives the ctat
part of the vb drop} 715 140 0 0 0.2 0.2 {}
T {dominant pole of
the core loop} 455 -110 0 0 0.2 0.2 {}
T {cascode gate leg} 1350 -358 0 0 0.2 0.2 {}
T {four times the core
cascode, so the
collectors sit 0.15 V
under vbe and cannot
rise far in a start-up} 1350 -158 0 0 0.2 0.2 {}
T {one vbe under the
cascode gate} 1350 2 0 0 0.2 0.2 {}
T {100 uA into the nc
diode, so the line
recovers in tens of ns} 1590 -358 0 0 0.2 0.2 {}
T {narrow and long, so nc
sits 0.4 V over a unit's
vgs and the nb devices
under the cascodes stay
saturated} 1590 2 0 0 0.2 0.2 {}
T {100 uA into the nb
reference, four times
mp2 for its matching} 1830 -358 0 0 0.2 0.2 {}
T {four unit cascodes} 1830 -158 0 0 0.2 0.2 {}
T {four series stages of
16 units at four times
the current, so nb errs
half as much as with four} 1830 2 0 0 0.2 0.2 {}
T {vb drop resistor} 2215 -350 0 0 0.2 0.2 {}
T {ptat part of the
vb drop} 2210 -158 0 0 0.2 0.2 {}
T {4 kohm at 25 uA copies
the limiter load drop} 2475 -350 0 0 0.2 0.2 {}
T {unit for the
load replica} 2470 -158 0 0 0.2 0.2 {}
T {follower replica,
vce about 1 V} 2830 -350 0 0 0.2 0.2 {}
T {16 units, 0.4 mA} 2770 -158 0 0 0.2 0.2 {}
T {low w/l sets the pmos
cascode gate} 3070 -358 0 0 0.2 0.2 {}
T {unit for the
cascode gate} 3070 -158 0 0 0.2 0.2 {}
T {3.75 mirror units, 94 uA,
so 0.33 mV/K on rsum levels
the law from -40 to 125 C} 3380 -420 0 0 0.2 0.2 {}
T {cascode for the
summer swing} 3310 -158 0 0 0.2 0.2 {}
N -500 -480 -300 -480 {lab=VDD}
N -300 -480 280 -480 {lab=VDD}
N 280 -480 600 -480 {lab=VDD}
N 600 -480 1100 -480 {lab=VDD}
N 1100 -480 1340 -480 {lab=VDD}
N 1340 -480 1580 -480 {lab=VDD}
N 1580 -480 1820 -480 {lab=VDD}
N 1820 -480 2200 -480 {lab=VDD}
N 2200 -480 2460 -480 {lab=VDD}
N 2460 -480 2760 -480 {lab=VDD}
N 2760 -480 3060 -480 {lab=VDD}
N 3060 -480 3300 -480 {lab=VDD}
N -500 200 -300 200 {lab=VSS}
N -300 200 -100 200 {lab=VSS}
N -100 200 140 200 {lab=VSS}
N 140 200 280 200 {lab=VSS}
N 280 200 440 200 {lab=VSS}
N 440 200 600 200 {lab=VSS}
N 600 200 700 200 {lab=VSS}
N 700 200 1100 200 {lab=VSS}
N 1100 200 1340 200 {lab=VSS}
N 1340 200 1580 200 {lab=VSS}
N 1580 200 1700 200 {lab=VSS}
N 1700 200 1820 200 {lab=VSS}
N 1820 200 2140 200 {lab=VSS}
N 2140 200 2200 200 {lab=VSS}
N 2200 200 2460 200 {lab=VSS}
N 2460 200 2580 200 {lab=VSS}
N 2580 200 2760 200 {lab=VSS}
N 2760 200 3060 200 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 20 0 1 {name=MNB1 l=1u w=29.6u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 20 1790 20 {lab=VSS}
C {lab_pin.sym} 1790 20 0 0 {name=l91 lab=VSS}
N 1980 20 1860 20 {lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 80 0 1 {name=MNB2 l=1u w=29.6u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 80 1790 80 {lab=VSS}
C {lab_pin.sym} 1790 80 0 0 {name=l92 lab=VSS}
N 1980 80 1860 80 {lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 140 0 1 {name=MNB3 l=1u w=29.6u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 140 1790 140 {lab=VSS}
C {lab_pin.sym} 1790 140 0 0 {name=l93 lab=VSS}
N 1980 140 1860 140 {lab=NB}
N 1980 -40 1980 140 {lab=NB}
