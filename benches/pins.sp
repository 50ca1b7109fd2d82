esd at the pins, and the rf pin at -15 dBm
.param frf=2.44g flo=2.43g prf_dbm=-15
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

vrf rf_source 0 dc 0 sin(0 {2*sqrt(100*10**(prf_dbm/10-3))} {frf})
rrf rf_source board_rf 50
vlo_p lo_source_p 0 dc 0 sin(0 0.3 {flo})
vlo_n lo_source_n 0 dc 0 sin(0 -0.3 {flo})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

.control
set num_threads=1
option klu method=gear reltol=1e-4

* esd capacitance of each signal pin
op
let least_ff = 1e6
foreach pin rf_in lo_p lo_n if_p if_n en ib1 ib0
  let pin_ff = 1e15 * (@d.xdut.xperiphery.xpad_{$pin}.xesd_vdd.diodevdd_2kv[cd] + @d.xdut.xperiphery.xpad_{$pin}.xesd_vss.diodevss_2kv[cd])
  echo "esd_{$pin}_ff = $&pin_ff"
  if pin_ff < least_ff
    let least_ff = pin_ff
  end
end
echo "esd_least_ff = $&least_ff"

* conduction with the tone and the lo on
* A diode's id in a transient includes its capacitive current, so capcur is
* taken off to leave the junction current.
save @d.xdut.xperiphery.xpad_rf_in.xesd_vdd.diodevdd_2kv[id] @d.xdut.xperiphery.xpad_rf_in.xesd_vss.diodevss_2kv[id]
save @d.xdut.xperiphery.xpad_rf_in.xesd_vdd.diodevdd_2kv[capcur] @d.xdut.xperiphery.xpad_rf_in.xesd_vss.diodevss_2kv[capcur]
save v(rf_in) v(vdd_lna)
tran 5p 30n 0 5p
let to_vdd = abs(@d.xdut.xperiphery.xpad_rf_in.xesd_vdd.diodevdd_2kv[id] - @d.xdut.xperiphery.xpad_rf_in.xesd_vdd.diodevdd_2kv[capcur])
let to_vss = abs(@d.xdut.xperiphery.xpad_rf_in.xesd_vss.diodevss_2kv[id] - @d.xdut.xperiphery.xpad_rf_in.xesd_vss.diodevss_2kv[capcur])
let forward = max(v(rf_in) - v(vdd_lna), -v(rf_in))
meas tran to_vdd_peak max to_vdd from=10n to=30n
meas tran to_vss_peak max to_vss from=10n to=30n
meas tran forward_peak max forward from=10n to=30n
let peak_na = 1e9 * max(to_vdd_peak, to_vss_peak)
echo "rf_in_esd_peak_na = $&peak_na"
echo "rf_in_esd_forward_v = $&forward_peak"
.endc
.end
