gain of the if followers alone at 10 MHz
.include $ROOT/circuits/ifbuf.sp
.include $ROOT/benches/board.sp

xdut mix_p mix_n if_p if_n iref_if vdd_if 0 ifbuf
xload_p if_p if_load
xload_n if_n if_load

vsupply vdd_if 0 {vdd}
iref vdd_if iref_if 20u

* mix nodes at their common mode with the lo running, 2 mV a side in antiphase
vmix_p mix_p 0 dc 0.70 ac 2m 0 sin(0.70 2m 10meg)
vmix_n mix_n 0 dc 0.70 ac 2m 180 sin(0.70 -2m 10meg)

.control
set num_threads=1
op
let if_cm = (v(if_p) + v(if_n)) / 2
echo "if_cm_v = $&if_cm"
ac lin 1 10meg 10meg
let gain_db = db((v(if_p) - v(if_n)) / (v(mix_p) - v(mix_n)))
echo "gain_db = $&gain_db"
.endc
.end
