# Operating point at tt

Written by scripts/op_table.py (make op-table) from an operating point of benches/op.sp at tt, 1.2 V, 27 C, ib = 10, schematic, with the RF and LO sources at 0 V behind 50 ohm. Cjd and Cjs are the junction capacitances that the kit computes from the junction areas and perimeters.

| device | Id (uA) | Vgs (V) | Vds (V) | Vdsat (V) | gm/Id (1/V) | Cjd (fF) | Cjs (fF) |
|---|---|---|---|---|---|---|---|
| xcore.xlna.xm1 | 2270 | 0.534 | 0.601 | 0.169 | 11.6 | 28.6 | 34.8 |
| xcore.xlna.xm2 | 2270 | 0.591 | 0.578 | 0.169 | 11.2 | 25.5 | 28.6 |
| xcore.xgilbert.xmgm_rf | 885.2 | 0.453 | 0.266 | 0.146 | 16.7 | 36.6 | 48.7 |
| xcore.xgilbert.xmgm_ref | 885.2 | 0.453 | 0.266 | 0.146 | 16.7 | 36.6 | 48.7 |
| xcore.xgilbert.xmq_a1 | 442.6 | 0.480 | 0.663 | 0.140 | 15.5 | 13.5 | 19.1 |
| xcore.xgilbert.xmq_a2 | 442.6 | 0.480 | 0.663 | 0.140 | 15.5 | 13.5 | 19.1 |
| xcore.xgilbert.xmq_b1 | 442.6 | 0.480 | 0.663 | 0.140 | 15.5 | 13.5 | 19.1 |
| xcore.xgilbert.xmq_b2 | 442.6 | 0.480 | 0.663 | 0.140 | 15.5 | 13.5 | 19.1 |
| xcore.xmirrors.xmlna | 160.3 | 0.541 | 0.541 | 0.173 | 11.5 | 3.31 | 3.98 |
| xcore.xmirrors.xmgd | 115.9 | 0.453 | 0.303 | 0.146 | 16.5 | 8.12 | 9.13 |
| xcore.xmirrors.xmqd | 115.9 | 0.443 | 0.150 | 0.131 | 22.6 | 18.9 | 22.8 |
| xcore.xmirrors.xmsink | 5.41 | 0.453 | 0.724 | 0.134 | 17.9 | 0.551 | 0.691 |
| xcore.xmirrors.xmpd | 5.41 | 0.476 | 0.476 | 0.156 | 13 | 1.23 | 1.47 |
| xcore.xmirrors.xmpo | 21.56 | 0.476 | 0.454 | 0.156 | 13 | 2.67 | 4.54 |
| xcore.xmirrors.xmlo | 19.88 | 0.492 | 0.746 | 0.144 | 14.2 | 0.912 | 1.15 |
| xperiphery.xbias.xenable_pmos | 4.528e-05 | 0.000 | 1.200 | 0.127 | off | 0.276 | 0.385 |
| xperiphery.xbias.xenable_nmos | 0.0001419 | 1.200 | 0.000 | 0.498 | off | 0.216 | 0.216 |
| xperiphery.xbias.xib1_pmos | 4.528e-05 | 0.000 | 1.200 | 0.127 | off | 0.276 | 0.385 |
| xperiphery.xbias.xib1_nmos | 5.33e-05 | 1.200 | 0.000 | 0.498 | off | 0.216 | 0.216 |
| xperiphery.xbias.xib0_pmos | 1.881e-05 | 1.200 | 0.000 | 0.604 | off | 0.385 | 0.385 |
| xperiphery.xbias.xib0_nmos | 1.028e-05 | 0.000 | 1.200 | 0.125 | off | 0.157 | 0.216 |
| xperiphery.xbias.xmirror_diode | 9.919 | 0.510 | 0.510 | 0.178 | 10.6 | 1.33 | 2.31 |
| xperiphery.xbias.xmirror_feed | 10.12 | 0.510 | 0.818 | 0.178 | 10.5 | 1.23 | 2.31 |
| xperiphery.xbias.xreference_diode | 10.12 | 0.382 | 0.382 | 0.182 | 10.5 | 1.46 | 1.68 |
| xperiphery.xbias.xreference_wide | 9.92 | 0.296 | 0.179 | 0.135 | 17.3 | 3.37 | 5.04 |
| xperiphery.xbias.xcascode | 9.92 | 0.314 | 0.425 | 0.123 | 20.2 | 2.56 | 2.87 |
| xperiphery.xbias.xcascode_feed | 5.002 | 0.510 | 0.621 | 0.178 | 10.6 | 0.646 | 1.49 |
| xperiphery.xbias.xcascode_diode | 5.002 | 0.579 | 0.579 | 0.299 | 5.61 | 0.178 | 0.216 |
| xperiphery.xbias.xkick | 8.062e-10 | 0.357 | 0.308 | 0.110 | off | 0.65 | 0.704 |
| xperiphery.xbias.xkick_pullup | 0.2879 | 1.200 | 1.175 | 0.664 | 2.2 | 0.058 | 0.0766 |
| xperiphery.xbias.xkick_clear | 1.595e-06 | 0.000 | 0.025 | 0.125 | off | 0.213 | 0.216 |
| xperiphery.xbias.xkick_sense | 0.2878 | 0.382 | 0.025 | 0.176 | 7.77 | 0.213 | 0.216 |
| xperiphery.xbias.xhold_mirror | 2.391e-05 | 0.000 | 0.510 | 0.127 | off | 0.321 | 0.385 |
| xperiphery.xbias.xhold_reference | 1.157e-05 | 0.000 | 0.382 | 0.125 | off | 0.36 | 0.414 |
| xperiphery.xbias.xhold_cascode | 6.341e-06 | 0.000 | 0.579 | 0.125 | off | 0.178 | 0.216 |
| xperiphery.xbias.xout_mix | 115.9 | 0.510 | 0.747 | 0.178 | 10.5 | 14.4 | 19.4 |
| xperiphery.xbias.xout_if | 20.26 | 0.510 | 0.836 | 0.178 | 10.5 | 2.45 | 3.93 |
| xperiphery.xbias.xout_lna | 80.15 | 0.510 | 0.643 | 0.178 | 10.6 | 10.3 | 13.7 |
| xperiphery.xbias.xout_lna0 | 6.54e-05 | 0.000 | 0.643 | 0.103 | off | 5.14 | 7.18 |
| xperiphery.xbias.xout_lna1 | 80.15 | 0.510 | 0.643 | 0.178 | 10.6 | 10.3 | 13.7 |
| xperiphery.xbias.xpass0_nmos | 2.306e-15 | 0.690 | 0.510 | 0.125 | off | 0.157 | 0.174 |
| xperiphery.xbias.xpass0_pmos | 1.391e-05 | 0.000 | 0.510 | 0.130 | off | 0.171 | 0.203 |
| xperiphery.xbias.xpark0 | 2.632e-05 | 1.200 | 0.000 | 0.600 | off | 0.203 | 0.203 |
| xperiphery.xbias.xpass1_nmos | 1.002e-05 | 0.510 | 0.000 | 0.130 | off | 0.174 | 0.174 |
| xperiphery.xbias.xpass1_pmos | 8e-05 | 0.690 | 0.000 | 0.212 | off | 0.171 | 0.171 |
| xperiphery.xbias.xpark1 | 1.391e-05 | 0.000 | 0.510 | 0.130 | off | 0.171 | 0.203 |
| xperiphery.xifbuf.xmd | 20.26 | 0.364 | 0.364 | 0.144 | 14.7 | 1.17 | 2.41 |
| xperiphery.xifbuf.xmf_p | 300.2 | 0.403 | 0.673 | 0.130 | 16.5 | 12.9 | 17.7 |
| xperiphery.xifbuf.xmf_n | 300.2 | 0.403 | 0.673 | 0.130 | 16.5 | 12.9 | 17.7 |
| xperiphery.xifbuf.xms_p | 247.6 | 0.364 | 0.527 | 0.144 | 14.2 | 12.3 | 15.8 |
| xperiphery.xifbuf.xms_n | 247.6 | 0.364 | 0.527 | 0.144 | 14.2 | 12.3 | 15.8 |
| xperiphery.xdecouple_lna.xbypass | 0 | 1.200 | 0.000 | 0.751 | off | 300 | 302 |
| xperiphery.xdecouple_lna.xdamped | 0 | 1.200 | 0.000 | 0.751 | off | 300 | 302 |
| xperiphery.xdecouple_mix.xbypass | 0 | 1.200 | 0.000 | 0.751 | off | 300 | 302 |
| xperiphery.xdecouple_mix.xdamped | 0 | 1.200 | 0.000 | 0.751 | off | 300 | 302 |
