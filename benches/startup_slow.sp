moult startup_slow: bias after a 10 ms supply ramp, bias cells with the loads on their lines
.include trim/codes.spice
.include benches/pins.spice

* the ramp is set after the operating point, because its transient fallback would ramp the time-zero value of
* a pwl supply, 0 V
vdd vdd 0 dc {vdd}
vbg vbg_src 0 1.2
rbg vbg_src vbg 1k

* bias, with the codes of the process
xptat nb nc vb vf iint vdd 0 ptat
xztat vbg vz vz zb zc nb nc vdd 0 ztat
xslope zb zc s4 s3 s2 s1 s0 sb sc vdd 0 slope_dac
xs4 s4 vdd codepin on={bit(slope_code, 4)}
xs3 s3 vdd codepin on={bit(slope_code, 3)}
xs2 s2 vdd codepin on={bit(slope_code, 2)}
xs1 s1 vdd codepin on={bit(slope_code, 1)}
xs0 s0 vdd codepin on={bit(slope_code, 0)}

* five tail dacs at code 8 into vdd, as the limiter emitters would hold them
xd3 d3 vdd codepin on=1
xd0 d0 vdd codepin on=0
xdac1 vdd d3 d0 d0 d0 nb nc vdd 0 tail_dac
xdac2 vdd d3 d0 d0 d0 nb nc vdd 0 tail_dac
xdac3 vdd d3 d0 d0 d0 nb nc vdd 0 tail_dac
xdac4 vdd d3 d0 d0 d0 nb nc vdd 0 tail_dac
xdac5 vdd d3 d0 d0 d0 nb nc vdd 0 tail_dac

* the other unit sinks on nb/nc (limiter and output followers, summer) and on sb/sc (seven rectifiers)
xncload vdd nc nbload 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=224
xnbload nbload nb 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=224
xscload vdd sc sbload 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=168
xsbload sbload sb 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=168

* vb feeds the limiter bases, vf two rectifiers' bases, iint the summing resistor
rvb vb 0 300k
rvf vf 0 20k
xrsum iint 0 0 rsil w=2u l=287u b=0 m=1

* the whole macro stops in ngspice on this ramp near 0.7 V (see the failure log), so the hbt signal path is left out
.control
save v(xptat.rptop)
op
let settled = v(xptat.rptop)
let vsupply = @vdd[dc]
alter @vdd[pwl] = [ 0 0 10m $&vsupply ]
tran 10u 10.003m uic
meas tran after find v(xptat.rptop) at=10.002m
let bias_ratio = after / op1.settled
echo bias_ratio = $&bias_ratio
.endc
.end
