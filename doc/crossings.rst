Crossing corners
================

The specification's ranges allow corners beyond the four of the sign-off.
Every bench was run once at each of them, outside CI, with ``scripts/sim BENCH
CORNER`` on the schematic with estimated wire loads. No block stopped working
and no row was missed, so no crossing became a row of its own.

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
     - 20.82
     - 2.53
     - -14.34
     - 5.07
     - 0.24
     - 0.48
     - 6.40
     - 7.22
   * - ff_hot_low
     - ff, 1.08 V, 85 C, typical
     - 21.23
     - 2.53
     - -23.02
     - 5.04
     - 0.39
     - 0.59
     - 6.15
     - 6.96
   * - ff_hot_wcs
     - ff, 1.08 V, 85 C, wcs
     - 20.14
     - 2.57
     - -21.18
     - 5.50
     - 0.56
     - 0.76
     - 5.49
     - 6.23
   * - sf
     - sf, 1.20 V, 27 C, typical
     - 20.46
     - 2.23
     - -22.16
     - 6.20
     - 0.58
     - 0.63
     - 4.67
     - 5.90
   * - fs
     - fs, 1.20 V, 27 C, typical
     - 20.35
     - 2.24
     - -23.97
     - 6.11
     - 0.58
     - 0.66
     - 4.81
     - 6.08

The gain, NF, S11 and power are at ib = 10, K is the least over the four
codes, and the supply current is taken 2 us after the supply reaches 1.08 V.
ss_hot_bcs is the case of the largest load drop in the Gilbert cell, and
its gain there is within 1 dB of the typical one. Its S11 is the worst of the
crossings.
