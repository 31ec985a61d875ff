.. ------------------------------------------------------------------------------
.. design_review.rst   review findings against the plan and what covers them
.. ------------------------------------------------------------------------------

Design review
=============

The plan was reviewed by working concrete cases through it at the worst
corner. The findings below keep the review's identifiers. The second review's
case is R2-1. The review of the first landing at the ends of the ranges gave
DR-10 to DR-16, the review of the changed predriver and output stage gave
R3-1 to R3-5, and the review of the level shifter's power-up keeper gave
R4-1 to R4-3. The review of the completed specification gave DR-17 to DR-21,
the review of the plan for the drawn driver DR-22 to DR-26, and the review of
the shifter's coupling cut R5-1 to R5-7. The review of the drawn driver gave
DR-27 to DR-30, the review of the plan for the pre-emphasis tap DR-31 to
DR-35, and the review of the chosen tap, by reading and arithmetic, R6-1 to R6-11.
*Covered now* means the named test or run exists in this
project and was run; *waits* names the part that must be built first.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - done came from the ring domain, so a dead ring, a short window or
       test_en dropped mid-window hung the measurement.
     - high
     - The tester domain owns window, count, pass and done. A free-running Gray
       counter on ring/8 is sampled through two flip-flops when the window
       opens and closes.
     - Covered now by the logic bench and its row logic_bench (ring held low
       and high, stopped in the window, at 1/20 rate, window_len 0, 1 and 255,
       start soon after test_en, test_en dropped), with a behavioural ring at
       the ring bench's typical, slowest and fastest phases.
   * - DR-2
     - The worst corner for duty-cycle distortion (fs, VDDL high, VDDH low,
       hot) was not a CI corner.
     - high
     - fs_hot is a locked corner. sf_cold (sf, 1.08 V, 3.6 V, -20 C) later
       replaced ss_cold (DR-10).
     - Covered now by the dcd row, 10 fixed seeds at the four supply and
       temperature ends of all five corners.
   * - DR-3
     - The level shifter's tpLH - tpHL moves by more than 100 ps over corners,
       and a fixed compensation leaves too much.
     - high
     - A split-gate output stage: each pad edge starts from a rising shifter
       output, so the shifter's asymmetry is in both edges. See R2-1.
     - Covered now by the dcd bench (tplh_ps, tphl_ps at every corner) and the
       project's own row pad_edge_skew (at most 30 ps at every corner).
   * - DR-4
     - The delay budget did not close at the worst corner.
     - high
     - Predriver gates form the first stages of the taper and the shifter
       drives only the first gate-chain stage.
     - Covered now by the edges bench, which prints pre_ps, shift_ps and
       chain_ps, and the propagation_delay row at every corner. Every
       segment exceeds its budget while the total meets the limit. At the
       worst point (ss, 1.08 V, 3.0 V, 85 C) they are 244, 401 and 478 ps
       against 200, 350 and 450 ps, 1102 ps in all, and at tt, 85 C, 3.0 V
       160, 290 and 417 ps against 120, 200 and 250 ps (``signoff run`` of
       commit 0643c5b, core extracted).
   * - DR-5
     - A divider reset released on ring/8 deadlocks, and a clock gate misses
       0.8 ns.
     - high
     - No clock gate. A ripple divide-by-8 is held in reset while test_en is
       low and released by two flip-flops on ring_clk.
     - Covered now by the logic bench, where a divider that never leaves
       reset gives count 0 in every case with a running ring, and by the
       Icarus reset test and its row logic_reset, with the clocks running and
       stopped through release. The flow's pulse-width and reset slack rows
       wait for the flow.
   * - DR-6
     - The fastest ring (ff_cold) was never held against the 0.8 ns closure.
     - medium
     - The ring bench prints period_ps, high_ps and low_ps. The flow's ring
       clock takes the shorter of 0.8 ns and the ff_cold period.
     - The ring bench runs at every corner. The ff_cold crossing gave a
       1490 ps period with a 697 ps shortest phase (crossings, section 3).
       The flow waits.
   * - DR-7
     - The return buffer's first inverter has a dead band at 1.08 V and cold,
       so ret falls late.
     - medium
     - Its sg13_hv pMOS is 6 um against a 1 um NMOS, and every loop figure is
       taken at VDDL/2 at ret.
     - The ring rows at every corner cover the loop (loop_rise_ps and
       loop_fall_ps). The own rows return_rise_delay and return_fall_delay
       hold both pad-to-ret delays at ss, 1.08 V, -20 C to 500 ps. The pMOS
       is now 12 um and the restoring inverter trips low (failures,
       entry 12).
   * - DR-8
     - The crossing fast and hot at low supply was missing.
     - medium
     - ff_hot_low joins the crossings.
     - ``make crossings`` at ff_hot_low, ss_high and ff_cold, recorded in
       the crossings document. Every row holds there.
   * - DR-9
     - The sizing loop's stop rule missed its own known answer.
     - low
     - The loop stops on the fixed-point residual, below 1e-6.
     - Covered now by ``tests/test_sizing.py``: 6.283 mS on the first pass,
       12.570 mS within 0.1%, and a case that the 0.1% first-change rule
       fails.
   * - R2-1
     - The planned set-reset fallback cannot start both pad edges from an
       NMOS pull-down. Behind the shifter at tt (hand run), a NAND latch's
       output rose 192 ps and fell 357 ps after the input, since it follows
       the fast falling output alone. A NOR latch rose 508 ps and fell 425 ps
       after it, both edges waiting for a pMOS and one crossing a second gate.
     - high
     - The split-gate stage holds the pad on its own capacitance while both
       shifter outputs are low and switches on each rising output. The
       shifter's pMOS delay is in both edges. The pMOS chain has one stage
       more than the NMOS chain, and the loop sizes it for faster edges to
       match.
     - Covered now by pad_edge_skew and the dcd row at every corner.
   * - DR-10
     - Duty-cycle distortion at sf, 1.08 V, 3.6 V, 85 C was 46.4 ps nominal
       and 77.2 ps worst of 10 seeds, above the 60 ps limit.
     - high
     - The cause was DR-11. The stage is now break-before-make and the
       shifter's contention at 3.6 V is lower (48 um pull-downs, 6 um pMOS).
     - The duty_cycle_distortion row, 200 runs with every block extracted.
   * - DR-11
     - On a falling pad the final pMOS gate reached VDDH only as the pad fell,
       so both final devices conducted (2.3 pC of VDDH charge per fall at tt,
       a shoulder near 2.6 V).
     - high
     - Timing alone: full-strength turn-off devices in both chains and a
       small first NMOS in the NMOS chain. An interlock of gated final
       drivers was tried and dropped, since every falling pad then waited for
       it (failures, entries 8 to 10).
     - The own row break_before_make (dead time at least 10 ps, 200 runs on
       the extracted core), and the edges bench's VDDH charge per fall.
   * - DR-12
     - The slowest delay and fall lay at VDDH = 3.6 V, which no corner ran,
       and every delay segment was over its budget.
     - high
     - The edge rows sweep both ends of VDDH and temperature. The worst point
       is now ss, 1.08 V, 3.0 V, 85 C. The 1100 ps schematic target is
       missed after three recorded attempts (failures, entry 11), and the
       row is judged with every block extracted.
     - The propagation_delay row at 20 points with every block extracted.
   * - DR-13
     - ls_p and ls_n swing about 0.25 V above VDDH and 0.45 V below ground,
       so sg13_hv devices see more than VDDH.
     - medium
     - The dcd bench prints the overshoot, the undershoot and the largest
       voltage across an sg13_hv device, at all 200 of its runs. At VDDH = 3.6 V that voltage is
       above the kit's 3.3 V VGS rating by construction of the supply range,
       so it is listed in the pending list with its figure and stated in the
       operating conditions.
     - Superseded by DR-17: the own rows node_excursion and device_peak of
       the dcd bench, 0.207 V worst in the CI run on a clean clone of commit
       184a893.
   * - DR-14
     - pad_edge_skew was 40.3 ps at sf, 1.08 V, 3.6 V, 85 C against 30 ps.
     - medium
     - DR-11. The row now takes the dcd bench's skew with the duty-cycle
       row's sweep and seeds.
     - The pad_edge_skew row, 200 runs with every block extracted.
   * - DR-15
     - Minimum-length sg13_hv devices switch the full VDDH, while the kit
       rates 3.3 V of VGS only from 0.6 um (NMOS) and 0.5 um (pMOS).
     - medium
     - At those lengths the delay at ss, 85 C was 1704 ps (failures,
       entry 13), so the devices stay at minimum length and the exception is
       stated in the operating conditions.
     - The propagation_delay row, and the README's operating conditions.
   * - R3-1
     - The three-gate predriver (din split before two NAND selects) is not
       the specification's select into a complementary inverter.
     - high
     - Withdrawn. The predriver is the specification's four-gate form with
       wider NANDs.
     - The edges and dcd benches at every corner.
   * - R3-2
     - The schematic leaves 61 ps for extraction at the worst delay point,
       and about 7 ps/fF of shifter-output wiring would use it up.
     - high
     - The drawn shifter's outputs carry about 8.5 fF of wiring (``signoff
       extract``), and the
       extracted core is faster than the schematic, whose junctions are
       estimated.
     - The propagation_delay row with every block extracted.
   * - R3-3
     - Duty-cycle distortion depends on the edge of the inverter that drives
       din. A reviewer's rebuild gave 64 ps at ss, 85 C with a 0.5/1 um
       source against 2 ps with an 8/16 um one.
     - medium
     - The input drive is stated as an operating condition: an sg13_lv
       inverter of 4 um NMOS and 8 um pMOS through 50 ohm, as in every bench.
       No input buffer was added.
     - The dcd bench with that source. A hand run with a 1 um and 2 um
       source gave 18.5 ps of nominal skew and 1143 ps of delay at the worst
       points (README, operating conditions). Weaker sources are not run.
   * - R3-4
     - Dead time was shown on the schematic only, and extra wiring on gp
       shortens it (60 to 28 ps in a reviewer's rebuild with 55 fF added).
     - medium
     - The break_before_make row runs with every block extracted with the
       duty-cycle row's 200 runs.
     - The break_before_make row.
   * - R3-5
     - The dead time was read as unable to go negative.
     - low
     - None needed: it is the signed time from the turn-off gate crossing to
       the turn-on gate crossing, negative on an overlap (the first landing
       read -284 ps at tt).
     - The dcd and edges benches.
   * - DR-16
     - With VDDL at 0 V and VDDH on, the final stage conducts from rail to
       rail: 17.5 mA from VDDH with the pad at 1.26 V at tt.
     - high
     - A pair of minimum-size keepers under the shifter's pMOS pair (R4-1).
       Without VDDL the shifter then rests in one of its two full-rail
       states, and the power-up order is stated in the datasheet.
     - The own row vddh_current_vddl_off, sequence bench with a 10 us VDDH
       ramp, 10 seeds at every corner.
   * - R4-1
     - One 0.3 um keeper on out loses on a slow VDDH ramp. At sf, -20 C,
       3.6 V with a 10 us ramp, 5 of 8 mismatch seeds left out high and
       out_n near 1.7 V, with 0.33 to 0.37 mA from VDDH and the pad at 3.6 V.
       The bench's 10 ns ramp passed the same seeds.
     - high
     - A second keeper on out_n, gated by out, so the two form a latch and
       out_n can no longer float between two off stacks. The bench ramps
       VDDH over 10 us.
     - The vddh_current_vddl_off row with 10 seeds at every corner.
   * - R4-2
     - With VDDL removed while din is high, the pad stays at VDDH with no
       current, so the pad is not always held low without VDDL.
     - medium
     - None in the circuit. Without VDDL the pad rests at either rail with
       no current, and the datasheet states that VDDL should be up before
       the pad level is relied on.
     - The datasheet's power-up section. The sequence bench removes VDDL
       with din low only.
   * - R4-3
     - The extracted netlist in ``build/extracted`` was older than the
       layout it was quoted for.
     - low
     - None needed in the design. ``signoff sim`` and ``signoff run``
       extract the layout afresh on every run, and the figures quoted
       come from those runs.
     - Every sign-off run.
   * - DR-17
     - The shifter outputs dipped 0.47 V under ground and overshot VDDH by
       0.26 V on every edge, and out against out_n reached VDDH + 0.52 V.
     - high
     - The predriver's driver NMOS is weak, so a pull-down lets go slowly and
       its channel charge leaves through its source. Neutralizing MIM
       capacitors from the splitter outputs (inp_b, inn_b) cancel the kick of
       a rising input into the high output. The return buffer's rb gets an
       sg13_hv keeper gated by ret (failures, entries 21 and 22).
     - The own rows node_excursion and device_peak (dcd bench, at most
       0.25 V) with the duty-cycle row's corners, ends and seeds, on all four
       leaves extracted.
   * - DR-18
     - Every figure assumed ideal supplies, and a plain decoupling capacitor
       tuned the bond wire to about 1.1 GHz.
     - high
     - The decoupling leaf (MOS capacitance with a series triode device that
       damps the resonance, MIM on VDDL) is instantiated in the top, and the
       supply bench runs 1010 through 1 nH and 0.1 ohm on each supply pin.
     - The own rows supply_droop, supply_bounce, supply_delay and supply_dcd
       at every corner and both ends of temperature and VDDH.
   * - DR-19
     - The predriver and return buffer carried estimated wire loads, and no
       layout joined the four blocks.
     - medium
     - Both are drawn and the top cell ``leeward_drive`` places the four
       blocks and the decoupling. Every row of the driver runs with all four
       leaves extracted.
     - The core configuration: DRC and LVS of every leaf and the top, a row
       on each new block, one on the whole top, the planted top fault.
   * - DR-20
     - The VDDL range was swept for no duty-cycle, eye or static figure.
     - medium
     - ``make crossings`` runs the dcd bench with its seeds, the eye bench and
       the static bench at the other VDDL end of each corner.
     - The crossings record, run on a clean clone of commit 184a893. Every
       row held but pad_edge_skew, 30.36 ps at sf, 1.32 V, 3.6 V, 85 C with
       one seed of 40. With Xn1_n at 2.2 um the same point reads 14.08 ps
       (dcd bench with that seed, commit ea4d5fc), and the entry is no
       longer pending.
   * - DR-21
     - The model is compared on the deck it was fitted on.
     - medium
     - Not in this change. It is the next piece of work, with the
       pre-emphasis mode.
     - Waits for the model fitted from block benches.
   * - DR-22
     - The plan called the pull-down's turn-off edge free, while inp also
       gates the limiter above out_n.
     - high
     - Each candidate was priced at ss_hot first (failures, entry 21). A
       weaker driver NMOS measured faster there, because it unloads the
       splitter, and the rising input that starts each pad edge is unchanged.
       The slow fall adds predriver mismatch (R5-2).
     - The propagation_delay row at every corner, the duty-cycle rows with
       seeds.
   * - DR-23
     - The delay budget had no room for the new items.
     - high
     - A delay ledger at ss_hot, 85 C, 3.0 V with a line for each new item.
       The longer final devices did not fit and were not drawn (failures,
       entry 23).
     - The propagation_delay and supply_delay rows.
   * - DR-24
     - The duty-cycle budget left nothing for the supply network.
     - medium
     - The supply network has 15 ps of the 60 ps. The supply bench runs
       10 seeds at each corner's worst end.
     - The supply_dcd row.
   * - DR-25
     - Series loss, droop and area pulled against each other.
     - medium
     - C >= L (I/dV)^2 sizes the VDDH capacitance, the series device sets the
       damping, and the decoupling's area is within 12,000 um2 and the
       driver's within 16,000 um2.
     - The supply rows, and the cell areas that the core configuration's LVS
       reports.
   * - DR-26
     - Decoupling leakage was in no budget and no figure.
     - medium
     - The decoupling is sg13_hv MOS and MIM only, a leaf of the top netlist,
       so the static, power and supply benches carry it.
     - The static row at ff_hot.
   * - R5-1
     - A cross-coupled pMOS hold pair straight from VDDH, dropped from the
       plan, was still in the shifter and took break-before-make to -51 ps
       at ss_hot and -93 ps at sf_cold.
     - high
     - Removed.
     - The break_before_make row.
   * - R5-2
     - 3 sigma of mismatch on 1.5/0.13 um driver NMOS moved the duty-cycle
       distortion at ss_hot by 7.6 ps, against 0.2 ps with the 10 um drivers.
     - medium
     - 2.4/0.3 um driver NMOS, 3.7 times the gate area.
     - The duty-cycle and skew rows with seeds.
   * - R5-3
     - The neutralization had about 1 fF of margin, and its wiring was only
       in the top cell.
     - medium
     - 4.6 and 3.2 fF capacitors, inp_b and inn_b routed beside their own
       outputs in the shifter and the top, and the stress rows run on the
       extracted leaves.
     - The node_excursion and device_peak rows.
   * - R5-4
     - A bench that inverts inp to make its complement lags it and reads a
       false failure.
     - medium
     - The shifter and stage benches make inp_b and inn_b with a copy of the
       splitter inverter, then drive inp and inn from them.
     - The shifter and stage benches.
   * - R5-5
     - The delay ledger left out the wires of the new ports.
     - medium
     - The top cell keeps them short, and the whole top runs extracted.
     - The top row of the core configuration.
   * - R5-6
     - An isolated zero at 1.5 Gb/s shortens at ss_hot (591 against 641 ps).
     - low
     - None needed, the row is a stretch row.
     - The eye_fast bench.
   * - R5-7
     - Power-up without VDDL, the return buffer keeper under mismatch with a
       slow VDDL ramp, and the test ring were run by the review and showed no
       fault. Leakage was reasoned only: the change adds no DC path.
     - low
     - None needed.
     - The sequence and ring benches. The slow VDDL ramp was a review run
       only.
   * - DR-27
     - With the 1 pF on the board behind a 0.5 nH pad wire, ground bounce was
       139 mV at sf_cold against 100 mV, and duty-cycle distortion 27.7 ps
       against 15.3 ps on chip.
     - high
     - The supply bench puts the load behind a 1 nH, 0.1 ohm pad wire returned
       to board ground, with two VDDH and two ground wires in the package
       model.
     - Covered now by the supply rows at every corner and both ends of
       temperature and VDDH, seeds at each corner's worst end. The bounce still
       misses (pending, Design failures section 29).
   * - DR-28
     - supply_droop was taken against board ground, while the devices see VDDH
       less chip ground.
     - medium
     - Droop is VDDH less chip ground.
     - Covered now by the supply_droop row.
   * - DR-29
     - At 2 Gb/s the chain loses lone bits at fs_hot (24) and ss_hot (38) of
       222.
     - high
     - A pre-emphasis tap on the same chain, a mode with its own pin and rows.
     - Covered now by the eye_2g rows with emph = 1 at every corner and through
       the package at ss_hot and fs_hot. fs_hot and ss_hot still lose bits
       (pending, Design failures section 30).
   * - DR-30
     - The eye post never read the bits sent, so lost bits were invisible.
     - high
     - The post compares every sample with the bit sent, counts wrong bits and
       takes the height from the bits sent.
     - Covered now by the eye rows, a wrong-bits row on each eye bench and the
       unit test on a recorded waveform with a dropped bit.
   * - DR-31
     - A tap that starts a turn-on earlier takes the time out of the dead time.
     - high
     - The tap fires only once the other side's chain has turned its final
       device off (gp high, n1 high one stage before gn falls).
     - Covered now by break_before_make_emph, with the tap's gates counted
       among the final gates, at -20 C and 3.6 V with seeds.
   * - DR-32
     - The tap's load while off on the shifter outputs costs 3 to 5 ps per fF
       at ss_hot.
     - high
     - The tap takes no node of the shifter. It loads inp and inn (5 um gates),
       p1, n1 and gp, and the pad.
     - Covered now by every tap-off row. The tap-off delay cost is 13.3 ps at
       ss_hot, 85 C, 3.0 V (Design failures section 30).
   * - DR-33
     - A boost switched by a level fights its own falling output.
     - high
     - Each one-shot is armed by the VDDL data and the pad and released by the
       pad or by the main chain, with no device beside the limiter.
     - Covered now by the dcd rows with the tap on and the static rows at
       ff_hot with the tap on.
   * - DR-34
     - Setting emph on the top alone misses the ring's reference, VDDL off and
       the enable level.
     - medium
     - The ring's open copy carries the tap on the same emph_en, the sequence
       bench drives emph_en from its own 1.2 V source, and the tap makes a
       keeper-held VDDH enable.
     - Covered now by ring_oscillates_emph, ring_period_emph and
       vddh_current_vddl_off_emph.
   * - DR-35
     - The supply rows and the package ran only with the tap off.
     - medium
     - The supply rows also run with emph = 1, and eye_2g runs through the
       package at ss_hot and fs_hot.
     - Covered now by the supply rows with the tap on and the eye_2g_pkg rows.
   * - R6-1
     - The tap cannot carry a lone bit at ss_hot: each VDDL-gated stack device
       carries about a tenth of its siblings' current, so the tap turns on
       about when the main chain would, with 30 % (pMOS) and 66 % (NMOS) of the
       main devices' current.
     - high
     - Reaching ss_hot would need main-strength tap drive one fast stage after
       the other gate's off level and a kill from a fast VDDL-to-VDDH copy of
       the data of its own. Not built; the ss_hot rows stay unmet.
     - eye_2g_wrong_bits_emph and eye_2g_pkg_wrong_bits_emph at ss_hot, unmet
       and listed as pending.
   * - R6-2
     - A one-shot that has fired stays on after the data reverses until the pad
       crosses or p1 or n1 falls, and that release can lose the race against
       the opposite main turn-on on a 2 Gb/s lone bit.
     - high
     - A kill from an early reversal event, or a self-timed reset. Not built.
     - Measured, not covered by a row: PRBS7 at 2 Gb/s with the gates
       written gave up to 255 ps of tap NMOS on with the main pMOS on at
       fs_hot (14.8 mA from VDDH), 70 ps and 35 ps of the other side's
       overlap at tt and ff_hot, none at sf_cold, and none at 1 Gb/s at
       fs_hot and ss_hot (Design failures, section 33). Listed as pending
       (tap_reversal_overlap).
   * - R6-3
     - The tap's load while off (n1, p1, gp, inp, inn and the pad) costs 13.3
       ps of delay at ss_hot, 85 C, 3.0 V against the ledger's 12 ps, most of
       it on n1.
     - high
     - Take the tap's gates off n1 and p1 and arm from gn and gp through local
       inverters. Not built.
     - Covered now by every tap-off row, which holds. The ledger miss is listed
       as pending (tap_off_cost).
   * - R6-4
     - The enable shifter did not flip at sf_cold: its 1/0.45 um NMOS at 1.08 V
       lost to the 0.3/1 um pull-up at 3.6 V, so enh_b sat at 2.3 V and the tap
       stayed off.
     - high
     - Xs_n1 and Xs_n2 at 4 um and the pull-ups at 0.3/2 um. A scratch run at
       sf_cold with emph_en stepped at 30 ns showed enh at 0 V before and at
       3.3 V within 3 ns after the change.
     - Covered now by tap_enable_on and tap_enable_off on the function bench at
       every corner. The step with VDDL at 0 V is not run.
   * - R6-5
     - Break-before-make with the tap on rests on a race set by an NMOS
       threshold on gp and n1.
     - medium
     - Arm at the off level. Not built; the race is measured instead.
     - Covered now by break_before_make_emph, 46.2 ps at least (sf_cold,
       -20 C, 3.6 V, seed 9, CI run on a clean clone of commit 92359b9), and
       by the break_before_make_emph rows at each corner's worst end of the
       distortion.
   * - R6-6
     - The bits lost at fs_hot come from the weak and slow P side, whose first
       inverter drove a fanout of 5.
     - medium
     - Xb1 at 4/2 um. The drive and the release level were not changed.
     - eye_2g_wrong_bits_emph at fs_hot, unmet and listed as pending.
   * - R6-7
     - The trigger gate kicks a precharged domino node above VDDH (0.255 V in
       the first sizing).
     - high
     - Keepers at 0.5/1 um, which bring it to 0.19 V.
     - Covered now by node_excursion_emph and device_peak_emph with the tap's
       gate, domino and sensor outputs, and the gate-to-drain pairs of its
       final devices, gate drivers and domino keepers; the series nodes of its
       stacks (ppq, pnq, fn1, fn2, fp1, fp2) are not taken (pending
       tap_series_nodes).
   * - R6-8
     - Through the package the tap senses the chip-side pad, which runs ahead
       of the electrode, so the release starts early.
     - medium
     - None yet.
     - eye_2g_pkg rows at ss_hot and fs_hot, unmet and listed as pending.
   * - R6-9
     - The tap adds a second current ramp in the ground wires.
     - medium
     - None yet.
     - Covered now by supply_bounce_emph, unmet like the tap-off bounce row and
       listed as pending.
   * - R6-10
     - The estimated wire loads exist only in comments, so every tap figure is
       optimistic.
     - medium
     - The tap is drawn and extracted in the next issue.
     - Waits for the tap's layout (pending emphasis_layout).
   * - R6-11
     - An emph_en change mid-bit was carried safely by analysis, but the
       function bench toggles it at 1 Gb/s, where the tap changes no bit.
     - low
     - The function bench now reads the enable level after each change.
     - Covered now by tap_enable_on and tap_enable_off; a toggle at 2 Gb/s is
       not run.
