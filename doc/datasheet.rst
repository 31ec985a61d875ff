.. ------------------------------------------------------------------------------
.. datasheet.rst   leeward-drive datasheet
.. ------------------------------------------------------------------------------

========================
Leeward-drive datasheet
========================

1 Description
=============

Leeward-drive is a 1.2 V to 3.3 V level-shifting output driver on IHP SG13G2.
It takes core-domain NRZ data at 1 Gb/s on din and drives a capacitive
modulator electrode of 1 pF on pad rail to rail. A return buffer brings the
pad back to the core domain as ret. In test mode the driver and the return
buffer close an inverting ring, which clocks the test controller
``leeward_test``, and the controller counts the ring over a window of tester
cycles.

The data path has four transistor blocks, shown below. The predriver (sg13_lv,
VDDL) selects din or the loopback through NAND gates and gives a complementary
pair through a phase splitter, whose weak NMOS drivers let each shifter
pull-down go slowly. The level shifter (sg13_hv, VDDH) is cross-coupled, with
a current-limiting pMOS in series with each cross-coupled pMOS, a pair of
small keepers that holds its state when VDDL is absent, and a small MIM
capacitor from each output to the complement of its input, which cancels the
kick of a rising input into the high output. The output
stage is a split-gate sg13_hv driver: the final pMOS and NMOS have gate chains
of their own, fed from the two shifter outputs, so each pad edge is started by
a rising shifter output and both edges carry the same shifter delay. The
output stage is break-before-make by timing. The return buffer is a thick-gate
inverter on VDDL, held by a small keeper, followed by a core inverter. A
decoupling block of damped MOS and MIM capacitance sits between each supply
and ground.

A pre-emphasis tap, switched by emph_en, adds a small final pMOS and NMOS at
the pad that give each edge a second, early start (section 3.4).

::

    din ─────> [predriver] ──inp/inn──> [level_shifter] ──out──> [output_stage] ──┬──> pad (1 pF)
    test_en ─┬─> sg13_lv, VDDL          sg13_hv, VDDH   ──out_n─> split-gate      │
             │        ^                                           sg13_hv taper    v
             │        └───────────────── ret <──── [return_buffer] <──────────────┘
             │                            │         hv inverter on VDDL, lv inverter
             v                            v
          [leeward_test]  ring/8 Gray counter, tester window, count, pass, done

All four blocks and the decoupling are drawn and assembled in the top cell
``leeward_drive`` (section 7). The pre-emphasis tap is a schematic in this
release. The controller is delivered as RTL with its
routed layout of the OpenROAD flow.

2 Ports
=======

The ports of the top cell ``leeward_drive`` are listed below.

=========  =========  ======  ==========================================
Port       Direction  Domain  Function
=========  =========  ======  ==========================================
din        in         VDDL    NRZ data, driven by a 1.2 V inverter
test_en    in         VDDL    test mode, closes the ring, static
emph_en    in         VDDL    1 turns the pre-emphasis tap on (3.4)
pad        out        VDDH    modulator electrode, 1 pF
ret        out        VDDL    replica of pad, clocks the controller
vddl       supply             1.08 to 1.32 V
vddh       supply             3.0 to 3.6 V
vss        ground             common ground
=========  =========  ======  ==========================================

3 Operating conditions
======================

The driver is specified over the ranges below. The figures of section 4 are
taken at five corners and both ends of temperature and VDDH. The crossings of
the ranges that no corner reaches, and the other end of VDDL at every corner,
were run with the edges, ring, dcd, eye and static benches and the shifter and
stage rows (crossings record, ``make crossings`` on commit 184a893). Every
specification row held there, and the project's own skew row read 30.36 ps
against its 30 ps at sf, 1.32 V, 3.6 V, 85 C with one seed of 40. With the
output stage's Xn1_n at 2.2 um that point reads 14.08 ps (``signoff sim`` of
the dcd bench with that seed, commit ea4d5fc); the other crossings were not
run again after that change.

====================================  ===============================
Condition                             Range
====================================  ===============================
VDDL                                  1.08 to 1.32 V
VDDH                                  3.0 to 3.6 V
Junction temperature                  -20 to 85 C
Load on pad                           1 pF on the board, section 3.3
din source                            sg13_lv inverter, 4 um NMOS and
                                      8 um pMOS, fed through 50 ohm
Load on ret                           three flip-flop clock pins
                                      (about 8 fF)
Package                               1 nH and 0.1 ohm a bond wire,
                                      section 3.3
Decoupling on chip                    in the IP, section 3.3
====================================  ===============================

The figures hold for the din source above. With a 1 um and 2 um inverter
instead, the nominal \|tpLH - tpHL\| grew from 11.8 to 18.5 ps and the delay
from 1100 to 1143 ps (dcd bench at sf_cold, ss_hot, fs_hot and ff_hot and
their supply and temperature ends, with the source changed, commit 83ba3d6,
before the keepers). A weaker source is not covered.

3.1 Device voltages
-------------------

The SG13G2 Process Specification (sections 2.4 and 2.5) rates sg13_hv devices
for 3.3 V of VGS at gate lengths of at least 0.6 um (NMOS) and 0.5 um (pMOS).
The level shifter and the output stage use 0.45 um NMOS and 0.40 um pMOS with
VDDH across them. At the rated lengths the final devices alone, resized for
the same drive, took the delay at ss, 1.08 V, 3.0 V, 85 C with the package
model from 1177 to 1219 ps on the schematic (Design failures, section 23),
which the delay ledger cannot carry. The VDDH range itself reaches 3.6 V, so
at that end every sg13_hv device that holds VDDH, the decoupling's MOS
capacitors included, sees 0.3 V above the rating at any length. This is
listed as unmet in the pending list of the project.

The coupling on top of the supply is bounded on the nodes the dcd bench
takes: the shifter, the gate chains, the pad, the return buffer's input
inverter and the tap's gate, domino and sensor outputs. None of them leaves
the rails by more than 0.21 V, and no terminal pair of an sg13_hv device that
the bench takes is more than VDDH + 0.21 V apart, over every corner, end and
seed of the dcd bench (own rows node_excursion and device_peak, at most
0.25 V, run of section 4). The series nodes inside the tap's pad sensors and
one-shot stacks (ppq and fn2 among them) float while both of their devices
are off, and the pad's edges drive them beyond this bound; no row takes them,
and they are listed as unmet in the pending list of the project. The tap's
enable nodes (enh, enh_b) and the gate-to-drain pairs of its release and
pad_h devices (Xfn_r1, Xfn_r2, Xfp_r1, Xfp_r2, Xph_p, Xph_n) are not taken
either.

3.2 Power-up and power-down
---------------------------

VDDL should come up with or before VDDH, and din should be valid before the
pad level is relied on. The order is not required for safety. Without VDDL
neither shifter pull-down is driven, and a pair of minimum-size keepers under
the shifter's pMOS pair then holds it in one of its two full-rail states, so
exactly one final device is on and no current flows from VDDH to ground. The
pad then rests at 0 V or at VDDH, as leakage and mismatch decide while VDDH
comes up, and it follows din once VDDL is up. When VDDL is removed while VDDH
stays, the keepers hold the shifter's last state. The bench removes VDDL only
with the pad low, where the pad stayed low and VDDH drew at most 4.1 nA. The
state with the pad at VDDH and VDDL off is reached on power-up by 46 of the 50
seeds, which drew at most 3.3 nA (run of section 4).

The sequence bench ramps VDDH to its corner value over 10 us with VDDL at
0 V, then brings VDDL up and down again with din low. The VDDH current with
VDDL off is the own row vddh_current_vddl_off of section 4, at most 2 uA at
every corner with 10 mismatch seeds, and 4.0 nA at most (ff_hot) in the run
of section 4. Before the keepers were added, VDDH drew 17.7 mA at tt with VDDL
off and the pad sat at 1.26 V (sequence bench with a 10 ns VDDH ramp,
``signoff sim`` at tt).

3.3 Package and decoupling
--------------------------

The modulator is on another die, so its electrode returns to the board and
not to the driver's ground. The supply figures assume the package below, with
every bond wire 1 nH and 0.1 ohm in series, the 1 pF load on the board side of
the pad wire and returned to board ground, and the logic that drives din and
takes ret on the chip's own VDDL and ground.

=========  ==========================
Net        Bond wires in parallel
=========  ==========================
VDDH       2
VDDL       1
ground     2
pad        1
=========  ==========================

The IP carries its own decoupling. With one wire on VDDH and one on ground the
VDDH loop comes to 2 nH, which would tune 35 pF near the 500 MHz fundamental
of a 1010 pattern, and with two of each to 1 nH and about 850 MHz. Each
capacitor has a series triode NMOS whose channel resistance damps the loop.

The figures below are the decoupling bench of the core configuration at
100 MHz, over every corner and both ends of temperature and VDDH, in the CI
run on a clean clone of commit 184a893.

================  ==================================  ===============  ===============
Supply            Device                              Capacitance      Series loss
================  ==================================  ===============  ===============
VDDH to ground    sg13_hv MOS, 16 fingers of          36.1 to 39.3 pF  5.6 to 7.0 ohm
                  97.5 x 5 um, series NMOS
VDDL to ground    MIM above the VDDH array, series    12.9 to 15.8 pF  13.2 to 23.3 ohm
                  NMOS gated from VDDH
================  ==================================  ===============  ===============

The VDDH capacitance follows C >= L (I/dV)^2 with the 28 mA edge current at
ff, -20 C, 3.6 V and the 150 mV droop limit, which gives 34.8 pF. The core
configuration holds it to at least 34.8 pF at every corner (row
decoupling_vddh). The decoupling bench reads under 0.01 pA of leakage in the
model at every point, because every capacitor is thick oxide or MIM, and the
static rows carry it.

The supply bench runs the 1010 pattern through the package. Droop is the fall
of chip VDDH less chip ground below the nominal VDDH, which is the supply the
devices see, and bounce is chip ground against board ground. The delay runs
from din against chip ground to the pad on the board against board ground,
and the duty-cycle distortion is taken at the pad on the board, because that
is the edge the modulator sees. The figures below are the worst over both ends
of temperature and VDDH at each corner and, for the seeded row, over 10 seeds
at the corner's worst end, with the tap off (``signoff run`` of the driver in
the CI run on a clean clone of commit 7ce797f). Section 3.4 gives the same
rows with the tap on.

======================================  ========  ======  =======  ======  ======  ======
Row                                     Limit     tt      sf_cold  ss_hot  ff_hot  fs_hot
======================================  ========  ======  =======  ======  ======  ======
VDDH droop (mV)                         150 max   66.9    72.5     57.6    76.8    61.8
ground bounce (mV)                      100 max   151.5   165.2    118.2   191.7   150.0
delay, extracted blocks (ps)            1200 max  864.1   923.7    1109.4  727.2   850.5
duty-cycle distortion (ps)              60 max    11.7    25.4     18.6    13.8    3.0
duty-cycle distortion, 10 seeds (ps)    60 max    14.0    30.6     23.7    15.6    4.6
======================================  ========  ======  =======  ======  ======  ======

The whole top is not extracted in this release, because the drawn top has no
pre-emphasis tap yet (section 7), so the supply bench's delay on the extracted
top is not run.

The ground bounce misses its bound at every corner, at 11 of the 20 points.
It is largest at the start of each rising pad edge, where the pad current
climbs to 31 mA at up to 1.2 A/ns (ff_hot, -20 C, 3.6 V). That current leaves
through the pad wire and returns through the supply wires in parallel, so the
whole chip moves against the board and rings with the pad wire near 15 GHz.
At that point the bounce was 361 mV with one wire on each supply, 273 mV with
a second ground wire and 211 mV with a second VDDH wire as well
(``signoff sim`` of the supply bench at each corner on commit 3338a27, with
the extra wires taken out for the first two), and 191.7 mV in the CI run of
the table above. The pad on the board overshoots
board VDDH by up to 0.11 V and board ground by up to 0.13 V, and the chip-side
pad leaves chip VDDH by up to 0.24 V and chip ground by up to 0.21 V (the
nominal runs on commit 3338a27, rerun with their waveforms written).

3.4 Pre-emphasis mode
---------------------

emph_en (VDDL domain) turns on a pre-emphasis tap, meant to carry data rates
above the specified 1 Gb/s. The tap is a small final pMOS and NMOS at the pad, 24 um
each, about 30 % of the main pair. The output stage starts each pad edge from
the rising shifter output, which at the slow corners lags the falling one by
about 300 ps. With the tap on, each edge gets a second, earlier start: a
domino one-shot on each side fires once the other final device is off (n1
high for a rising pad, gp high for a falling one), the VDDL data (inp, inn)
says the new bit and the pad is still at the old level, and drives the tap
device until the pad has crossed mid-rail or the main chain has turned its
own device on (p1 or n1 low). Each one-shot is a three-device stack with a
pMOS precharge gated by the same signals, so the tap draws no static current.

The enable is a static VDDH copy of emph_en made by a keeper-held shifter of
the tap's own. It gates the pad sensing, so with emph_en low both one-shots
stay precharged and both tap devices stay off. emph_en may change at any time,
in the middle of a bit included: the function bench turns it on and off in the
middle of its PRBS7 data and keeps it on for the ring and the count, with no
wrong bit and the right count at every corner, and the VDDH enable is above
90 % of VDDH 43 ns after emph_en rises and below 10 % 33 ns after it falls
(rows tap_enable_on and tap_enable_off). With VDDL at 0 V and emph_en held
high by the core, the keepers hold the enable and VDDH draws at most 2 uA (row
vddh_current_vddl_off_emph).

The rows below hold the tap on with emph = 1 on the same benches as section
4, at the same corners, ends and seeds, in the CI run on a clean clone of
commit 7ce797f. The distortion, dead-time and stress rows run their seeds at
-20 C and 3.6 V, the end of the shortest dead time, and again at each
corner's worst end of the distortion in the nominal sweep.

==========================================================  =================  ======  ======  =============================
Row                                                         Limit              tt      Worst   Worst point
==========================================================  =================  ======  ======  =============================
propagation delay                                           at most 1200 ps    862     1111    ss_hot, 85 C, 3.0 V
pad 20-80% rise into 1 pF                                   at most 300 ps     147     221     ss_hot, 85 C, 3.0 V
pad 80-20% fall into 1 pF                                   at most 300 ps     155     186     ss_hot, 85 C, 3.0 V
duty-cycle distortion, 10 seeds at each corner's worst end  at most 60 ps      18.5    27.8    ff_hot, 85 C, 3.0 V, seed 6
duty-cycle distortion, 10 seeds at -20 C, 3.6 V             at most 60 ps      10.5    25.4    ff_hot, -20 C, 3.6 V, seed 6
break-before-make dead time, 10 seeds                       at least 10 ps     73.3    46.2    sf_cold, -20 C, 3.6 V, seed 9
sg13_hv node beyond a rail, 10 seeds                        at most 0.25 V     0.162   0.198   ss_hot, -20 C, 3.0 V, seed 5
voltage across a device less VDDH, 10 seeds                 at most 0.25 V     0.169   0.198   ss_hot, -20 C, 3.0 V, seed 5
PRBS7 eye width at 1 Gb/s                                   at least 0.85 UI   0.991   0.973   ff_hot
PRBS7 eye height at 1 Gb/s                                  at least 85 %      99.99   99.65   ss_hot
wrong bits at 1 Gb/s                                        at most 0 bits     0       0       every corner
static current, din low                                     at most 2 uA               0.272   ff_hot
static current, din high                                    at most 2 uA               0.262   ff_hot
power, PRBS7 at 2 Gb/s                                      at most 14 mW      10.96   10.96   tt
VDDH droop through the package                              at most 150 mV     69.9    98.4    ff_hot, -20 C, 3.6 V
ground bounce through the package, unmet                    at most 100 mV     148.0   201.3   ff_hot, -20 C, 3.6 V
delay through the package                                   at most 1200 ps    866     1114    ss_hot, 85 C, 3.0 V
duty-cycle distortion through the package                   at most 60 ps      22.5    27.0    ff_hot, 85 C, 3.0 V
the same, 10 seeds at each corner's worst end               at most 60 ps      23.3    29.1    sf_cold, 85 C, 3.0 V, seed 7
ring cycles in 40 ns                                        at least 8 cycles  19      13      ss_hot, 85 C
ring period against loop delays                             at most 10 %       0.91    1.07    sf_cold, -20 C
VDDH current with VDDL off, 10 seeds                        at most 2 uA               0.0054  ff_hot, seed 6
function and test-mode count, emph_en toggled               at most 0 errors   0       0       every corner
tap enable 43 ns after emph_en rises                        at least 90 %      100.6   99.7    ss_hot
tap enable 33 ns after emph_en falls                        at most 10 %       0.0000  0.0000  ff_hot
==========================================================  =================  ======  ======  =============================

At 2 Gb/s the tap carries every bit at tt, sf_cold and ff_hot and lifts the
eye height at tt and ff_hot, but it does not carry a lone bit at fs_hot or at ss_hot, 85 C, 3.0 V,
where the chain's own lag sets the edge: the tap fires once the other final
device is off, within one or two sg13_hv stages of the main turn-on. The 2 Gb/s
rows at those two corners are unmet and listed in the project's pending list,
with the attempts in Design failures, section 30. The table gives the PRBS7
eye at 2 Gb/s into 1 pF with the tap off and on; each eye-centre sample is
compared with the bit sent, and the height is taken between the lowest
sampled 1 and the highest sampled 0, so it is negative where bits are lost.
The tap-off figures are from ``signoff sim`` of the eye_2g bench with
emph = 0 at each corner on commit 92359b9, and the tap-on figures from the
CI run on a clean clone of commit 7ce797f, the same as in the CI run of
92359b9 that wrote the tap-on plot; the plots are the fs_hot runs.

=========  ==================  ==================  ==================
Corner     Wrong bits of 222   Width (UI)          Height (% of VDDH)
           off / on            off / on            off / on
=========  ==================  ==================  ==================
tt         0 / 0               0.936 / 0.932       86.4 / 87.6
sf_cold    0 / 0               0.958 / 0.951       99.2 / 99.1
ss_hot     38 / 38             0.881 / 0.810       -104.1 / -104.4
ff_hot     0 / 0               0.941 / 0.934       94.2 / 99.0
fs_hot     24 / 15             0.705 / 0.437       -29.1 / -31.0
=========  ==================  ==================  ==================

.. image:: eye_2g_off.png
.. image:: eye_2g_on.png

A one-shot that has fired lets go only when the pad crosses or the main chain
turns its own device on. At 2 Gb/s a bit can reverse before that: at fs_hot
the tap NMOS stays on for up to 255 ps while the main pMOS is on, with
14.8 mA from VDDH through both, and at tt and ff_hot the tap pMOS stays on
for 70 and 35 ps after n1 has fallen below VDDH/2, one inverter before the
main NMOS's gate, so that figure is an upper bound of the overlap. PRBS7 at 1 Gb/s shows no such
overlap at fs_hot or ss_hot (Design failures, section 33). In this release
the tap meets its 2 Gb/s rows only at tt, sf_cold and ff_hot, with the short
overlaps above, and at 1 Gb/s it holds every row of the table above but the
ground bounce, which misses its bound with the tap off as well (section 3.3).

With the tap off, its devices still load the chain (n1, p1, gp, inp, inn and
the pad), which costs 13 ps of delay at ss_hot, 85 C, 3.0 V (1108 ps in the
CI run of commit 7ce797f against 1094.8 ps with the edges bench on the tree
of commit 4224405, before the tap). The tap is a schematic in this
release, without the wire loads estimated beside its devices, so every figure
with the tap on is taken without them.

4 Electrical characteristics
============================

The tables below were written by ``doc/datasheet_tables.py`` from
``signoff run`` of both configurations in the CI run on a clean clone of
commit 7ce797f on 2026-12-26. Both gave SIGNOFF OPEN, with every failed item
in the project's pending list (sections 3.3, 3.4 and 7). Each
column is the worst value at that corner over both ends of temperature and
VDDH and, where the row has mismatch, over 10 fixed seeds. The corners are
given below.

=========  =======  ======  ======  =====
Corner     Process  VDDL    VDDH    Temp
=========  =======  ======  ======  =====
tt         tt       1.20 V  3.3 V   25 C
sf_cold    sf       1.08 V  3.6 V   -20 C
ss_hot     ss       1.08 V  3.0 V   85 C
ff_hot     ff       1.32 V  3.6 V   85 C
fs_hot     fs       1.32 V  3.0 V   85 C
=========  =======  ======  ======  =====

In the Source column, *extracted blocks* means the four blocks and the
decoupling each extracted from its layout (capacitance only) and the
pre-emphasis tap as its schematic, which the sign-off reports as a schematic
netlist because one leaf is not drawn, *extracted
cell* one drawn block alone, *extracted top* the whole top cell extracted
with the wiring between its blocks, *model against extracted blocks* the
Verilog-A model of section 6 compared with the extracted blocks at the same
corner, *model fitted to extracted blocks* the model's own figure with its
card fitted there, *RTL* the controller in Icarus and *routed logic* the
controller after the OpenROAD flow.

.. include:: characteristics.rst

The pad edges and the delay at each of the 20 corner, temperature and VDDH
points are plotted below.

.. image:: edges.png

The duty-cycle distortion and \|tpLH - tpHL\| of every mismatch seed are
plotted below.

.. image:: duty.png

The PRBS7 pad eyes at 1 Gb/s at tt and at the corner of the narrowest eye
are shown below.

.. image:: eye_tt.png
.. image:: eye_worst.png

5 Test mode and controller
==========================

5.1 Operation
-------------

In test mode (test_en high) the driver and the return buffer close an
inverting ring, and ret clocks ``leeward_test`` as ring_clk. A tester drives
rst_n low and then high, sets window_len and the two limits, and raises start
so that the sixth or a later tester_clk edge after rst_n rises is the first to
see it. The window opens on the first tester_clk edge that sees start high
(E0) and lasts exactly window_len tester cycles. done rises at
E0 + window_len + 4 and holds until the next start. count then holds the
ring/8 edges in the window modulo 2^16, and pass
is high when limit_lo ≤ count ≤ limit_hi. A dead or stopped ring gives
count 0 and done on time, so the tester never waits on the ring.

The controller's pins are listed below.

==================  =========  ========  ===============================================
Pin                 Direction  Width     Function
==================  =========  ========  ===============================================
ring_clk            in         1         ring clock from ret
test_en             in         1         closes the ring, low holds the ring side in reset
tester_clk          in         1         tester clock, 1 MHz to 100 MHz
rst_n               in         1         asynchronous reset, active low
start               in         1         rising edge starts a measurement
window_len          in         8         window in tester cycles, 0 to 255
limit_lo, limit_hi  in         16 each   inclusive pass limits
count               out        16        ring/8 edges in the window, modulo 2^16
pass                out        1         count within the limits
done                out        1         result valid
==================  =========  ========  ===============================================

The ring period at the corners, from the ring bench at each end of
temperature, is 1.89 to 2.19 ns at tt, 3.06 ns at its slowest (ss_hot, 85 C)
and 1.43 ns at its fastest (ff_hot at -20 C, with VDDL 1.32 V and VDDH 3.6 V),
so a 255-cycle window of a 1 MHz tester holds up to about 22,300 counts (run
of section 4).

5.2 Verification of the controller
----------------------------------

The logic bench ``benches/logic/logic_tb.sv`` runs the controller in Icarus
against a behavioural ring at the typical (2113.0 ps), slowest (3202.5 ps)
and fastest (1495.3 ps) periods and duty cycles of an earlier ring bench run,
before the blocks were drawn, and at the
0.8 ns clock of the timing closure. Every measurement must give done exactly
on time, a count within 1 of the ring edges in the window divided by 8, the
right pass and no unknown output. The reset test ``benches/logic/reset_tb.sv``
requires every output to be known at every sample after rst_n is asserted.
The drawn driver's ring, 1.43 to 3.06 ns, lies within the bench's ring rates
of 1.25 GHz to 290 MHz. The cases are grouped below.

==========  ======================================================================
Group       Cases
==========  ======================================================================
dead ring   held low, held high, stopped high and low in the window, test_en
            dropped in the window
windows     window_len 0, 1 and 255, 1 MHz tester with window 255
ring rates  typical, slowest, fastest, 1.25 GHz, 625 MHz, 290 MHz, 1/20 of the
            slowest
limits      below, inside and above, equal to either limit, one beyond either limit
sequencing  start two cycles after test_en, start on the edge of test_en, second
            start ignored, count wrap
reset       power-on with no clock, in the window with both clocks running, both
            stopped, tester stopped, ring dead, with test_en
==========  ======================================================================

5.3 Timing closure
------------------

The controller is taken from RTL to a routed layout by ``flow/run.sh``, the
kit's stock OpenROAD flow on ihp-sg13g2. The flow repairs the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) standard-cell corners together, and final
timing is then run on the routed database with extracted parasitics, one
corner at a time. ring_clk is constrained at 0.8 ns with the fastest ring's
duty cycle (low phase 0.374 ns), the divided clocks are created on a buffer
after each toggle flip-flop, tester_clk is 10 ns, and a 5 % derate (0.95
early, 1.05 late) is applied at both corners. The Gray count crosses to the
tester domain under a 6.4 ns maximum delay. The settings are given below, and
the slacks are in the table of section 4.

====================  ==========================================================
Item                  Value
====================  ==========================================================
Corners               slow 1.08 V 125 C, fast 1.32 V -40 C
Clocks                ring_clk 0.8 ns (0.426 ns high, 0.374 ns low), ring/2,
                      ring/4, ring/8 generated, tester_clk 10 ns
Derate                0.95 early, 1.05 late
Die                   222.89 um x 222.89 um, utilisation 35 %
Cells                 896 core cells
====================  ==========================================================

LVS of the routed logic is not run, because the flow's ``make lvs`` fails as
installed, and the kit's DRC deck is not run on it.

6 Behavioural model
===================

6.1 Equations
-------------

``model/leeward_drive.va`` is a Verilog-A model of the driver with the ports
of the top cell, compiled by ``make model`` with OpenVAF into
``build/model/leeward_drive.osdi``. Each block is two RC sections between
tanh stages, on internal nodes that carry a level from 0 to 1. A section fed
by a step crosses 0.5 after ln 2 times its time constant, so a block of two
sections with time constant tpd / (2 ln 2) has the delay tpd of its bench.
The time constant switches between the rising and falling value with the
direction of the section's target. The pad is driven by a pull-up of
stage_r_up and a pull-down of stage_r_dn, switched by the output stage's
last level, into stage_c_pad and the load. ret is driven in the same way on
VDDL. The gate chain of each output block takes what the output RC leaves of
its bench delay. test_en selects the data or the loopback section, as in the
predriver. The model holds no supply current, mismatch, leakage or state
without VDDL.

6.2 Fit
-------

The model bench ``model`` runs the transistors of the driver at one corner
and fits the model to them. Its block benches are listed below. The
transistors are those of the sign-off netlist, so every block is
extracted.

=========  ==========================================================  ========================================
Deck       Circuit                                                     Parameters
=========  ==========================================================  ========================================
chain      predriver, shifter, output stage and return buffer in       pre_tplh, pre_tphl, shifter_tplh,
           series, two copies with 1 pF and 0.5 pF on pad              shifter_tplh_n, stage_tplh, stage_tphl,
                                                                       stage_r_up, stage_r_dn, stage_c_pad
loop       predriver in test mode with ret driven by the din source,   loop_tplh, loop_tphl
           into the shifter and output stage
return     return buffer driven by the chain's pad waveform, with      return_tplh, return_tphl, return_r_up,
           and without 20 fF more on ret                               return_r_dn, return_c_out
=========  ==========================================================  ========================================

Each output resistance and its own capacitance come from the 20-80 % edge at
the two loads, since that edge is ln 4 times the RC. The bench writes the
fitted card ``leeward_fit.spice`` into its run folder, runs the model and the
transistors on the stimulus of the edges bench, and prints the larger of the
rising and falling delay errors (row model_agreement) and the model's own
delay (row model_delay). The defaults in the model file are the fit at tt.

6.3 Use
-------

In ngspice, the compiled model is loaded in the control section and the card
of a corner is included. An instance is written as below.

::

    .include leeward_fit.spice
    Ndrive din test_en pad ret vddl vddh vss leeward_fit

    .control
    pre_osdi build/model/leeward_drive.osdi
    .endc

The model is fitted at one load of 1 pF and at 1 Gb/s, and holds for NRZ data
at that rate and load at the corner of its card. Its loopback delays are fitted
with ret driven by the din source, not by the return buffer, and the model's
ring period in test mode is not compared with the transistors.

6.4 PRBS15 eye
--------------

``make eye-prbs15`` runs the model bench at each corner's nominal point and
then the fitted model alone on PRBS15 at 1 Gb/s into 1 pF, from the din source
of section 3, and measures the pad eye from 20 ns on. The width is the
unit interval less the spread of the pad's crossings of half VDDH, and the
height the gap between the lowest high bit and the highest low bit at the eye
centre, as a fraction of VDDH. The figures of
``make eye-prbs15`` on commit 39c83aa on 2026-12-25, with the core of that
commit extracted and before the coupling cut and the drawn predriver, return
buffer and decoupling, are given below. The run took 60 min. On the drawn
blocks, before the tap, only tt was rerun (``make eye-prbs15
MODEL_CORNERS=tt`` on a clean clone of commit 184a893), which gave 0.982 UI
and 99.3 %. It was not rerun with the tap in the netlist.

=========  ========  ==========
Corner     Width     Height
=========  ========  ==========
tt         0.992 UI  99.3 %
sf_cold    0.982 UI  99.7 %
ss_hot     0.959 UI  96.6 %
ff_hot     0.986 UI  99.6 %
fs_hot     0.980 UI  98.0 %
=========  ========  ==========

Every corner is above the PRBS7 limits of the transistors (0.85 UI and 85 %).
The narrowest eye is at ss_hot, the corner of the slowest edges.

7 Layout
========

Every block is drawn by a short script of its own from the kit's PCells, and
``layout/leeward_drive.py`` places the four blocks and the decoupling in the
top cell ``leeward_drive``, with the wires between them drawn point to point
and the seven ports on metal at the cell's edge. Every cell is DRC clean, and
every block matches its schematic in LVS (run of section 4). The
pre-emphasis tap (section 3.4) is not drawn yet: the top cell has neither the
tap nor an emph_en pin, so the top's LVS and extraction against the top
netlist fail and stand in the project's pending list until the tap is drawn
into it. Every figure of section 4 is taken with the four blocks and the
decoupling extracted and the tap as its schematic, without wire loads; the
loads estimated beside its devices are not in any figure. The sizes and the project's
own rule figures (``make rules`` on commit 1f418e4) are given below.

=============  =================  ==========  ======================  ==========================
Cell           Size               Area        Farthest N+ from a tie  Wide-metal spacing errors
=============  =================  ==========  ======================  ==========================
predriver      18.18 x 28.90 um   525 um2     4.9 um                  0
level_shifter  22.50 x 14.81 um   333 um2     4.9 um                  0
output_stage   43.92 x 26.44 um   1161 um2    5.2 um                  0
return_buffer  4.78 x 14.93 um    71 um2      3.9 um                  0
decoupling     53.39 x 207.70 um  11089 um2   13.5 um                 0
leeward_drive  53.44 x 272.43 um  14559 um2   13.5 um                 0
=============  =================  ==========  ======================  ==========================

The whole driver takes 14,559 um2 against the plan's 16,000 um2, and the
decoupling 11,089 um2 against 12,000 um2. The blocks are stacked along one
vertical axis: predriver, level shifter, output stage, and the decoupling
above the stage, with the return buffer beside the stage's pad plate. VDDH,
VDDL and ground run up TopMetal2 trunks to their pins at the top edge, with
TopMetal1 straps over each block's rails. din, test_en and ret leave at the
bottom edge on Metal2, and pad at the right edge on Metal3. The port
positions are listed below, in um from the cell's lower left corner.

=========  =========  ==========================
Port       Layer      Pin centre
=========  =========  ==========================
din        Metal2     (37.64, 0.15)
test_en    Metal2     (22.44, 0.15)
ret        Metal2     (23.14, 0.15)
pad        Metal3     (53.29, 63.88)
vss        TopMetal2  (2.29, 271.93)
vddh       TopMetal2  (11.54, 271.93)
vddl       TopMetal2  (30.04, 271.93)
=========  =========  ==========================

The shifter is mirror-symmetric about its centre line, the keepers and the
neutralizing capacitors included (the two capacitors differ in size only).
The predriver's inp and inn drivers are mirrored about its VDDL strap, and
the top routes inp and inn as mirror images on the same layers. The final
devices are split into segments of four (pMOS) and two (NMOS) fingers between
tie strips, with a guard ring round each, and wide Metal3 and Metal4 plates
carry VDDH, VSS and the pad.

.. image:: leeward_drive.png
.. image:: level_shifter.png
.. image:: output_stage.png
