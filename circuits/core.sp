* core cell: lna, gilbert cell and mirrors with estimated wire loads
.include lna.sp
.include gilbert.sp
.include mirrors.sp

.subckt core rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix vdd_lna vdd_mix vss
xlna rf_in ls lna_out vb_lna vdd_lna vss lna
xgilbert lna_out lo_p lo_n vb_gm lo_cm mix_p mix_n vdd_mix vss gilbert
xmirrors iref_lna iref_mix vb_lna vb_gm lo_cm vdd_mix vss mirrors

* wire loads
* Estimates at 0.1 fF/um for a 2 um wide Metal5 line over substrate, with
* the length each one assumes. They are dropped once the core is drawn.
xwire_rf_in rf_in vss cparasitic c=8f $ 80 um from the pad side to the dc block
xwire_ls ls vss cparasitic c=6f $ 60 um from the lna source to the ls pin
xwire_lna_out lna_out vss cparasitic c=15f $ 150 um from the cascode drain to ld and the gm input
xwire_lo_p lo_p vss cparasitic c=12f $ 120 um from the lo pin to the quad
xwire_lo_n lo_n vss cparasitic c=12f $ 120 um from the lo pin to the quad
xwire_mix_p mix_p vss cparasitic c=6f $ 60 um from the loads to the core edge
xwire_mix_n mix_n vss cparasitic c=6f $ 60 um from the loads to the core edge
xwire_vb_gm vb_gm vss cparasitic c=10f $ 100 um from the mirrors to the gm gates
xwire_lo_cm lo_cm vss cparasitic c=10f $ 100 um from the replica to the quad
.ends core
