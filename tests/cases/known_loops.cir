known answer for the loops bench: two-pole loops of known gain and poles
* ztat loop, -v(vz)/v(fb) = 1000 / ((1 + s/p1) (1 + s/p2)), p1 at 100 kHz and p2 at 200 MHz
gz1 za 0 fb 0 1m
rz1 za 0 1meg
cz1 za 0 1.5915p
gz2 0 vz za 0 1m
rz2 vz 0 1k
cz2 vz 0 0.79577p
lbreak vz fb 1k
cbreak fb inject 1k
vinject inject 0 dc 0 ac 1

* follower loop, 1000 / ((1 + s/p1) (1 + s/p2)) from vout to an output of 50 ohm into 1 kohm, p1 at 1 MHz and
* p2 at 400 MHz, following a dc level of 1 kohm times the current drawn from sumin
isumin sumin 0 dc 0
rsumin 0 sumin 1k
eref ref 0 0 sumin 1
gf1 fa 0 vout ref 1m
rf1 fa 0 1meg
cf1 fa 0 159.15f
gf2 0 fb2 fa 0 1m
rf2 fb2 0 1k
cf2 fb2 0 0.39789p
ef out 0 fb2 0 1
rout out drive 50
vbreak drive vout dc 0 ac 0
ibreak 0 vout dc 0 ac 0
rload vout 0 1k
