moult slope: transfer sweep at the corner
.include benches/dut.spice
.param frf=1.95g
.include benches/staircase.spice

vdd vdd 0 {vdd}

.control
save v(vout)
tran 10p 85n 0 10p
let k = 0
foreach p -45 -40 -35 -30 -25 -20 -15 -10
  let t1 = 11n + 10n * k
  let t2 = 15n + 10n * k
  meas tran level avg v(vout) from=$&t1 to=$&t2
  echo pin_dbm = $p
  echo vout_v = $&level
  let k = k + 1
end
.endc
.end
