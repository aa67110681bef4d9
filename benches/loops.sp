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

* output level, a current drawn from sumin as a rectifier's would be
isumin sumin 0 dc 0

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

* follower by double injection, t = (tv ti - 1) / (tv + ti + 2), at three output levels across the law, each
* set by a dc current drawn from sumin and found by a secant search from the idle point; every 0 db crossing is
* judged, since the margin at idle says nothing of the levels in use
alter vinject acmag=0
let idle_vout = op1.v(vout)
set idle = "$&idle_vout"
foreach level 0.6 0.95 1.3
  set drawn_before = 0
  set vout_before = $idle
  let next = ($level - $idle) / 1k
  set drawn = "$&next"
  repeat 6
    alter isumin dc = $drawn
    op
    let vout_now = v(vout)
    let next = $drawn
    if abs(vout_now - $vout_before) > 1u
      let next = $drawn + ($level - vout_now) * ($drawn - $drawn_before) / (vout_now - $vout_before)
    end
    set drawn_before = $drawn
    set vout_before = "$&vout_now"
    set drawn = "$&next"
  end
  alter isumin dc = $drawn_before
  op
  let level_error = 1000 * abs(v(vout) - $level)
  echo follower_level_mv = $&level_error

  alter vbreak acmag=1
  ac dec 40 1k 20g
  set voltage_plot = $curplot
  alter vbreak acmag=0
  alter ibreak acmag=1
  ac dec 40 1k 20g
  set current_plot = $curplot
  alter ibreak acmag=0
  let tv = -{$voltage_plot}.v(drive) / {$voltage_plot}.v(vout)
  let ti = -i(vbreak) / (i(vbreak) + 1)
  let follower_loop = (tv * ti - 1) / (tv + ti + 2)
  let follower_db = db(follower_loop)
  let raw_phase = 180 / pi * cph(follower_loop)
  let follower_phase = raw_phase - 360 * floor((raw_phase[0] + 180) / 360)
  let index = 1
  let crossings = 0
  while index < length(follower_db)
    let before = follower_db[index - 1]
    let after = follower_db[index]
    if (before >= 0 & after < 0) | (before < 0 & after >= 0)
      let share = before / (before - after)
      let follower_pm_deg = 180 + follower_phase[index - 1] + share * (follower_phase[index] - follower_phase[index - 1])
      echo follower_pm_deg = $&follower_pm_deg
      let crossings = crossings + 1
    end
    let index = index + 1
  end
  if crossings = 0
    echo follower loop at $level V has no 0 db crossing, read as no margin
    echo follower_pm_deg = 0
  end
end
.endc
.end
