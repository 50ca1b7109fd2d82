<!-- made by make p1db-sweep (scripts/p1db_sweep.py) from runs at commit 74658a6 with a clean tree, on the extracted core, bias block, IF followers and decoupling -->
# Input P1dB sweep

The conversion-gain bench ran on the extracted core, bias block, IF followers and decoupling at the corners tt, ss_hot, ss_cold and ff_cold, with `scripts/sim --extracted conv CORNER prf_dbm=LEVEL`. The RF tone's available power from the 50 ohm source was -45 and -40 dBm and then -35 to -15 dBm in 1 dB steps, 92 runs in all. The runs were made at commit 74658a6 with a clean tree. The gain of every run is in `p1db_sweep.csv` beside this page, and its IF amplitude in the table under IF amplitude.

The input P1dB is the available power at which the gain has fallen 1 dB below the small-signal gain, the gain at -45 dBm. It is interpolated linearly between the two neighbouring levels that straddle it. The model's P1dB is `figures.ip1db_dbm` of `build/signoff/frontend/spec/model/CORNER/model.json` from the last sign-off run, as found when this page was written.

The IF output rises up to -15 dBm when the differential IF tone amplitude of each run (`if_amplitude_mv` of the conv measurement) is at least the one at the level below it. A fall is named at the higher of the two levels and given in dB. A failed run leaves the levels either side of it compared with each other.

## Results

| corner | small-signal gain | transistor P1dB | model P1dB | transistors minus model | IF rising up to -15 dBm |
|---|---|---|---|---|---|
| tt | 19.74 dB | -24.41 dBm | -24.28 dBm | -0.13 dB | yes |
| ss_hot | 20.10 dB | -26.18 dBm | -25.83 dBm | -0.35 dB | yes |
| ss_cold | 17.13 dB | -24.43 dBm | -24.34 dBm | -0.09 dB | yes |
| ff_cold | 18.94 dB | -23.98 dBm | -23.97 dBm | -0.02 dB | yes |

![conversion gain and IF amplitude against available input power](p1db_sweep.png)

The transistor curves are solid, with a cross at the input P1dB and a triangle at the IF amplitude's first fall, and the model curves are dashed.

## IF amplitude

Differential IF tone amplitude in mV, failed where the run failed.

| available power | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -45 dBm | 59.5 | 59.4 | 43.1 | 56.1 |
| -40 dBm | 106.1 | 105.5 | 76.7 | 100.0 |
| -35 dBm | 191.3 | 186.7 | 137.8 | 181.4 |
| -34 dBm | 216.1 | 209.2 | 155.4 | 205.7 |
| -33 dBm | 244.3 | 234.3 | 175.8 | 233.8 |
| -32 dBm | 276.5 | 262.5 | 199.3 | 265.9 |
| -31 dBm | 313.5 | 293.7 | 226.7 | 302.9 |
| -30 dBm | 355.7 | 328.1 | 258.2 | 345.5 |
| -29 dBm | 402.3 | 364.8 | 292.7 | 393.4 |
| -28 dBm | 450.8 | 402.4 | 327.4 | 443.0 |
| -27 dBm | 495.8 | 438.3 | 358.6 | 487.7 |
| -26 dBm | 532.5 | 470.0 | 384.0 | 522.8 |
| -25 dBm | 560.2 | 495.8 | 403.7 | 548.5 |
| -24 dBm | 580.5 | 515.9 | 418.9 | 567.0 |
| -23 dBm | 595.1 | 531.1 | 430.7 | 580.3 |
| -22 dBm | 605.5 | 542.4 | 440.2 | 589.8 |
| -21 dBm | 612.9 | 550.6 | 448.3 | 596.4 |
| -20 dBm | 618.0 | 556.6 | 455.2 | 601.0 |
| -19 dBm | 621.4 | 560.8 | 461.1 | 604.1 |
| -18 dBm | 623.7 | 563.8 | 466.1 | 606.1 |
| -17 dBm | 625.1 | 565.9 | 470.2 | 607.3 |
| -16 dBm | 626.0 | 567.3 | 473.4 | 608.0 |
| -15 dBm | 626.5 | 568.3 | 476.1 | 608.2 |

## Failed runs

None of the 92 runs failed.
