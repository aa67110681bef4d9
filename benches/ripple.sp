moult ripple: output ripple at 0.7 GHz, each level
.include benches/dut.spice

vdd vdd 0 {vdd}

.param frf=0.7g
.include benches/staircase.spice

* peak-to-peak over the last two input periods of each level, so the settling tail is left out
.control
save v(vout)
tran 10p 85n 0 10p
let k = 0
foreach p -45 -40 -35 -30 -25 -20 -15 -10
  let t1 = 12.14n + 10n * k
  let t2 = 15n + 10n * k
  meas tran ripple pp v(vout) from=$&t1 to=$&t2
  let vpp_mv = ripple * 1000
  echo pin_dbm = $p
  echo vpp_mv = $&vpp_mv
  let k = k + 1
end
.endc
.end
