bias settling after the supply ramp and after en
.include $ROOT/circuits/frontend.sp
.include $ROOT/benches/board.sp

xboard board_rf rf_in rf_board
xdut rf_in lo_p lo_n if_p if_n en ib1 ib0 vdd_lna vdd_mix vdd_if vdd_bias 0 cotton_rx
xload_p if_p if_load
xload_n if_n if_load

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
save v(vdd) v(en) i(vlna) i(vmix) i(vif) i(vbias)
tran 1n 9u 0 1n
wrdata settle.txt v(vdd) v(en) i(vlna) i(vmix) i(vif) i(vbias)
.endc
.end
