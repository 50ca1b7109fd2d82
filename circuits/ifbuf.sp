* if output followers
.subckt ifbuf mix_p mix_n if_p if_n iref_if vdd_if vss

* sink bias
xmd iref_if iref_if vss vss sg13_lv_nmos w=6u l=0.5u ng=2 $ 20 uA, one eleventh of a sink

* followers
xmf_p vdd_if mix_p if_p vss sg13_lv_nmos w=80u l=0.26u ng=8 $ 0.3 mA near gm/Id 17, the longer gate has the lower threshold
xmf_n vdd_if mix_n if_n vss sg13_lv_nmos w=80u l=0.26u ng=8 $ same as xmf_p

* sinks
xms_p if_p iref_if vss vss sg13_lv_nmos w=66u l=0.5u ng=22 $ 250 uA, the 10 kohm load adds 50 uA, Vdsat 0.15 V hot
xms_n if_n iref_if vss vss sg13_lv_nmos w=66u l=0.5u ng=22 $ same as xms_p

* wire loads
* Estimates at 0.1 fF/um until the block is drawn, with the length each one
* assumes.
xwire_iref_if iref_if vss cparasitic c=6f $ 60 um of gate line to both sinks
xwire_if_p if_p vss cparasitic c=10f $ 100 um to the if pad
xwire_if_n if_n vss cparasitic c=10f $ 100 um to the if pad
.ends ifbuf
