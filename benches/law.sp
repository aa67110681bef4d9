moult law: log conformance against the 27 C, 3.3 V line of the same process
.include benches/dut.spice

vdd vdd 0 {vdd}

.param frf=1.95g
.include benches/staircase.spice

btemp tsense 0 v = temper

.control
save v(vout) v(tsense)
let stop = lead + 8 * hold
tran 10p $&stop 0 10p
let at_reference = abs(v(tsense)[0] - 27) lt 0.01 and abs(@vdd[dc] - 3.3) lt 0.001
let k = 0
foreach p -45 -40 -35 -30 -25 -20 -15 -10
  let t2 = lead + hold * (k + 1)
  let t1 = t2 - 4n
  meas tran level avg v(vout) from=$&t1 to=$&t2
  echo pin_dbm = $p
  echo vout_v = $&level
  if at_reference
    echo ref_vout_v = $&level
  end
  let k = k + 1
end

* reference sweep at 27 C and 3.3 V, skipped where the corner is that already
if at_reference eq 0
  option temp=27
  alter vdd dc=3.3
  tran 10p $&stop 0 10p
  let k = 0
  while k lt 8
    let t2 = lead + hold * (k + 1)
    let t1 = t2 - 4n
    meas tran level avg v(vout) from=$&t1 to=$&t2
    echo ref_vout_v = $&level
    let k = k + 1
  end
end
rusage all
.endc
.end
