* moult core: termination, input coupling, five limiters, six rectifiers

.subckt core RFIN SUMIN SPARE T1 T2 T3 T4 T5 VB VF NB NC SB SC VDD VSS

xterm RFIN VSS term

* rec0 on its own coupling, biased at the follower level
xc0p RFIN r0p cap_cmim w=20u l=20u m=1
* rppd, since rsil would need over a thousand squares here and rppd drifts only 170 ppm/K
xr0p r0p VF VSS rppd w=0.5u l=20u b=0 m=1
xr0n r0n VF VSS rppd w=0.5u l=20u b=0 m=1
xc0n r0n VSS cap_cmim w=20u l=20u m=1
xrec0 r0p r0n SUMIN SPARE SB SC VDD VSS rectifier

* limiter 1 takes the pad single-ended, its other input is ac ground
xlim1 RFIN VSS o1p o1n T1 VB NB NC VDD VSS limiter
xrec1 o1p o1n SUMIN SPARE SB SC VDD VSS rectifier

xlim2 o1p o1n o2p o2n T2 VB NB NC VDD VSS limiter
xrec2 o2p o2n SUMIN SPARE SB SC VDD VSS rectifier

xlim3 o2p o2n o3p o3n T3 VB NB NC VDD VSS limiter
xrec3 o3p o3n SUMIN SPARE SB SC VDD VSS rectifier

xlim4 o3p o3n o4p o4n T4 VB NB NC VDD VSS limiter
xrec4 o4p o4n SUMIN SPARE SB SC VDD VSS rectifier

xlim5 o4p o4n o5p o5n T5 VB NB NC VDD VSS limiter
xrec5 o5p o5n SUMIN SPARE SB SC VDD VSS rectifier

.ends core
