known answer for the loops bench: a follower loop whose gain crosses 0 db three times
* ztat loop as in known_loops.cir
gz1 za 0 fb 0 1m
rz1 za 0 1meg
cz1 za 0 1.5915p
gz2 0 vz za 0 1m
rz2 vz 0 1k
cz2 vz 0 0.79577p
lbreak vz fb 1k
cbreak fb inject 1k
vinject inject 0 dc 0 ac 1

* follower loop, 100 (1 + s/z)^2 / ((1 + s/p1) (1 + s/10z)^2 (1 + s/p2)) with p1 at 1 MHz, z at 200 MHz and p2
* at 8 GHz, to an output of 50 ohm into 1 kohm, following a dc level of 1 kohm times the current drawn from sumin
isumin sumin 0 dc 0
rsumin 0 sumin 1k
eref ref 0 0 sumin 1
gf1 fa 0 vout ref 1m
rf1 fa 0 100k
cf1 fa 0 1.5915p
gf2 0 fb2 fa 0 1m
rf2 fb2 0 1k
cf2 fb2 0 19.894f

* two lead networks, each a zero at 200 MHz and a pole at 2 GHz behind a gain of 10
eb1 b1 0 fb2 0 10
ra1 b1 lead1 9k
ca1 b1 lead1 88.419f
rb1 lead1 0 1k
eb2 b2 0 lead1 0 10
ra2 b2 lead2 9k
ca2 b2 lead2 88.419f
rb2 lead2 0 1k

ef out 0 lead2 0 1
rout out drive 50
vbreak drive vout dc 0 ac 0
ibreak 0 vout dc 0 ac 0
rload vout 0 1k
