* lna, extracted by Magic
.subckt lna rf_in ls lna_out vdd_lna vss
X0 xlna_mid xlna_gate ls vss sg13_lv_nmos ad=1.95p pd=10.39u as=3.5p ps=20.7u w=10u l=0.13u pre_layout=0 rfmode=1
X1 lna_out vdd_lna xlna_mid vss sg13_lv_nmos ad=1.95p pd=10.39u as=3.5p ps=20.7u w=10u l=0.13u pre_layout=0 rfmode=1
X2 ls xlna_gate xlna_mid vss sg13_lv_nmos ad=1.95p pd=10.39u as=1.95p ps=10.39u w=10u l=0.13u pre_layout=0 rfmode=1
X3 xlna_gate rf_in cap_cmim l=38.2u w=38.2u
X4 xlna_mid xlna_gate ls vss sg13_lv_nmos ad=1.95p pd=10.39u as=1.95p ps=10.39u w=10u l=0.13u pre_layout=0 rfmode=1
X5 xlna_mid vdd_lna lna_out vss sg13_lv_nmos ad=3.5p pd=20.7u as=1.95p ps=10.39u w=10u l=0.13u pre_layout=0 rfmode=1
X6 ls xlna_gate xlna_mid vss sg13_lv_nmos ad=3.5p pd=20.7u as=1.95p ps=10.39u w=10u l=0.13u pre_layout=0 rfmode=1
X7 xlna_gate vb_lna vss rhigh l=8u w=0.5u b=0
Cw0 lna_out vss 2.1e-15
Cw1 xlna_gate xlna_mid 6.58323e-15
Rfloat0 net_94_30 0 1e15
.ends lna
