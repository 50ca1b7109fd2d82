* hand-written case for tests/test_datasheet.py
.param lcoil=2n
.subckt chip a b vss
xcore a b vss core
xbias_a b vss bias
xbias_b b vss bias
xcoil a vss ind l={lcoil} q=10
xwire a vss cparasitic c=10f
xpad a vss signal_pad
.ends chip
.subckt core a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc1 a vss cap_cmim w=10u l=10u
.ends core
.subckt bias b vss
xp1 b b vss vss sg13_lv_pmos w=8u l=1u ng=4
xr1 b vss vss rppd w=2u l=1.7u
.ends bias
.subckt signal_pad pin vss
xesd pin vss vss diodevss_2kv
.ends signal_pad
.subckt ind a b l=1n q=10
lcoil a mid {l}
rloss mid b 1
.ends ind
