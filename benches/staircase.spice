* 50 ohm source, ac-coupled off chip, level in dBm of available power
* the first level is held lead ns longer, because the output creeps for tens of ns after the input first comes on.
* A 5 dB step leaves a tail of about 4.5 ns at tt, so a 10 ns hold still moved 2.2 mV across its window; at 20 ns
* every level stays within 0.25 mV at tt and slow_hot
.param hold=20n lead=20n
.csparam hold={hold}
.csparam lead={lead}
vpin pin 0 pwl(0 -45 {lead+hold} -45 {lead+hold+0.1n} -40 {lead+2*hold} -40 {lead+2*hold+0.1n} -35
+ {lead+3*hold} -35 {lead+3*hold+0.1n} -30 {lead+4*hold} -30 {lead+4*hold+0.1n} -25 {lead+5*hold} -25
+ {lead+5*hold+0.1n} -20 {lead+6*hold} -20 {lead+6*hold+0.1n} -15 {lead+7*hold} -15
+ {lead+7*hold+0.1n} -10 {lead+8*hold} -10)
brf src 0 v = 0.632456 * pow(10, v(pin) / 20) * sin(6.2831853 * {frf} * time)
rsrc src rfac 50
cac rfac rfin 100p
