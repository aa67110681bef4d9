* moult with its codes, vbg and output load, shared by the chain benches

.include spice/core.spice
.include spice/moult.spice
.include trim/codes.spice
.include benches/pins.spice

xdut rfin vout vbg
+ l1d3 l1d2 l1d1 l1d0 l2d3 l2d2 l2d1 l2d0 l3d3 l3d2 l3d1 l3d0
+ l4d3 l4d2 l4d1 l4d0 l5d3 l5d2 l5d1 l5d0
+ s4 s3 s2 s1 s0 vdd 0 moult

* host bandgap through its own source resistance
vbg vbg_src 0 1.2
rbg vbg_src vbg 1k

* load
rload vout 0 1k
cload vout 0 2p

.include benches/codepins.spice
