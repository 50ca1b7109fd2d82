* supply decoupling, outside the drawn core
.subckt decoupling supply vss

* The bypass keeps the supply node under 2 ohm at 2.44 GHz behind 1 nH of
* bond wire, since the lna tank's circulating current returns through it. The
* damped half takes the Q out of the resonance of the bond wire with the
* bypass near 0.6 GHz. A 4 pF MIM alone rang at 2.5 GHz, in band.
xbypass vss supply vss vss sg13_lv_nmos w=1350u l=2u ng=270 $ 34 pF of inverted thin oxide, 2700 um2
xdamped damp supply damp vss sg13_lv_nmos w=1350u l=2u ng=270 $ 34 pF
xdamp damp vss vss rppd w=40u l=0.5u $ 5 ohm, near sqrt(1 nH / 34 pF)
.ends decoupling
