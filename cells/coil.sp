.subckt coil a b ct
* Outside coil, pi model. The kit has no inductor model, so this is the one model cell.
* Series loss sets Q = 2 pi 3.6 GHz 1 nH / 2.26 Ohm = 10 per half.

* HALF A
l_a a na 1n
r_a na ct 2.26

* HALF B
l_b b nb 1n
r_b nb ct 2.26

* PLATE TO SUBSTRATE
c_a a 0 25f
c_b b 0 25f
.ends coil
