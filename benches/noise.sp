lna noise figure at the rf tone
.param frf=2.44g ib1_bit=1 ib0_bit=0 nf_span=20e6 nf_points=3
.csparam frf={frf}
.csparam nf_span={nf_span}
.csparam nf_points={nf_points}
.include $ROOT/circuits/frontend.sp
.include $ROOT/benches/board.sp

* The core sits at the top level, because the sign-off renames a probe into the
* extracted core only where its path starts at the core's own instance.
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

vsupply vdd 0 {vdd}
ven en 0 {vdd}
* lna current code, 10 unless a run sets the bits
vib1 ib1 0 {ib1_bit*vdd}
vib0 ib0 0 {ib0_bit*vdd}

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
vhold_p hold_p xcore.lo_cm dc 0.3
vhold_n hold_n xcore.lo_cm dc -0.3
rhold_p hold_p xcore.xgilbert.lo_gate_p 1e12 noisy=0
rhold_n hold_n xcore.xgilbert.lo_gate_n 1e12 noisy=0

.control
set num_threads=1
op
echo $&i(vlna) $&i(vmix) $&i(vif) $&i(vbias) > noise_supply.txt
echo $&frf > noise_setup.txt
let start = frf - nf_span / 2
let stop = frf + nf_span / 2
set fstart = $&start
set fstop = $&stop
noise v(lna_out) vrf lin $&nf_points $fstart $fstop
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
alter rhold_p = 10
alter rhold_n = 10
noise v(mix_p, mix_n) vrf lin $&nf_points $fstart $fstop
setplot noise3
wrdata noise_held.txt inoise_spectrum onoise_spectrum
.endc
.end
