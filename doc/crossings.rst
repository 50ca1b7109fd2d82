Crossing corners
================

The specification's ranges allow corners beyond the four of the sign-off.
Every bench but the offset and pins runs was run once at each of them,
outside CI, with ``scripts/sim --extracted BENCH CORNER`` on the merged
netlist of the drawn core with the common-mode hold, and the schematic bias
block, IF followers and pads, at commit 6c2534b. The RC filters before the
followers came after that run, so the conv, settle and cmloop benches were
run again at commit 680c7cb, which gave the gain, settling, supply, power,
IF common mode and hold columns. The NF, S11 and K columns are from
6c2534b, whose core and LNA are the same. No block stopped working and no
row of the specification or of the hold was missed. The IF common mode
with the LO running, a stretch row of the project's own, falls to 0.279 V at
ss_hot_bcs against its 0.3 V.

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
     - 20.34
     - 2.00
     - -13.51
     - 3.36
     - 0.32
     - 0.68
     - 6.95
     - 7.79
     - 0.279
     - 2.76
     - 6.6
   * - ff_hot_low
     - ff, 1.08 V, 85 C, typical
     - 20.99
     - 1.94
     - -21.52
     - 3.23
     - 0.34
     - 0.71
     - 6.71
     - 7.53
     - 0.371
     - 5.26
     - 7.1
   * - ff_hot_wcs
     - ff, 1.08 V, 85 C, wcs
     - 20.50
     - 1.95
     - -17.84
     - 3.22
     - 0.50
     - 0.86
     - 5.99
     - 6.74
     - 0.389
     - 6.90
     - 7.6
   * - sf
     - sf, 1.20 V, 27 C, typical
     - 20.01
     - 1.72
     - -20.99
     - 3.39
     - 0.53
     - 0.71
     - 5.04
     - 6.32
     - 0.473
     - 5.13
     - 7.1
   * - fs
     - fs, 1.20 V, 27 C, typical
     - 19.94
     - 1.71
     - -21.94
     - 3.36
     - 0.48
     - 0.77
     - 5.19
     - 6.51
     - 0.516
     - 5.88
     - 7.2

The gain, NF, S11, power and IF common mode are at ib = 10, K is the least
over the four codes, and the supply current is taken 2 us after the supply
reaches 1.08 V. The hold's figures are those of the cmloop bench. ss_hot_bcs
is the case of the largest load drop in the Gilbert cell. The constant-gm
reference raises every current as the rppd sheet resistance falls, so the
drop across the mixer loads grows, the mix nodes sit lowest and the
followers' sinks have the least headroom. Its S11 is also the worst of the
crossings. At ss_hot_bcs the chain also compresses most: the headroom bench
reads 18.76 dB at -28 dBm at commit 680c7cb, 1.58 dB under its small-signal gain, so there the
input P1dB lies below the stretch row's -28 dBm (``doc/large_signal.rst``).
The highest gain of the crossings is 20.99 dB at ff_hot_low,
against 23.95 dB before the large-signal path. The filters' 2 pF behind
420 ohm on each mix node raise the hold's overshoot at the crossings from
3.2 % at most to 6.9 % at most, against the row's 20 %.
