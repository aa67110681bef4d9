.subckt pair inp inn outp outn tail vdd vss
xq1 outp inp tail vss npn13G2 Nx=1
xq2 outn inn
+ tail vss npn13G2 Nx=1
xr1 vdd outp vss rsil w=1u l=10u
.ends
.subckt stage in out vdd vss
x1 out mid n1 n2 tail vdd vss pair
xq3 vdd n1 out vss npn13G2 Nx=1
xm1 tail in 0 0 sg13_hv_nmos w=1u l=1u
.ends
