# cotton-rx

cotton-rx is the 2.4 GHz receive front end of a wireless microcontroller on
IHP SG13G2. It takes the antenna signal at the RF pin and delivers a
differential 10 MHz IF, with a conversion gain of at least 14 dB from a single
1.2 V supply (1.08 to 1.32 V, -20 to 85 C).

The RF pin drives an inductively degenerated cascode LNA. Its added
gate-source MIM capacitor sets the real part of the input impedance to
gm·Ls/(Cgs + Cex), so the 50 ohm match holds at 2.3 mA (the operating point at
tt in `doc/operating_point.md`). The LNA drives one Gm input of a
double-balanced Gilbert cell whose other Gm input is AC-grounded, and two NMOS
source followers take the IF off chip. A constant-gm reference with start-up
sets every current. Its resistor is made of the same rppd unit as the mixer
loads, so the Gilbert cell's gm·RL holds to first order over process, supply
and temperature. Under a strong tone the tail-less Gm pair rectifies the RF,
and a common-mode hold feeds the extra current into the mix nodes from two
PMOS bleeds, so that the mix nodes stay where they sit at small signals.
An RC filter before each follower takes the tone's RF and LO products off
its gate, so that the IF output keeps rising up to -15 dBm
(`doc/large_signal.rst`).

```
 board                     chip (cotton_rx)
 50 ohm -- Lg 11 nH ---- rf_in --+-- core (drawn) ----------------------------------+
           (Q 30)      pad, ESD  |  lna: Cblk, M1/M2 cascode, Cex -- lna_out          |
                                 |            |              |                        |
                        Ls 1.55 nH (Q 10)    Ld 3.9 nH     gilbert: Gm pair, quad,   |-- mix_p/n -- ifbuf -- if_p/n
                                 |           (Q 10)        rppd loads                 |        (1 pF || 10 kohm each)
 LO 2 x 0.3 V pk, 50 ohm -- lo_p/n ----------------------> mirrors: vb_lna, vb_gm,   |
                                 |                          lo_cm replica             |
                                 |                         cmhold: sense, reference,  |
                                 |                          amplifier, pmos bleeds    |
                                 +----------------------------------------------------+
                  bias (beta multiplier, start-up, en, ib[1:0]) -> iref_lna, iref_mix, iref_if
                  decoupling on vdd_lna and vdd_mix
                  pads with the kit's ESD diodes on every signal pin, the kit's clamp on every supply pin
```
## Results

Every figure below was made by one `bash .ci/run` on a clean clone of commit
4de03b2 with 8 cores and an empty HOME, which runs `signoff run` on the five
configurations in `signoff/`. Each gave SIGNOFF PASS, and `signoff/pending`
held only the `tool:` row of the kit's LU.b (see Sign-off). The run took
23.4 min from the start of `.ci/run`, 23 min of it in tests. The CI run of
commit 74658a6, before the mixer-width fault was aimed at the model's gain,
gave the same figure in every row and the same areas.
`doc/datasheet.md` was rebuilt from that earlier run after `make codes` and
`make p1db-sweep` on the same clone, at commit db89192, which adds the
sweep's files, and holds every figure at every corner,
the cascade budget, the four LNA current codes, the area and the plots.
Its Ports row for ib1 and ib0, and the text and second column heading of its
table of LNA current codes, were later edited by hand to what
`scripts/datasheet.py` now writes from the same figures, and both sections
were compared with the output of the script's own functions. No figure
changed.

Every block but the inductors and the pads is simulated as drawn. The core
(LNA devices, Gilbert cell, bias mirrors and the common-mode hold), the bias
block, the IF followers with their RC filters and the decoupling are each
the project's own extraction of its layout, capacitance only, with the
fingers of each device merged back into the kit's multi-finger device (see
Layout). The inductors and the pads with their ESD devices are schematic,
and the routes between the blocks keep estimated wire loads. The corners are
tt at 1.2 V and 27 C, ss at 1.08 V with wcs passives at 85 C and -20 C, and
ff at 1.32 V and -20 C with bcs passives. Gain, NF, S11 and power are at
ib = 10.

| row | limit | worst | where | source |
|---|---|---|---|---|
| conversion gain at tt | at least 14 dB | 19.74 dB | tt | extracted blocks, conv bench |
| conversion gain | at least 14 dB | 17.13 dB | ss_cold | extracted blocks, conv bench |
| LNA NF at 2.44 GHz | at most 4.0 dB | 2.00 dB | ss_hot | extracted blocks, noise bench |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -14.48 dB | ff_cold | extracted blocks, sparam bench |
| S11 of the core configuration | at most -7 dB | -14.43 dB | ff_cold | extracted core, sparam bench of `signoff/core.toml` |
| Rollett K, 0.1 to 10 GHz, all codes | above 1 | 3.34 | ss_hot | extracted blocks, sparam bench |
| bias settling after the ramp | at most 2 us | 0.92 us | ss_cold | extracted blocks, settle bench |
| supply current 2 us after the ramp | at least 1 mA | 3.10 mA | ss_cold | extracted blocks, settle bench |
| IF offset sigma, 40 samples at 1.08 V | at most 15 mV | 6.42 mV | tt | extracted blocks, offset bench |
| supply power | at most 9 mW | 6.37 mW | tt | extracted blocks, conv bench |
| model gain agreement | at most 1 dB | 0.58 dB | ff_cold | model against the extracted blocks, model bench |
| input P1dB (stretch) | at least -28 dBm | -25.83 dBm | ss_hot | model, model bench |
| LNA NF at tt (stretch) | at most 3.0 dB | 1.72 dB | tt | extracted blocks, noise bench |
| bias settling after en rises | at most 2 us | 1.21 us | ss_cold | extracted blocks, settle bench |
| supply current 2 us after en rises | at least 1 mA | 3.10 mA | ss_cold | extracted blocks, settle bench |
| Edwards-Sinsky mu, 0.1 to 10 GHz, all codes | above 1 | 1.0003 | ss_hot | extracted blocks, sparam bench |
| supply current of every offset sample | at least 1 mA | 4.34 mA | tt, sample 32 | extracted blocks, offset bench |
| conversion gain of the model | at least 14 dB | 17.34 dB | ss_cold | model, model bench |
| conversion gain of the model at ss_cold | at least 14 dB | 17.34 dB | ss_cold | model, model bench |
| model gain at -28 dBm against the transistors | at most 1 dB | 0.69 dB | ff_cold | model against the extracted blocks, model bench |
| lead of each chain level in its own common-mode time constants | at least 5 | 5.02 | ss_hot | extracted blocks, model bench |
| matrix size of the model's chain run | at least 917 | 918 | every corner | extracted blocks, model bench |
| least ESD capacitance of a signal pin | at least 20 fF | 49.5 fF | ff_cold | pins bench |
| ESD junction current at rf_in, -15 dBm | at most 1 nA | 0.097 nA | ss_hot | extracted blocks, pins bench |
| LO leakage out of rf_in | at most -60 dBm | -130.39 dBm | ff_cold | extracted blocks, conv bench |
| IF common mode with the LO running (stretch) | at least 0.3 V | 0.322 V | ss_hot | extracted blocks, conv bench |
| overshoot of the common-mode hold | at most 20 % | 5.54 % | ss_hot | extracted blocks, cmloop bench |
| time constant of the common-mode hold | at most 10 ns | 8.18 ns | ss_cold | extracted blocks, cmloop bench |
| common-mode fall with 1.2 mA pulled from each mix node | at most 200 mV | 114.5 mV | ff_cold | extracted blocks, cmloop bench |
| bleeds' source-gate voltage with en low | at most 0.35 V | 0.325 V | ss_cold | extracted blocks, cmloop bench |
| bias block's output currents at the four LNA codes | within 5 % | 0.70 % | tt | extracted bias block alone, bias_currents bench of `signoff/bias.toml` |
| followers' gain into 1 pF and 10 kohm at 10 MHz | at least -2 dB | -1.70 dB | ss_hot | extracted followers alone, follower_gain bench of `signoff/ifbuf.toml` |
| decoupling impedance from its supply port at 2.44 GHz | at most 2 ohm | 1.59 ohm | ss_hot | rc extraction of the decoupling alone, decoupling_impedance bench of `signoff/decoupling.toml` |

The last twenty rows are the project's own, the last three of them in
the configurations of the bias block, the followers and the decoupling. The
model's gain row holds the model's own gain to the specification's 14 dB at
every corner, and its copy at ss_cold alone is the target of the mixer-width
fault. The matrix-size row fails a chain run on any schematic
block: the lower chain run has 918 equations with every block's merged extraction, and 916, 910,
866 and 824 with the decoupling, the followers, the bias block or the core
on its schematic (762 with all four), so its bound is 917. The row at
-28 dBm holds the model's gain to a transistor conv run at the stretch row's
limit, for the comparison only. The lead row holds every level of the
model's chain run to at least five of its own step's common-mode time
constants before its window, so that no window reads a transient. The ESD
capacitance row fails a signal pin left without its diodes. The rf_in row
reads the diodes' junction current alone, without the current of their
junction capacitance. The IF common-mode row is a stretch row because the
followers' sinks need about 0.15 V above their saturation voltage. The four
rows of the common-mode hold come from the cmloop bench: its overshoot and
time constant after steps of the current pulled from the mix nodes, its
start-up after the supply ramp (a hold that had not started would let the
common mode fall 0.37 V), and its bleeds held off once en falls.

The lvs checks of the same run give the area of each drawn block.

| block | area (um2) |
|---|---|
| core | 37,343 |
| bias | 5,942 |
| ifbuf | 3,076 |
| decoupling | 12,432 each, one on vdd_lna and one on vdd_mix |

The followers' bench holds the mix nodes at 0.70 V at every corner and
prints the followers' output common mode for information, which no row
holds. It read 0.264 V at ss_cold in the run above, against 0.412 V at the
IF pins of the whole chain in the conv bench there.

mu stays just above 1 because port 2 of the sparam bench sees Ld almost as a
short at low frequency through its 5 kohm reference, so |S22| is close to 1.
K is the meaningful margin there. The specification sets K on the schematic.
It is judged here on the extracted blocks, the harder case, and `make corners`
prints the schematic figure.

The retune for the kit's rf devices and the ESD, and the large-signal path
after it, aimed at a worst gain of at least 16.5 dB, a worst LNA NF of at
most 3.0 dB, a worst S11 of at most -12 dB and a supply power of at most
7.5 mW at tt, and the run above holds all four (17.13 dB, 2.00 dB,
-14.48 dB and 6.37 mW). In the retune the match moved most. With the fingers merged, the 150 fF stand-in at
rf_in replaced by the pad and the kit's diodes, and the first cut's 9.1 nH Lg
and 2.15 nH Ls, the worst in-band S11 at tt read -8.07 dB. Lg is now 11 nH on
the board and Ls 1.55 nH, chosen from a sweep of both at the four corners
(`doc/failures.rst`, Match lost with the kit's rf devices and the ESD). The
offset sigma is 6.42 mV. It was 3.97 mV with Magic's per-finger netlist of the core,
because the kit's per-instance mismatch now draws once for each multi-finger
device instead of once for each finger. The hold is off at small signals, so
its bleeds add no offset there.

The noise bench also prints the receiver's noise figure as a Friis estimate,
2.01 dB at tt and 2.33 dB at ss_hot on the extracted blocks. It is a
double-sideband estimate, because image noise is not counted. ngspice has no
periodic noise analysis, so the bench holds the quad in one state by tying
its gates 0.3 V either side of lo_cm, and the mixer's share of the held
chain is scaled by (pi/2)^2. The bleeds of the hold are in that .noise run,
and carry no current at small signals. The run ends at the mix nodes, so
the followers and the 420 ohm resistors of their RC filters are not in it.
By hand, 4kTR of 420 ohm gives 3.7 nV/rtHz across the two gates, which
the 19 dB from the pin to the mix nodes at ss_cold refers to about
0.4 nV/rtHz at the pin, against the LNA's added 1.0 nV/rtHz. That estimate
was not run, and the datasheet's cascade budget carries it as the
followers' share. The held chain passes 11.3 dB less
than the LNA alone at tt (13.9 dB at ss_cold), because the 3 pF IF
capacitors shunt the mix nodes at the RF, and the measurement refuses a hold
that passes more than 20 dB less.

Against the schematic of the same circuits at tt with the schematic's own
estimated wire loads (19.59 dB from `scripts/sim conv tt`, and an LNA NF of
2.03 dB and a Friis estimate of 2.37 dB from `scripts/sim noise tt`, both
run at commit ab96dd2), the extracted blocks read 0.15 dB more gain
(19.74 dB) and a lower LNA NF (1.72 dB, Friis 2.01 dB) in the CI run
above. The schematic's devices carry the kit's pre-layout estimate of
fringe and overlap capacitance (`pre_layout=1`), which the extracted devices leave out in favour
of the extracted wires.

The model's gain at -55 dBm lies within 0.08 to 0.58 dB of the transistors'
at each corner. The stretch P1dB row is taken from the model, as the
specification asks, and it is met at every corner, -25.83 dBm at ss_hot the
least. The transistors' own sweep on the extracted blocks
(`make p1db-sweep` on the clone of the CI run, `doc/p1db_sweep.md`) puts
the input P1dB at -24.41 dBm at tt, -26.18 dBm at ss_hot, -24.43 dBm at
ss_cold and -23.98 dBm at ff_cold, and the IF output rises with the input
up to -15 dBm at every corner. None of its 92 runs failed. Before the
large-signal path it was -30.92 dBm at tt and -33.14 dBm at ss_hot
(`doc/large_signal.rst`).

Both circuit faults are planted in the bias block's schematic and its layout
script together, and their build, `make extraction`, draws, extracts and
merges every block again, so the sign-off simulates the patched block as
drawn. The fault that removes the start-up device fails the start-up row at
ss_cold (0.13 mA), where the loop stays in its zero-current state. The
decimal point slipped in the width of the bias output that feeds the mixer
(`tests/faults/mixer_mirror_width.patch`) starves the Gilbert cell, and the
model, fitted to block runs of the patched blocks, reads a gain of 4.78 dB
at ss_cold. The fault is aimed at a copy of the model's gain row that holds
ss_cold alone, so that it reruns one model bench and not four. Both faults
were run once by hand with `signoff run signoff/frontend.toml --only faults`
before the CI run, with the mixer-width fault then aimed at the row of every
corner, where it read at most 8.40 dB, and each printed 'caught by'. The CI
run above caught both again.
The planted layout fault of the core, a via stack left out of the ls path,
fails lvs.

Every bench but the offset and pins runs was also run once at the crossing
corners that the ranges allow, on the merged extractions of all four drawn
blocks at commit ab96dd2 (`doc/crossings.rst`). No row of the
specification was missed there. The IF common mode, a stretch row of the
project's own, falls to 0.281 V at ss_hot_bcs, where the constant-gm
reference gives the mixer loads their largest drop, and there the chain
loses 1.53 dB at -28 dBm. With 1 nH of bond wire on each supply pin and the
drawn decoupling, the conversion gain at tt was 19.22 dB, S11 -18.42 dB and
K 2.60, against 19.74 dB, -21.80 dB and 3.39 without (`doc/bond_wires.rst`).

## Layout

![the four drawn blocks, core, bias, ifbuf and decoupling, left to right](doc/layout.png)

`layout/core.py` draws the core on the kit's PCells and writes
`build/layout/core.gds`, which is never committed. It places four block
cells, each drawn by its own script, and wires them with named paths. The
core is 294.5 by 126.8 um, and the lvs check gives its area as 37,343 um2.

| block | script | arrangement |
|---|---|---|
| lna | `layout/lna.py` | M1 and M2 as two rf transistor cells of 15 fingers of 10 um, M2 stacked on M1, each in its own guard ring; MIMs beside them; rf_in, ls, the gate and lna_out on Metal3 and above |
| gilbert | `layout/gilbert.py` | Gm pair in one row, dummy A B B A A B B A dummy in two-finger pieces; quad as a cross-coupled common centroid, each device in two halves on a diagonal, LO gate lines of equal length (115.1 um); loads in one row with p and n units interleaved and a shorted dummy at each end, between the reference gate cap and the lo_n cap; the 3 pF IF filter caps above and below the mix lines as mirror images; a vss wall between the RF input cap and the lo_p cap, and a TopMetal1 wall on the vdd_mix pin between the lo_n cap and xcif_p |
| mirrors | `layout/mirrors.py` | under the other two; xmlna, one rf transistor finger of 10 um, 5.8 um below M1 in the same orientation; xmgd right under the Gm row and xmqd right under the quad, with their finger widths |
| cmhold | `layout/cmhold.py` | under xcif_n; the two bleeds as one row of 60 fingers in A B B A order on one centroid, each drain on its own Metal2 strap with a 62.3 um path to its mix line; the sense rhigh side by side in one orientation; the amplifier's pair with shared sources and its two load PMOS as one two-finger device; one NWell for all PMOS with an ntap rail on vdd_mix |

The core's vss runs on Metal4 in the gap between the mirrors and the blocks
above, and vdd_mix reaches the mirrors on TopMetal2 round the right side of
the Gilbert cell, from where it drops onto the hold's rail. Every port is
labelled in the top cell, and so are the inner nets that benches probe (lo_cm
and the two quad gate lines, and the hold's cm_sense, cm_ref and
bleed_gate).
Each cap_cmim has its first schematic node on the TopMetal1 plate, and the
Metal5 bottom plate on the lower-impedance node.

The LO and mix lines are not exact mirror images. The LO gate lines run as an
equal-length pair from the quad to their caps. The vss wall beside the lo_p
cap and the wall on the vdd_mix pin beside the lo_n cap leave the two lines
with almost the same capacitance, 35.02 and 35.09 fF, and each mix line with
about 1.0 fF to each LO gate line (the Gilbert cell's own extraction). The
two load strings reach mix_p and mix_n on Metal2 and Metal3 lanes. The
bleeds' row ends on two mix_p drain strips, which exact common centroid needs
with 30 and 30 fingers, so mix_p carries about 5 fF more junction on its
3 pF. In the CI run above the model bench puts the LO feedthrough at the
mix nodes at tt at -58.55 dB, and the conv bench puts it at the IF pins,
behind the followers' RC filters, at -92.57 dB.

Magic extracts one device a gate finger, and the kit's rf transistor adds
its fixed 40 ohm gate resistance to every device, so fifteen single-finger
devices carry a fifteenth of the gate resistance of the kit's 15-finger
device. The sign-off therefore simulates the project's own extraction.
`make extraction` draws the core, takes Magic's netlist with the `own_core`
variable emptied (`signoff extract -D own_core= signoff/core.toml core --to
build/magic`), and `layout/merge_fingers.py` merges the parallel fingers of
every device into one multi-finger instance in `build/merged/core.spice`.
Fingers are merged when they share gate, bulk, model, length and the
unordered pair of drain and source nets. Widths, ng and the junction areas
and perimeters add up, rfmode is kept, pre_layout is set to 0, and every
capacitor is kept. The merged core holds 24 MOS devices, against 165 in
Magic's netlist. The sign-off compares this netlist with the schematic before
every run, through the `extracted` key of the core cell.

One conversion-gain run at tt (`scripts/sim --extracted conv tt`), with the
merged netlist and with Magic's per-finger netlist run side by side on one
thread each on an otherwise idle 8-core machine, took 129 s and 369 s. The
per-finger netlist also reads 1.5 dB less gain (21.39 against 22.87 dB).

The specification's LU.b (every part of every N+ area outside NWell within
20 um of a substrate tie) is measured by `layout/latchup.py`, because the
kit's form of the rule, which the drc check runs, reports an area only when no
part of it comes near a tie. It prints 12.31 um for the core, and its cases
in `tests/cases/latchup_rows.py` are a 48 um row tied along its length and
the same row tied at one end, which fails. The wide-metal spacing rules
(M1.e, M1.f, Mn.e, Mn.f and TM2.bR) are implemented in the kit's KLayout deck
as the specification states them, and the drc check of the sign-off runs
them, so the project writes no copy of them.

### Bias block, IF followers and decoupling

The other three blocks are drawn as leaf cells, each by its own script on the
kit's PCells, and signed off in its own configuration of kind analog with one
row on the block alone. `make extraction` draws all four blocks, merges the
fingers of each extraction into `build/merged/BLOCK.spice`, and writes each
block's LEF into `build/lef/`. The chip's benches simulate those merged
netlists, capacitance only. The routes between the blocks keep their
estimated wire loads in `frontend.sp`. The areas are those of the lvs checks.

| block | script | size (um) | area (um2) | arrangement |
|---|---|---|---|---|
| bias | `layout/bias.py` | 237.9 by 25.1 | 5,942 | the PMOS mirror units of 2 um in one row of 72 drain-sharing pairs, each output's pairs spread evenly along it, a dummy at each end; the beta multiplier as dummy W W D W W dummy with the diode central; the 34 rppd units of the reference resistor in one row in the mixer loads' orientation, a shorted dummy at each end |
| ifbuf | `layout/ifbuf.py` | 81.6 by 37.7 | 3,076 | the followers as one row of 16 fingers in p n n p order over their source strips, a dummy at each end; the sinks as one row of 44 fingers with xmd in the middle, the right half the left one mirrored with p and n swapped; the filters and both 2 pF MIMs mirrored about the centre line, with both rows under the capacitors |
| decoupling | `layout/decoupling.py` | 80.6 by 154.0 | 12,432 | each 34 pF device as three arrays of three row pairs of 15 fingers of 5 um, in rings of substrate ties; a grid of 3.4 um strips on Metal4, Metal5 and TopMetal1 over each half, alternately supply and vss or damp, fed from 80 um TopMetal1 port bars at the top and bottom edges |

The decoupling's configuration, `signoff/decoupling.toml`, extracts it with
resistance (`parasitics = "rc"`), because a long, thin feed of MOS
capacitance passes every capacitance check and still fails at the LO and RF.
Its row holds the impedance from the supply port at 2.44 GHz to at most
2 ohm. The chip's benches take its capacitance-only netlist, which that row
justifies. The LEF of each block, the core too, comes from Magic's
`lef write -hide` (`layout/lef.tcl`) after the labels named on the
schematic's subcircuit line are made into ports, so the core's probe labels
stay under the obstruction. The sign-off's lef check judges each one's size,
pins and cover.

`layout/latchup.py` gives 8.08 um for the bias block, 17.71 um for the
followers and 18.70 um for the decoupling, against 20 um.

## Ports

| pin | direction | function |
|---|---|---|
| rf_in | in | RF input, matched to 50 ohm through the board's Lg |
| lo_p, lo_n | in | differential LO, 2.43 GHz, 0.3 V peak a side through 50 ohm, AC-coupled on chip |
| if_p, if_n | out | differential IF, each loaded by 1 pF and 10 kohm, near 0.54 V DC at tt |
| en | in | 1 turns the front end on, 0 stops the reference and every mirror |
| ib1, ib0 | in | LNA bias reference at 50, 75, 100 and 125% of nominal for codes 00 to 11 |
| vdd_lna, vdd_mix, vdd_if, vdd_bias | supply | the one 1.2 V core supply, bonded to four pins so that each block's current can be measured |
| vss | supply | ground |

Each signal pin has the kit's 2 kV ESD diodes, `diodevdd_2kv` to the
supply of the block it feeds and `diodevss_2kv` to vss, and each supply pin
the kit's `nmoscl_2` clamp to vss. The kit's `bondpad` is an empty
subcircuit, so each pad is an estimated 25 fF for an 80 um square on
TopMetal2. The two diodes add 51.9 to 54.7 fF to each pin at tt, and at
least 49.5 fF at ff_cold (the pins bench of the CI run above).

With en = 0 the reference, the mirrors and the follower sinks carry no
current. The mix nodes then rise to the supply and the followers still drive
the 10 kohm loads, so the chip draws 0.14 mA at ss_cold to 0.22 mA at
ff_cold (the settle bench's off_idd_ua in the CI run above, extracted core).

## Blocks

One block a file in `circuits/`, each device with the reason for its size.

| file | subcircuit | contents |
|---|---|---|
| lna.sp | lna | DC block, M1 and cascode M2 (rf transistor model), Cex, gate bias through 26 kohm rhigh, tuning MIM and 650 ohm rppd across the load |
| gilbert.sp | gilbert | 4 pF coupling, tail-less Gm pair at 1 mA a side, quad, 306 ohm rppd loads, LO coupling and common mode, 3 pF IF filter capacitors |
| mirrors.sp | mirrors | 1:15 LNA diode, cascoded 1:8 Gm diode, the lo_cm replica |
| cmhold.sp | cmhold | common-mode hold of the mix nodes: rhigh sense, rppd reference below the quiet common mode, error amplifier, two 300 um PMOS bleeds |
| core.sp | core | the four above, the drawn core |
| bias.sp | bias | beta multiplier with 34 rppd units, start-up, power-down, the four LNA codes, drawn by `layout/bias.py` |
| ifbuf.sp | ifbuf | two source followers, each behind an RC filter of 420 ohm and 2 pF, and their mirrored sinks, drawn by `layout/ifbuf.py` |
| decoupling.sp | decoupling | 34 pF of MOS capacitance across a supply and 34 pF behind 5 ohm, drawn by `layout/decoupling.py` |
| inductors.sp | ind | lumped inductor with the series resistance for its Q at 2.44 GHz |
| frontend.sp | cotton_rx, periphery, signal_pad, supply_pad | the chip: the core, and around it the bias block, the followers, Ls, Ld, the decoupling, the pads with their ESD diodes and supply clamps, and the wire loads of the routes between the blocks, each with the length it assumes |

## Benches

Plain ngspice decks in `benches/`. Every bench drives the RF pin from 50 ohm
through the board's Lg (Q = 30), and loads each IF output with 1 pF and
10 kohm. Only conv and pins run the LO. The others hold the RF and LO sources at
0 V behind 50 ohm. The supply pins are fed through bond wires of `lbond`,
0 H unless a run sets it. The measurements are Python in `measure/`.

| bench | analysis | figures |
|---|---|---|
| conv | 250 ns transient, -55 dBm tone, DFT over 150 to 250 ns | gain_db, power_mw, lo_feedthrough_db, if_common_mode_v, lo_leakage_dbm |
| noise | .noise at the RF (2.44 GHz unless `frf` is set), noiseless source with its 290 K noise added, at lna_out and then at the mix nodes with the quad held in one state; core and periphery at the top level, so that the hold reaches the extracted core | lna_nf_db, lna_gain_db, held_gain_db, cascade_nf_friis_db |
| sparam | .sp, 0.1 to 10 GHz at 50 points a decade and 2.40 to 2.48 GHz at 17 points, each code | s11_max_db, k_min, mu_min and each code's |
| settle | 1 us supply ramp, then en low for 1 us | settle_us, idd_ma, en_settle_us, en_idd_ma |
| offset | end of a 4 us supply-ramp transient | if_offset_mv, idd_ma |
| pins | operating point, then a 30 ns transient with a -15 dBm tone and the LO running | esd_least_ff and each pin's ESD capacitance, rf_in_esd_peak_na, rf_in_esd_forward_v |
| cmloop | 1 us supply ramp, then 0.4 and 1.2 mA pulled from each mix node with 1 ns edges, then en low; core at the top level | quiet_common_mode_v, hold_drop_mv, overshoot_pct, time_constant_ns, bleed_drive_v, off_bleed_drive_v, off_mix_ua |
| headroom | the conv bench at `prf_dbm` (-28 dBm unless set) with the core at the top level, run by hand | the conv figures, and the mix nodes, the on quad device and the Gm drain at the LO peak, the LO zero crossing and the IF peak |

## Real-number model

`model/` holds a SystemVerilog model of the receiver with real ports, one
module a block and a top `cotton_rx`, compiled with `iverilog -g2012` and
stepped at 1 ps. Its input is the voltage at the rf_in pin.

| block | equation | parameters, from block runs at the same corner |
|---|---|---|
| lna | y = s·(a1·x + a3·x^3), x = rf_in + n | a1 and a3 nearest to the chain run's levels from -45 dBm up to its knee; n a seeded Gaussian sequence whose density is the LNA's added noise from .noise, referred to the pin |
| mixer | mix = pole(s·(pi/2)·(Gc·y + a3·y^3)·sign(lo_p - lo_n)) + k_ft·(lo_p - lo_n) | Gc and a3 nearest to the same levels, k_ft from the stretch of that run with no RF tone, the pole from the follower run |
| ifbuf | if_p - if_n = pole(s·(g·mix + a3·mix^3)) | g and a3 nearest to the same levels of the chain run, which probes if_p and if_n, the pole from an ac sweep of the follower run, driven through a copy of the mixer's rppd loads and 3 pF |
| bias | s = 1 - exp(-(t - t_on - delay)/tau) after the supply passes its threshold and after en, 0 while off | threshold, delay and time constant for each event from a settle run of the bias block with the core and followers as its load |

Each compressive cubic is held at its peak beyond it, so that the model stays
bounded above the levels it was fitted at, and the fit solves the held cubic
where a high level lies beyond the peak. The pi/2 makes Gc the measured
conversion gain, because a square wave passes 2/pi of its fundamental. The
follower cubic is not in the plan's table. It is fitted in the chain run and
not in the follower run, because near the knee the mix nodes carry the
strong tone's RF and LO products beside the IF. The followers' RC filters
take most of them off the gates, but the fit stays in the chain run, where
whatever is left acts.

Each corner is fitted at its own knee. The chain run steps from -45 dBm
through a ladder of -36, -33, -30 and -28 dBm and then -26 to -16 dBm, and
the knee is the level at which the chain's own gain, IF over pin, has
fallen 1 dB below its gain at -45 dBm, interpolated between the two levels
around it. Each block's held cubic is the one nearest in dB to its
amplitudes at every level below the knee and at the knee, interpolated the
same way. Below the knee the transistors expand by up to 0.6 dB, which a
compressive cubic cannot follow, and the nearest cubic shares that miss
between the small-signal gain, the expansion and the knee instead of
putting it all at -28 dBm. A chain that never falls 1 dB is fitted up to
-16 dBm.

The model bench is one command bench, `python3 -m measure.model_bench`,
listing core, bias, ifbuf and decoupling. At each corner it writes its decks from
`benches/model/` and `benches/conv.sp`, each with the sign-off's header and
netlist included before `frontend.sp`, because ngspice keeps the first
definition of a subcircuit and the extracted core must be that one. It runs
them in parallel on one thread each:

| run | deck | what it gives |
|---|---|---|
| chain_lower | 1.45 us transient, LO alone to 200 ns, -45 dBm from 200 ns with a 50 ns lead, then -36, -33 and -30 dBm with 200 ns leads and -28 dBm with 100 ns, each read over 100 ns after its lead | pin ratio, k_ft, the lower part of the ladder, the settling after each step |
| chain_middle | 0.95 us transient, -26 dBm from 200 ns with a 250 ns lead, then -24 and -22 dBm with 100 ns leads | the middle of the ladder and its settling |
| chain_upper | 0.75 us transient, -19 dBm from 200 ns with a 250 ns lead, then -16 dBm with 100 ns | the top of the ladder and its settling; with the other two, the knee, the LNA, mixer and follower a1 and a3, and the IF level and mix common mode at the knee for the follower run |
| lna_noise | .noise at lna_out with the LO held, noiseless source | LNA noise density and NF |
| ifbuf | ac sweep and two 10 MHz levels at the chain's mix common modes, bias block and followers alone | follower pole and output common mode, mixer output pole, and the followers' gain at the knee beside the chain's |
| bias | 1 us supply ramp, en low from 5 to 6 us | bias threshold, delays and time constants |
| conv | the conversion-gain bench as it stands | the transistors' gain, for the comparison only |
| large_signal | the conversion-gain bench at -28 dBm | the transistors' gain at -28 dBm, for the comparison only |

Then it compiles the model with the fitted parameters, runs it at -55 dBm
and -28 dBm and from -45 to -10 dBm in 1 dB steps, and prints the model's
gain, the transistors' gain, gain_error_db, large_signal_gain_error_db and
ip1db_dbm. No parameter comes from either conv run. The three chain runs go
side by side, each on one thread, and the later two start from the quiet
state. The strongest levels are the slowest to simulate, so the upper run
holds only two. The common-mode hold engages from off at the first levels
of each run, where its recovery takes up to 37 ns at ss_cold, so those
levels get the longer leads. The bench measures the time constant of
the mix and IF common modes after every step and prints the least lead in
its own step's time constants, chain_lead_time_constants, which the row
model_chain_settling holds at five or more. A chain that settles too slowly
thus fails a row and still prints its gain. The bench also prints
chain_circuit_equations, the size of the lower chain run's matrix, which is
918 with every block's merged extraction and 762 with every block on its
schematic, and a row of the project's own holds it at 917 or more. Every
block run must also show in its log that ngspice ignored the copy of core
in `frontend.sp`. Each run folder holds `model.json` with the figures, the
block figures, the parameters and the model's gain curve.

The CI run of 74658a6 gave, with the transistors' P1dB from the sweep of
`make p1db-sweep` on the same clone at every corner (`doc/p1db_sweep.md`):

| corner | model gain | transistor gain | gain_error_db | model at -28 dBm | transistors at -28 dBm | model P1dB | transistor P1dB |
|---|---|---|---|---|---|---|---|
| tt | 20.08 dB | 19.74 dB | 0.34 | 19.71 dB | 20.28 dB | -24.28 dBm | -24.41 dBm |
| ss_hot | 20.02 dB | 20.11 dB | 0.08 | 19.44 dB | 19.68 dB | -25.83 dBm | -26.18 dBm |
| ss_cold | 17.34 dB | 17.13 dB | 0.20 | 17.03 dB | 17.71 dB | -24.34 dBm | -24.43 dBm |
| ff_cold | 19.52 dB | 18.94 dB | 0.58 | 19.15 dB | 19.84 dB | -23.97 dBm | -23.98 dBm |

The model's P1dB lies within 0.35 dB of the sweep at every corner, so
the stretch row is judged on a model that follows the transistors. At
-28 dBm, below the knee, the transistors expand by up to 0.6 dB, which a
compressive cubic held at its peak cannot follow. The nearest cubic shares
that miss between the small-signal gain, the expansion and the knee, and
the model reads 0.25 to 0.69 dB low at -28 dBm, inside the row's 1 dB. The
price is a small-signal gain up to 0.58 dB above the transistors' at
ff_cold, inside the agreement row's 1 dB. Above the knee the model
compresses more softly than the transistors, and from -22 to -15 dBm it
reads up to 2.35 dB above the sweep at ff_cold and 1.64 dB at tt.

`tests/model/run.sh` (`make model-test`) checks the model in Icarus: a tone
of known amplitude through known parameters gives the known IF amplitude,
each cubic gives a1·A + 3/4·a3·A^3, the feedthrough and poles act where they
should, the noise has the density it was given and repeats with its seed,
and the receiver wakes up after the supply and after en.

## Commands

| command | what it does |
|---|---|
| `make typ RF=2.44G LO=2.43G` | conversion gain, LNA NF at the RF, S11 and supply power at tt, schematic |
| `make corners` | every bench at the four corners, schematic |
| `make mc VDD=1.08` | the offset bench over 40 fixed-seed mismatch samples at tt, schematic |
| `make layout drc lvs` | draws the four blocks, then runs `layout/latchup.py` and the sign-off's drc and lvs checks of each block's configuration |
| `make extraction` | draws the four blocks, takes Magic's netlist of each into `build/magic/`, merges its fingers into `build/merged/` and writes its LEF into `build/lef/` |
| `make pex` | the core configuration's pex check, and `build/extracted/core.spice` |
| `make picture` | writes `doc/layout.png`, the four drawn blocks side by side |
| `make op-table` | writes `doc/operating_point.md` |
| `make model` | the model bench at tt, extracted blocks |
| `make model-test` | the model's own tests in Icarus |
| `make codes` | conv and noise at the four LNA codes and one wide noise run at tt, extracted blocks |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run` of `signoff/frontend.toml` and `make codes` |
| `make p1db-sweep` | the conv bench at -45 and -40 dBm and from -35 to -15 dBm in 1 dB steps at the four corners on the extracted blocks, outside CI, written to `doc/p1db_sweep.md` with the model beside it and every failed run |
| `make test` | the measurement and model tests, the layout, LU.b, then `signoff run` on each configuration in `signoff/` |

`make typ` refuses, in one line and before any run, an RF at or below the LO,
an RF, LO or IF that is not a whole number of the 10 MHz bins of the 100 ns
window, and a frequency that does not parse. `scripts/sim BENCH CORNER` runs
one bench by hand on the schematic, also at the crossing corners, and
`scripts/sim --extracted BENCH CORNER` on the merged netlists that `make extraction` wrote.

`make test` is the test command, and `.ci/run` calls it. It needs ngspice,
KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT` and the
`signoff` command on the machine. The Python packages come from PyPI into
`.venv` (numpy, scipy, scikit-rf, matplotlib, pytest, and klayout with
psutil for the layout scripts, pinned in `requirements.txt`), and Icarus
Verilog for the model. A whole CI run, `bash .ci/run` on a clean clone with
8 cores and an empty HOME, took 23 min of tests for commit 4de03b2, and
23.4 min from the start of `.ci/run` with the packages installed, under the
aim of 25 minutes. The CI log lists the run time of every bench at every
corner. The model bench is the longest, 740 to 777 s a corner, although its
ten chain levels run as three simulations side by side, against 89 to 121 s
for the conv bench and 297 to 309 s for the cmloop bench. The two circuit
faults took 378 s together, most of it the model bench at ss_cold on the
patched blocks. The CI run of 74658a6 took 12 min of tests, with the
mixer-width fault aimed at the transistors' gain, on a faster machine. Run
alone at tt with `signoff sim`, the model bench took 396 s on the machine
of the 4de03b2 run and 4.8 min on the earlier one. Every transient deck
selects ngspice's KLU
solver, because the extracted coupling capacitors made the default solver's
fill-in eight times larger and the CI run of 2d771a4 take 52 min of tests
(`doc/failures.rst`, Transients slowed by the extracted blocks). The noise
decks keep the default solver, which `.noise` needs.

## Sign-off

`signoff` is a tool the project needs. It runs the benches at every corner and
the mismatch samples, holds each figure to the limits, and plants the faults
listed in the configurations. Its last line is the verdict, and only SIGNOFF
PASS is signed off. `signoff/core.toml` (kind analog) checks the drawn core
with drc, lvs, pex and lef, holds S11 on it, and plants the layout fault.
`signoff/bias.toml`, `signoff/ifbuf.toml` and `signoff/decoupling.toml`
(kind analog, with the corners of `signoff/blocks.limits.toml`) check the
other three drawn blocks the same way, each with one row on the block
alone: the bias block's output currents at tt within 5 % of their design
values at each LNA code, the followers' gain into 1 pF and 10 kohm at least
-2 dB, and the decoupling's impedance from its supply port at 2.44 GHz at
most 2 ohm on an rc extraction. `signoff/frontend.toml` (kind models)
simulates every locked row with the merged extractions of all four blocks,
and plants the two circuit faults, which edit the bias block's schematic
and its layout script together and rebuild with `make extraction`. `make
signoff` runs the five configurations side by side. Rows not met yet and
parts of the specification not built yet stand in `signoff/pending` with
their reasons, and `.ci/run` prints that list. A failed check whose item
stands there gives SIGNOFF OPEN, never PASS. One row stands there now, the
`tool:` row for the kit's LU.b, which says what the kit's rule misses and
names the script that stands in for it.

## What is not done yet

The inductors and the pads are not drawn, so they are schematic, the pads
with an estimated capacitance, and the datasheet estimates their area. The
routes between the blocks keep estimated wire loads. The input P1dB meets
the stretch row's -28 dBm at every corner of the sign-off on the
transistors' sweep, and the aim of -25 dBm at all but ss_hot (-26.18 dBm,
from the sweep on the extracted blocks on the clone of the CI run of
74658a6). At the ss_hot_bcs crossing the chain loses 1.53 dB at -28 dBm, so
its P1dB lies below -28 dBm there, and the headroom rule of 50 mV above
saturation is not met by the quad and the Gm pair at -28 dBm at ss_hot
(`doc/large_signal.rst`). The IF common mode with the LO running meets its
stretch row at the four corners of the sign-off and misses it at the
ss_hot_bcs crossing (0.281 V).

Design failures met so far, each with its cause and fix, are in
`doc/failures.rst`, and the design review of the plan is in
`doc/design_review.rst`.
