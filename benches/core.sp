moult core: summed rectifier current at sumin, -40 and -10 dBm at 1.95 GHz
.include build/layout/core.spice
.include build/xschem/tail_dac.spice
.include build/xschem/ptat.spice
.include build/xschem/ztat.spice
.include build/xschem/slope_dac.spice
.include build/xschem/summer.spice
.include trim/codes.spice
.include benches/pins.spice

vdd vdd 0 {vdd}

* 50 ohm source, ac-coupled off chip, level in dBm of available power
vpin pin 0 pwl(0 -40 15n -40 15.1n -10 25n -10)
brf src 0 v = 0.632456 * pow(10, v(pin) / 20) * sin(6.2831853 * 1.95e9 * time)
rsrc src rfac 50
cac rfac rfin 100p

* the core, with an ammeter between it and the summer's input
xcore rfin core_sum spare t1 t2 t3 t4 t5 vb vf nb nc sb sc vdd 0 core
vsum sumin core_sum 0

* stage tails
xdac1 t1 l1d3 l1d2 l1d1 l1d0 nb nc vdd 0 tail_dac
xdac2 t2 l2d3 l2d2 l2d1 l2d0 nb nc vdd 0 tail_dac
xdac3 t3 l3d3 l3d2 l3d1 l3d0 nb nc vdd 0 tail_dac
xdac4 t4 l4d3 l4d2 l4d1 l4d0 nb nc vdd 0 tail_dac
xdac5 t5 l5d3 l5d2 l5d1 l5d0 nb nc vdd 0 tail_dac

.include benches/codepins.spice

* bias, from the host bandgap through its own source resistance
vbg vbg_src 0 1.2
rbg vbg_src vbg 1k
xptat nb nc vb vf sum vdd 0 ptat
xztat vbg vz vz zb zc nb nc vdd 0 ztat
xslope zb zc s4 s3 s2 s1 s0 sb sc vdd 0 slope_dac

* summer with its idle replica, as in the macro
xrep vf vf repin spare sb sc vdd 0 rectifier
xsum sumin spare repin sum nb nc vdd 0 summer

.control
save vsum#branch
tran 10p 25n 0 10p
meas tran low avg vsum#branch from=11n to=15n
meas tran high avg vsum#branch from=21n to=25n
let low_ua = low * 1e6
let high_ua = high * 1e6
let rise_ua = (high - low) * 1e6
echo sumin_low_ua = $&low_ua
echo sumin_high_ua = $&high_ua
echo rise_ua = $&rise_ua
.endc
.end
