operating point of every device at the nominal code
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

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vib1 ib1 0 {vdd}
vib0 ib0 0 0
rrf board_rf 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

.control
set num_threads=1
op
let idd_ma = (i(vlna) + i(vmix) + i(vif) + i(vbias)) * 1000
echo "idd_ma = $&idd_ma"
show n : ids vgs vds vdss gm cjd cjs
.endc
.end
