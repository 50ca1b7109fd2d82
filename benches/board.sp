* board parts around the receiver
.param lg=9.1n

* lg and the pad and esd capacitance of rf_in
.subckt rf_board port rf_in
xlg port rf_in ind l={lg} q=30
cpad rf_in 0 150f
.ends rf_board

.subckt if_load out
cload out 0 1p
rload out 0 10k
.ends if_load
