moult ripple: output ripple at 0.7 GHz, each level
.include benches/dut.spice

vdd vdd 0 {vdd}

* 50 ohm source, ac-coupled off chip, -45 to -10 dBm in 2.5 dB steps
* each level is read over its last two input periods. At slow_hot that reading stops moving (0.3 mV) once it
* starts 7 ns after a 2.5 dB step or 22 ns after the input first comes on, so a level is held 10 ns and the first 25 ns.
.param frf=0.7g hold=10n lead=15n
.csparam frf={frf}
.csparam hold={hold}
.csparam lead={lead}
vpin pin 0 pwl(0 -45 {lead+hold} -45 {lead+hold+0.1n} -42.5 {lead+2*hold} -42.5 {lead+2*hold+0.1n} -40
+ {lead+3*hold} -40 {lead+3*hold+0.1n} -37.5 {lead+4*hold} -37.5 {lead+4*hold+0.1n} -35 {lead+5*hold} -35
+ {lead+5*hold+0.1n} -32.5 {lead+6*hold} -32.5 {lead+6*hold+0.1n} -30 {lead+7*hold} -30
+ {lead+7*hold+0.1n} -27.5 {lead+8*hold} -27.5 {lead+8*hold+0.1n} -25 {lead+9*hold} -25
+ {lead+9*hold+0.1n} -22.5 {lead+10*hold} -22.5 {lead+10*hold+0.1n} -20 {lead+11*hold} -20
+ {lead+11*hold+0.1n} -17.5 {lead+12*hold} -17.5 {lead+12*hold+0.1n} -15 {lead+13*hold} -15
+ {lead+13*hold+0.1n} -12.5 {lead+14*hold} -12.5 {lead+14*hold+0.1n} -10 {lead+15*hold} -10)
brf src 0 v = 0.632456 * pow(10, v(pin) / 20) * sin(6.2831853 * {frf} * time)
rsrc src rfac 50
cac rfac rfin 100p

.option klu

.control
save v(vout)
let stop = lead + 15 * hold
* 20 ps is 71 points an input period; against 10 ps the levels at tt moved 0.17 mV at most
tran 20p $&stop 0 20p
let k = 1
foreach p -45 -42.5 -40 -37.5 -35 -32.5 -30 -27.5 -25 -22.5 -20 -17.5 -15 -12.5 -10
  let t2 = lead + hold * k
  let t1 = t2 - 2 / frf
  meas tran ripple pp v(vout) from=$&t1 to=$&t2
  let vpp_mv = ripple * 1000
  echo pin_dbm = $p
  echo vpp_mv = $&vpp_mv
  let k = k + 1
end
rusage all
.endc
.end
