common-mode hold of the mix nodes, current steps
.include $ROOT/circuits/frontend.sp
.include $ROOT/benches/board.sp

* The core sits at the top level, so that the steps reach the mix nodes and
* the probe reaches the bleed gates of the extracted core.
xboard board_rf rf_in rf_board
xcore rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix vdd_lna vdd_mix 0 core
xperiphery rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix if_p if_n en ib1 ib0 vdd_lna vdd_mix vdd_if vdd_bias 0 periphery
xload_p if_p if_load
xload_n if_n if_load

* one supply, measured pin by pin
vlna vdd board_lna 0
vmix vdd board_mix 0
vif vdd board_if 0
vbias vdd board_bias 0
xbonds board_lna board_mix board_if board_bias vdd_lna vdd_mix vdd_if vdd_bias supply_bonds

* 1 us supply ramp with en and ib1 tied to it, en low from 2.6 us
vsupply vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd} 2.6u {vdd} 2.601u 0)
vib1 ib1 0 pwl(0 0 1u {vdd})
vib0 ib0 0 0

* rf and lo held at 0 V behind 50 ohm
rrf board_rf 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* rectified current
* Each mix node loses the current that the gm pair's rectified mean adds
* under a strong tone: 0.4 mA from 2.0 us, where the hold engages, 1.2 mA
* from 2.2 us, where it works hardest, 0.4 mA again from 2.4 us and none
* from 2.5 us. The steps have 1 ns edges.
ipull_p mix_p 0 pwl(0 0 2u 0 2.001u 0.4m 2.2u 0.4m 2.201u 1.2m 2.4u 1.2m 2.401u 0.4m 2.5u 0.4m 2.501u 0)
ipull_n mix_n 0 pwl(0 0 2u 0 2.001u 0.4m 2.2u 0.4m 2.201u 1.2m 2.4u 1.2m 2.401u 0.4m 2.5u 0.4m 2.501u 0)

.control
set num_threads=1
option klu method=gear reltol=1e-4
save v(vdd) v(en) v(mix_p) v(mix_n) i(vmix) v(xcore.xcmhold.bleed_gate)
tran 50p 4u 1.8u 50p
wrdata cmloop.txt v(vdd) v(en) v(mix_p) v(mix_n) i(vmix) v(xcore.xcmhold.bleed_gate)
.endc
.end
