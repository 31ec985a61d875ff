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
