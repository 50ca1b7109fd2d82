model block run of the lna and mixer, the lo alone and then two rf levels
.param frf=2.44g flo=2.43g low_dbm=-45 high_dbm=-22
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

* rf steps
* No tone until 200 ns, low_dbm from 200 ns and high_dbm from 350 ns, each
* available from 50 ohm. The two sources add in series, and both steps fall
* on whole rf periods, so the tone keeps its phase across them.
vrf_low rf_source rf_high 0 sin(0 {2*sqrt(100*10**(low_dbm/10-3))} {frf} 200n)
vrf_high rf_high 0 0 sin(0 {2*sqrt(100*10**(high_dbm/10-3)) - 2*sqrt(100*10**(low_dbm/10-3))} {frf} 350n)
rrf rf_source board_rf 50

* lo in antiphase, 0.3 V peak a side through 50 ohm
vlo_p lo_source_p 0 dc 0 sin(0 0.3 {flo})
vlo_n lo_source_n 0 dc 0 sin(0 -0.3 {flo})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

.control
set num_threads=1
option method=gear reltol=1e-4
save v(rf_source) v(rf_in) v(xdut.lna_out) v(xdut.mix_p) v(xdut.mix_n) v(lo_p) v(lo_n)
tran 5p 500n 0 5p
wrdata chain.txt v(rf_source) v(rf_in) v(xdut.lna_out) v(xdut.mix_p) v(xdut.mix_n) v(lo_p) v(lo_n)
echo $&frf $&flo > chain_setup.txt
rusage equations
.endc
.end
