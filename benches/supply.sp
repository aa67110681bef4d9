moult supply: current from VDD with no input and at -10 dBm
.include benches/dut.spice

vdd vdd 0 {vdd}

* no input for 20 ns, then -10 dBm at 1.95 GHz
vamp amp 0 pwl(0 0 20n 0 20.1n 0.2 40n 0.2)
brf src 0 v = v(amp) * sin(6.2831853 * 1.95e9 * time)
rsrc src rfac 50
cac rfac rfin 100p

.control
save vdd#branch
tran 10p 40n 0 10p
meas tran idle avg vdd#branch from=15n to=20n
meas tran driven avg vdd#branch from=35n to=40n
let idd_idle = -idle * 1000
let idd_driven = -driven * 1000
echo idd_ma = $&idd_idle
echo idd_ma = $&idd_driven
.endc
.end
