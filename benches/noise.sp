lna noise figure at 2.44 GHz
.include $ROOT/circuits/frontend.sp
.include $ROOT/benches/board.sp

xboard board_rf rf_in rf_board
xdut rf_in lo_p lo_n if_p if_n en ib1 ib0 vdd_lna vdd_mix vdd_if vdd_bias 0 cotton_rx
xload_p if_p if_load
xload_n if_n if_load

* one supply, measured pin by pin
vlna vdd vdd_lna 0
vmix vdd vdd_mix 0
vif vdd vdd_if 0
vbias vdd vdd_bias 0

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vib1 ib1 0 {vdd}
vib0 ib0 0 0

* The source resistor is noiseless and the measurement adds its noise at
* 290 K, so that the figure is referred to the standard noise temperature at
* every corner. ngspice 45 takes an instance temp=16.85 as 317 K.
vrf rf_source 0 dc 0 ac 1
rrf rf_source board_rf 50 noisy=0

* lo held at its common mode
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* quad hold for the mixer's share of the cascade
* ngspice has no periodic noise analysis, so the second pass holds the quad in
* one state by tying its gates 0.3 V either side of lo_cm. The ties are open
* (1e12 ohm, noiseless) in the first pass.
vhold_p hold_p xdut.xcore.lo_cm dc 0.3
vhold_n hold_n xdut.xcore.lo_cm dc -0.3
rhold_p hold_p xdut.xcore.xgilbert.lo_gate_p 1e12 noisy=0
rhold_n hold_n xdut.xcore.xgilbert.lo_gate_n 1e12 noisy=0

.control
set num_threads=1
op
echo $&i(vlna) $&i(vmix) $&i(vif) $&i(vbias) > noise_supply.txt
noise v(xdut.lna_out) vrf lin 3 2.43g 2.45g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
alter rhold_p = 10
alter rhold_n = 10
noise v(xdut.mix_p, xdut.mix_n) vrf lin 3 2.43g 2.45g
setplot noise3
wrdata noise_held.txt inoise_spectrum onoise_spectrum
.endc
.end
