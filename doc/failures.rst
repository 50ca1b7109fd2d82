Design failures
===============

Each entry is a failure met while designing cotton-rx, with its cause and the
fix that was made.

Benches
-------

Noise sweep lost after the first analysis
   The noise bench first kept its sweep limits as vectors made with ``let``
   after the operating point. The first ``noise`` analysis makes its own plot
   current, so the second pass found no such vector and ngspice stopped. The
   limits are now held as ``set`` variables, which do not belong to a plot.

Quad hold that cannot take in the extracted core
   The quad hold of the noise bench first reached its nets through the chip's
   subcircuit, which the sign-off does not rename into the extracted core. A
   run of the bench on the extracted netlist by ``scripts/sim --extracted``,
   before it renamed probes, showed what such a hold does: the held chain
   passed 73 dB less than the LNA alone, and the measurement refused it.
   The bench now places the core at its top level, and the script renames a
   probe the way the sign-off does.

Noise source at the wrong temperature
   The noise bench first held its 50 ohm source at 290 K with an instance
   parameter ``temp=16.85``. A source resistor alone then read a noise figure
   of 0.39 dB instead of 0 dB. ngspice 45 takes that instance temperature as
   317 K at every circuit temperature, while ``dtemp`` works as documented.
   The source resistor is now noiseless (``noisy=0``) and the measurement adds
   its noise at 290 K, which a test with a matched attenuator at 85 C checks.

IF tone aliasing in the measurement
   The conversion-gain measurement first resampled the IF waveform at 64
   points a period of the tone it measured, 640 MHz for the 10 MHz IF. Any
   residue at 650 MHz, or at another multiple of 640 MHz plus 10 MHz, would
   then have folded into the IF bin. The waveform is now resampled at 1 ps
   before the FFT, and a test with a 650 MHz tone beside the IF checks it. The
   gain at tt moved by 0.001 dB.

Area lost from the lvs report
   ``make datasheet`` first read the core's area from
   ``build/signoff/core/report.json``, which a later ``make pex`` rewrites
   without the lvs figures, so the datasheet stopped on a clean clone. The
   datasheet now runs its own lvs check into ``build/signoff/core.lvs``.

Layout hash lost to a redraw
   Once ``make pex`` drew the core again through ``make extraction``, the
   ``make codes`` that follows a CI run redrew ``build/layout/core.gds``, and
   the datasheet found the layout changed since the sign-off run. Only the
   GDS timestamps had changed. The layout scripts now write no timestamps,
   so a redraw of the same layout keeps its bytes.

ESD current read with its charge current
   The first pins bench read a peak of 174 uA in the ESD diodes of rf_in at
   -15 dBm at tt, which would have meant that they conduct. A diode's ``id``
   in an ngspice transient includes the current of its junction capacitance,
   and ``capcur`` alone read the same 174 uA. The bench now takes ``capcur``
   off, which leaves a few picoamperes of junction current at tt.

Layout fault stopped by its own build
   ``signoff extract`` refuses a layout that does not match its schematic, so
   the first ``make extraction`` failed on the layout fault's copy, and the
   sign-off counts a failed build as no catch. The target now removes the
   merged netlist and goes on when Magic's netlist cannot be taken, and the
   lvs check then fails on the layout.

Fault build lost to the kit's temporary file
   In the CI run of fdfd4b1 the start-up fault's build stopped in
   ``make layout`` with no file ``/tmp/via_stack_code_pre.py``, and the
   sign-off counted no catch. The kit's PCell library writes that file under
   a fixed name in the temporary folder as it loads and removes it after,
   and the sign-off builds the two circuit faults in two copies of the
   project at once, so one draw removed the other's file. ``make layout``
   now gives its draws a temporary folder of their own under ``build/``.
   Two draws in two copies at once then both finished.

Matrix-size row below its bound after the merge
   The model bench's chain run held about 2,100 equations with Magic's
   per-finger netlist, and its row asked for 1,500 or more so that a chain
   run on the schematic core (648) would fail. With the fingers merged and
   the ESD at the pins the first run read 782, and the schematic core 698,
   so the row failed on the right netlist. The bound is now 740, between
   the two counts of the same run.

Transients slowed by the extracted blocks
   Once the bias block, the followers and the decoupling were simulated as
   drawn beside the core, the CI run of 2d771a4 took 52 min of tests
   against 23 min before. The timepoints had not changed. Run alone at tt,
   the conv bench spent 133 s in its transient against 48 s with every block
   on its schematic, 67 s of it in factoring. ngspice's default sparse solver
   ordered the 910 equations with 7,713 fill-in entries, against 918 for the
   schematics, because the extracted coupling capacitors join the nets of
   neighbouring devices. Every transient deck now selects KLU, which orders
   the same matrix with 1,672 and ran the conv bench in 52 s, with each
   printed figure the same to six digits. The model bench at tt then took
   4.8 min alone, with its chain run still at 918 equations. The noise decks
   keep the sparse solver, because KLU breaks ``.noise`` in ngspice.

LNA
---

Load tuned by the mixer input alone
   With Ld resonating only the Gm input of the mixer, Ld had to be 14.6 nH
   and the LNA gain reached 29 dB, far more than the plan wants and very
   narrow. A 0.7 pF MIM now tunes 3.9 nH, and an rppd across the load sets the
   gain near 14.5 dB and widens the band, so that the corners do not detune it.

Noise figure flattered by the default transistor model
   The default sg13_lv model has no gate or substrate resistance and read
   about 1 dB better NF than the kit's rf model (1.23 against 2.22 dB at tt).
   Both LNA devices use ``rfmode=1`` and were sized and tuned again with it,
   and they must be drawn with the rf transistor cell.

Match lost with the kit's rf devices and the ESD
   With the fingers of M1 and M2 merged back into the kit's 15-finger rf
   device, and the 150 fF stand-in at rf_in replaced by the pad and the
   kit's ESD diodes (about 80 fF), the worst in-band S11 at tt read -8.07 dB
   with the first cut's 9.1 nH Lg and 2.15 nH Ls. The input read 60 - j39
   ohm at 2.44 GHz. The merged device has less gate capacitance than fifteen
   single fingers, and its 40 ohm gate resistance adds to the real part. Lg
   is now 11 nH and Ls 1.55 nH, chosen from a sweep of both at the four
   corners, which gives a worst S11 of -14.5 dB.

Slow gate bias
   With a 4 pF DC block the gate-bias time constant was 116 ns at ss_cold, a
   large share of the settling budget. The DC block is now 2.2 pF (68 ns).

Mixer input lossier than its stand-in
   The real Gm input is about 2.95 kohm in parallel with 0.26 pF at 2.44 GHz,
   against 23 kohm and 0.16 pF for the stand-in the LNA was first tuned with.
   It moved the load resonance to 2.34 GHz and cost 1.7 dB. The tuning MIM
   went from 0.8 to 0.7 pF and the load rppd from 1.65 to 2.6 kohm.

Supply decoupling too lossy for the tank
   The first chip-level decoupling was four 5 pF MIMs, each in series with
   28 ohm. It damped the resonance of 1 nH of bond wire with the 4 pF at the
   cascode gate, but left the supply node near 8 ohm at 2.44 GHz. The LNA
   tank's circulating current returns through that node, so the LNA lost
   4.6 dB and the conversion gain at tt fell from 20.4 to 16.1 dB with 1 nH
   on each supply pin. Without any decoupling it fell to 6.6 dB and K to 1.3.
   The decoupling is now 34 pF of MOS capacitance straight across the supply
   and 34 pF more behind 5 ohm, which keeps the node under 2 ohm in band and
   the LNA's gain within 0.1 dB of its value on an ideal supply.

Gilbert cell and IF followers
-----------------------------

Followers slewing on LO ripple
   The followers lost 2.5 dB in the transient against their small-signal
   gain, because 64 mV of 4.9 GHz common-mode ripple on the mix nodes drove
   them into slewing. Each mix node now has 1 pF to ground (a 520 MHz pole
   with the load).

Too little chain gain with a small quad
   With a 28 um quad and one rppd unit a load, the gain from the Gm gate to
   the IF was 5.0 to 5.4 dB at every corner, below its 5.5 dB share, mainly
   from soft switching at 0.28 V of LO on the gates. The quad is now 80 um,
   the LO coupling 2 pF, and each load 1.2 units (306 ohm).

Gm current moved by the LO
   With the LO running, each Gm device carried 1.17 mA against 0.93 mA at DC,
   because the LO lifts the mean drain voltage. The bias diode now sits under a
   quad replica so that its drain follows the Gm drains, and the mirror ratio
   is 23 to 1.

LO common mode from a resistor level
   A common mode set by a current in a resistor followed the load drop and
   took the quad headroom away when hot. lo_cm is now the gate-source voltage
   of a quad replica multiplied by a resistor ratio. Its PMOS source, first
   at the edge of triode at ss_hot, was widened.

Mismatch draws that did not repeat
   ``set rndseed`` in the control section did not make mismatch samples
   repeatable. Every mismatch run uses ``.option seed`` in the deck.

Replica fingers narrower than the devices they copy
   When the drawn core's finger counts were first cut (the Gm pair from 46 to
   8 fingers), each replica kept its old finger width. A netlist with every
   finger split out, as the extraction writes it, then drew 8.2 mW against
   6.0 mW, because the narrow-width effect of a 4 um replica finger differs
   from that of a 23 um Gm finger. Each replica is now one finger of exactly
   the width of the device it copies (xmlna 10 um, xmgd 23 um, xmqd 10 um),
   and the bias block supplies the larger currents.

Mix nodes collapsing under a strong tone
   The tail-less Gm pair rectifies a strong RF tone at its gate, and the quad
   hands the rise in its mean current to both mix nodes. At ss_hot a -28 dBm
   tone pulled their common mode from 0.707 to 0.468 V, the quad and the Gm
   pair fell into triode and the IF output fell as the input rose. A
   common-mode hold now feeds the rectified current back into the mix nodes
   from two PMOS bleeds, and the mix nodes stay at 0.67 V.

Common-mode hold set above the window
   A hold whose reference lay above the quiet common mode (0.84 V at ss_hot)
   re-centred the mix nodes, and the chain then compressed more, 19.40 dB at
   -28 dBm against 20.44 dB with the common mode left lower. The upward half
   of the IF swing met the bleeds' saturation and the supply. The reference
   now lies 25 to 45 mV below the quiet common mode, so the hold only
   replaces the rectified current.

Hold too slow to engage
   With a 20 uA tail and two 600 um bleeds the hold took about 100 ns to pull
   its bleed gates down at ss_cold, so a window 150 ns after the tone started
   still saw the common mode moving. The tail is now 40 uA and the bleeds
   300 um, and the common mode settles within 50 ns of the tone at every
   corner. A first try at 60 uA with 2 um load PMOS put the sense device into
   triode and raised the hold's quiet common mode, which cost 0.6 to 1.3 dB
   at -25 dBm, so the load PMOS are 6 um.

Followers slewing on a strong tone
   With a strong tone the mix nodes carry RF and LO products large enough to
   drive the followers into slewing again, and the followers lost up to 1 dB
   at -28 dBm against their small-signal gain. The IF filter capacitors are
   now 3 pF instead of 1 pF, a 170 MHz pole with the loads.

Bias
----

Reference current off target
   With 32 rppd units the reference currents were 33% high. The resistor is
   now 34 units and the reference diode width trims the typical current.

Numerical ringing with the block off
   Trapezoidal integration showed 2.8 uA of alternating current with the block
   powered down. Every transient uses Gear integration.

Reference current rising with supply
   The lv NMOS keeps a high output conductance even at long L, so the loop
   current rose 11% from 1.08 to 1.32 V. A larger K, longer L and longer PMOS
   brought this only to 6.6%. A cascode on the wide device holds it to 2 to 3%.

Slow settling after en
   PMOS mirror units at L = 2 um put about 3.5 pF on the mirror line, and the
   currents took about 1 us to settle after en. The units are now L = 1 um.

Start-up that released too early or too late
   The first start-up sensed its own injected current and released before the
   loop ran, so start-up took 0.4 to 0.7 us. The sense device is now an eighth
   of the reference diode and the kick device is stronger. One variant's
   pull-up was then so strong that the kick stayed on and the currents read
   4% high, so the pull-up is now 0.15 um by 20 um.

Model
-----

A cubic fitted where the chain still expands
   The first model bench took its high level at -28 dBm, the specification's
   P1dB limit. On the extracted core at tt the chain still gains 0.3 dB there
   (the LNA 0.5 dB up, the mixer 0.25 dB down), so the fit gave the LNA an
   expanding cubic and the model put the input P1dB at -19.6 dBm, where the
   transistors fall 0.7 dB already at -28 dBm. The high level is now -22 dBm,
   past the knee of the transistor curve at every corner of the P1dB sweep.

LO feedthrough read after the high level
   With the LO-alone stretch after the -22 dBm tone, the mixer's feedthrough
   read -46.6 dB against -48.8 dB from a stretch before any tone, because the
   bias nets take about 100 ns to recover from the large tone. The LO-alone
   stretch now opens the run.

Followers fitted at the quiet common mode
   The follower run first held the mix nodes at their operating point with
   the LO off, 0.93 V at tt. In the chain the rectified Gm current of the
   -22 dBm tone pulls them to 0.50 V, the followers lose headroom and
   compress by 3.6 dB against 1.5 dB in the follower run. The follower run
   now steps its common mode with its level, to the chain's own mix common
   mode in each window.

Fit that ignored the cubic's hold
   Once each compressive cubic was held at its peak, the fit still solved the
   plain cubic, whose fundamental differs from the held one where the high
   level lies beyond the peak (the mixer at three corners, 1.4 dB at tt).
   The fit now solves the held cubic through both levels. With this fix and
   the follower's common mode, the model's P1dB lies 0.4 to 4.6 dB below the
   transistors', where it lay 0.7 to 1.8 dB above them before.

Input P1dB lost with the retune
   The retune for the kit's rf devices and the ESD raised the small-signal
   gain at -45 dBm at tt from 20.41 to 22.83 dB, and the mixer and followers
   now see that much more swing for the same input. The transistor sweep on
   the merged netlist puts the input P1dB at -30.92 dBm at tt and -33.14 dBm
   at ss_hot, against -27.49 and -29.34 dBm before, and the model's P1dB
   fell with it. The LNA's gain into the mixer is set by the rppd across its
   tank (``xrdamp``), not by the match, and a cut there leaves S11 alone and
   moves the LNA NF by about 0.1 dB. The rppd is now 650 ohm instead of
   2.6 kohm, with the common-mode hold below (``doc/large_signal.rst``).

Cubic fitted far past the knee
   Fitted through -45 and -22 dBm, one held cubic a block spread the knee's
   compression over the whole range, and the model's P1dB read 4.3 to
   6.2 dB below the transistor sweep. The chain run now steps from -45 dBm
   through a ladder from -36 to -16 dBm in 2 dB steps, and each block is
   fitted through -45 dBm and the level where the chain's own gain has
   fallen 1 dB, its amplitudes interpolated between the two levels around
   it. On the merged netlist of the core before the common-mode hold (commit
   2078bac) the model's P1dB was then -31.16 dBm at tt and -33.33 dBm at
   ss_hot, against -31.14 and -33.30 dBm from the ladder and -30.92 and
   -33.14 dBm from that core's sweep.

Followers fitted without the mixer's rf
   Fitted at the knee with the follower run's cubic, the model's P1dB at tt
   read -18.09 dBm. The follower run drives the mix nodes with the 10 MHz
   IF alone, and at the knee's level and common mode the followers lost
   0.05 dB there. In the chain the mix nodes also carry about 90 mV of rf
   and 40 mV of lo near the knee, the followers slew on them and lose
   1.0 dB. The followers' cubic is now fitted in the chain run, which
   probes if_p and if_n. The follower run still gives their pole and output
   common mode, and the bench prints its gain at the knee beside the
   chain's.

Model fault refused instead of failing
   With the hold in place, the model fault's starved mixer settles with a
   50 ns time constant after the -45 dBm step of the chain run, and the
   model bench refused a window that opened fewer than five time constants
   after its step. The row then gave no value, and the fault was not counted
   as caught. The bench now prints the least lead of any step in its own
   time constants, chain_lead_time_constants, and the row
   model_chain_settling holds it at five or more, so a short lead still
   fails while a broken chain prints its gain. Run by hand at ss_cold on a
   copy with the fault's patch, the model's gain read 4.97 dB against the
   row's 14 dB, and the settling row read 1.0.
   In the CI run of 04996d0 the fault took the model's gain to 4.94 dB at
   ss_cold and the gain row caught it.

Model low at -28 dBm where the chain expands
   Below its knee the chain expands by up to 0.6 dB at -28 dBm at tt,
   ss_cold and ff_cold. Each block's cubic went through -45 dBm and the
   knee alone, and a compressive cubic held at its peak cannot follow the
   rise in between. The model read 1.09 dB below the transistors at ff_cold
   in the CI run of d666bc2. Each block's held cubic is now the nearest in
   dB to every level of the ladder below the knee and to the knee itself,
   which shares the miss between the small-signal gain, the expansion and
   the knee. The model bench at ss_cold, run by hand at commit 680c7cb,
   read 0.64 dB at -28 dBm, 0.16 dB at -55 dBm and a P1dB of -24.75 dBm.
   In the CI run of 04996d0 it read 0.23 to 0.68 dB at -28 dBm over the
   four corners, and the row is met.

IF output falling above -18 dBm
   At tt and ff_cold the IF output stopped rising above -20 dBm and fell by
   up to 0.03 dB a step to -15 dBm. The mixer's output still rose there. A
   strong tone leaves up to 95 mV of RF and 72 mV of LO products on each mix
   node at ff_cold, and a source follower tracks their peaks better than
   their troughs, so it rectifies them and loses IF gain as they grow, 2.25
   dB at -21 dBm and 2.58 dB at -15 dBm.
   Twice the IF filter capacitance at the mix nodes (6 pF) made the output
   rise at tt, but at ff_cold it still fell 0.4 mV from -17 to -15 dBm, and
   the hold's overshoot rose from 2 to 9.5 %. An RC filter of 420 ohm and
   2 pF before each follower gate, in the followers' block, takes the
   products off the gates. The followers' loss then stays at 1.40 dB at
   ff_cold from -17 to -15 dBm, and the IF output rises at every step. Both were
   run on the merged extraction of the core at commit abdd78c with the
   change added to the netlist by hand.
