conversion gain at a 10 MHz IF
.param frf=2.44g flo=2.43g prf_dbm=-55 ib1_bit=1 ib0_bit=0
.csparam frf={frf}
.csparam flo={flo}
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
* lna current code, 10 unless a run sets the bits
vib1 ib1 0 {ib1_bit*vdd}
vib0 ib0 0 {ib0_bit*vdd}

* rf tone of prf_dbm available from 50 ohm
vrf rf_source 0 dc 0 sin(0 {2*sqrt(100*10**(prf_dbm/10-3))} {frf})
rrf rf_source board_rf 50

* lo in antiphase, 0.3 V peak a side through 50 ohm
vlo_p lo_source_p 0 dc 0 sin(0 0.3 {flo})
vlo_n lo_source_n 0 dc 0 sin(0 -0.3 {flo})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

.control
set num_threads=1
option klu method=gear reltol=1e-4
save v(rf_in) v(board_rf) v(if_p) v(if_n) v(lo_p) v(lo_n) v(vdd) i(vlna) i(vmix) i(vif) i(vbias)
tran 5p 250n 0 5p
wrdata conv.txt v(rf_in) v(board_rf) v(if_p) v(if_n) v(lo_p) v(lo_n) v(vdd) i(vlna) i(vmix) i(vif) i(vbias)
echo $&frf $&flo > conv_setup.txt
.endc
.end
