Crossing corners
================

The specification's ranges allow corners beyond the four of the sign-off.
Every bench but the offset and pins runs was run once at each of them,
outside CI, with ``scripts/sim --extracted BENCH CORNER`` on the merged
netlists of all four drawn blocks (core, bias block, IF followers and
decoupling) with the schematic inductors and pads, at commit ab96dd2. No
block stopped working and no row of the specification or of the hold was
missed. The IF common mode with the LO running, a stretch row of the
project's own, falls to 0.281 V at ss_hot_bcs against its 0.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - K
     - Settling (us)
     - After en (us)
     - Supply (mA)
     - Power (mW)
     - IF common mode (V)
     - Hold overshoot (%)
     - Hold time constant (ns)
   * - ss_hot_bcs
     - ss, 1.08 V, 85 C, bcs
     - 20.28
     - 2.01
     - -13.56
     - 3.36
     - 0.37
     - 0.77
     - 6.91
     - 7.74
     - 0.281
     - 2.72
     - 6.6
   * - ff_hot_low
     - ff, 1.08 V, 85 C, typical
     - 20.94
     - 1.94
     - -21.62
     - 3.23
     - 0.32
     - 0.76
     - 6.68
     - 7.49
     - 0.374
     - 5.20
     - 7.1
   * - ff_hot_wcs
     - ff, 1.08 V, 85 C, wcs
     - 20.44
     - 1.96
     - -17.80
     - 3.22
     - 0.48
     - 0.90
     - 5.96
     - 6.71
     - 0.391
     - 6.84
     - 7.6
   * - sf
     - sf, 1.20 V, 27 C, typical
     - 19.92
     - 1.72
     - -21.11
     - 3.40
     - 0.52
     - 0.75
     - 5.00
     - 6.27
     - 0.476
     - 5.05
     - 7.1
   * - fs
     - fs, 1.20 V, 27 C, typical
     - 19.86
     - 1.72
     - -22.07
     - 3.37
     - 0.44
     - 0.82
     - 5.15
     - 6.47
     - 0.518
     - 5.80
     - 7.2

The gain, NF, S11, power and IF common mode are at ib = 10, K is the least
over the four codes, and the supply current is taken 2 us after the supply
reaches 1.08 V. The hold's figures are those of the cmloop bench. ss_hot_bcs
is the case of the largest load drop in the Gilbert cell. The constant-gm
reference raises every current as the rppd sheet resistance falls, so the
drop across the mixer loads grows, the mix nodes sit lowest and the
followers' sinks have the least headroom. Its S11 is also the worst of the
crossings. At ss_hot_bcs the chain also compresses most: the headroom bench
reads 18.75 dB at -28 dBm at the same commit, 1.53 dB under its small-signal
gain, so there the input P1dB lies below the stretch row's -28 dBm
(``doc/large_signal.rst``). The highest gain of the crossings is 20.94 dB at
ff_hot_low, against 23.95 dB before the large-signal path. The filters' 2 pF
behind 420 ohm on each mix node keep the hold's overshoot at the crossings
at 6.8 % at most, against the row's 20 %.

Against the run with the schematic bias block, followers and decoupling and
their estimated wire loads, at commits 6c2534b and 680c7cb, the gains are
0.05 to 0.09 dB lower, the settling after en 0.04 to 0.09 us longer, and the
IF common mode 2 to 3 mV higher at every crossing.
