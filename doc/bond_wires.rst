Supply bond wires
=================

The benches of the sign-off feed the four supply pins straight from the
board. In a package each pin has a bond wire, and the LNA tank's circulating
current returns to ground through the vdd_lna pin. The chip therefore
decouples vdd_lna and vdd_mix outside the drawn core, each with 34 pF of MOS
capacitance straight across the supply and 34 pF more behind 5 ohm
(``circuits/decoupling.sp``).

The decoupling is drawn (``layout/decoupling.py``), and its own
configuration holds its impedance from the supply port at 2.44 GHz to at
most 2 ohm on an extraction with resistance, 1.59 ohm at ss_hot the worst.
The table below was made at tt at commit ab96dd2, with every block but the
inductors and pads on its merged extraction, the decoupling's capacitance
only. The row with 1 nH on each of the four supply pins and none on vss,
which is taken as downbonded to the exposed pad, is ``signoff sim
signoff/frontend.toml BENCH --corner tt --at lbond=1e-9`` for the sparam and
conv benches, outside CI, with ``lbond`` the inductance of ``supply_bonds``
in ``benches/board.sp``. The row without bond wires is the clean run of the
sign-off's fault check, ``signoff run signoff/frontend.toml --only faults``,
at the same commit. K is the least over the four current codes, and gain
and S11 are at ib = 10.

.. list-table::
   :header-rows: 1

   * - Decoupling
     - Bond wires
     - K
     - S11 (dB)
     - Conversion gain (dB)
   * - MOS, drawn and extracted
     - none
     - 3.39
     - -21.80
     - 19.74
   * - MOS, drawn and extracted
     - 1 nH
     - 2.60
     - -18.42
     - 19.22

The bond wires cost 0.52 dB of gain and 3.4 dB of S11, and K stays above 2.
Before the large-signal path and the drawing, with the schematic decoupling
and bias block and followers, at commit 21420db, the same two runs gave the
rows below. The first is the sign-off run of the CI run of that commit.

.. list-table::
   :header-rows: 1

   * - Decoupling
     - Bond wires
     - K
     - S11 (dB)
     - Conversion gain (dB)
   * - MOS, as drawn in the schematic
     - none
     - 2.54
     - -23.08
     - 22.87
   * - MOS, as drawn in the schematic
     - 1 nH
     - 2.55
     - -18.39
     - 22.25

The decoupling was chosen before the fingers of the extracted core were
merged and before the pads and ESD were added, on Magic's per-finger netlist
with a 9.1 nH Lg and a 150 fF stand-in at rf_in. With 1 nH bond wires that
netlist gave the following, the last two rows on copies of the project with
``circuits/decoupling.sp`` replaced or its two instances removed. These runs
were not repeated on the merged netlist.

.. list-table::
   :header-rows: 1

   * - Decoupling
     - Bond wires
     - K
     - S11 (dB)
     - Conversion gain (dB)
   * - MOS, as drawn in the schematic
     - none
     - 5.73
     - -22.66
     - 20.43
   * - MOS, as drawn in the schematic
     - 1 nH
     - 4.83
     - -19.95
     - 20.28
   * - four 5 pF MIMs behind 28 ohm each, the first design
     - 1 nH
     - 5.75
     - -18.36
     - 16.07
   * - none
     - 1 nH
     - 1.33
     - -15.60
     - 6.61

Without decoupling the bond wire resonates with the 4 pF MIM at the cascode
gate near 2.5 GHz, in band. The damped MIMs remove that resonance but leave
about 8 ohm on the supply node at 2.44 GHz, which costs the LNA 4.6 dB
(``doc/failures.rst``).
