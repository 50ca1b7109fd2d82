* core cell: lna, gilbert cell, mirrors and common-mode hold, drawn by layout/core.py
.include lna.sp
.include gilbert.sp
.include mirrors.sp
.include cmhold.sp

.subckt core rf_in ls lna_out lo_p lo_n mix_p mix_n iref_lna iref_mix vdd_lna vdd_mix vss
xlna rf_in ls lna_out vb_lna vdd_lna vss lna
xgilbert lna_out lo_p lo_n vb_gm lo_cm mix_p mix_n vdd_mix vss gilbert
xmirrors iref_lna iref_mix vb_lna vb_gm lo_cm vdd_mix vss mirrors
xcmhold mix_p mix_n vb_gm vdd_mix vss cmhold
.ends core
