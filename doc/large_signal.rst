Large-signal path
=================

Under a strong tone the tail-less Gm pair rectifies the RF at its gate, its
mean current rises, and the quad hands that current to both mix nodes. Before
this change a -28 dBm tone at ss_hot took 1.3 mA more from the mixer supply
and pulled the mix nodes' common mode from 0.707 V to 0.468 V, so that the
quad and the Gm pair fell into triode and the IF output fell as the input
rose. The chain now has four changes against this collapse:

- A common-mode hold (``circuits/cmhold.sp``) senses the mix nodes through
  two 48 kohm rhigh resistors and feeds the rectified current back into them
  from two 300 um PMOS bleeds. Its reference is a replica of the load drop,
  a Gm mirror current in rppd, and lies 25 to 45 mV below the quiet common
  mode. The hold is therefore off at small signals and adds no noise, offset
  or gain loss there. It engages once the common mode has fallen to the
  reference.
- The rppd across the LNA tank is 650 ohm instead of 2.6 kohm. The LNA's
  gain into the mixer is set by this resistor, not by the match, so the cut
  leaves S11 alone and lowers the swing at the Gm gate by about 2.5 dB.
- The IF filter capacitors at the mix nodes are 3 pF instead of 1 pF. The
  strong tone's RF and LO products at the mix nodes otherwise drive the
  followers into slewing, which cost up to 1 dB of IF at -28 dBm.
- An RC filter of 420 ohm and 2 pF sits before each follower gate. Above
  -20 dBm up to 95 mV of RF and 72 mV of LO products are left on each mix
  node, and a follower, which tracks their peaks better than their troughs,
  rectified them and lost IF gain as they grew. Without the filter the IF
  output stopped rising above -20 dBm at tt and ff_cold.

The hold is a loop with one dominant pole at the bleed gates. Its rows in
``signoff/frontend.toml`` (cm_hold_overshoot, cm_hold_time_constant,
cm_hold_startup and cm_hold_off) are taken from the ``cmloop`` bench, which
ramps the supply, pulls 0.4 mA and then 1.2 mA from each mix node with 1 ns
edges, and lets en fall. 1.2 mA a node is about the rectified current at
-15 dBm. The bench prints the overshoot and the 1/e time of the common mode
after the 0.8 mA steps, the fall of the common mode from quiet to 1.2 mA,
and the bleeds' source-gate voltage after en falls.

Choice of the technique
-----------------------

Each candidate was run as the conversion-gain transient with the core's
inner nodes saved, at ss_hot for the compression and the headroom at
-28 dBm, and at ss_cold for the small-signal gain. The runs used the merged
extraction of the drawn core at commit 2078bac, with each candidate's
devices written by hand into a copy of that netlist, so the figures are
extracted figures of the old devices plus schematic figures of the new ones.
The headroom columns are taken at -28 dBm at ss_hot: the least drain-source
voltage of an on quad device at the LO peak, and the least Gm drain voltage
at the LO zero crossing.

.. list-table::
   :header-rows: 1

   * - Candidate
     - ss_hot gain at -55 / -28 / -25 dBm (dB)
     - ss_cold gain (dB)
     - Mix common mode at -28 dBm (V)
     - On quad Vds at the LO peak (V)
     - Gm drain at the LO zero crossing (V)
   * - as landed
     - 22.74 / 16.77 / not run
     - 19.97
     - 0.468
     - 0.021
     - 0.071
   * - rppd across the tank 650 ohm
     - 20.23 / 17.34 / not run
     - 17.32
     - 0.532
     - 0.036
     - 0.098
   * - and a static bleed of up to 1 mA a side
     - 19.10 / 18.89 / 17.17
     - 16.44
     - 0.736
     - 0.110
     - 0.105
   * - rppd 400 ohm, loads of two units, hold at 0.84 V
     - 21.81 / 19.40 / 17.32
     - 18.47
     - 0.798
     - 0.121
     - 0.129
   * - rppd 650 ohm, hold near the quiet level
     - 20.10 / 18.72 / 16.70
     - 16.99
     - 0.765
     - 0.130
     - 0.106
   * - the same with 4 pF IF filter capacitors
     - 20.15 / 19.37 / 17.80
     - 17.03
     - 0.765
     - 0.117
     - 0.107
   * - chosen: rppd 650 ohm, 3 pF, hold reference below the quiet level
     - 20.25 / 19.70 / 18.42
     - 17.34
     - 0.669
     - 0.060
     - 0.103

The static bleed held the common mode only while it had current to spare,
and its PMOS ran in triode at 0.19 V and cost 1.1 dB of small-signal gain. A
hold above the quiet level re-centres the mix nodes, but at ss_hot it leaves
too little room above them: the upward half of the IF swing reaches the
bleeds' saturation and the supply, and the chain compressed more (19.40 dB at
-28 dBm) than with the common mode lower. Moving gain from the LNA to the
mixer's loads (two units) needed the bleeds to carry the loads' quiet current
and gave no P1dB over the chosen circuit. The chosen circuit keeps the
common mode where the landed design had it at small signals and holds it
there against the rectified current. Of the candidates it gave the most
gain at -28 dBm and the least compression at -25 dBm at ss_hot.

The chosen candidate gave these gains at the other corners, in the same runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - -55 dBm (dB)
     - -28 dBm (dB)
     - -25 dBm (dB)
   * - tt
     - 19.87
     - 20.21
     - 18.89
   * - ss_cold
     - 17.34
     - 17.72
     - 16.32
   * - ff_cold
     - 19.06
     - 19.67
     - 18.21

Results on the drawn core
-------------------------

``make p1db-sweep`` ran the conv bench on the merged extractions of all four
drawn blocks, on the clone of the CI run of commit 74658a6, at every corner
from -45 to -15 dBm (``doc/p1db_sweep.md``). None of the 92 runs failed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain (dB)
     - Input P1dB (dBm)
     - IF rising up to -15 dBm
   * - tt
     - 19.74
     - -24.41
     - yes
   * - ss_hot
     - 20.10
     - -26.18
     - yes
   * - ss_cold
     - 17.13
     - -24.43
     - yes
   * - ff_cold
     - 18.94
     - -23.98
     - yes

The stretch row's -28 dBm is met on the transistors at every corner. The aim
of -25 dBm is met at tt, ss_cold and ff_cold and missed at ss_hot, where the
quad's floor binds. Above about -20 dBm the LNA's cascode limits, and the IF
output rises by 0.2 to 6 mV a step up to -15 dBm. The earlier sweep at
commit 680c7cb, with only the core drawn, gave -24.47, -26.32, -24.48 and
-24.03 dBm at the same corners.

IF output above the knee
------------------------

The sweep at commit 6c2534b, before the RC filters, showed the IF output
flat above -20 dBm at tt and ff_cold, and falling by up to 0.03 dB a step
(0.01 dB from -19 to -18 dBm at tt, 10 mV in all from -21 to -15 dBm at
ff_cold). Two changes were tried on the merged extraction at commit
abdd78c, each written into the netlist by hand and run as the conv bench
with the inner nodes saved, which give the followers' loss from the mix
nodes to the IF pins. The row without a change takes its IF from that
sweep and its loss from such a run.

.. list-table::
   :header-rows: 1

   * - Change
     - IF at ff_cold, -20 / -18 / -17 / -16 / -15 dBm (mV)
     - Followers' loss at -15 dBm, ff_cold (dB)
     - ss_cold gain (dB)
   * - none, from the sweep at 6c2534b
     - 544.5 / 541.3 / 539.2 / 537.1 / 535.0
     - 2.58
     - 17.34
   * - IF filter capacitors of 6 pF at the mix nodes
     - 588.3 / 590.7 / 590.9 / 590.7 / 590.3
     - 1.78
     - 17.30
   * - RC filter of 1 kohm and 2 pF before each follower
     - 602.7 / 607.9 / 609.2 / 609.9 / 610.2
     - 1.42
     - 17.19
   * - chosen: RC filter of 420 ohm and 2 pF
     - not run / not run / 610.6 / 611.3 / 611.6
     - 1.40
     - 17.27

The 6 pF capacitors halved the products at the mix nodes, and the output
rose at tt, but at ff_cold it still fell from -17 dBm, and they raised the
hold's overshoot from 2 % to 9.5 % at ss_hot. The RC filters act only on the
followers' gates, so the followers' loss stays flat up to -15 dBm. The
420 ohm filter has less than half the 1 kohm one's noise power and half
its gain loss at ss_cold. Its 2 pF behind 420 ohm on each mix node raises the
hold's overshoot to at most 6.9 % (``doc/crossings.rst``).

The headroom bench (``scripts/sim --extracted headroom CORNER``, -28 dBm,
on the merged extractions of all four drawn blocks at commit ab96dd2) gives
these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at -28 dBm (dB)
     - Mix common mode (V)
     - Least mix node (V)
     - On quad Vds at the LO peak (V)
     - Gm drain at the LO zero crossing (V)
   * - ss_hot
     - 19.68
     - 0.669
     - 0.364
     - 0.062
     - 0.103
   * - ss_hot_bcs
     - 18.75
     - 0.647
     - 0.321
     - 0.060
     - 0.103

At the ss_hot_bcs crossing the chain loses 1.53 dB at -28 dBm against its
small-signal 20.28 dB, so there the input P1dB lies below -28 dBm. That
crossing is outside the sign-off's corners and was run once. The headroom
rule of every MOS at least 50 mV above its saturation voltage
is not met at -28 dBm at ss_hot. The on quad device works as a switch with
62 mV across it, and the Gm drain falls to 0.10 V at the LO zero crossing,
where both quad devices of a side share a Gm current three to four times its
mean. The chain still loses only 0.43 dB there, against its small-signal
20.11 dB in the sign-off's clean fault run at the same commit. A smaller LO at the quad
gates would lower the quad's floor, and was not built.
