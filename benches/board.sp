* board parts around the receiver
.param lg=11n lbond=0

* lg, the board's matching inductor
.subckt rf_board port rf_in
xlg port rf_in ind l={lg} q=30
.ends rf_board

.subckt if_load out
cload out 0 1p
rload out 0 10k
.ends if_load

* Bond wires of the four supply pins, 0 H unless a run sets lbond. vss is
* taken as downbonded to the exposed pad, with no inductance of its own.
.subckt supply_bonds board_lna board_mix board_if board_bias vdd_lna vdd_mix vdd_if vdd_bias
lbond_lna board_lna vdd_lna {lbond}
lbond_mix board_mix vdd_mix {lbond}
lbond_if board_if vdd_if {lbond}
lbond_bias board_bias vdd_bias {lbond}
.ends supply_bonds
