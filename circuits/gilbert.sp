* gilbert mixer core
.subckt gilbert lna_out lo_p lo_n vb_gm lo_cm mix_p mix_n vdd_mix vss

* rf coupling and gm bias
xcin gate_rf lna_out cap_cmim w=51.6u l=51.6u $ 4 pF, fifteen times the 0.27 pF of the gm gate
xcref gate_ref vss cap_cmim w=36.5u l=36.5u $ 2 pF, ac ground of the reference gm gate
xrbias_rf vb_gm gate_rf vss rhigh w=0.5u l=7u $ 23 kohm, light load on the tank, 100 ns settling with xcin
xrbias_ref vb_gm gate_ref vss rhigh w=0.5u l=7u $ 23 kohm, same as the rf side

* transconductors
* The gm devices are 23 times the bias diode, not 25. The lo lifts their mean
* drain voltage about 40 mV above the replica, and the short channel turns
* that into the remaining 8 % of current, so each carries 1 mA with the lo on.
xmgm_rf gm_drain_a gate_rf vss vss sg13_lv_nmos w=184u l=0.13u ng=8 $ 1 mA at gm/Id 15.5
xmgm_ref gm_drain_b gate_ref vss vss sg13_lv_nmos w=184u l=0.13u ng=8 $ same as xmgm_rf

* switching quad
xmq_a1 mix_p lo_gate_p gm_drain_a vss sg13_lv_nmos w=80u l=0.13u ng=8 $ sharp switching at 0.28 V of lo, 10 um2 for the offset budget
xmq_a2 mix_n lo_gate_n gm_drain_a vss sg13_lv_nmos w=80u l=0.13u ng=8 $ same as xmq_a1
xmq_b1 mix_n lo_gate_p gm_drain_b vss sg13_lv_nmos w=80u l=0.13u ng=8 $ same as xmq_a1
xmq_b2 mix_p lo_gate_n gm_drain_b vss sg13_lv_nmos w=80u l=0.13u ng=8 $ same as xmq_a1

* lo coupling and common mode
xclo_p lo_gate_p lo_p cap_cmim w=36.5u l=36.5u $ 2 pF, 92 % of the lo reaches the gates
xclo_n lo_gate_n lo_n cap_cmim w=36.5u l=36.5u $ same as xclo_p
xrlo_p lo_cm lo_gate_p vss rhigh w=0.5u l=10u $ 33 kohm
xrlo_n lo_cm lo_gate_n vss rhigh w=0.5u l=10u $ 33 kohm
xclo_cm lo_cm vss cap_cmim w=25.8u l=25.8u $ 1 pF keeps residual lo off the replica

* loads
* Each load is a string of two rppd units beside a string of three, 1.2 units
* or 306 ohm. The constant-gm reference resistor is built from the same unit,
* so gm times the load holds over process, supply and temperature.
xrl_p1 vdd_mix load_p1 vss rppd w=2u l=1.7u $ 1.2 units give the chain 1.6 dB of margin over one unit
xrl_p2 load_p1 mix_p vss rppd w=2u l=1.7u
xrl_p3 vdd_mix load_p3 vss rppd w=2u l=1.7u
xrl_p4 load_p3 load_p4 vss rppd w=2u l=1.7u
xrl_p5 load_p4 mix_p vss rppd w=2u l=1.7u
xrl_n1 vdd_mix load_n1 vss rppd w=2u l=1.7u
xrl_n2 load_n1 mix_n vss rppd w=2u l=1.7u
xrl_n3 vdd_mix load_n3 vss rppd w=2u l=1.7u
xrl_n4 load_n3 load_n4 vss rppd w=2u l=1.7u
xrl_n5 load_n4 mix_n vss rppd w=2u l=1.7u

* if filter
* Without these caps the 4.9 GHz common-mode ripple of the quad drives the
* followers into slewing, which costs 2.5 dB of if gain.
xcif_p mix_p vss cap_cmim w=44.7u l=44.7u $ 3 pF, 170 MHz pole with the load, holds the followers' gain with a strong tone
xcif_n mix_n vss cap_cmim w=44.7u l=44.7u $ same as xcif_p
.ends gilbert
