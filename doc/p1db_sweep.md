<!-- made by make p1db-sweep (scripts/p1db_sweep.py) from runs at commit a6c48e2 with a clean tree, on the extracted core with the schematic bias block and IF followers -->
# Input P1dB sweep

The conversion-gain bench ran on the extracted core with the schematic bias block and IF followers at the corners tt, ss_hot, ss_cold and ff_cold, with `scripts/sim --extracted conv CORNER prf_dbm=LEVEL`. The RF tone's available power from the 50 ohm source was -45 and -40 dBm and then -35 to -20 dBm in 1 dB steps, 72 runs in all. The runs were made at commit a6c48e2 with a clean tree. The gain of every run is in `p1db_sweep.csv` beside this page.

The input P1dB is the available power at which the gain has fallen 1 dB below the small-signal gain, the gain at -45 dBm. It is interpolated linearly between the two neighbouring levels that straddle it. The model's P1dB is `figures.ip1db_dbm` of `build/signoff/frontend/spec/model/CORNER/model.json` from the last sign-off run, as found when this page was written.

## Results

| corner | small-signal gain | transistor P1dB | model P1dB |
|---|---|---|---|
| tt | 20.41 dB | -27.49 dBm | -30.29 dBm |
| ss_hot | 19.53 dB | -29.34 dBm | -33.94 dBm |
| ss_cold | 17.07 dB | -24.25 dBm | -27.01 dBm |
| ff_cold | 20.60 dB | -26.87 dBm | -27.31 dBm |

![conversion gain against available input power](p1db_sweep.png)

The transistor curves are solid, with a cross at the input P1dB, and the model curves are dashed.

## Failed runs

None of the 72 runs failed.
