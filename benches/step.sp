moult step: 10-90 % response to a -40 to -10 dBm step and back
.include benches/dut.spice

vdd vdd 0 {vdd}

* 50 ohm source, 100 ps edges in level
vpin pin 0 pwl(0 -40 20n -40 20.1n -10 40n -10 40.1n -40 60n -40)
brf src 0 v = 0.632456 * pow(10, v(pin) / 20) * sin(6.2831853 * 1.95e9 * time)
rsrc src rfac 50
cac rfac rfin 100p

.control
save v(vout)
tran 10p 60n 0 10p
meas tran low avg v(vout) from=15n to=20n
meas tran high avg v(vout) from=35n to=40n
meas tran low_after avg v(vout) from=55n to=60n
let swing = high - low
let rise10 = low + 0.1 * swing
let rise90 = low + 0.9 * swing
let fall90 = low_after + 0.9 * (high - low_after)
let fall10 = low_after + 0.1 * (high - low_after)
meas tran t_rise10 when v(vout)=$&rise10 rise=1 from=20n
meas tran t_rise90 when v(vout)=$&rise90 rise=1 from=20n
meas tran t_fall90 when v(vout)=$&fall90 fall=1 from=40n
meas tran t_fall10 when v(vout)=$&fall10 fall=1 from=40n
let rise_ns = (t_rise90 - t_rise10) * 1e9
let fall_ns = (t_fall10 - t_fall90) * 1e9
echo swing_v = $&swing
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns
.endc
.end
