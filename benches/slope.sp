moult slope: transfer sweep at the corner
.include benches/dut.spice
.param frf=1.95g
.include benches/staircase.spice

vdd vdd 0 {vdd}

.control
save v(vout)
let stop = lead + 8 * hold
tran 10p $&stop 0 10p
let k = 0
foreach p -45 -40 -35 -30 -25 -20 -15 -10
  let t2 = lead + hold * (k + 1)
  let t1 = t2 - 4n
  meas tran level avg v(vout) from=$&t1 to=$&t2
  echo pin_dbm = $p
  echo vout_v = $&level
  let k = k + 1
end
rusage all
.endc
.end
