* inductively degenerated cascode lna

.subckt lna rf_in ls lna_out vb_lna vdd_lna vss

* input
xcblk gate rf_in cap_cmim w=38.2u l=38.2u $ 2.2 pF dc block, centres the match with an 11 nH lg, keeps the gate bias time constant under 70 ns
xrbias vb_lna gate vss rhigh w=0.5u l=8u $ 26 kohm, at least 22 kohm at every corner, 0.03 dB of nf

* The gate-source MIM adds to Cgs, so that Re(Zin) = gm*Ls/(Cgs+Cex) comes
* to 50 ohm at 2.3 mA with Ls near 1.55 nH. The kit's rf device adds about
* 40 ohm of gate resistance behind Cgs, which Cex partly bypasses.
xcex gate ls cap_cmim w=10u l=10u $ 0.15 pF, near the Cgs of xm1

* amplifier
* rfmode=1 selects the kit's rf transistor model, the only one with gate
* and substrate resistance. Their noise adds about 1 dB to the nf that the
* default model shows. Draw both devices with the rf transistor cell.
xm1 mid gate ls vss sg13_lv_nmos w=150u l=0.13u ng=15 rfmode=1 $ 2.3 mA at gm/Id 11, 10 um fingers so that one finger is the 1:15 replica
xm2 lna_out vdd_lna mid vss sg13_lv_nmos w=150u l=0.13u ng=15 rfmode=1 $ same fingers as xm1, leaves xm1 0.25 V above vdsat at 1.08 V
xccas vdd_lna vss cap_cmim w=51.5u l=51.5u $ 4 pF, rf ground at the cascode gate and the return of ld

* load
* The MIM tunes the load with Ld near 3.9 nH, and the rppd across it sets
* the gain and spreads the tuned band to about 0.4 GHz, so that the mixer's
* input capacitance and the MIM corners do not detune it.
xcout lna_out vss cap_cmim w=21.6u l=21.6u $ 0.7 pF, resonates at 2.44 GHz with ld, xm2 and the gm input
xrdamp lna_out vdd_lna vss rppd w=2u l=5u $ 650 ohm, lna gain near 14 dB at tt, so that the gm pair sees 0.2 V at -28 dBm

.ends lna
