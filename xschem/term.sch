v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rsil.sym} 40 0 0 0 {name=R1 model=rsil spiceprefix=X w=6u l=41.7u b=0 m=1 body=VSS}
N 40 -30 40 -50 {lab=RFIN}
C {lab_pin.sym} 40 -50 1 0 {name=lR1_10 lab=RFIN}
N 40 30 40 50 {lab=VSS}
C {lab_pin.sym} 40 50 3 0 {name=lR1_12 lab=VSS}
T {6.8 squares plus heads for 50 ohm; 6 um wide for the input current} 110 -45 0 0 0.2 0.2 {}
