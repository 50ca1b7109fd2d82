* common-mode hold of the mix nodes
.subckt cmhold mix_p mix_n vb_gm vdd_mix vss

* The tail-less gm pair rectifies a strong rf tone, and its mean current
* pulls both mix nodes down, by 0.24 V at -28 dBm at ss_hot without this
* block. The loop stays off at quiet, because its reference lies below the
* quiet common mode, and feeds the extra current from pmos bleeds into the
* mix nodes once the common mode has fallen to the reference.

* sense
xrsense_p mix_p cm_sense vss rhigh w=0.5u l=15u $ 48 kohm, 0.3 % of the 306 ohm load
xrsense_n mix_n cm_sense vss rhigh w=0.5u l=15u $ same as xrsense_p

* reference
* The drop is a replica of the load drop, a gm mirror current in rppd like
* the loads, so that it follows the quiet common mode over the corners and
* stays 25 to 45 mV below it.
xrref vdd_mix cm_ref vss rppd w=0.5u l=24u $ 14 kohm
xmref_sink cm_ref vb_gm vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ 30 uA, gm finger density

* error amplifier
xmea_tail ea_tail vb_gm vss vss sg13_lv_nmos w=8u l=0.13u ng=1 $ 40 uA, slews the bleed gates 0.4 V in under 10 ns
xmea_sense ea_mirror cm_sense ea_tail vss sg13_lv_nmos w=4u l=0.26u ng=1 $ saturated down to a 0.6 V common mode
xmea_ref bleed_gate cm_ref ea_tail vss sg13_lv_nmos w=4u l=0.26u ng=1 $ same as xmea_sense
xmea_load ea_mirror ea_mirror vdd_mix vdd_mix sg13_lv_pmos w=6u l=0.5u ng=1 $ keeps xmea_sense out of triode at 20 uA
xmea_out bleed_gate ea_mirror vdd_mix vdd_mix sg13_lv_pmos w=6u l=0.5u ng=1 $ same as xmea_load

* bleeds
xmbleed_p mix_p bleed_gate vdd_mix vdd_mix sg13_lv_pmos w=300u l=0.26u ng=30 $ 1.5 mA with 0.25 V across it at ss_cold
xmbleed_n mix_n bleed_gate vdd_mix vdd_mix sg13_lv_pmos w=300u l=0.26u ng=30 $ same as xmbleed_p
.ends cmhold
