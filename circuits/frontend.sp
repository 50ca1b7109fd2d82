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
xpad_rf_in rf_in vdd_lna vss signal_pad
xpad_lo_p lo_p vdd_mix vss signal_pad
xpad_lo_n lo_n vdd_mix vss signal_pad
xpad_if_p if_p vdd_if vss signal_pad
xpad_if_n if_n vdd_if vss signal_pad
xpad_en en vdd_bias vss signal_pad
xpad_ib1 ib1 vdd_bias vss signal_pad
xpad_ib0 ib0 vdd_bias vss signal_pad
xpad_vdd_lna vdd_lna vss supply_pad
xpad_vdd_mix vdd_mix vss supply_pad
xpad_vdd_if vdd_if vss supply_pad
xpad_vdd_bias vdd_bias vss supply_pad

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

* The kit's bondpad is an empty subcircuit, so each pad is an estimate for an
* 80 um square of TopMetal2 over substrate.
.subckt signal_pad pin supply vss
xpad pin vss cparasitic c=25f $ 80 um pad on TopMetal2
xesd_vdd supply pin vss diodevdd_2kv $ the kit's 2 kV diode to the supply of the block the pin feeds
xesd_vss supply pin vss diodevss_2kv $ the kit's 2 kV diode to vss
.ends signal_pad

.subckt supply_pad supply vss
xpad supply vss cparasitic c=25f $ 80 um pad on TopMetal2
xclamp supply vss nmoscl_2 $ the kit's supply clamp
.ends supply_pad
