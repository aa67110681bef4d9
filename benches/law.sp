moult law: transfer sweep at the corner, and log conformance against the 27 C, 3.3 V line of the same process
.include benches/dut.spice

vdd vdd 0 {vdd}

.param frf=1.95g
.csparam frf={frf}
.include benches/staircase.spice

btemp tsense 0 v = temper

* klu factors the cold corners' matrix several times faster than sparse does
.option klu

* each level is read over its last eight input periods, and each half of that window is printed too, so that
* the script can tell a level that is still moving
.control
save v(vout) v(tsense) v(vdd)
let stop = lead + 8 * hold
let half = 4 / frf
* trapezoidal steps of at most 15 ps, because gear at 10 ps damps the carrier and reads every level 1 to 3 mV low
option method=trap
tran 15p $&stop 0 15p
let celsius = v(tsense)[0]
let supply = v(vdd)[0]
echo temp_c = $&celsius
echo vdd_v = $&supply
let at_reference = abs(celsius - 27) lt 0.01 and abs(supply - 3.3) lt 0.001
let k = 0
foreach p -45 -40 -35 -30 -25 -20 -15 -10
  let t3 = lead + hold * (k + 1)
  let t2 = t3 - half
  let t1 = t2 - half
  meas tran level avg v(vout) from=$&t1 to=$&t3
  meas tran early avg v(vout) from=$&t1 to=$&t2
  meas tran late avg v(vout) from=$&t2 to=$&t3
  echo pin_dbm = $p
  echo vout_v = $&level
  echo early_v = $&early
  echo late_v = $&late
  let k = k + 1
end

* reference sweep at 27 C and 3.3 V, skipped where the corner is that already. The supply is set as a parameter
* of a fresh circuit, because under klu the slow process found no operating point after alter vdd
if at_reference eq 0
  alterparam vdd=3.3
  reset
  option temp=27
  option method=trap
  tran 15p $&stop 0 15p
  let celsius = v(tsense)[0]
  let supply = v(vdd)[0]
  echo ref_temp_c = $&celsius
  echo ref_vdd_v = $&supply
  let k = 0
  while k lt 8
    let t3 = lead + hold * (k + 1)
    let t2 = t3 - half
    let t1 = t2 - half
    meas tran level avg v(vout) from=$&t1 to=$&t3
    meas tran early avg v(vout) from=$&t1 to=$&t2
    meas tran late avg v(vout) from=$&t2 to=$&t3
    echo ref_vout_v = $&level
    echo ref_early_v = $&early
    echo ref_late_v = $&late
    let k = k + 1
  end
end
rusage all
.endc
.end
