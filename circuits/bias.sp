* bias reference for cotton-rx
.subckt bias en ib1 ib0 iref_lna iref_mix iref_if vdd_bias vss

* logic inverters
xenable_pmos disable en vdd_bias vdd_bias sg13_lv_pmos w=1u l=0.13u $ logic inverter, light load
xenable_nmos disable en vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic inverter, light load
xib1_pmos ib1_bar ib1 vdd_bias vdd_bias sg13_lv_pmos w=1u l=0.13u $ logic inverter, light load
xib1_nmos ib1_bar ib1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic inverter, light load
xib0_pmos ib0_bar ib0 vdd_bias vdd_bias sg13_lv_pmos w=1u l=0.13u $ logic inverter, light load
xib0_nmos ib0_bar ib0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic inverter, light load

* beta multiplier
xmirror_diode mirror mirror vdd_bias vdd_bias sg13_lv_pmos w=8u l=1u ng=4 $ 4 units of 2.5 uA, the output mirror reference
xmirror_feed reference mirror vdd_bias vdd_bias sg13_lv_pmos w=8u l=1u ng=4 $ 1:1 with the diode
xreference_diode reference reference vss vss sg13_lv_nmos w=4.2u l=2u $ 10 uA near moderate inversion, width trims the tt current
xreference_wide shield reference degeneration vss sg13_lv_nmos w=16.8u l=2u ng=4 $ K = 4 fingers of the diode

* The lv NMOS keeps a high output conductance even at long L, so without a
* cascode the loop current rose about 10 % from 1.08 V to 1.32 V. The cascode
* holds the wide device at 0.13 to 0.22 V drain-source over the corners,
* whatever the supply, and leaves the change at 2 to 3 %.
xcascode mirror cascode shield vss sg13_lv_nmos w=8u l=0.5u $ wide for a low gate-source drop
xcascode_feed cascode mirror vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u ng=2 $ 2 units, 5 uA
xcascode_diode cascode cascode vss vss sg13_lv_nmos w=0.5u l=2u $ about 0.6 V at 5 uA, sets the wide device drain

* reference resistor
* 34 mixer load units in series, about 8.7 kohm at typical
xres1 degeneration tap1 vss rppd w=2u l=1.7u
xres2 tap1 tap2 vss rppd w=2u l=1.7u
xres3 tap2 tap3 vss rppd w=2u l=1.7u
xres4 tap3 tap4 vss rppd w=2u l=1.7u
xres5 tap4 tap5 vss rppd w=2u l=1.7u
xres6 tap5 tap6 vss rppd w=2u l=1.7u
xres7 tap6 tap7 vss rppd w=2u l=1.7u
xres8 tap7 tap8 vss rppd w=2u l=1.7u
xres9 tap8 tap9 vss rppd w=2u l=1.7u
xres10 tap9 tap10 vss rppd w=2u l=1.7u
xres11 tap10 tap11 vss rppd w=2u l=1.7u
xres12 tap11 tap12 vss rppd w=2u l=1.7u
xres13 tap12 tap13 vss rppd w=2u l=1.7u
xres14 tap13 tap14 vss rppd w=2u l=1.7u
xres15 tap14 tap15 vss rppd w=2u l=1.7u
xres16 tap15 tap16 vss rppd w=2u l=1.7u
xres17 tap16 tap17 vss rppd w=2u l=1.7u
xres18 tap17 tap18 vss rppd w=2u l=1.7u
xres19 tap18 tap19 vss rppd w=2u l=1.7u
xres20 tap19 tap20 vss rppd w=2u l=1.7u
xres21 tap20 tap21 vss rppd w=2u l=1.7u
xres22 tap21 tap22 vss rppd w=2u l=1.7u
xres23 tap22 tap23 vss rppd w=2u l=1.7u
xres24 tap23 tap24 vss rppd w=2u l=1.7u
xres25 tap24 tap25 vss rppd w=2u l=1.7u
xres26 tap25 tap26 vss rppd w=2u l=1.7u
xres27 tap26 tap27 vss rppd w=2u l=1.7u
xres28 tap27 tap28 vss rppd w=2u l=1.7u
xres29 tap28 tap29 vss rppd w=2u l=1.7u
xres30 tap29 tap30 vss rppd w=2u l=1.7u
xres31 tap30 tap31 vss rppd w=2u l=1.7u
xres32 tap31 tap32 vss rppd w=2u l=1.7u
xres33 tap32 tap33 vss rppd w=2u l=1.7u
xres34 tap33 vss vss rppd w=2u l=1.7u

* start-up
xkick mirror kick reference vss sg13_lv_nmos w=2u l=0.5u $ w/l 4, starts the loop within about 0.1 us
xkick_pullup kick disable vdd_bias vdd_bias sg13_lv_pmos w=0.15u l=20u $ under 0.5 uA, the only start-up current once the loop runs
xkick_clear kick disable vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds the kick off in power-down

* The sense device is an eighth of the reference diode, so the kick stays on
* until the loop carries a few uA and releases only near the operating point.
xkick_sense kick reference vss vss sg13_lv_nmos w=0.5u l=2u $ 1/8 of the reference diode

* power-down
xhold_mirror mirror en vdd_bias vdd_bias sg13_lv_pmos w=1u l=0.13u $ pulls the pmos gates to vdd_bias
xhold_reference reference disable vss vss sg13_lv_nmos w=1u l=0.13u $ pulls the nmos gates to vss
xhold_cascode cascode disable vss vss sg13_lv_nmos w=0.5u l=0.13u $ keeps the cascode off

* outputs
xout_mix iref_mix mirror vdd_bias vdd_bias sg13_lv_pmos w=92u l=1u ng=46 $ 46 units, 115 uA
xout_if iref_if mirror vdd_bias vdd_bias sg13_lv_pmos w=16u l=1u ng=8 $ 8 units, 20 uA
xout_lna iref_lna mirror vdd_bias vdd_bias sg13_lv_pmos w=64u l=1u ng=32 $ 32 units, 80 uA always on
xout_lna0 iref_lna lna_gate0 vdd_bias vdd_bias sg13_lv_pmos w=32u l=1u ng=16 $ 16 units, 40 uA for ib0
xout_lna1 iref_lna lna_gate1 vdd_bias vdd_bias sg13_lv_pmos w=64u l=1u ng=32 $ 32 units, 80 uA for ib1

* lna leg select
* The legs switch at the gate, which costs no output headroom at 1.08 V.
xpass0_nmos mirror ib0 lna_gate0 vss sg13_lv_nmos w=0.5u l=0.13u $ carries no dc current
xpass0_pmos mirror ib0_bar lna_gate0 vdd_bias sg13_lv_pmos w=0.5u l=0.13u $ carries no dc current
xpark0 lna_gate0 ib0 vdd_bias vdd_bias sg13_lv_pmos w=0.5u l=0.13u $ parks the idle leg at vdd_bias
xpass1_nmos mirror ib1 lna_gate1 vss sg13_lv_nmos w=0.5u l=0.13u $ carries no dc current
xpass1_pmos mirror ib1_bar lna_gate1 vdd_bias sg13_lv_pmos w=0.5u l=0.13u $ carries no dc current
xpark1 lna_gate1 ib1 vdd_bias vdd_bias sg13_lv_pmos w=0.5u l=0.13u $ parks the idle leg at vdd_bias

.ends bias
