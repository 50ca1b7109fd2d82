<!-- made by make p1db-sweep (scripts/p1db_sweep.py) from runs at commit 04996d0 with a clean tree, on the extracted core with the schematic bias block and IF followers -->
# Input P1dB sweep

The conversion-gain bench ran on the extracted core with the schematic bias block and IF followers at the corners tt, ss_hot, ss_cold and ff_cold, with `scripts/sim --extracted conv CORNER prf_dbm=LEVEL`. The RF tone's available power from the 50 ohm source was -45 and -40 dBm and then -35 to -15 dBm in 1 dB steps, 92 runs in all. The runs were made at commit 04996d0 with a clean tree. The gain of every run is in `p1db_sweep.csv` beside this page, and its IF amplitude in the table under IF amplitude.

The input P1dB is the available power at which the gain has fallen 1 dB below the small-signal gain, the gain at -45 dBm. It is interpolated linearly between the two neighbouring levels that straddle it. The model's P1dB is `figures.ip1db_dbm` of `build/signoff/frontend/spec/model/CORNER/model.json` from the last sign-off run, as found when this page was written.

The IF output rises up to -15 dBm when the differential IF tone amplitude of each run (`if_amplitude_mv` of the conv measurement) is at least the one at the level below it. A fall is named at the higher of the two levels and given in dB. A failed run leaves the levels either side of it compared with each other.

## Results

| corner | small-signal gain | transistor P1dB | model P1dB | transistors minus model | IF rising up to -15 dBm |
|---|---|---|---|---|---|
| tt | 19.83 dB | -24.47 dBm | -24.33 dBm | -0.14 dB | yes |
| ss_hot | 20.17 dB | -26.32 dBm | -25.94 dBm | -0.38 dB | yes |
| ss_cold | 17.26 dB | -24.48 dBm | -24.38 dBm | -0.09 dB | yes |
| ff_cold | 19.03 dB | -24.03 dBm | -23.99 dBm | -0.04 dB | yes |

![conversion gain and IF amplitude against available input power](p1db_sweep.png)

The transistor curves are solid, with a cross at the input P1dB and a triangle at the IF amplitude's first fall, and the model curves are dashed.

## IF amplitude

Differential IF tone amplitude in mV, failed where the run failed.

| available power | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -45 dBm | 60.1 | 59.9 | 43.8 | 56.7 |
| -40 dBm | 107.1 | 106.3 | 77.8 | 101.0 |
| -35 dBm | 193.1 | 188.0 | 139.8 | 183.2 |
| -34 dBm | 218.0 | 210.7 | 157.6 | 207.7 |
| -33 dBm | 246.4 | 235.9 | 178.2 | 235.9 |
| -32 dBm | 278.9 | 264.2 | 202.1 | 268.2 |
| -31 dBm | 316.1 | 295.5 | 229.9 | 305.5 |
| -30 dBm | 358.4 | 329.8 | 261.7 | 348.4 |
| -29 dBm | 405.2 | 366.4 | 296.6 | 396.4 |
| -28 dBm | 453.8 | 403.7 | 331.6 | 446.2 |
| -27 dBm | 498.8 | 439.3 | 362.8 | 491.0 |
| -26 dBm | 535.4 | 470.6 | 388.3 | 526.0 |
| -25 dBm | 563.1 | 496.1 | 407.9 | 551.8 |
| -24 dBm | 583.3 | 516.0 | 423.0 | 570.3 |
| -23 dBm | 597.9 | 531.0 | 434.7 | 583.6 |
| -22 dBm | 608.3 | 542.2 | 444.1 | 593.0 |
| -21 dBm | 615.6 | 550.4 | 451.8 | 599.7 |
| -20 dBm | 620.7 | 556.3 | 458.5 | 604.3 |
| -19 dBm | 624.2 | 560.5 | 464.2 | 607.3 |
| -18 dBm | 626.4 | 563.4 | 469.0 | 609.3 |
| -17 dBm | 627.9 | 565.5 | 472.9 | 610.6 |
| -16 dBm | 628.8 | 566.9 | 476.0 | 611.3 |
| -15 dBm | 629.3 | 567.9 | 478.5 | 611.6 |

## Failed runs

None of the 92 runs failed.
