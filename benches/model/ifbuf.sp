model block run of the if followers from the mixer's output impedance
.param mix_common_mode=0.9 mix_common_mode_high=0.9 iref_lna_level=0.6 iref_mix_level=0.6 if_low=0.02 if_high=0.5
.include $ROOT/circuits/frontend.sp
.include $ROOT/benches/board.sp

xbias en ib1 ib0 iref_lna iref_mix iref_if vdd 0 bias
xifbuf mix_p mix_n if_p if_n iref_if vdd 0 ifbuf
xload_p if_p if_load
xload_n if_n if_load

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vib1 ib1 0 {vdd}
vib0 ib0 0 0

* core mirror inputs at their operating point
viref_lna iref_lna 0 {iref_lna_level}
viref_mix iref_mix 0 {iref_mix_level}

* mixer output impedance
* The Thevenin form of the mixer's output: its dc level behind a copy of the
* rppd loads, with the 3 pF if capacitor and the wire load on each mix node.
vsource_p source_p tone_p dc {mix_common_mode} ac 0.5
vsource_n source_n tone_n dc {mix_common_mode} ac -0.5

* if steps
* if_low from the start and if_high from 200 ns, differential peak volts at
* 10 MHz, on whole periods. The common mode steps with the level, because the
* large tone's rectified current pulls the mix nodes down in the chain.
vlow_p tone_p step_p 0 sin(0 {if_low/2} 10meg)
vlow_n tone_n step_n 0 sin(0 {-if_low/2} 10meg)
vhigh_p step_p shift_p 0 sin(0 {(if_high-if_low)/2} 10meg 200n)
vhigh_n step_n shift_n 0 sin(0 {-(if_high-if_low)/2} 10meg 200n)
vshift_p shift_p 0 pwl(0 0 199n 0 200n {mix_common_mode_high-mix_common_mode})
vshift_n shift_n 0 pwl(0 0 199n 0 200n {mix_common_mode_high-mix_common_mode})
xrl_p1 source_p load_p1 0 rppd w=2u l=1.7u
xrl_p2 load_p1 mix_p 0 rppd w=2u l=1.7u
xrl_p3 source_p load_p3 0 rppd w=2u l=1.7u
xrl_p4 load_p3 load_p4 0 rppd w=2u l=1.7u
xrl_p5 load_p4 mix_p 0 rppd w=2u l=1.7u
xrl_n1 source_n load_n1 0 rppd w=2u l=1.7u
xrl_n2 load_n1 mix_n 0 rppd w=2u l=1.7u
xrl_n3 source_n load_n3 0 rppd w=2u l=1.7u
xrl_n4 load_n3 load_n4 0 rppd w=2u l=1.7u
xrl_n5 load_n4 mix_n 0 rppd w=2u l=1.7u
xcif_p mix_p 0 cap_cmim w=44.7u l=44.7u
xcif_n mix_n 0 cap_cmim w=44.7u l=44.7u
xwire_mix_p mix_p 0 cparasitic c=8f
xwire_mix_n mix_n 0 cparasitic c=8f

.control
set num_threads=1
option klu
op
echo $&v(if_p) $&v(if_n) $&i(vsupply) > ifbuf_op.txt
ac dec 40 1meg 20g
wrdata ifbuf.txt v(mix_p,mix_n) v(if_p,if_n)
option method=gear reltol=1e-4
tran 10p 400n 0 10p
wrdata ifbuf_levels.txt v(mix_p) v(mix_n) v(if_p) v(if_n)
rusage equations
.endc
.end
