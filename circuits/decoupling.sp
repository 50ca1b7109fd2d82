* damped supply decoupling, outside the drawn core
.subckt decoupling supply vss

* Without the series resistors, 1 nH of bond wire and the 4 pF at the cascode
* gate resonate at 2.5 GHz, in band. Each 5 pF branch carries 28 ohm, so that
* the four together damp the supply near sqrt(L/C) with 20 pF.
xcap1 supply damp1 cap_cmim w=57.7u l=57.7u $ 5 pF, under the 5625 um2 limit of one MIM
xcap2 supply damp2 cap_cmim w=57.7u l=57.7u $ 5 pF
xcap3 supply damp3 cap_cmim w=57.7u l=57.7u $ 5 pF
xcap4 supply damp4 cap_cmim w=57.7u l=57.7u $ 5 pF
xdamp1 damp1 vss vss rppd w=7u l=0.5u $ 28 ohm with its heads
xdamp2 damp2 vss vss rppd w=7u l=0.5u $ 28 ohm
xdamp3 damp3 vss vss rppd w=7u l=0.5u $ 28 ohm
xdamp4 damp4 vss vss rppd w=7u l=0.5u $ 28 ohm
.ends decoupling
