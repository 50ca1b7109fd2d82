<!-- made by make p1db-sweep (scripts/p1db_sweep.py) from runs at commit 6296afc with a clean tree, on the extracted core with the schematic bias block and IF followers -->
# Input P1dB sweep

The conversion-gain bench ran on the extracted core with the schematic bias block and IF followers at the corners tt and ss_hot, with `scripts/sim --extracted conv CORNER prf_dbm=LEVEL`. The RF tone's available power from the 50 ohm source was -45 and -40 dBm and then -35 to -20 dBm in 1 dB steps, 36 runs in all. The runs were made at commit 6296afc with a clean tree. The gain of every run is in `p1db_sweep.csv` beside this page.

The input P1dB is the available power at which the gain has fallen 1 dB below the small-signal gain, the gain at -45 dBm. It is interpolated linearly between the two neighbouring levels that straddle it. The model's P1dB is `figures.ip1db_dbm` of `build/signoff/frontend/spec/model/CORNER/model.json` from the last sign-off run, as found when this page was written.

## Results

| corner | small-signal gain | transistor P1dB | model P1dB |
|---|---|---|---|
| tt | 22.83 dB | -30.92 dBm | -35.25 dBm |
| ss_hot | 22.70 dB | -33.14 dBm | -39.32 dBm |

![conversion gain against available input power](p1db_sweep.png)

The transistor curves are solid, with a cross at the input P1dB, and the model curves are dashed.

## Failed runs

None of the 36 runs failed.
