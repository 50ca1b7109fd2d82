* cotton-rx receive front end, chip level
.include core.sp
.include bias.sp
.include ifbuf.sp
.include inductors.sp
.include decoupling.sp

.param lsource=1.55n ldrain=3.9n

.subckt cotton_rx rf_in lo_p lo_n if_p if_n en ib1 ib0 vdd_lna vdd_mix vdd_if vdd_bias vss
xcore rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix vdd_lna vdd_mix vss core
xperiphery rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix if_p if_n en ib1 ib0 vdd_lna vdd_mix vdd_if vdd_bias vss periphery
.ends cotton_rx

* The chip around the drawn core. Benches that probe inside the core place
* core and periphery at their own top level.
.subckt periphery rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix if_p if_n en ib1 ib0 vdd_lna vdd_mix vdd_if vdd_bias vss
xbias en ib1 ib0 iref_lna iref_mix iref_if vdd_bias vss bias
xifbuf mix_p mix_n if_p if_n iref_if vdd_if vss ifbuf

* on-chip inductors
xls ls vss ind l={lsource} q=10
xld lna_out vdd_lna ind l={ldrain} q=10

* supply decoupling
xdecouple_lna vdd_lna vss decoupling
xdecouple_mix vdd_mix vss decoupling

* pads and esd
* The kit's bondpad is an empty subcircuit, so each pad is an estimate for an
* 80 um square of TopMetal2 over substrate. Every signal pin has the kit's
* 2 kV diodes to its own supply and to vss, and every supply pin the kit's
* clamp to vss.
xpad_rf_in rf_in vss cparasitic c=25f $ 80 um pad on TopMetal2
xesd_rf_in_vdd vdd_lna rf_in vss diodevdd_2kv
xesd_rf_in_vss vdd_lna rf_in vss diodevss_2kv
xpad_lo_p lo_p vss cparasitic c=25f $ 80 um pad on TopMetal2
xesd_lo_p_vdd vdd_mix lo_p vss diodevdd_2kv
xesd_lo_p_vss vdd_mix lo_p vss diodevss_2kv
xpad_lo_n lo_n vss cparasitic c=25f $ 80 um pad on TopMetal2
xesd_lo_n_vdd vdd_mix lo_n vss diodevdd_2kv
xesd_lo_n_vss vdd_mix lo_n vss diodevss_2kv
xpad_if_p if_p vss cparasitic c=25f $ 80 um pad on TopMetal2
xesd_if_p_vdd vdd_if if_p vss diodevdd_2kv
xesd_if_p_vss vdd_if if_p vss diodevss_2kv
xpad_if_n if_n vss cparasitic c=25f $ 80 um pad on TopMetal2
xesd_if_n_vdd vdd_if if_n vss diodevdd_2kv
xesd_if_n_vss vdd_if if_n vss diodevss_2kv
xpad_en en vss cparasitic c=25f $ 80 um pad on TopMetal2
xesd_en_vdd vdd_bias en vss diodevdd_2kv
xesd_en_vss vdd_bias en vss diodevss_2kv
xpad_ib1 ib1 vss cparasitic c=25f $ 80 um pad on TopMetal2
xesd_ib1_vdd vdd_bias ib1 vss diodevdd_2kv
xesd_ib1_vss vdd_bias ib1 vss diodevss_2kv
xpad_ib0 ib0 vss cparasitic c=25f $ 80 um pad on TopMetal2
xesd_ib0_vdd vdd_bias ib0 vss diodevdd_2kv
xesd_ib0_vss vdd_bias ib0 vss diodevss_2kv
xpad_vdd_lna vdd_lna vss cparasitic c=25f $ 80 um pad on TopMetal2
xclamp_vdd_lna vdd_lna vss nmoscl_2
xpad_vdd_mix vdd_mix vss cparasitic c=25f $ 80 um pad on TopMetal2
xclamp_vdd_mix vdd_mix vss nmoscl_2
xpad_vdd_if vdd_if vss cparasitic c=25f $ 80 um pad on TopMetal2
xclamp_vdd_if vdd_if vss nmoscl_2
xpad_vdd_bias vdd_bias vss cparasitic c=25f $ 80 um pad on TopMetal2
xclamp_vdd_bias vdd_bias vss nmoscl_2

* wire loads outside the core
* Estimates at 0.1 fF/um for a 2 um wide Metal5 line over substrate, with
* the length each one assumes.
xwire_rf_in rf_in vss cparasitic c=10f $ 100 um from the pad to the core
xwire_ls ls vss cparasitic c=8f $ 80 um from the core to ls and its ground
xwire_lna_out lna_out vss cparasitic c=8f $ 80 um from the core to ld
xwire_lo_p lo_p vss cparasitic c=15f $ 150 um from the lo pad to the core
xwire_lo_n lo_n vss cparasitic c=15f $ 150 um from the lo pad to the core
xwire_mix_p mix_p vss cparasitic c=8f $ 80 um from the core to the followers
xwire_mix_n mix_n vss cparasitic c=8f $ 80 um from the core to the followers
xwire_iref_lna iref_lna vss cparasitic c=15f $ 150 um from the bias block to the core
xwire_iref_mix iref_mix vss cparasitic c=15f $ 150 um from the bias block to the core
.ends periphery
