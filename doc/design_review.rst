Design review
=============

The plan of cotton-rx was reviewed before any circuit was designed. Each
finding below was shown with a failing case, worked through by hand against
the plan, and closed by a change to the plan or kept with a reason. The last
column names the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - The settle bench ran the LO. At each LO peak the quad sources move about
       0.2 V, so the supply currents carry 20 to 25% ripple at 4.86 GHz and never
       settle within 1%, and 5 ps steps over 8 us take over an hour a corner.
     - serious
     - Only the conv bench runs the LO. Every other bench holds the RF and LO
       sources at 0 V behind 50 ohm, and settle allows 1 ns steps.
     - settle bench at every corner in ``signoff run``
   * - R2
     - The Gm and quad gates sit behind capacitors and their bias nets had no
       ports, so they floated. The cascode gate had no bias, and the Gilbert cell
       still listed a tail.
     - serious
     - Ports vb_gm and lo_cm on ``gilbert`` and ``mirrors``, vb_lna and vdd_lna
       on ``lna`` and ``core``, the cascode gate on vdd_lna with a local MIM, and
       a tail-less Gm pair.
     - the operating point of every bench, and the operating-point table of
       every device at tt (``doc/operating_point.md``, linked from the README)
   * - R3
     - At 85 C ngspice makes the 50 ohm source noisy at 358 K, so a true NF of
       4.0 dB reads 3.47 dB and the row passes a failing LNA.
     - serious
     - The source resistor of the noise bench is noiseless and the
       measurement adds its noise at 290 K. An instance temp=16.85 was tried
       first and is read by ngspice 45 as 317 K (see the failures).
     - ``test_hot_attenuator_is_referred_to_290_kelvin`` (a matched 6 dB
       attenuator at 85 C reads 1 + (L - 1)·358/290), and the noise bench at
       every corner
   * - R4
     - A log sweep has at most one point in 2.40 to 2.48 GHz, so a detuned band
       edge reads about 1.3 dB better than it is. A 50 ohm port at lna_out
       loads the LNA in place of the mixer and draws about 20 mA through Ld.
     - serious
     - A linear sweep of 17 points over the band for S11, and port 2
       AC-coupled at lna_out with a 5 kohm reference impedance.
     - the sparam bench, and ``test_reflection_at_either_band_edge``
   * - R5
     - A sample whose operating point lands in the reference's zero-current
       state has both IF nodes at the supply and pulls the offset sigma down.
     - serious
     - The offset is taken at the end of a supply-ramp transient, and every
       sample must draw at least 1 mA (row ``offset_sample_alive``).
     - the offset run, and the cut start-up fault
   * - R6
     - At ss_hot the load drop grows to about 0.31 V and the quad sources rise
       about 0.2 V at the LO peak, which left the quad in triode. At ss_cold the
       LO common mode needed 1.10 V.
     - serious
     - The tail-less Gm pair, quad sources near 0.2 V at the LO zero crossing
       and lo_cm set by a replica.
     - the conv bench at ss_hot and ss_cold, and the crossing run at ss, 85 C
       and 1.08 V with bcs passives (``doc/crossings.rst``)
   * - R7
     - With the supply settled, en rising from 0 leaves a start-up that relies
       on ramp coupling in the zero-current state.
     - serious
     - The settle bench holds en low for 1 us after the ramp and raises it with a
       1 ns edge, with rows ``en_settling`` and ``en_startup``.
     - the settle bench at every corner, and the cut start-up fault
   * - R8
     - A higher LNA code lowers K (ib = 11 at ff_cold) and a lower one costs
       gain (ib = 00 at the slow corners).
     - serious
     - k_min and mu_min are the least over all four codes, each code written to
       its own file, so a failed pass leaves a missing file and not an old
       value. Gain, NF, S11 and power are guaranteed at ib = 10.
     - the sparam bench
   * - R9
     - One 0.3 us pole after a 0.3 us start reaches 1% at 1.68 us, and two in
       cascade at 2.29 us, over the limit.
     - serious
     - The time constants from the reference to any bias current add up to at
       most 0.3 us at ss_cold with wcs passives.
     - the settle bench at ss_cold
   * - N1
     - A locked limits file for the analog configuration of the core was
       thought to be needed.
     - none
     - Not taken at first, because the lock check only notes a configuration
       with no locked limits of its own name. A locked ``core.limits.toml``
       came with the drawn core, and ``signoff/core.toml`` includes it.
     - the lock check of ``signoff run``
   * - N2
     - The own script for LU.b and the wide-metal spacing rules is dropped.
     - none
     - Taken in part after D4. LU.b is measured by ``layout/latchup.py``. The
       wide-metal rules stay with the kit's KLayout deck, which states them as
       the specification does, and the drc check of the sign-off runs it.
     - the drc check, and ``layout/latchup.py`` in ``make drc`` and in CI

The sections of the plan on the drawn core, the real-number model and the CPU
budget were reviewed once more after the first cut landed, in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - Once the core has its layout key, every bench simulates the netlist
       extracted from the GDS, so a circuit fault written as a patch to
       ``lna.sp``, ``gilbert.sp`` or ``mirrors.sp`` moves no figure.
     - serious
     - A fault inside the core is a patch to the layout script with
       ``build = "make layout"``. The circuit fault that moves the model goes
       in a block that stays schematic.
     - the layout fault of ``signoff/core.toml``, caught by lvs, and the
       model fault of ``signoff/frontend.toml``, a slip in ``bias.sp`` caught
       by the model's own gain row at ss_cold
   * - D2
     - Magic extracts one device a gate finger. At the first cut's finger
       counts the chip has about 410 MOS instances, and the conversion-gain
       transient grows from under 1 min to an estimated 5 to 12 min a corner.
     - serious
     - Fingers of 10 um in the LNA and the quad and of 23 um in the Gm pair,
       which leaves the core with about 100 MOS instances. The LNA mirror
       becomes 1:15 and the Gm mirror 1:8, and the bias block supplies the
       larger reference currents.
     - the bench run times in the CI log, stated in the README. The model
       bench runs its block decks in parallel, takes the mixer's two levels
       and its feedthrough from one 500 ns stepped transient, and its own
       gain row is taken at ss_cold alone.
   * - D3
     - The noise bench tied its quad hold to ``xdut.xcore.xgilbert.lo_gate_p``,
       a path through the chip's subcircuit that the sign-off does not rename
       into the extracted core, so the hold floats without an error.
     - serious
     - The noise bench places the core at its top level and prints the held
       gain. On the extracted core the held chain's gain at the RF is 4 to
       6 dB below the LNA's, because the 1 pF IF capacitors shunt the mix
       nodes there, and a quad that stays balanced passes 73 dB less at tt.
       The measurement therefore refuses a held gain more than 20 dB below
       the LNA's, where a gain above the LNA's would refuse every working
       hold.
     - ``test_a_hold_that_did_not_take_is_refused``, and the noise bench on
       the extracted core
   * - D4
     - The kit's LU.b reports an N+ area only when no part of it comes within
       20 um of a tie, so a 48 um row tied at one end passes.
     - serious
     - Ties along every long row, and ``layout/latchup.py``, which measures
       the rule on every part of every N+ area.
     - ``tests/test_latchup.py`` with the cases of
       ``tests/cases/latchup_rows.py``, and ``make drc`` on the core in CI
   * - D5
     - The estimated wire loads of the routes outside the core lived only in
       ``core.sp`` and vanish with it, and the bias block and IF followers had
       none.
     - serious
     - Estimates for the chip-level routes in ``frontend.sp``, and in
       ``bias.sp`` and ``ifbuf.sp`` until they are drawn, each with the length
       it assumes.
     - the netlists of every bench

The model bench as built was reviewed once by a reviewer who had no part in
it, working from the specification, the plan, the committed model, bench and
decks, and the run folders of the CI run of a0beb80, by reading, hand
calculation and Icarus runs of the model. No ngspice run was made for the
review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - M1
     - The model's compression was wrong at its own high level. The fit solved
       the plain cubic although the model holds each cubic at its peak, and
       the mixer's high level lies beyond the peak at three corners (1.4 dB at
       tt). The follower run held the mix nodes at 0.93 V, where the -22 dBm
       tone pulls them to 0.50 V in the chain, so the followers compressed
       3.6 dB in the chain against 1.5 dB alone. The model read 16.5 dB at
       -22 dBm at tt against 13.1 dB on transistors.
     - serious
     - The fit solves the held cubic through both levels, and the follower
       run steps its common mode to the chain's in each window. The model's
       P1dB now lies below the transistors' at every corner, because one
       cubic a block still cannot follow the sharp knee.
     - ``test_high_level_beyond_the_peak_fits_the_held_cubic``, and the model
       and transistor P1dB side by side in ``doc/p1db_sweep.md``
   * - M2
     - The stretch P1dB row read met from the model at ss_hot (-27.53 dBm)
       while the transistors give -29.34 dBm there.
     - serious
     - Follows from M1. The row now reads unmet from the model, as the
       transistors do at ss_hot.
     - the ip1db row in ``signoff run``
   * - M3
     - The agreement row is taken at -55 dBm, where it cannot see an error in
       compression or in the split between LNA and mixer.
     - minor
     - Not changed. The row is the specification's, and the compressed region
       is compared with the transistors by the P1dB sweep outside CI.
     - ``doc/p1db_sweep.md``
   * - M4
     - chain_circuit_equations was printed but held by nothing, so a chain
       run on the schematic core would pass.
     - minor
     - A row of the project's own holds it at 740 or more (782 with the
       merged extracted core, 698 with the schematic core), and every block
       run must show in its log that ngspice ignored frontend.sp's copy of
       core.
     - the model_extracted_core row
   * - M5
     - Nothing compares the fitted wake-up with the settle bench. At ss_cold
       the one-pole fit reaches 1% about 100 ns before the transistors.
     - minor
     - Not changed. The model's wake-up is checked in Icarus with known
       parameters only.
     - ``tests/model/wake_test.sv``

The landed design at 0070d77 was reviewed again with runs of its extracted
netlists, and the plan's sections on the RF port, the large-signal path and
the rest of the chip were then reviewed once by a reviewer who had no part in
them. The two findings below are closed by the project's own extraction and
the ESD at the pins. E2, E3 and L2 to L5 belong to the large-signal path and
to the rest of the chip, and are taken up in the last table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E1
     - Magic writes each 15-finger rf transistor as fifteen single-finger
       devices, and the kit's rf model adds its fixed 40 ohm gate resistance
       to each, so the extracted M1 carries a fifteenth of it. With the
       fingers merged back at tt the LNA NF read 1.74 dB against 1.32 dB and
       the worst in-band S11 -15.1 dB against -22.7 dB.
     - serious
     - The sign-off simulates the project's own extraction, Magic's netlist
       with the parallel fingers of every device merged into one
       multi-finger instance by ``layout/merge_fingers.py``. With the kit's
       ESD at rf_in in place of the 150 fF stand-in, the match was retuned
       with Lg and Ls.
     - the sign-off's comparison of that netlist with the schematic before
       every run, ``tests/test_merge_fingers.py``, and the noise and sparam
       benches on it at every corner
   * - L1
     - A fault that edits a drawn block keeps the clean merged netlist in its
       copy, so the sign-off compares a stale netlist with the patched
       schematic and records an error, which no fault counts as caught. Once
       the key is set, ``signoff extract`` also returns the own netlist and
       cannot give Magic's.
     - serious
     - ``make extraction`` draws the core, takes Magic's netlist with the key
       emptied (``signoff extract -D own_core= ... --to build/magic``) and
       merges it into ``build/merged/core.spice``. ``make signoff``,
       ``make pex`` and the layout fault build with it. A layout that does
       not match its schematic leaves no merged netlist, and lvs reports it.
     - the layout fault of ``signoff/core.toml``, run by hand and in CI,
       caught by lvs

The large-signal path was built against the findings of that review and of
the review of the RF port. The table below names what covers each of them.
L5 belongs to the drawn decoupling and is in the last table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E2
     - At ss_hot from -25 to -20 dBm the gain fell 1.66 dB for each dB of
       input. The Gm pair's rectified current pulled the mix nodes from
       0.705 to 0.412 V with a -22 dBm tone.
     - serious
     - A common-mode hold feeds the rectified current into the mix nodes
       from two PMOS bleeds, the rppd across the LNA tank is 650 ohm, and
       the IF filter capacitors are 3 pF. An RC filter before each
       follower keeps the followers from rectifying the tone's products,
       so the IF output rises up to -15 dBm (``doc/large_signal.rst``).
     - ``make p1db-sweep`` to -15 dBm at every corner, recorded in
       ``doc/p1db_sweep.md``, and the cmloop rows at every corner
   * - E3
     - The model's P1dB lay 0.4 to 4.6 dB below the transistors', so the
       stretch row was judged on a pessimistic model, and its three attempts
       were at the fit.
     - serious
     - The chain run steps through several levels and each corner is
       fitted at its own knee, one held cubic a block, each the nearest in
       dB to the levels up to the knee.
     - the model's gain row at -28 dBm at every corner, and the sweep's
       table of model against transistors
   * - L2
     - Chosen at one corner, three candidates broke the gain floor at
       ss_cold.
     - serious
     - Every candidate was judged at ss_hot for compression and headroom and
       at ss_cold for gain. Less LNA gain is taken only as far as the
       retune's margin at ss_cold allows.
     - ``doc/large_signal.rst``, and the conv bench at every corner
   * - L3
     - A PMOS feeding the middle of a load string must supply twice the
       rectified current and leaves saturation near -28 to -30 dBm.
     - serious
     - The bleeds feed the mix nodes themselves. They are off at small
       signals, so their noise is in the noise bench's .noise run and adds
       nothing there.
     - the noise bench's cascade estimate, and the sweep at ss_hot
   * - L4
     - A common-mode recovery of 0.1 us or more leaves the large-signal
       windows reading a transient.
     - serious
     - The hold's time constant is at most 10 ns at every corner once
       engaged. Engaging from off takes up to 36 ns at ss_cold, so those
       levels of the chain run get leads of 200 and 250 ns.
     - the cm_hold_time_constant row, and the model_chain_settling row,
       which holds every lead of the chain run at five of its step's time
       constants or more
   * - P1
     - The retune raised the small-signal gain by 2.4 dB and the transistor
       P1dB fell to -30.92 dBm at tt and -33.14 dBm at ss_hot.
     - serious
     - Part of the retune's gain margin at ss_cold is spent at the LNA's
       rppd, about 2.5 dB.
     - the sweep at every corner, and the conv bench
   * - P2
     - A failure note gave the match and the noise figure as the reason for
       the LNA's gain.
     - minor
     - The note now names the rppd across the tank.
     - ``doc/failures.rst``
   * - P3
     - The match's split between Lg and the chip sets the pin's amplitude
       per dBm.
     - minor
     - Not used. The hold and the rppd cut met the stretch P1dB on the
       transistors at every corner of the sign-off without moving the match.
       At the ss_hot_bcs crossing the chain loses 1.72 dB at -28 dBm, and
       this lever is left for it.
     - the sparam and noise benches at every corner
   * - B1
     - At ss_hot the quad, not the followers, sets the floor of the mix
       nodes at -28 dBm.
     - serious
     - The budget is kept at the mix node. The hold keeps the quiet common
       mode and stops the collapse. The quad's floor was not lowered.
     - the headroom bench at ss_hot (``doc/large_signal.rst``)
   * - B2
     - At the RF peak at an LO zero crossing the Gm drain falls to 0.13 to
       0.18 V.
     - serious
     - lo_cm is not lowered. The headroom bench reads the Gm drain at that
       instant, 0.10 V at -28 dBm at ss_hot, short of the 50 mV rule, with
       0.43 dB of compression there with every block drawn.
     - the headroom bench at ss_hot
   * - B3
     - A loop that servos vb_gm compresses the fundamental by about 1.9 dB
       at -28 dBm at ss_hot.
     - serious
     - Not built.
     - none needed
   * - B4
     - The largest gain and the lowest IF common mode are at crossings.
     - serious
     - The crossings were run again on the extracted core after the change.
       The highest gain fell from 23.95 to 21.04 dB. ss_hot_bcs still
       compresses 1.72 dB at -28 dBm.
     - ``doc/crossings.rst``
   * - B5
     - At -15 dBm the rectified current adds about 1 to 1.5 mA a side, and
       the loop gain differs two to three times between corners.
     - serious
     - The bleeds carry 1.2 mA a node with 0.25 V across them, and the hold
       is stepped between 0.4 and 1.2 mA a node at every corner.
     - the cmloop rows at every corner, and the sweep to -15 dBm

The bias block, the IF followers and the decoupling were then drawn, each
with its own configuration. The table below names what covers the findings
that bear on them, and the findings of that work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - L1, D1
     - Once the bias block is drawn, a fault patched into ``bias.sp`` alone
       reaches no simulation, and one patched into its layout script too
       keeps a stale merged netlist unless its build extracts again.
     - serious
     - Both circuit faults are planted in ``circuits/bias.sp`` and
       ``layout/bias.py`` together, clean in lvs, with ``make extraction``
       as their build. That target now draws, extracts and merges every
       block and writes each block's LEF.
     - the two faults of ``signoff/frontend.toml``, run by hand and in CI
   * - L5
     - A decoupling row of 270 fingers fed from one end on Metal1 passes a
       capacitance check and looks like 6 - j6 ohm at 2.44 GHz.
     - serious
     - Each 34 pF device is drawn as three arrays of three row pairs under
       a grid of 3.4 um strips on Metal4, Metal5 and TopMetal1, fed from
       80 um TopMetal1 port bars. ``signoff/decoupling.toml`` takes
       ``parasitics = "rc"`` and holds the impedance from the supply port
       at 2.44 GHz to at most 2 ohm.
     - the decoupling_impedance row at every corner, and the bond-wire run
       of ``doc/bond_wires.rst``
   * - D5
     - The drawn blocks' estimated wire loads would count their wiring
       twice.
     - minor
     - ``bias.sp`` and ``ifbuf.sp`` lose their estimates. The routes
       between the blocks keep theirs in ``frontend.sp``.
     - the netlists of every bench
   * - N1
     - The bias block's own row runs at tt alone, where the supply ramp
       starts the loop even with the start-up device left out, so the
       output-current row reads the same with and without it.
     - minor
     - The start-up fault is aimed at the chip's bias_startup row, whose
       settle bench runs at every corner. At ss_cold the loop without its
       start-up device stays in its zero-current state.
     - the start-up fault of ``signoff/frontend.toml``
   * - N2
     - The matrix-size row tells an all-extracted chain run from one with a
       single schematic block by two equations at the least, 918 against
       916 with the schematic decoupling.
     - minor
     - The bound is 917. Any change of a drawn block that adds or removes
       a net moves the count, and the row then fails until it is set again
       from both runs.
     - the model_extracted_core row at every corner
   * - C1
     - The ports table and the datasheet gave 50 to 125% as the LNA's own
       current, which follows iref_lna less than in proportion.
     - minor
     - Both give the share of iref_lna.
     - the bias_output_currents row at tt
