Crossing corners
================

The specification's ranges allow corners beyond the four of the sign-off.
Every bench but the offset run was run once at each of them, outside CI,
with ``scripts/sim --extracted BENCH CORNER`` on the netlist that ``make pex``
extracts from the drawn core, with the schematic bias block and IF
followers. No block stopped working and no row was missed, so no crossing
became a row of its own.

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
   * - ss_hot_bcs
     - ss, 1.08 V, 85 C, bcs
     - 21.89
     - 1.45
     - -15.54
     - 5.89
     - 0.32
     - 0.68
     - 6.79
     - 7.62
   * - ff_hot_low
     - ff, 1.08 V, 85 C, typical
     - 21.24
     - 1.46
     - -21.58
     - 5.88
     - 0.35
     - 0.71
     - 6.50
     - 7.30
   * - ff_hot_wcs
     - ff, 1.08 V, 85 C, wcs
     - 19.64
     - 1.53
     - -29.19
     - 5.77
     - 0.51
     - 0.87
     - 5.80
     - 6.54
   * - sf
     - sf, 1.20 V, 27 C, typical
     - 20.65
     - 1.32
     - -22.16
     - 5.72
     - 0.55
     - 0.72
     - 4.92
     - 6.18
   * - fs
     - fs, 1.20 V, 27 C, typical
     - 20.47
     - 1.31
     - -22.93
     - 5.76
     - 0.50
     - 0.77
     - 5.06
     - 6.36

The gain, NF, S11 and power are at ib = 10, K is the least over the four
codes, and the supply current is taken 2 us after the supply reaches 1.08 V.
ss_hot_bcs is the case of the largest load drop in the Gilbert cell, and its
gain there is the highest of the crossings. Its S11 is the worst of them.
The first cut's schematic met every row at these corners too.
