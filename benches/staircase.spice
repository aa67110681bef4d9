* 50 ohm source, ac-coupled off chip, level in dBm of available power
vpin pin 0 pwl(0 -45 15n -45 15.1n -40 25n -40 25.1n -35 35n -35 35.1n -30 45n -30
+ 45.1n -25 55n -25 55.1n -20 65n -20 65.1n -15 75n -15 75.1n -10 85n -10)
brf src 0 v = 0.632456 * pow(10, v(pin) / 20) * sin(6.2831853 * {frf} * time)
rsrc src rfac 50
cac rfac rfin 100p
