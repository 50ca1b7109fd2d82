# Operating point at tt

Written by scripts/op_table.py (make op-table) from an operating point of benches/op.sp at tt, 1.2 V, 27 C, ib = 10, schematic, with the RF and LO sources at 0 V behind 50 ohm. Cjd and Cjs are the junction capacitances that the kit computes from the junction areas and perimeters.

| device | Id (uA) | Vgs (V) | Vds (V) | Vdsat (V) | gm/Id (1/V) | Cjd (fF) | Cjs (fF) |
|---|---|---|---|---|---|---|---|
| xcore.xlna.xm1 | 2282 | 0.563 | 0.573 | 0.172 | 11.3 | 27.6 | 34.5 |
| xcore.xlna.xm2 | 2282 | 0.619 | 0.606 | 0.170 | 10.8 | 24.4 | 28.5 |
| xcore.xgilbert.xmgm_rf | 846.7 | 0.493 | 0.238 | 0.146 | 16.4 | 37.3 | 42.4 |
| xcore.xgilbert.xmgm_ref | 846.7 | 0.493 | 0.238 | 0.146 | 16.4 | 37.3 | 42.4 |
| xcore.xgilbert.xmq_a1 | 423.4 | 0.507 | 0.704 | 0.140 | 15.1 | 13.7 | 17.1 |
| xcore.xgilbert.xmq_a2 | 423.4 | 0.507 | 0.704 | 0.140 | 15.1 | 13.7 | 17.1 |
| xcore.xgilbert.xmq_b1 | 423.4 | 0.507 | 0.704 | 0.140 | 15.1 | 13.7 | 17.1 |
| xcore.xgilbert.xmq_b2 | 423.4 | 0.507 | 0.704 | 0.140 | 15.1 | 13.7 | 17.1 |
| xcore.xmirrors.xmlna | 50.03 | 0.571 | 0.571 | 0.175 | 11 | 0.996 | 1.21 |
| xcore.xmirrors.xmgd | 40.24 | 0.493 | 0.301 | 0.146 | 16 | 1.59 | 3.2 |
| xcore.xmirrors.xmqd | 40.24 | 0.443 | 0.192 | 0.131 | 22.5 | 6.35 | 9.38 |
| xcore.xmirrors.xmsink | 5.317 | 0.493 | 0.728 | 0.142 | 15 | 0.33 | 0.414 |
| xcore.xmirrors.xmpd | 5.317 | 0.472 | 0.472 | 0.155 | 13.2 | 0.675 | 1.49 |
| xcore.xmirrors.xmpo | 21.21 | 0.472 | 0.456 | 0.155 | 13.2 | 2.71 | 3.93 |
| xcore.xmirrors.xmlo | 19.53 | 0.491 | 0.744 | 0.144 | 14.2 | 0.912 | 1.15 |
| xbias.xenable_pmos | 4.528e-05 | 0.000 | 1.200 | 0.127 | off | 0.276 | 0.385 |
| xbias.xenable_nmos | 0.0001419 | 1.200 | 0.000 | 0.498 | off | 0.216 | 0.216 |
| xbias.xib1_pmos | 4.528e-05 | 0.000 | 1.200 | 0.127 | off | 0.276 | 0.385 |
| xbias.xib1_nmos | 5.33e-05 | 1.200 | 0.000 | 0.498 | off | 0.216 | 0.216 |
| xbias.xib0_pmos | 1.881e-05 | 1.200 | 0.000 | 0.604 | off | 0.385 | 0.385 |
| xbias.xib0_nmos | 1.028e-05 | 0.000 | 1.200 | 0.125 | off | 0.157 | 0.216 |
| xbias.xmirror_diode | 9.92 | 0.510 | 0.510 | 0.178 | 10.6 | 1.33 | 2.31 |
| xbias.xmirror_feed | 10.12 | 0.510 | 0.818 | 0.178 | 10.5 | 1.23 | 2.31 |
| xbias.xreference_diode | 10.12 | 0.382 | 0.382 | 0.182 | 10.5 | 1.46 | 1.68 |
| xbias.xreference_wide | 9.92 | 0.296 | 0.179 | 0.135 | 17.3 | 3.37 | 5.04 |
| xbias.xcascode | 9.92 | 0.314 | 0.425 | 0.123 | 20.2 | 2.56 | 2.87 |
| xbias.xcascode_feed | 5.002 | 0.510 | 0.621 | 0.178 | 10.6 | 0.646 | 1.49 |
| xbias.xcascode_diode | 5.002 | 0.579 | 0.579 | 0.299 | 5.61 | 0.178 | 0.216 |
| xbias.xkick | 8.06e-10 | 0.357 | 0.308 | 0.110 | off | 0.65 | 0.704 |
| xbias.xkick_pullup | 0.2879 | 1.200 | 1.175 | 0.664 | 2.2 | 0.058 | 0.0766 |
| xbias.xkick_clear | 1.595e-06 | 0.000 | 0.025 | 0.125 | off | 0.213 | 0.216 |
| xbias.xkick_sense | 0.2878 | 0.382 | 0.025 | 0.176 | 7.77 | 0.213 | 0.216 |
| xbias.xhold_mirror | 2.391e-05 | 0.000 | 0.510 | 0.127 | off | 0.321 | 0.385 |
| xbias.xhold_reference | 1.157e-05 | 0.000 | 0.382 | 0.125 | off | 0.36 | 0.414 |
| xbias.xhold_cascode | 6.341e-06 | 0.000 | 0.579 | 0.125 | off | 0.178 | 0.216 |
| xbias.xout_mix | 40.24 | 0.510 | 0.707 | 0.178 | 10.5 | 5.05 | 7.18 |
| xbias.xout_if | 20.26 | 0.510 | 0.836 | 0.178 | 10.5 | 2.45 | 3.93 |
| xbias.xout_lna | 25.02 | 0.510 | 0.624 | 0.178 | 10.6 | 3.23 | 4.74 |
| xbias.xout_lna0 | 2.043e-05 | 0.000 | 0.624 | 0.103 | off | 1.89 | 2.37 |
| xbias.xout_lna1 | 25.02 | 0.510 | 0.624 | 0.178 | 10.6 | 3.23 | 4.74 |
| xbias.xpass0_nmos | 2.306e-15 | 0.690 | 0.510 | 0.125 | off | 0.157 | 0.174 |
| xbias.xpass0_pmos | 1.391e-05 | 0.000 | 0.510 | 0.130 | off | 0.171 | 0.203 |
| xbias.xpark0 | 2.047e-05 | 1.200 | 0.000 | 0.600 | off | 0.203 | 0.203 |
| xbias.xpass1_nmos | 4.185e-06 | 0.510 | 0.000 | 0.130 | off | 0.174 | 0.174 |
| xbias.xpass1_pmos | 3.34e-05 | 0.690 | 0.000 | 0.212 | off | 0.171 | 0.171 |
| xbias.xpark1 | 1.391e-05 | 0.000 | 0.510 | 0.130 | off | 0.171 | 0.203 |
| xifbuf.xmd | 20.26 | 0.364 | 0.364 | 0.144 | 14.7 | 1.17 | 2.41 |
| xifbuf.xmf_p | 302.7 | 0.405 | 0.663 | 0.130 | 16.4 | 12.9 | 17.7 |
| xifbuf.xmf_n | 302.7 | 0.405 | 0.663 | 0.130 | 16.4 | 12.9 | 17.7 |
| xifbuf.xms_p | 249 | 0.364 | 0.537 | 0.144 | 14.2 | 12.3 | 15.8 |
| xifbuf.xms_n | 249 | 0.364 | 0.537 | 0.144 | 14.2 | 12.3 | 15.8 |
