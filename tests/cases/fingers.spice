* three fingers of one nmos, the middle one drawn the other way round, and a pmos of two
.subckt pair A B G VDD VSS
X0 A G B VSS sg13_hv_nmos ad=0.3p pd=2.3u as=0.4p ps=2.8u w=2u l=1u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=0.3p pd=2.3u as=0.3p ps=2.3u w=2u l=1u
+ pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=0.3p pd=2.3u as=0.4p ps=2.8u w=2u l=1u pre_layout=0
X3 A A VDD VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
X4 A A VDD VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
X5 A B VSS VSS sg13_hv_nmos ad=0.3p pd=2.3u as=0.3p ps=2.3u w=2u l=1u pre_layout=0
X6 A G B VSS sg13_hv_nmos ad=0.3p pd=2.3u as=0.3p ps=2.3u w=2u l=2u pre_layout=0
X7 A B VSS VSS npn13g2 nx=1
Cw0 A VSS 1.5f
.ends
* a second cell with the same net names keeps its own device
.subckt other A B G VDD VSS
X0 A G B VSS sg13_hv_nmos ad=0.3p pd=2.3u as=0.4p ps=2.8u w=2u l=1u pre_layout=0
.ends
