moult loops: phase margin of the follower and ztat loops with their real loads
.include trim/codes.spice
.include benches/pins.spice

vdd vdd 0 {vdd}
vbg vbg_src 0 1.2
rbg vbg_src vbg 1k

* bias, with the slope code of the process
xptat nb nc vb vf sum vdd 0 ptat
xztat vbg fb vz zb zc nb nc vdd 0 ztat
xslope zb zc s4 s3 s2 s1 s0 sb sc vdd 0 slope_dac
xs4 s4 vdd codepin on={bit(slope_code, 4)}
xs3 s3 vdd codepin on={bit(slope_code, 3)}
xs2 s2 vdd codepin on={bit(slope_code, 2)}
xs1 s1 vdd codepin on={bit(slope_code, 1)}
xs0 s0 vdd codepin on={bit(slope_code, 0)}

* six rectifiers and the replica idle at the follower level
xrec0 vf vf sumin spare sb sc vdd 0 rectifier
xrec1 vf vf sumin spare sb sc vdd 0 rectifier
xrec2 vf vf sumin spare sb sc vdd 0 rectifier
xrec3 vf vf sumin spare sb sc vdd 0 rectifier
xrec4 vf vf sumin spare sb sc vdd 0 rectifier
xrec5 vf vf sumin spare sb sc vdd 0 rectifier
xrep vf vf repin spare sb sc vdd 0 rectifier

* output side and load
xsum sumin spare repin sum nb nc vdd 0 summer
xfilt sum fin vout 0 filter
xfol fin vout drive nb nc vdd 0 follower
rload vout 0 1k
cload vout 0 2p

* the wire loads that the macro puts on the filter input and the output
xwfilter sum 0 cparasitic C=20f
xwfollower vout 0 cparasitic C=20f

* ztat loop broken between vz and fb, dc closed through the inductor
lbreak vz fb 1k
cbreak fb inject 1k
vinject inject 0 dc 0 ac 1

* follower loop broken at its output pin, which carries inn, c1 and the load
vbreak drive vout dc 0 ac 0
ibreak 0 vout dc 0 ac 0

.control
save v(vz) v(fb) v(drive) v(vout) i(vbreak)
op
ac dec 40 1k 20g
let ztat_loop = -v(vz) / v(fb)
let ztat_db = db(ztat_loop)
let ztat_phase = 180 / pi * cph(ztat_loop)
meas ac ztat_unity when ztat_db=0 fall=1
meas ac ztat_phase_unity find ztat_phase at=ztat_unity
let ztat_pm_deg = 180 + ztat_phase_unity
echo ztat_pm_deg = $&ztat_pm_deg

* follower by double injection, t = (tv ti - 1) / (tv + ti + 2)
alter vinject acmag=0
alter vbreak acmag=1
ac dec 40 1k 20g
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 40 1k 20g
let tv = -ac2.v(drive) / ac2.v(vout)
let ti = -ac3.i(vbreak) / (ac3.i(vbreak) + 1)
let follower_loop = (tv * ti - 1) / (tv + ti + 2)
let follower_db = db(follower_loop)
let raw_phase = 180 / pi * cph(follower_loop)
let follower_phase = raw_phase - 360 * floor((raw_phase[0] + 180) / 360)
let f = ac2.frequency
settype frequency f
setscale f
meas ac follower_unity when follower_db=0 fall=1
meas ac follower_phase_unity find follower_phase at=follower_unity
let follower_pm_deg = 180 + follower_phase_unity
echo follower_pm_deg = $&follower_pm_deg
.endc
.end
