impedance of the decoupling from its supply port at 2.44 GHz
.include $ROOT/circuits/decoupling.sp

xdut supply 0 decoupling
vsupply supply 0 dc {vdd} ac 1

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let impedance = -1 / i(vsupply)
let impedance_ohm = mag(impedance)
let resistance_ohm = real(impedance)
let reactance_ohm = imag(impedance)
echo "impedance_ohm = $&impedance_ohm"
echo "resistance_ohm = $&resistance_ohm"
echo "reactance_ohm = $&reactance_ohm"
.endc
.end
