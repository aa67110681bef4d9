known answer for the s11 bench: 75 ohm at the pad
rknown rfin 0 75
cpad rfin 0 100f
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
