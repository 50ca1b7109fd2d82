* cotton-rx receive front end, chip level
.include core.sp
.include bias.sp
.include ifbuf.sp
.include inductors.sp

.param lsource=2.15n ldrain=3.9n

.subckt cotton_rx rf_in lo_p lo_n if_p if_n en ib1 ib0 vdd_lna vdd_mix vdd_if vdd_bias vss
xcore rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix vdd_lna vdd_mix vss core
xbias en ib1 ib0 iref_lna iref_mix iref_if vdd_bias vss bias
xifbuf mix_p mix_n if_p if_n iref_if vdd_if vss ifbuf

* on-chip inductors, outside the drawn core
xls ls vss ind l={lsource} q=10
xld lna_out vdd_lna ind l={ldrain} q=10
.ends cotton_rx
