moult startup: bias after supply ramps and from each zero-current state
.include benches/dut.spice

* the ramps are set after the operating point, because its transient fallback would ramp the time-zero value
* of a pwl supply, 0 V
vdd vdd 0 dc {vdd}

* no input
vsrc src 0 0
rsrc src rfac 50
cac rfac rfin 100p

* bench clamps that hold the ptat core in one of its zero-current states until 1 us, open otherwise
vhold_core hold_core 0 dc 0 pwl(0 0 1m 0)
sx1 xdut.xptat.x1 0 hold_core 0 clamp
sb1 xdut.xptat.base 0 hold_core 0 clamp
sv1 xdut.xptat.vcas 0 hold_core 0 clamp
sp1 xdut.xptat.pb vdd hold_core 0 clamp

vhold_cascode hold_cascode 0 dc 0 pwl(0 0 1m 0)
* the held base sits at 0.6 V, because 0.8 V overdrives the 72 core devices at 125 C and stops the run
vbase base_on 0 0.6
sx2 xdut.xptat.x1 vdd hold_cascode 0 clamp
sb2 xdut.xptat.base base_on hold_cascode 0 clamp
sv2 xdut.xptat.vcas 0 hold_cascode 0 clamp
sp2 xdut.xptat.pb vdd hold_cascode 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e12

* leak from vdd into nb, of the order of a hot drain junction of the ptat's nb mirror, and a clamp that sets nb's
* leaked level
ileak vdd xdut.nb dc 0
vhold_nb hold_nb 0 dc 0 pwl(0 0 1m 0)
sn xdut.nb vdd hold_nb 0 clamp

* the core current is v(rptop) over r_p, so its ratio is that of v(rptop)
.control
save v(xdut.xptat.rptop)
op
let settled = v(xdut.xptat.rptop)
echo rptop_v = $&settled

* 1 us ramp from every node at zero
let vsupply = @vdd[dc]
alter @vdd[pwl] = [ 0 0 1u $&vsupply ]
tran 2n 3u uic
meas tran after find v(xdut.xptat.rptop) at=3u
let bias_ratio = after / op1.settled
echo bias_ratio = $&bias_ratio

* core held off through a 100 ns ramp, released at 1 us
let vsupply = @vdd[dc]
alter @vdd[pwl] = [ 0 0 100n $&vsupply ]
alter @vhold_core[pwl] = [ 0 1 1u 1 1.001u 0 ]
tran 2n 3u uic
meas tran after find v(xdut.xptat.rptop) at=3u
let bias_ratio = after / op1.settled
echo bias_ratio = $&bias_ratio

* cascodes held off, core nodes up
alter @vhold_core[pwl] = [ 0 0 1m 0 ]
alter @vhold_cascode[pwl] = [ 0 1 1u 1 1.001u 0 ]
tran 2n 3u uic
meas tran after find v(xdut.xptat.rptop) at=3u
let bias_ratio = after / op1.settled
echo bias_ratio = $&bias_ratio

* core held off and nb set to vdd, the level that the leak takes it to when nothing holds it, then let go at
* 0.5 us for the circuit to take nb where it holds it, and the core released at 1 us with the leak still on; a held
* operating point would be quicker, but it does not converge with the core's devices off
alter @vhold_cascode[pwl] = [ 0 0 1m 0 ]
alter @vhold_core[pwl] = [ 0 1 1u 1 1.001u 0 ]
alter @vhold_nb[pwl] = [ 0 1 0.5u 1 0.501u 0 ]
alter @ileak[dc] = 10n
tran 2n 3u uic
meas tran after find v(xdut.xptat.rptop) at=3u
let bias_ratio = after / op1.settled
echo bias_ratio = $&bias_ratio
.endc
.end
