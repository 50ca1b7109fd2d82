* cotton-rx receive front end, chip level
.include core.sp
.include bias.sp
.include ifbuf.sp
.include inductors.sp
.include decoupling.sp

.param lsource=2.15n ldrain=3.9n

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
