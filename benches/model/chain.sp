model block run of the lna and mixer, the lo alone and then a ladder of rf levels
.param frf=2.44g flo=2.43g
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
vib1 ib1 0 {vdd}
vib0 ib0 0 0

* rf ladder
* No tone until the first step, then one series source for each step of the
* ladder, written in place of the next line by the model bench. Each source
* adds the difference of the available EMF from the step below, and every
* step falls on a whole rf period, so the tone keeps its phase across them.
$LADDER
rrf rf_source board_rf 50

* lo in antiphase, 0.3 V peak a side through 50 ohm
vlo_p lo_source_p 0 dc 0 sin(0 0.3 {flo})
vlo_n lo_source_n 0 dc 0 sin(0 -0.3 {flo})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

.control
set num_threads=1
option klu method=gear reltol=1e-4
save v(rf_source) v(rf_in) v(xdut.lna_out) v(xdut.mix_p) v(xdut.mix_n) v(lo_p) v(lo_n) v(if_p) v(if_n)
tran 5p $STOP 0 10p
wrdata chain.txt v(rf_source) v(rf_in) v(xdut.lna_out) v(xdut.mix_p) v(xdut.mix_n) v(lo_p) v(lo_n) v(if_p) v(if_n)
echo $&frf $&flo > chain_setup.txt
rusage equations
.endc
.end
