* if output followers
.subckt ifbuf mix_p mix_n if_p if_n iref_if vdd_if vss

* sink bias
xmd iref_if iref_if vss vss sg13_lv_nmos w=6u l=0.5u ng=2 $ 20 uA, one eleventh of a sink

* rf filter
* A strong tone leaves up to 100 mV of rf and lo products on each mix node.
* A follower tracks their peaks and not their troughs, so it rectifies them
* and its if output fell above -18 dBm. The filter takes them off the gates.
xrf_p mix_p gate_p vss rppd w=2u l=3u $ 420 ohm, 170 MHz with xcf_p, little noise behind the mixer gain
xrf_n mix_n gate_n vss rppd w=2u l=3u $ same as xrf_p
xcf_p gate_p vss cap_cmim w=36.5u l=36.5u $ 2 pF, 14 times less rf at the gate
xcf_n gate_n vss cap_cmim w=36.5u l=36.5u $ same as xcf_p

* followers
xmf_p vdd_if gate_p if_p vss sg13_lv_nmos w=80u l=0.26u ng=8 $ 0.3 mA near gm/Id 17, the longer gate has the lower threshold
xmf_n vdd_if gate_n if_n vss sg13_lv_nmos w=80u l=0.26u ng=8 $ same as xmf_p

* sinks
xms_p if_p iref_if vss vss sg13_lv_nmos w=66u l=0.5u ng=22 $ 250 uA, the 10 kohm load adds 50 uA, Vdsat 0.15 V hot
xms_n if_n iref_if vss vss sg13_lv_nmos w=66u l=0.5u ng=22 $ same as xms_p

.ends ifbuf
