if offset at the end of a supply ramp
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

* The offset is taken after a supply ramp and never from a bare operating
* point, because the reference's zero-current state is also a dc solution.
vsupply vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
vib1 ib1 0 pwl(0 0 1u {vdd})
vib0 ib0 0 0

rrf board_rf 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

.control
set num_threads=1
option klu method=gear reltol=1e-4
save v(if_p) v(if_n) i(vlna) i(vmix) i(vif) i(vbias)
tran 1n 4u 0 1n
let offset = v(if_p) - v(if_n)
let supply_current = i(vlna) + i(vmix) + i(vif) + i(vbias)
meas tran offset_v avg offset from=3.8u to=4u
meas tran idd_a avg supply_current from=3.8u to=4u
let offset_mv = offset_v * 1000
let idd_ma = idd_a * 1000
echo "if_offset_mv = $&offset_mv"
echo "idd_ma = $&idd_ma"
.endc
.end
