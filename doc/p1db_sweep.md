<!-- made by make p1db-sweep (scripts/p1db_sweep.py) from runs at commit 6c2534b with a clean tree, on the extracted core with the schematic bias block and IF followers -->
# Input P1dB sweep

The conversion-gain bench ran on the extracted core with the schematic bias block and IF followers at the corners tt, ss_hot, ss_cold and ff_cold, with `scripts/sim --extracted conv CORNER prf_dbm=LEVEL`. The RF tone's available power from the 50 ohm source was -45 and -40 dBm and then -35 to -15 dBm in 1 dB steps, 92 runs in all. The runs were made at commit 6c2534b with a clean tree. The gain of every run is in `p1db_sweep.csv` beside this page, and its IF amplitude in the table under IF amplitude.

The input P1dB is the available power at which the gain has fallen 1 dB below the small-signal gain, the gain at -45 dBm. It is interpolated linearly between the two neighbouring levels that straddle it. The model's P1dB is `figures.ip1db_dbm` of `build/signoff/frontend/spec/model/CORNER/model.json` from the last sign-off run, as found when this page was written.

The IF output rises up to -15 dBm when the differential IF tone amplitude of each run (`if_amplitude_mv` of the conv measurement) is at least the one at the level below it. A fall is named at the higher of the two levels and given in dB. A failed run leaves the levels either side of it compared with each other.

## Results

| corner | small-signal gain | transistor P1dB | model P1dB | transistors minus model | IF rising up to -15 dBm |
|---|---|---|---|---|---|
| tt | 19.87 dB | -24.93 dBm | -24.91 dBm | -0.02 dB | no, first falls at -18 dBm, largest fall 0.01 dB at -15 dBm |
| ss_hot | 20.24 dB | -26.61 dBm | -26.48 dBm | -0.12 dB | yes |
| ss_cold | 17.33 dB | -24.99 dBm | -24.96 dBm | -0.03 dB | yes |
| ff_cold | 19.05 dB | -24.74 dBm | -24.78 dBm | 0.04 dB | no, first falls at -20 dBm, largest fall 0.03 dB at -15 dBm |

![conversion gain and IF amplitude against available input power](p1db_sweep.png)

The transistor curves are solid, with a cross at the input P1dB and a triangle at the IF amplitude's first fall, and the model curves are dashed.

## IF amplitude

Differential IF tone amplitude in mV, failed where the run failed.

| available power | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -45 dBm | 60.4 | 60.4 | 44.1 | 56.8 |
| -40 dBm | 107.6 | 107.1 | 78.4 | 101.2 |
| -35 dBm | 193.5 | 189.2 | 140.6 | 182.9 |
| -34 dBm | 218.3 | 211.8 | 158.4 | 207.2 |
| -33 dBm | 246.4 | 237.1 | 179.0 | 235.0 |
| -32 dBm | 278.5 | 265.2 | 202.7 | 266.5 |
| -31 dBm | 315.0 | 296.3 | 230.2 | 302.7 |
| -30 dBm | 356.3 | 330.2 | 261.4 | 343.9 |
| -29 dBm | 401.5 | 366.2 | 295.3 | 389.4 |
| -28 dBm | 447.7 | 402.7 | 328.6 | 435.5 |
| -27 dBm | 489.4 | 437.2 | 357.4 | 475.2 |
| -26 dBm | 522.2 | 467.3 | 379.4 | 504.2 |
| -25 dBm | 545.7 | 491.5 | 394.8 | 523.2 |
| -24 dBm | 561.6 | 510.1 | 404.9 | 534.8 |
| -23 dBm | 572.0 | 523.9 | 411.3 | 541.2 |
| -22 dBm | 578.5 | 533.9 | 415.4 | 544.3 |
| -21 dBm | 582.4 | 541.0 | 418.2 | 545.1 |
| -20 dBm | 584.3 | 546.0 | 420.3 | 544.5 |
| -19 dBm | 585.0 | 549.3 | 422.0 | 543.1 |
| -18 dBm | 585.0 | 551.6 | 423.4 | 541.3 |
| -17 dBm | 584.6 | 553.0 | 424.6 | 539.2 |
| -16 dBm | 583.8 | 553.9 | 425.6 | 537.1 |
| -15 dBm | 582.8 | 554.4 | 426.3 | 535.0 |

## Failed runs

None of the 92 runs failed.
