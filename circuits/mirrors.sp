* bias mirrors for the lna and the mixer
.subckt mirrors iref_lna iref_mix vb_lna vb_gm lo_cm vdd_mix vss

* lna bias
* The reference input and the bias output are one net, and a netlist needs a
* device between two pins, so a short rppd strap joins them.
xrtie_lna iref_lna vb_lna vss rppd w=2u l=0.5u $ 100 ohm strap, 5 mV at 50 uA
xmlna vb_lna vb_lna vss vss sg13_lv_nmos w=10u l=0.13u ng=1 $ one 10 um finger of the 15 in the lna input device, 1:15

* gm bias
* The diode sits under a quad replica so that its drain voltage follows the
* gm drains. A plain diode would leave 0.15 V more on its drain and, through
* the short channel, set a different current.
xrtie_mix iref_mix vb_gm vss rppd w=2u l=0.5u $ 100 ohm strap, carries no current
xmgd replica_drain vb_gm vss vss sg13_lv_nmos w=23u l=0.13u ng=1 $ 115 uA, one of the 8 fingers of a gm device
xmqd iref_mix lo_cm replica_drain vss sg13_lv_nmos w=100u l=0.13u ng=10 $ 115 uA, quad fingers, low density lifts its source toward the lo-averaged gm drain voltage

* lo common mode
* lo_cm is the Vgs of a quad replica multiplied by 1 + r_top/r_bottom, and the
* extra 0.52 Vgs becomes the quad source voltage, 0.25 to 0.28 V at the lo
* zero crossing in every corner. Both parts follow the quad threshold. A level
* set by a current in a resistor would follow the load drop instead and take
* the quad headroom away when hot.
xmsink pmos_gate vb_gm vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 $ 5 uA, the narrow finger runs below the gm density
xmpd pmos_gate pmos_gate vdd_mix vdd_mix sg13_lv_pmos w=4u l=0.5u ng=1 $ 5 uA
xmpo lo_cm pmos_gate vdd_mix vdd_mix sg13_lv_pmos w=16u l=0.5u ng=4 $ 20 uA, saturated with 0.24 V across it at 1.08 V and -20 C
xmlo lo_cm lo_divider vss vss sg13_lv_nmos w=2.86u l=0.13u ng=1 $ 18 uA, the quad density at the lo zero crossing
xrlo_top lo_cm lo_divider vss rhigh w=0.5u l=46.5u $ top of the 0.52 ratio
xrlo_bottom lo_divider vss vss rhigh w=0.5u l=90u $ 290 kohm, 2 uA of divider current
.ends mirrors
