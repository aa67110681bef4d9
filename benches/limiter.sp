limiter tile at 1.95 ghz

.param freq=1.95g small=1m large=200m
.param tsw={20/freq}

vdd vdd 0 {vdd}

* bias from the macro's own cells
vbg vbg_src 0 1.2
rbg vbg_src vbg 1k
xptat nb nc vb vf iint vdd 0 ptat
xztat vbg vz vz zb zc nb nc vdd 0 ztat
xslope zb zc hi 0 0 0 0 sb sc vdd 0 slope_dac
xiint iint 0 0 rsil w=2u l=287u b=0 m=1

* code 8 on both tail dacs
vhi hi 0 {vdd}
rd3 hi d3 1k
rd2 0 d2 1k
rd1 0 d1 1k
rd0 0 d0 1k

* input at the follower level, 50 ohm a side
* the amplitude steps from small to large at a zero crossing
.param vcm={vdd-0.95}
bsrc sp 0 v=(time < tsw ? small/2 : large/2)*sin(2*pi*freq*time)
esp inps 0 sp 0 1
esn inns 0 sp 0 -1
vcp ip inps {vcm}
vcn in inns {vcm}
rsp ip inp 50
rsn in inn 50

* tile
xlim inp inn outp outn tail vb nb nc vdd 0 limiter
xdac tail d3 d2 d1 d0 nb nc vdd 0 tail_dac
xrec outp outn recout recspare sb sc vdd 0 rectifier
xnext outp outn nextp nextn nexttail vb nb nc vdd 0 limiter
xnextdac nexttail d3 d2 d1 d0 nb nc vdd 0 tail_dac
xwp outp 0 cparasitic c=15f
xwn outn 0 cparasitic c=15f
xwnp nextp 0 cparasitic c=15f
xwnn nextn 0 cparasitic c=15f

* summer and spare diodes, near vdd - 1.1 V
xsum recout recout vdd vdd sg13_hv_pmos w=20u l=0.4u ng=4 m=1
xspare recspare recspare vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8 m=1

btemp tsense 0 v = temper

.control
save v(inp) v(inn) v(outp) v(outn) v(tsense)
foreach run 1 2
  if $run eq 2
    option temp=27
  end
  tran 5p 16.42n
  let at_reference = abs(v(tsense)[0] - 27) lt 0.01

  * fundamental over cycles 10 to 20 of the small input
  let freq = 1.95e9
  let t0 = 10/freq
  let t1 = 20/freq
  let t2 = 26/freq
  let t3 = 32/freq
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let phase = 2*pi*freq*time
  let incos = vin*cos(phase)
  let insin = vin*sin(phase)
  let outcos = vout*cos(phase)
  let outsin = vout*sin(phase)
  meas tran in_c integ incos from=$&t0 to=$&t1
  meas tran in_s integ insin from=$&t0 to=$&t1
  meas tran out_c integ outcos from=$&t0 to=$&t1
  meas tran out_s integ outsin from=$&t0 to=$&t1
  let gain = db(sqrt(out_c^2 + out_s^2)/sqrt(in_c^2 + in_s^2))

  * limited swing over the last six cycles
  meas tran out_max max vout from=$&t2 to=$&t3
  meas tran out_min min vout from=$&t2 to=$&t3
  let limit = 1000*(out_max - out_min)/2

  if $run eq 1
    let corner_gain = gain
    echo gain_db = $&gain
    echo limit_mv = $&limit
    if at_reference
      echo gain_drift_db = 0
      break
    end
  else
    let drift = tran1.corner_gain - gain
    echo ref_gain_db = $&gain
    echo ref_limit_mv = $&limit
    echo gain_drift_db = $&drift
  end
end
.endc
.end
