model block run of the lna noise, loaded by the mixer
.param frf=2.44g
.csparam frf={frf}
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

* The source resistor is noiseless, so that the input noise is what the
* receiver adds.
vrf rf_source 0 dc 0 ac 1
rrf rf_source board_rf 50 noisy=0

* lo held at its common mode
rlo_p lo_p 0 50
rlo_n lo_n 0 50

.control
set num_threads=1
op
echo $&i(vlna) $&i(vmix) $&i(vif) $&i(vbias) > lna_noise_supply.txt
echo $&v(xdut.iref_lna) $&v(xdut.iref_mix) > lna_noise_op.txt
echo $&frf > lna_noise_setup.txt
let start = frf - 10e6
let stop = frf + 10e6
set fstart = $&start
set fstop = $&stop
noise v(xdut.lna_out) vrf lin 3 $fstart $fstop
setplot noise1
wrdata lna_noise.txt inoise_spectrum onoise_spectrum
rusage equations
.endc
.end
