known answer for the step bench: a 1 ns rc after a level of 20 mV/dB
.param lead=30n hold=30n
.csparam lead={lead}
.csparam hold={hold}
vpin pin 0 pwl(0 -40 {lead} -40 {lead+0.1n} -10 {lead+hold} -10 {lead+hold+0.1n} -40 {lead+2*hold} -40)
bx x 0 v = 0.6 + 0.02 * (v(pin) + 40)
rx x vout 1k
cx vout 0 1p
