moult step: 10-90 % response to a -40 to -10 dBm step and back, and the settling after each step
.include benches/dut.spice

vdd vdd 0 {vdd}

* 50 ohm source, 100 ps edges in level
* -40 dBm is held lead ns before the step, while the output creeps after the input first comes on, and each
* level after it is held hold ns, so that its last 5 ns give its final value
.param lead=30n hold=30n
.csparam lead={lead}
.csparam hold={hold}
vpin pin 0 pwl(0 -40 {lead} -40 {lead+0.1n} -10 {lead+hold} -10 {lead+hold+0.1n} -40 {lead+2*hold} -40)
brf src 0 v = 0.632456 * pow(10, v(pin) / 20) * sin(6.2831853 * 1.95e9 * time)
rsrc src rfac 50
cac rfac rfin 100p

.option klu

.control
save v(vout) v(pin)
let step_up = lead
let step_down = lead + hold
let stop = lead + 2 * hold
* trapezoidal steps of at most 15 ps, because gear at 10 ps damps the carrier and reads VOUT low; the waveform
* is still written on a 10 ps grid
option method=trap
tran 10p $&stop 0 15p

* final values
let t = step_up - 5n
meas tran low avg v(vout) from=$&t to=$&step_up
let t = step_down - 5n
meas tran high avg v(vout) from=$&t to=$&step_down
let t = stop - 5n
meas tran low_after avg v(vout) from=$&t to=$&stop

* 10-90 % times
let swing = high - low
let rise10 = low + 0.1 * swing
let rise90 = low + 0.9 * swing
let fall90 = low_after + 0.9 * (high - low_after)
let fall10 = low_after + 0.1 * (high - low_after)
meas tran t_rise10 when v(vout)=$&rise10 rise=1 from=$&step_up
meas tran t_rise90 when v(vout)=$&rise90 rise=1 from=$&step_up
meas tran t_fall90 when v(vout)=$&fall90 fall=1 from=$&step_down
meas tran t_fall10 when v(vout)=$&fall10 fall=1 from=$&step_down
let rise_ns = (t_rise90 - t_rise10) * 1e9
let fall_ns = (t_fall10 - t_fall90) * 1e9
echo swing_v = $&swing
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns

* waveform for the settling figure
linearize v(vout) v(pin)
wrdata step.txt v(vout) v(pin)

* a 30 ps copy for the plots
set waveform = $curplot
setplot new
let time = 30p * vector(floor((lead + 2 * hold) / 30p + 0.5) + 1)
setscale time
let vout = interpolate({$waveform}.v(vout))
let pin = interpolate({$waveform}.v(pin))
wrdata step.dat vout pin
rusage all
.endc
.end
