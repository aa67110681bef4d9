moult intercept: law error at -40 and 125 C against the 27 C line
.include benches/dut.spice

vdd vdd 0 {vdd}

* 50 ohm source, ac-coupled off chip, -45 to -15 dBm in 10 dB steps, held as in the transfer sweeps
.param hold=20n lead=20n
.csparam hold={hold}
.csparam lead={lead}
vpin pin 0 pwl(0 -45 {lead+hold} -45 {lead+hold+0.1n} -35 {lead+2*hold} -35 {lead+2*hold+0.1n} -25
+ {lead+3*hold} -25 {lead+3*hold+0.1n} -15 {lead+4*hold} -15)
brf src 0 v = 0.632456 * pow(10, v(pin) / 20) * sin(6.2831853 * 1.95e9 * time)
rsrc src rfac 50
cac rfac rfin 100p

btemp tsense 0 v = temper

.option klu

.control
save v(vout) v(tsense) @n.xdut.xptat.xmpic.nsg13_hv_pmos[ids] @n.xdut.xsum.xrs.nr1[r_dc]
let stop = lead + 4 * hold
* trapezoidal steps of at most 15 ps, as in the law sweeps
option method=trap
foreach degrees 27 -40 125
  option temp=$degrees
  tran 15p $&stop 0 15p
  let celsius = v(tsense)[0]
  echo temp_c = $&celsius

  * intercept voltage on Rsum at rest, from the cascode that carries the intercept current
  let current = abs(@n.xdut.xptat.xmpic.nsg13_hv_pmos[ids])
  let resistance = @n.xdut.xsum.xrs.nr1[r_dc]
  let intercept = current[0] * resistance[0]
  echo intercept_v = $&intercept

  * each level over its last eight input periods, and each half of that window
  let k = 0
  foreach p -45 -35 -25 -15
    let t3 = lead + hold * (k + 1)
    let t2 = t3 - 4 / 1.95e9
    let t1 = t2 - 4 / 1.95e9
    meas tran level avg v(vout) from=$&t1 to=$&t3
    meas tran early avg v(vout) from=$&t1 to=$&t2
    meas tran late avg v(vout) from=$&t2 to=$&t3
    echo pin_dbm = $p
    echo vout_v = $&level
    echo early_v = $&early
    echo late_v = $&late
    let k = k + 1
  end
end
rusage all
.endc
.end
