model block run of the bias settling, loaded by the core and the followers
.include $ROOT/circuits/frontend.sp
.include $ROOT/benches/board.sp

xboard board_rf rf_in rf_board
xcore rf_in ls lna_out lo_p lo_n mix_p mix_n core_lna core_mix vdd_lna vdd_mix 0 core
xperiphery rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix if_p if_n en ib1 ib0 vdd_lna vdd_mix vdd_if vdd_bias 0 periphery
xload_p if_p if_load
xload_n if_n if_load

* bias outputs into the core
vsense_lna iref_lna core_lna 0
vsense_mix iref_mix core_mix 0

* one supply, measured pin by pin
vlna vdd board_lna 0
vmix vdd board_mix 0
vif vdd board_if 0
vbias vdd board_bias 0
xbonds board_lna board_mix board_if board_bias vdd_lna vdd_mix vdd_if vdd_bias supply_bonds

* 1 us supply ramp with en and ib1 tied to it, then en low from 5 to 6 us
vsupply vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
vib1 ib1 0 pwl(0 0 1u {vdd})
vib0 ib0 0 0

* rf and lo held at 0 V behind 50 ohm
rrf board_rf 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

.control
set num_threads=1
option klu method=gear reltol=1e-4
save v(vdd) v(en) i(vsense_lna) i(vsense_mix)
tran 1n 8u 0 1n
wrdata bias.txt v(vdd) v(en) i(vsense_lna) i(vsense_mix)
rusage equations
.endc
.end
