v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 ohm from 6.8 squares plus heads, 6 um wide for the input current} 130 -80 0 0 0.2 0.2 {}
N -120 -120 0 -120 {lab=RFIN}
N 0 -120 0 -80 {lab=RFIN}
N 0 -20 0 40 {lab=VSS}
N -120 40 0 40 {lab=VSS}
C {iopin.sym} -120 -120 2 0 {name=p1 lab=RFIN}
C {iopin.sym} -120 40 2 0 {name=p2 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 -50 0 0 {name=R1 model=rsil spiceprefix=X w=6u l=41.7u b=0 m=1 body=VSS}
