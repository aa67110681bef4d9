* moult core: termination, input coupling, five limiters, six rectifiers

.subckt core RFIN SUMIN SPARE T1 T2 T3 T4 T5 VB VF NB NC SB SC VDD VSS

xterm RFIN VSS term

* rec0 on its own coupling, biased at the follower level
xc0p RFIN r0p cap_cmim w=12u l=12u m=1
xr0p r0p VF VSS rppd w=0.5u l=20u b=0 m=1
xr0n r0n VF VSS rppd w=0.5u l=20u b=0 m=1
xc0n r0n VSS cap_cmim w=12u l=12u m=1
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

* wire loads, about 0.2 fF/um of metal 2 over the tile pitch
xw1p o1p VSS cparasitic C=8f
xw1n o1n VSS cparasitic C=8f
xw2p o2p VSS cparasitic C=8f
xw2n o2n VSS cparasitic C=8f
xw3p o3p VSS cparasitic C=8f
xw3n o3n VSS cparasitic C=8f
xw4p o4p VSS cparasitic C=8f
xw4n o4n VSS cparasitic C=8f
xw5p o5p VSS cparasitic C=8f
xw5n o5n VSS cparasitic C=8f
xwrf RFIN VSS cparasitic C=20f
xwsum SUMIN VSS cparasitic C=60f
xwspare SPARE VSS cparasitic C=60f
xwnb NB VSS cparasitic C=60f
xwnc NC VSS cparasitic C=60f
xwsb SB VSS cparasitic C=60f
xwsc SC VSS cparasitic C=60f
xwvb VB VSS cparasitic C=40f
.ends core
