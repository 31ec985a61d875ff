.. ------------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------------------

Design failures
===============

Each entry names the run that showed the failure. Runs marked *hand* are single
ngspice runs of a scratch deck at the corner named; the others are
``signoff sim`` or ``signoff run`` of ``signoff/leeward.toml``.

1. Level shifter too slow into 60 fF
------------------------------------

The first level shifter (8 um pull-downs, 2 um cross-coupled and limiter pMOS)
took 840 ps from inp to a rising output at tt into 60 fF, and did not switch
at all within 4 ns at ss_cold, ss_hot and fs_hot (hand, all five corners).
The stack of two 2 um pMOS could not charge the load, and 8 um of sg13_hv NMOS
at 1.08 V of gate drive could not be made much stronger than the stack without
growing the predriver's load. The shifter now drives only the first stage of
each gate chain (under 10 fF each), with 30 um pull-downs and 8 um pMOS.

2. Level-shifter asymmetry over corners
---------------------------------------

With the shifter sized as above, tpLH - tpHL of one output was 205 ps at tt,
307 ps at ss_hot and 179 ps at ff_hot (hand, 30 fF load), a spread of 128 ps
against the 30 ps that the duty-cycle budget allows the shifter. A single
inverter chain passes that asymmetry straight to the pad. The output stage was
changed to a split-gate stage: the final pMOS and NMOS have their own gate
chains, driven from the two shifter outputs, so that each pad edge is started
by a rising shifter output. The spread at the pad fell to 2 to 36 ps with
ideal inputs (hand, six corners).

3. Transmission gate into the shifter gates
-------------------------------------------

A predriver that drove inn from an inverter and inp from an always-on
transmission gate on the same node gave inp a 150 ps 10-90% rise against 36 ps
for inn, because the gate's output NAND drove both loads through the
transmission gate. The shifter's two sides then switched unequally and the pad
showed 90 ps of tpLH - tpHL at tt (hand). A phase splitter now feeds two equal
drivers, an inverter beside a small transmission gate, and inp and inn leave
within 15 ps (ff_hot) to 32 ps (ss_hot) of each other (hand, five corners).

4. Propagation delay at ss_hot, attempts
----------------------------------------

The delay limit is 1200 ps at every corner. Attempts at ss_hot (hand, edges
deck):

* 1322 ps: sg13_hv pMOS at L = 0.45 um, four-level predriver.
* 1217 ps: every sg13_hv pMOS at its minimum L = 0.40 um (rule Gat.a4).
* 1208 ps: a three-level predriver with a transmission gate to inp, which also
  raised tpLH - tpHL to 79 ps at ss_hot (entry 3). Reverted.
* 1183 ps: four-level predriver with a phase splitter and 3 um input NANDs.
* 1169 ps: output stage at the widths of the self-loading loop (entry 5).

The row is met at every corner with about 30 ps to spare at ss_hot, which is
thin for the extracted core.

5. One bandwidth for every stage of the gate chains
---------------------------------------------------

The self-loading loop first gave every gate-chain stage the pad's 200 ps edge
target. The pMOS chain has one stage more than the NMOS chain, and the pad's
rising edge came 80 to 110 ps after its falling edge at every corner (hand,
tt, ss_hot, fs_hot). A faster target for the pMOS chain alone could not taper
to the shifter's load within six stages when the devices that only turn a
final device off were sized at their full need. The loop now sets 120 ps for
the NMOS chain and 60 ps for the pMOS chain, and sizes the turn-off devices at
half their need. tpLH - tpHL at the pad is then 7 ps at tt, 19 ps at ss_hot
and 27 ps at fs_hot (hand, edges deck), for 12% more VDDH current on a 0110
pattern at tt (hand).

6. Bench traps
--------------

* ngspice 45 here has no PAT source, so every pattern is a PWL, with the PRBS
  patterns generated into ``benches/prbs7_*.inc``.
* A ``.meas ... param`` line is evaluated twice in a deck with a ``.control``
  block that runs the analysis, and fails the second time. Decks that must
  write waveforms compute their figures in the post script or in ``.control``.
* The ring deck's operating point did not converge at ss_hot (gmin and source
  stepping both failed, full run of 2026-12-25). Nodesets on pad, ret and the
  two shifter outputs of each ring now start it with pad low.

7. Bench faults found at review
-------------------------------

* The 1010 stimulus of the dcd bench had a 40 ps rising and a 20 ps falling
  edge, the falling one off the bit boundary by 10 ps, so the source itself
  added about 5 ps of duty-cycle distortion. Both edges are now 40 ps and
  centred. The worst sample moved from 40.2 ps at ss_cold to 42.2 ps at
  ss_hot (``signoff sim``, commit e637a44).
* The ring bench's open copy took its loopback input from a 4x source
  inverter, a stronger driver than the return buffer that drives ret in the
  closed ring, and the bench's ret load (15 fF) was larger than the
  controller's 8 fF. The open loop is now driven by a return buffer of its own
  and the load is 8 fF. The period error fell from 1.9 to 0.46% at tt and is
  at most 0.62% over the corners (``signoff sim``, commit e637a44).

8. Final devices overlapping on both pad edges
----------------------------------------------

Run at the ends of the supply and temperature ranges, the first landing's
output stage was not break-before-make. Its turn-off devices were sized at
half their need, and on a falling pad the pMOS chain's three turn-off stages
lost to the NMOS chain's two turn-on stages. At sf, 1.08 V, 3.6 V and 85 C the
final NMOS gate passed 0.5 V 385 ps before the pMOS gate was within 0.5 V of
VDDH, and on a rising pad the overlap was 270 ps. VDDH gave 4.0 pC per pad
fall there, and the fall took 246 ps against a 160 ps rise. At tt the
overlaps were 284 and 137 ps, with 2.3 pC per fall (``signoff sim`` of the
edges bench with its dead-time measures, and hand runs of the same deck).
Every turn-off device is now at full strength and the first NMOS of the NMOS
chain (Xn1_n) is small, so the final NMOS turns on after gp is up.

9. Gate interlock in the output stage
-------------------------------------

A NAND driver on gp and a NOR driver on gn, each gated by a skewed inverter
that senses the other final gate, made the stage break-before-make with 27 to
80 ps of dead time. Every falling pad edge then waited for the pMOS turn-off
chain, the sensing inverter and the NOR, from the shifter's falling output.
The delay rose to 1290 ps at sf, 1.08 V, 3.6 V, 85 C and to 1455 ps at ss,
1.08 V, 3.6 V, 85 C, with 80 to 96 ps of tpLH - tpHL (hand runs of the edges
deck). With stronger turn-off devices the pad rise slowed instead (1395 ps at
ss). The interlock was dropped for timing alone.

10. Full-strength turn-off devices alone
----------------------------------------

With the interlock removed and every turn-off device at full strength, the
stage was break-before-make (25 to 63 ps on a falling pad), but the extra gate
load slowed the pad rise, and tpLH - tpHL was 89 to 116 ps at tt, ss and sf
(hand runs of the edges deck, shifter with 40 um pull-downs). A search over
the chain, shifter and predriver widths at five points (tt, ss at 85 C with
3.0 and 3.6 V, sf at 85 C and at -20 C with 3.6 V) then balanced the edges.
The shifter's pull-downs grew to 48 um and its pMOS fell to 6 um, which cut
the contention at 3.6 V, Xp1_n grew to 3.1 um for an early trip on a rising
out, and Xn1_n fell to 1.7 um.

11. Schematic delay target of 1100 ps, attempts
-----------------------------------------------

The worst propagation delay on the schematic, with estimated wire loads, was
to be at most 1100 ps, so that 100 ps would be left for the extracted core.
The worst point is ss, 1.08 V, 3.0 V, 85 C. Attempts (``signoff sim`` of the
edges bench at every corner and sweep end, schematic with estimated wire
loads, or hand runs of the same deck where marked):

* 1235 ps: output stage and shifter widths from the search of entry 10.
* 1183 ps: data and output NANDs of the predriver widened to 7.2 and 14.6 um.
* 1139 ps: a three-gate predriver, with din split before two NAND selects,
  each driving a shifter gate. This order is not the specification's
  (select into a complementary inverter) and was withdrawn at review (R3-1).
* 1213 ps (hand): the design as drawn, four-gate predriver with the widened
  NANDs and Xn1_n at 1.9 um, set for skew on the extracted core.

The target is missed on the schematic. The extracted core is faster than the
schematic, whose junctions are estimated from width and finger count and
whose wire loads were set before the layout: 1100 ps at the same point
(``signoff sim`` of the dcd bench, commit 3475890), which leaves 100 ps to
the limit.

12. Return buffer late on a falling pad
---------------------------------------

At ss, 1.08 V, -20 C, ret fell 588 ps after the pad's 50% point, because the
sg13_hv pMOS of the first inverter sees under 0.35 V of overdrive and rb only
starts to rise once the pad is below about 0.3 V (``signoff sim`` of the
edges bench with its pad-to-ret measures). The pMOS is now 12 um and the
restoring inverter has a low trip point (3 um NMOS, 1.5 um pMOS), so ret falls
as soon as rb lifts. The delays are 202 and 411 ps there (CI run of commit
371592f), against an own limit of 500 ps each.

13. Longer sg13_hv devices
--------------------------

The SG13G2 Process Specification (sections 2.4 and 2.5) states a maximum VGS
of 3.3 V for sg13_hv NMOS of at least 0.6 um and pMOS of at least 0.5 um. With
every sg13_hv device of the shifter and the output stage at those lengths and
the same widths, the delay at ss, 1.08 V, 85 C was 1704 ps at 3.0 V and
1572 ps at 3.6 V, against 1235 and 1146 ps at minimum length (hand runs of the
edges deck, schematic). The devices stay at minimum length, and the exception
is stated in the operating conditions of the README.

14. Tool and bench traps
------------------------

* Two ``signoff sim`` runs of one configuration at the same time empty each
  other's run folders, so runs of different corners must follow each other.
* ``signoff`` refuses a command bench that never reads ``$SIGNOFF_NETLIST``,
  so the own layout rule script cannot be a bench. It runs in ``make check``
  instead and fails there on any violation.
* The core's layout makes the drawn blocks lose their estimated wire loads,
  and their schematic then runs faster than before (1125 against 1139 ps at
  the worst point with the three-gate predriver, ``signoff sim`` of the edges
  bench at ss_hot), so schematic figures of different commits are not
  comparable.

15. Output stage layout at narrow final fingers
-----------------------------------------------

The planted fault that halves the final pMOS (40 um in 16 fingers, in the
schematic and the layout table alike) was meant to fail the rise-time row,
but the drawn pMOS drains were left off the pad and LVS failed instead
(``signoff extract`` of the patched copy). The via columns of both final
devices were placed at half the taller device's finger height, so the device
with the shorter fingers had its drain vias above its active area. Each final
device now places its vias by its own fingers, a one- or two-via stack gets
enough Metal2 for M2.d, and a tie strip is lengthened where its contacts would
come 0.17 um from the guard ring's. Tables with final fingers from 2.0 to
6.0 um and with the longer gate lengths then gave DRC and LVS clean cells
(``signoff run signoff/core.toml --only drc,lvs`` for each table).

16. Pad driven from both rails at power-up without VDDL
-------------------------------------------------------

With VDDH ramped up in 10 ns while VDDL stayed at 0 V, VDDH drew 17.7 mA and
the pad sat at 1.26 V (sequence bench, ``signoff sim`` at tt). Neither
shifter pull-down is driven without VDDL, so the latch settled with out at
3.3 V and out_n at 1.8 V, which left the final pMOS on and the final NMOS
half on. Three single keepers were drawn and run on the extracted core
(``signoff sim`` of the dcd bench, no mismatch, at the 20 supply and
temperature ends):

* A 1 um NMOS from out to ground, gated by out_n, moved tpHL - tpLH by
  +14 ps at sf_cold (25.9 against 11.8 ps at 85 C and 3.6 V), too close to
  the 30 ps skew bound once mismatch adds about 13 ps.
* A 0.3 um keeper on out_n, gated by out, moved the skew the other way, to
  19.5 ps at ss_hot, -20 C, 3.0 V (9.3 ps before).
* A 0.3 um keeper on out, with or without an equal gate load on out, gave
  27.2 ps worst skew with 10 mismatch seeds (sf_cold, 85 C, 3.6 V, 24.7 ps
  before) and 18 to 49 nA from VDDH with VDDL off at the five corners.

The review of that change (R4-1) showed that the single 0.3 um keeper loses
on a slow VDDH ramp. At sf, -20 C, 3.6 V with a 10 us ramp, leakage and
mismatch set the latch while both sides were below threshold, out went high,
out_n floated near 1.7 V between two off stacks, and VDDH drew about 0.4 mA
with the pad at 3.6 V (5 of 8 seeds on the extracted shifter, hand runs). The
10 ns ramp of the bench hid this. The fix is a pair of 0.3 um keepers, one on
each output and gated by the other, which make a weak NMOS latch under the
pMOS pair. Every state without VDDL is then one of the two full-rail states,
both with no current, and the pair keeps the shifter symmetric, so each
keeper's skew shift cancels the other's. With 10 seeds at the 20 supply and
temperature ends of every corner, the worst skew is 22.4 ps, the duty-cycle
distortion 29.4 ps (both sf_cold, 85 C, 3.6 V) and the dead time 54.4 ps, and
the delay at ss_hot, 85 C, 3.0 V is 1101 ps (``signoff sim`` of the dcd and
edges benches on the extracted core). The bench now ramps VDDH over 10 us and
its row runs 10 mismatch seeds at every corner. Some seeds leave the pad at
VDDH, none draws more than 0.1 nA.

17. Logic bench traps
---------------------

* ``$isunknown`` of a concatenation of nets returned 1 under Icarus 13 with
  every bit at 0, so the first reset test flagged known outputs. The benches
  test ``(^v) === 1'bx`` instead.
* The iverilog and vvp in /usr/bin are an older Icarus than the one on PATH.
  The bench takes both from PATH and fails when either is missing.
* vvp was started in the bench folder with the image's path relative to the
  project, and found no image. The path is now absolute.

18. Controller flow
-------------------

* With pins placed on all four edges, detailed routing of the controller
  ended with one violation that the router's iterations did not clear. Pins
  on the top and bottom edges only gave 0 violations (commit a9e73d8).
* With the repair left to the final timing, the ring reset release into the
  divider's first flip-flop had a recovery slack of -0.28 ns at the slow
  corner. The flow now repairs the slow and fast corners together, which
  gives +0.145 ns.
* The flow takes the clock period that synthesis gives ABC from the first
  clock of the constraints, so ring_clk is created first.

19. Model bench
---------------

* The first model bench drove the level shifter and output stage from ideal
  ramps in a deck of their own, so the shifter did not see the predriver's
  edges that it sees in the driver, and the block delays did not describe the
  driver's own chain. The figures of that run were not kept. The blocks now
  run as one chain deck, each driven by the one before it (commit 711700a).
* A PWL source of the 32,799-bit PRBS15 pattern was slow, because ngspice
  searches its points from the start at every time step. The eye deck reads
  the pattern from a file source.
* Merging the model into the main line dropped the ``[[fault]]`` header of
  the predriver fault, and ``signoff sim`` stopped with a configuration error
  (a value written twice) before any bench ran.

20. Datasheet target on a new machine
-------------------------------------

``make datasheet`` stopped at its first plot on a freshly set-up machine,
because matplotlib was not installed there. The README now lists it with the
tools the project needs, and CI, which makes no plot, does not install it.

21. Shifter outputs beyond the rails, attempts
----------------------------------------------

The shifter outputs dipped 0.47 V under ground and the voltage between out and
out_n reached VDDH + 0.52 V (design review, case DR-17). The attempts below
were priced with hand runs of the dcd deck that ``signoff sim --schematic``
writes, on the schematic, at ss_hot (85 C, 3.0 V) for the delay and at ff, fs,
sf and tt at -20 C and 3.6 V and ff at 85 C and 3.6 V for the stress. The
delay is the worse of tpLH and tpHL, 1166 ps before any change.

* NMOS keepers of 2 um and 6 um: 1179 and 1251 ps, excursion 0.37 and 0.29 V.
  The keeper that holds the low output fights the same output when it rises.
* 10 fF to ground on each output: 1228 ps, 0.43 V. Every femtofarad on an
  output costs about 6 ps at ss_hot, because the rising output starts each pad
  edge.
* Smaller pull-downs (48 to 12 um): the dip stays near 0.30 V, because the
  node's own capacitance shrinks with the device. 30 um was 26 ps faster.
* Neutralizing capacitors from inp to out and inn to out_n. The best passing
  mix of pull-down, keeper and capacitor took 1231 ps.
* Predriver drivers with a weak NMOS, so that inp and inn fall slowly: the
  dip goes (the pull-down's channel charge leaves through its source), the
  delay falls to 1146 ps, and the high output still overshoots 0.31 V on the
  other edge.
* A 3 um cross-coupled pMOS pair straight from VDDH held the high output and
  gave 1117 ps, but it fights the falling output at the full VDDH, and
  break-before-make went to -87 ps. A review found it still in the circuit
  after the plan had dropped it.
* The neutralizing capacitor taken from inn missed the kick, because inn now
  falls slowly while inp rises fast. Taken from the splitter outputs, which
  fall as inp and inn rise, 4 fF gave 0.22 V at 1174 ps.
* A 2.4/0.3 um driver NMOS instead of 1.5/0.13 um has 3.7 times the gate area
  for mismatch. A 3/0.26 um one gave 0.25 V, too fast a fall.
* Kept at first: 2.4/0.3 um driver NMOS, 40 um pull-downs, 7.0 and 5.7 fF MIM
  capacitors (out_n carries the lighter chain input). Schematic, with seeds at
  ff_hot, fs_hot and tt: excursion at most 0.230 V and peak excess 0.247 V,
  both at ff, -20 C, 3.0 V before the capacitors were unequal; edges bench at
  ss_hot 1184 ps against 1167.5 ps before.
* With every block drawn, the core configuration's shifter_tplh row read
  427 ps at ss_hot, 85 C, 3.0 V against its 420 ps (``signoff run`` of the
  core on commit 28cd550). Without the capacitors it read 394 ps. They went
  to 4.6 and 3.2 fF, which gave 413 ps, and the worst extracted peak excess
  at the stress corners rose from 0.168 to 0.190 V (hand runs of the dcd
  deck that ``signoff sim`` writes, nominal).

22. Return buffer input node under ground
-----------------------------------------

rb, the drain of the thick-gate input inverter, dipped 0.36 V under ground at
the cold corners on a falling pad. Xh_p's channel forms below VDDL - \|Vtp\| and
draws its charge from rb after Xh_n has let go. A thin-oxide keeper of
0.5 um held rb so hard that ret no longer fell at ss, 1.08 V, -20 C. An
sg13_hv keeper of 0.8/0.45 um, gated by ret, keeps the dip under 0.19 V, and
ret's fall delay there goes from 376 to 401 ps (edges bench, schematic).

23. Final devices at the kit's pad-driver lengths
-------------------------------------------------

The final pMOS at 0.5 um and NMOS at 0.6 um (100 um and 48.5 um wide, the
same W/L) were priced at ss_hot, 85 C, 3.0 V in a hand run of the supply
bench's deck, with the package model, the other leaves extracted and the
output stage as a schematic. The delay went from 1177 to 1219 ps, and to
1229 ps with the last chain stages widened by 1.3 for the larger gates. With
the drawn stage at 1132.6 ps (``signoff sim`` of the supply bench, commit
4b14339), the longer devices would take about 1175 ps before the top wiring,
against the 1150 ps target that leaves the first 50 ps of margin unspent. The
final devices stay at 0.40 and 0.45 um, as the datasheet's operating
conditions state.

24. Decoupling and the package bench
------------------------------------

* 20 pF of ideal capacitance on VDDH gave 67 ps of duty-cycle distortion and
  267 mV of bounce at tt, from the bond-wire resonance. The decoupling now
  has series loss.
* Sized for 1 nH, the damped decoupling resonated near the 1010 pattern's
  500 MHz fundamental, because the loop is the VDDH wire and the ground wire
  in series, 2 nH. With 35 pF on VDDH and 14 pF on VDDL, each near a damping
  ratio of 0.7, a grid over C and R showed about 2 ps left to gain.
* At rfmode=0 the kit's sg13_hv models are quasi-static, so a MOS capacitor's
  channel resistance is not simulated, while the model puts a gate resistance
  on each instance. A schematic written with ng would then simulate other
  series resistance than the extracted layout, which has one instance per
  finger. The damping comes from a separate triode NMOS, the capacitor
  fingers are written with m, and their 5 um gates keep the unsimulated
  channel part near 0.6 ohm.
* 169 capacitor fingers came to about 11,900 um2. 156 were kept; 140 made
  ss, -20 C, 3.6 V worse by about 10 ps.
* With the data source on the board's rails, the chip's rails were tied to
  the board only through the source's gates, and each din edge rang them at
  about 20 GHz. The source and the ring load now sit on the chip's rails, and
  din and pad are measured against the chip ground.
* Droop measured from an average over 5 to 6 ns still held the ramp's
  ringing. It is now taken against the board's VDDH, from 7 ns.

25. Predriver and return buffer layout
--------------------------------------

* Predriver: the two pMOS of each NAND, 0.6 um apart, left their pSD 0.24 um
  apart (pSD.b); one pSD shape now covers each pair. Two Via2 columns at a
  0.40 um pitch broke V2.b and moved to 0.42 um. A first floorplan let the
  loopback NAND overlap the loopback inverter, which the script's own guard
  stopped.
* Predriver: the drain strap of a fixed 1.0 um height would have shorted inp
  to vddl in the planted driver-width fault, whose fingers are 0.5 um. The
  strap is now capped at the device height less 0.2 um, which leaves the
  normal drawing unchanged.
* Return buffer: the thick-gate poly bar was first drawn over Xh_p, because
  the row offset was added twice (Gat.c, Gat.f, Cnt.f). The NWell stopped
  0.5 um past the ntap under thick oxide, where NW.e1 needs 0.62 um.
* The extracted return buffer is faster than its schematic without wire
  loads (297 against 331 ps on the fall at ss, 1.08 V, -20 C), because Magic
  writes junction areas from the drawn diffusion, smaller than the model's
  own estimate from w and ng.

26. Top cell and decoupling layout
----------------------------------

* The first decoupling had 156 capacitor fingers of 10 um. Extracted, they
  were 156 PSP instances in every bench of the driver, and a dcd run at tt
  went from 9.3 to 21 s of simulation. 16 fingers of 97.5 um with the same
  gate area take 13.3 s. The model's gate resistance grows with finger
  width, 67.5 ohm for such a finger, so the 16 fingers add 4.2 ohm in series
  and not the 2.2 ohm first estimated; the series device was widened from
  250 to 487.5 um for the same damping.
* Tuning the decoupling with ``--schematic`` gave 32 ps of duty-cycle
  distortion at tt against 4.7 ps extracted, because every other block was
  then a schematic too. It was tuned on a deck with the other leaves
  extracted.
* Decoupling: tie columns 0.20 um from the cell edge broke TGO.a; one Metal4
  plate about 50 um wide broke Slt.c.M4 and became one plate per capacitor
  group; supply stacks overhung the cell edge by 0.225 um.
* Top: two-column via stacks on the predriver's 0.8 um Metal3 ground join
  left Metal4 pads under M4.d's minimum area. Ground stacks along the whole
  stage rail met the stage's own Via3 arrays (V3.b). A VDDH trunk from the
  cell's bottom crossed out and not out_n and gave ls_p 0.27 fF more; the
  trunk now starts at the shifter's VDDH strap. Moving out and out_n to
  Metal5 added load under the TopMetal1 ground strap, so they stay on
  Metal4. The decoupling's first supply feed, 1.6 um bands reached by one
  stack each, crossed 20 to 25 squares and became TopMetal1 straps with
  stacks every 2 um.
* The shifter-to-stage wires are about 31 um each, because the stage takes
  in_p and in_n at its outer ends. They add about 3 fF each and about 19 ps
  at ss_hot, which took the whole top to 1158 ps there with the package
  model against the plan's 1150 ps target (``signoff sim`` of the core's
  supply bench on the tree of commit 1f418e4). With the smaller neutralizing
  capacitors the CI run on a clean clone of commit 184a893 gives 1138 ps. The
  wires are not shortened; moving the stage's inputs towards its centre
  would.
* Moving the repeated kit helpers into one module first changed the GDS
  bytes (not the geometry), because KLayout writes layer records in the order
  the layers were created. Each script keeps its own layer list in the old
  order, and every GDS stayed byte-identical.

27. CI run with every block drawn
---------------------------------

* The first CI run of the drawn driver (clean clone of commit 1f418e4) failed
  the planted-fault check: two fault builds ran ``make -B`` of the layouts at
  once, and the kit's PCell library, which writes each preprocessed module to
  a fixed name in the temporary folder and deletes it, removed the other
  build's file. ``layout/kit.py`` now gives each script a temporary folder of
  its own for that import.
* The same run took 21.5 min for the driver's rows alone. The decoupling and
  the drawn predriver and return buffer made every run slower, and the dcd,
  supply and sequence benches were held to a 2 ps or 1 ns time step. With a
  5 ps (5 ns) step limit they run 2.5 to 4.5 times faster, and the figures
  moved by at most 0.9 ps of delay, 0.12 ps of duty-cycle distortion and
  3 mV of peak (hand runs at tt and ff_hot). The function bench's step limit
  went from 5 to 20 ps, with the same decoded result at tt.

28. Eye figure blind to lost bits
---------------------------------

* ``leeward.eye`` sorted the eye-centre samples into high and low by the
  threshold alone and never read the bits sent, so a lost bit was one more
  sample of the other level. PRBS7 at 2 Gb/s at ss_hot, with 38 of 222 bits
  wrong, read 0.851 UI and 78.8 % (eye_2g bench on commit 9cf8172, the old
  post on the same waveform). The post now takes the pattern from the
  benches' pattern table, finds the latency by a whole-UI search that must
  stand clear of every other alignment, counts the wrong bits and takes the
  height between the lowest 1 and the highest 0 of the bits sent. The same
  run now reads 38 wrong bits and -104.4 %.

29. Ground bounce with the load off chip
----------------------------------------

* With the 1 pF on the board behind a 1 nH, 0.1 ohm pad wire and returned to
  board ground, the stated package (one wire each on VDDH, VDDL and ground)
  gave 361.5 mV of ground bounce at ff_hot, -20 C, 3.6 V against 100 mV, and
  the run at ss_hot, -20 C, 3.6 V stopped with "timestep too small" at the
  VDDH pin (supply bench, hand runs on the tree of commit 3338a27). The
  load's charge leaves through the pad wire and comes back through every
  supply and ground wire at once, so the whole chip moves against the
  board.
* A second ground wire gave 273 mV, and droop rose from 90 to 109 mV at
  ff_hot because VDDH became the softer side. A second VDDH wire as well
  gave 211 mV (signoff sim of the supply bench on commit 3338a27). The
  package model keeps two VDDH and two ground wires.
* A series resistance of 15 or 30 ohm between the stage and the pad wire
  gave 187 or 169 mV (hand runs of the supply bench with an ideal resistor,
  ff_hot, -20 C, 3.6 V). The bounce follows the rate at which the final
  devices' current rises, not the pad's ringing. The row stays unmet in
  ``signoff/pending``; a final stage whose segments turn on one after
  another would be the next attempt.

30. Pre-emphasis tap at 2 Gb/s, attempts
----------------------------------------

Every candidate was run on PRBS7 at 2 Gb/s into 1 pF with the other blocks
extracted from the layouts of commit 4224405, and each eye-centre sample was
compared with the bit sent (222 bits). Without a tap, tt, sf_cold and ff_hot
carry every bit, fs_hot loses 22 and ss_hot, 85 C, 3.0 V loses 38.

* At ss_hot a lone bit reaches the shifter's rising output only as a partial
  pulse (2.1 to 2.2 V for about 150 ps), and the first stage of the gate
  chain answers it with p1 or n1 moving only to 1.2 to 1.4 V. At fs_hot the
  chain passes the pulse but the final pMOS is on for about 150 ps, and a
  lone 1 stops at 1.7 V. The tap therefore has to start an edge from the
  shifter's falling output or from the VDDL data, not from the pad.
* A boost pMOS beside each cross-coupled pMOS of the shifter, gated by the
  buffered opposite output (gn for out, p2 for out_n) and in series with the
  limiter, gave 33 wrong bits at ss_hot and 22 at fs_hot at 6 um, 33 and 22
  at 12 um, 35 and 24 at 24 um. The limiter in series sets the rise, so a
  wider boost gains nothing.
* Parallel tap devices at the pad, fired by the VDDL data once the other
  final gate had passed its off level, with NAND and NOR interlocks on the
  main and tap gates and a release by the pad: the arming stacks with a
  1.08 V gate took 600 ps to discharge their node at ss_hot, and the gate
  logic (four to five sg13_hv stages) fired the tap no earlier than the main
  pMOS. 38 to 42 wrong bits at ss_hot (one run had no clear latency), 22 to
  33 at fs_hot, and at fs_hot a
  slow release left the tap pMOS on while the main NMOS turned on.
* The chosen form: a domino one-shot on each side, a three-device stack (the
  other chain's turn-off node, the VDDL data, the pad sensing) with the
  enable moved into the pad sensing, one or two inverters to the tap gate.
  With 4 to 6 um stacks and 24 um tap devices, fs_hot went from 22 to 7
  wrong bits, but the tap cost 22 ps of tap-off delay at ss_hot, 85 C, 3.0 V
  (1117.2 against 1094.8 ps, edges bench) and the node excursion at sf_cold,
  -20 C, 3.6 V rose to 0.255 V against 0.25 V, from the floating domino node
  kicked above VDDH by the gate of its trigger device. With the release
  pMOS devices on p1 and n1 at 1 um, the VDDL devices at 5 um and stronger
  keepers, the tap-off delay cost is 13.3 ps (1108.1 ps) and the excursion
  0.186 V, and fs_hot loses 15 bits. ss_hot loses 40.
* Sharper pad sensing (P armed below about 2 V, N above about 1 V) with
  6 um stacks: 17 to 19 wrong bits at fs_hot. The lost bits are now a 1
  right after a lone 0: the N one-shot fires from gp, whose rise and the tap
  gate's rise are both pMOS pull-ups, slow at fs, so it fires 500 ps after
  inn rises and pulls the next bit down before the pad sensing or p1
  releases it.
* What remains is the chain's own lag. Every candidate that keeps 1 fF per
  shifter output and starts the tap from the chain's turn-off nodes fires
  within one or two sg13_hv stages of the main turn-on at ss_hot. The rows
  of the 2 Gb/s eye at ss_hot and fs_hot, directly and through the package,
  stay in ``signoff/pending`` with these figures. A VDDL-to-VDDH path of its
  own that is fast at ss, or a shifter whose rising output does not wait
  for the cross-coupled pull-up, would be the next attempt.

31. Tap enable and benches
--------------------------

* The tap's enable shifter did not flip at sf_cold. Its 1/0.45 um NMOS with
  1.08 V of drive lost to the fast 0.3/1 um pull-up at 3.6 V and -20 C, so
  enh_b settled at 2.3 V, the tap stayed off and VDDH drew a static current
  (scratch run at sf_cold with emph_en stepped at 30 ns; the review case
  R6-4 found it by arithmetic). Every bench but the function bench held
  emph_en from the operating point, where the enabled state is always a
  solution, so no row saw it. The NMOS devices are now 4 um and the pull-ups
  0.3/2 um, and enh reaches VDDH within 3 ns of the step. The function bench
  now reads the enable after each change of emph_en.
* The model bench lists the cells it includes, and the tap was missing from
  the list, so its driver deck stopped on an unknown subcircuit and both
  model rows gave no value (``signoff run`` on the working tree before commit
  94f738a, which has the fix). The bench's cell list now names the tap.
* The dcd bench took each dead-time edge as the fourth crossing of a final
  gate. With the tap, the first device of a side to turn on can turn off
  again before the main device turns on, which would add crossings. Each
  edge is now taken as the first crossing after its din edge, of the lowest
  pMOS gate and the highest NMOS gate among the main and tap devices.

32. Function bench run twice
----------------------------

* The tap's enable was read on the function bench by two ``.meas`` lines in
  the netlist. With a ``.meas`` line and a ``run`` in the control block,
  ngspice -b runs the transient a second time after the control block (a
  five-line RC deck shows two transient solutions with the line and one
  without). The second run found the co-simulation of the controller spent
  ("This VVP simulation has already run and can not be reused") and, at tt
  and ss_hot, stopped in a wait that never ended, while the first run's
  figures were already written (CI run on a clean clone of commit 92359b9;
  the five function runs were stopped after 17 minutes). The two
  measures now stand in the control block after ``run``, so the deck runs
  once.

33. Tap left on after the data reverses at 2 Gb/s
-------------------------------------------------

* The review case R6-2 said that a fired one-shot stays on after the data
  reverses until the pad crosses or the main chain's p1 or n1 releases it.
  PRBS7 at 2 Gb/s with the tap on and the gate voltages written shows it at
  fs_hot: after a lone 0, the tap NMOS gate is still above 0.5 V while the
  main pMOS gate is below VDDH - 0.5 V for up to 255 ps, and VDDH drives
  14.8 mA through both (18 such edges in 222 bits). The release through p1
  and the 1 um Xfn_r2 comes about 150 ps after gp has fallen. The same
  eye has traces that stop at about 1.4 V and 2.35 V for a whole UI; which
  of the 15 lost bits each overlap costs was not traced. At tt and ff_hot the tap pMOS overlaps n1 low for 70 and 35 ps, at
  sf_cold not at all, and PRBS7 at 1 Gb/s at fs_hot and ss_hot has no
  overlap (``signoff sim`` of the eye_2g and eye benches with the gate nodes
  written, tree of commit 92359b9).
* A wider Xfn_r2 would load p1, which already carries most of the tap's
  13 ps tap-off cost, and a VDDL gate cannot release a VDDH domino node. A
  kill of each one-shot from a VDDH copy of the data's reversal is the next
  attempt; the overlap stays listed in ``signoff/pending``.
* With the bench mended, ``.ci/run`` on a clean clone of commit 7ce797f
  took 49 min 50 s, and on commit ac87c35 53 min 46 s with the same
  figures, against the 30 minutes the pre-emphasis issue asks for.
  The function bench now takes 9 to 13 minutes at each corner, and the
  driver's 611 ngspice runs come to about 5.4 CPU hours, half of them the
  tap's rows at the points and seeds the issue names. The miss stands in
  ``signoff/pending`` (ci_time).

34. Planted fault out of step with its line
-------------------------------------------

* Xp_p's reason in the predriver was rewritten, and the planted fault
  predriver_driver_width, a patch whose context holds that line, no longer
  applied: the sign-off's fault check gave an error and ``.ci/run`` on a
  clean clone of commit 2a34454 ended with SIGNOFF FAIL. The patch now
  carries the new line; every planted patch applies to the tree (patch
  --dry-run of each on the next commit).
