Crossing corners
================

The specification's ranges allow corners beyond the four of the sign-off.
Every bench but the offset and pins runs was run once at each of them,
outside CI, with ``scripts/sim --extracted BENCH CORNER`` on the merged
netlist that ``make pex`` takes from the drawn core, with the schematic bias
block, IF followers and pads, at commit 21420db. No block stopped working and
no row of the specification was missed. The IF common mode with the LO
running, a stretch row of the project's own, falls to 0.279 V at ss_hot_bcs
against its 0.3 V.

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
   * - ss_hot_bcs
     - ss, 1.08 V, 85 C, bcs
     - 23.19
     - 1.93
     - -13.43
     - 2.48
     - 0.32
     - 0.68
     - 6.88
     - 7.72
     - 0.279
   * - ff_hot_low
     - ff, 1.08 V, 85 C, typical
     - 23.95
     - 1.87
     - -21.75
     - 2.46
     - 0.34
     - 0.71
     - 6.64
     - 7.46
     - 0.371
   * - ff_hot_wcs
     - ff, 1.08 V, 85 C, wcs
     - 22.97
     - 1.89
     - -16.35
     - 2.49
     - 0.50
     - 0.86
     - 5.93
     - 6.67
     - 0.389
   * - sf
     - sf, 1.20 V, 27 C, typical
     - 23.06
     - 1.65
     - -22.46
     - 2.54
     - 0.54
     - 0.71
     - 4.98
     - 6.26
     - 0.473
   * - fs
     - fs, 1.20 V, 27 C, typical
     - 22.98
     - 1.65
     - -22.50
     - 2.53
     - 0.48
     - 0.77
     - 5.13
     - 6.44
     - 0.516

The gain, NF, S11, power and IF common mode are at ib = 10, K is the least
over the four codes, and the supply current is taken 2 us after the supply
reaches 1.08 V. ss_hot_bcs is the case of the largest load drop in the
Gilbert cell. The constant-gm reference raises every current as the rppd
sheet resistance falls, so the drop across the mixer loads grows, the mix
nodes sit lowest and the followers' sinks have the least headroom. Its S11
is also the worst of the crossings.
