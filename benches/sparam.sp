lna s-parameters at the four current codes
.include $ROOT/circuits/frontend.sp
.include $ROOT/benches/board.sp
.csparam supply={vdd}

* the chip as core and periphery, so that port 2 can reach lna_out
xcore rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix vdd_lna vdd_mix 0 core
xperiphery rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix if_p if_n en ib1 ib0 vdd_lna vdd_mix vdd_if vdd_bias 0 periphery

* board and loads
vport1 port1 0 dc 0 ac 1 portnum=1 z0=50
xboard port1 rf_in rf_board
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xload_p if_p if_load
xload_n if_n if_load

* Port 2 is ac-coupled with a high reference impedance, so that the mixer
* and not the port loads the lna and no dc flows through ld.
vport2 port2 0 dc 0 ac 0 portnum=2 z0=5k
cport2 port2 lna_out 100p

vsupply vdd 0 {vdd}
* one supply, measured pin by pin
vlna vdd board_lna 0
vmix vdd board_mix 0
vif vdd board_if 0
vbias vdd board_bias 0
xbonds board_lna board_mix board_if board_bias vdd_lna vdd_mix vdd_if vdd_bias supply_bonds
ven en 0 {vdd}
vib1 ib1 0 0
vib0 ib0 0 0

.control
set num_threads=1
foreach code 00 01 10 11
  if $code eq 00 or $code eq 01
    alter vib1 dc = 0
  else
    alter vib1 dc = $&supply
  end
  if $code eq 00 or $code eq 10
    alter vib0 dc = 0
  else
    alter vib0 dc = $&supply
  end
  op
  echo $&i(vlna) $&i(vmix) $&i(vif) $&i(vbias) > sparam_supply_{$code}.txt
  sp dec 50 100meg 10g
  wrdata sparam_wide_{$code}.txt S_1_1 S_1_2 S_2_1 S_2_2
  sp lin 17 2.40g 2.48g
  wrdata sparam_band_{$code}.txt S_1_1 S_1_2 S_2_1 S_2_2
end
.endc
.end
