moult s11 at the die pad with a 100 fF pad
.include benches/dut.spice

vdd vdd 0 {vdd}

cpad rfin 0 100f
vsrc src 0 dc 0 ac 1
rsrc src rfin 50

.control
save v(rfin)
ac lin 41 0.7g 2.7g
let s11_db = db(2 * v(rfin) - 1)
meas ac s11_max max s11_db
echo worst_db = $&s11_max
wrdata s11.dat s11_db
.endc
.end
