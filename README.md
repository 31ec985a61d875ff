# leeward-drive

Leeward-drive is a 1.2 V to 3.3 V level-shifting output driver on IHP SG13G2. It takes core-domain NRZ data at
1 Gb/s and drives a capacitive modulator electrode of 1 pF rail to rail. A return buffer brings the pad back to the
core domain, and in test mode the driver and return buffer close an inverting ring that a SystemVerilog controller
counts. A pre-emphasis tap, switched by emph_en, gives each pad edge a second, early start for data rates above
1 Gb/s. Every block but the tap is drawn, and the top cell `leeward_drive` (53.44 x 272.43 um, 14,559 um2) carries its
own supply decoupling.

```
 din ──────> [predriver] ──inp/inn, inp_b/inn_b──> [level_shifter] ──out──> [output_stage] ──┬──> pad (1 pF)
 test_en ──┬─> sg13_lv, VDDL                        sg13_hv, VDDH   ──out_n─> split-gate      │
           │        ^                                                         sg13_hv taper    v
           │        └──────────────────────── ret <──── [return_buffer] <──────────────────────┘
           │                                   │         hv inverter on VDDL, lv inverter
           v                                   v
        [leeward_test]  ring/8 Gray counter     [decoupling]  damped MOS on VDDH, MIM on VDDL
```

The specification's rows are summarised below, each as the worst over the five corners, both ends of temperature and
VDDH and, where the row has mismatch, 10 fixed seeds, with the four blocks and the decoupling each extracted from their
layouts and the pre-emphasis tap as its schematic (CI run on a clean clone of commit 7ce797f). The tap's own rows are in section 4.

| Row                                   | Limit            | tt     | Worst  | Worst point                     |
|---------------------------------------|------------------|--------|--------|---------------------------------|
| pad 20-80% rise into 1 pF             | at most 300 ps   | 179    | 219    | ss_hot, 85 C, 3.0 V             |
| pad 80-20% fall into 1 pF             | at most 300 ps   | 164    | 186    | ss_hot, 85 C, 3.0 V             |
| propagation delay                     | at most 1200 ps  | 860    | 1108   | ss_hot, 85 C, 3.0 V             |
| duty-cycle distortion, 1010           | at most 60 ps    | 10.9   | 24.2   | sf_cold, 85 C, 3.6 V, seed 7    |
| PRBS7 eye width at 1 Gb/s             | at least 0.85 UI | 0.994  | 0.982  | sf_cold                         |
| PRBS7 eye height at 1 Gb/s            | at least 85%     | 99.94  | 99.33  | ss_hot                          |
| static current, din low or high       | at most 2 uA     |        | 0.269  | ff_hot                          |
| power, PRBS7 at 1 Gb/s                | at most 14 mW    | 5.14   |        | tt                              |
| function and test-mode count          | 0 errors         | 0      | 0      | every corner                    |
| ring cycles in 40 ns                  | at least 8       | 18     | 13     | ss_hot, 85 C                    |
| ring period against loop delays       | at most 10%      | 0.87   | 1.06   | sf_cold, -20 C                  |
| model delay against the transistors   | at most 15%      | 1.97   | 2.24   | ff_hot                          |
| controller bench, reset, timing       | 0 failures, slack at least 0 | | 0.110 ns | hold, fast corner       |

## 1 Design

Four transistor blocks form the data path. The predriver (sg13_lv, VDDL) selects din or the loopback through NAND
gates and gives a complementary pair through a phase splitter. Its driver NMOS are weak, so a shifter pull-down lets go
slowly and its channel charge leaves through its source rather than into the shifter output it held low. The level
shifter (sg13_hv, VDDH) is cross-coupled, with a current-limiting pMOS in series with each cross-coupled pMOS, a pair
of small keepers that holds its state when VDDL is absent, and a MIM capacitor of 4.6 or 3.2 fF from each output to the
complement of its input (inp_b, inn_b, the splitter outputs), which cancels the kick of a rising input into the high
output. The output stage is a split-gate sg13_hv driver: the final pMOS and NMOS have gate chains of their own, fed
from the two shifter outputs, so that each pad edge is started by a rising shifter output and both edges carry the same
shifter delay. The return buffer is a thick-gate inverter on VDDL, held by a small keeper while its pMOS turns on,
followed by a core inverter. The decoupling puts 35 pF of sg13_hv MOS capacitance on VDDH and 14 pF of MIM on VDDL,
each behind a triode NMOS whose channel resistance damps the bond-wire resonance.

The pre-emphasis tap (`circuits/emphasis.spice`) adds a small pMOS and NMOS, 24 um each, at the pad. With emph_en
high, a domino one-shot on each side fires once the other final device is off (its gate chain's turn-off node), the
VDDL data says the new bit and the pad is still at the old level, and lets go when the pad has crossed mid-rail or
the main chain has turned its own device on. Its enable is a static VDDH copy of emph_en from a keeper-held shifter,
and with emph_en low both one-shots stay precharged and both tap devices off (Leeward-drive datasheet, section 3.4).

The output stage is break-before-make by timing. A pad edge is started by the rising shifter output, while the
final device that must let go is turned off from the falling output, which comes first. Every device that turns a
final device off is at full strength, and the first NMOS of the NMOS chain is small, so on a falling pad the final
NMOS turns on only after the final pMOS gate is within 0.5 V of VDDH.

The self-loading loop in `sizing/` gives the first cut of the gate chains from gm/ID and fT tables swept from the
kit. The widths drawn were then set with the edges and dcd benches for break-before-make and equal edges, and each
device line keeps its loop width beside it. Each block is one hand-written subcircuit in `circuits/`, and
`circuits/leeward_drive.spice` is the top that the benches include. The controller RTL is in `rtl/` and runs inside
ngspice through d_cosim with Icarus.

Each block is drawn by a short script in `layout/` from the kit's PCells, with the kit helpers they share in
`layout/kit.py`, and `layout/leeward_drive.py` places the four blocks and the decoupling along one axis, draws the
wires between them point to point and labels the seven ports at the cell's edge. The pre-emphasis tap
(`circuits/emphasis.spice`) is a schematic leaf, its wire loads only estimated in comments beside its devices: it is not drawn yet,
so the drawn top has no emph_en pin, and the top's LVS and extraction stay in `signoff/pending` until it is. The shifter is mirror-symmetric
about its centre line, and the predriver's inp and inn drivers are mirrored about its VDDL strap. The sizes and the
project's own rule figures below are from `make layout` and `make rules` on commit 1f418e4.

| Cell          | Size              | Farthest N+ from a tie | Wide-metal spacing errors |
|---------------|-------------------|------------------------|---------------------------|
| predriver     | 18.18 x 28.90 um  | 4.9 um                 | 0                         |
| level_shifter | 22.50 x 14.81 um  | 4.9 um                 | 0                         |
| output_stage  | 43.92 x 26.44 um  | 5.2 um                 | 0                         |
| return_buffer | 4.78 x 14.93 um   | 3.9 um                 | 0                         |
| decoupling    | 53.39 x 207.70 um | 13.5 um                | 0                         |
| leeward_drive | 53.44 x 272.43 um | 13.5 um                | 0                         |

![whole driver](doc/leeward_drive.png)

## 2 Ports

The top cell `leeward_drive` has the following ports.

| Port    | Direction | Domain | Function                                 |
|---------|-----------|--------|------------------------------------------|
| din     | in        | VDDL   | NRZ data, driven by a 1.2 V inverter     |
| test_en | in        | VDDL   | 1 selects the loopback and closes the ring |
| emph_en | in        | VDDL   | 1 turns the pre-emphasis tap on          |
| pad     | out       | VDDH   | modulator electrode, 1 pF                |
| ret     | out       | VDDL   | replica of pad, clocks the controller    |
| vddl    | supply    |        | 1.08 to 1.32 V                           |
| vddh    | supply    |        | 3.0 to 3.6 V                             |
| vss     | ground    |        | common ground                            |

## 3 Operating conditions

The driver is specified over VDDL 1.08 to 1.32 V, VDDH 3.0 to 3.6 V and -20 to 85 C. din is driven in every bench
by an sg13_lv inverter of 4 um NMOS and 8 um pMOS through 50 ohm, and the figures hold for that drive. The duty-cycle
distortion depends on the edge at din: with a 1 um and 2 um inverter instead, the nominal |tpLH - tpHL| grew from
11.8 to 18.5 ps and the delay from 1100 to 1143 ps (dcd bench at sf_cold, ss_hot, fs_hot and ff_hot and their
supply and temperature ends, run with the source changed, commit 83ba3d6, before the keepers). A weaker driver is not covered.

VDDL should come up with or before VDDH. Without VDDL the keepers hold the shifter in one of its two full-rail states,
so exactly one final device is on, no current flows from VDDH to ground and the pad rests at 0 V or at VDDH. The
`sequence` bench holds this to the 2 uA static limit at every corner with mismatch (section 4).

The supplies reach the chip through bond wires of 1 nH and 0.1 ohm, two on VDDH, one on VDDL and two on ground, and
the 1 pF load sits on the board behind a pad wire of the same. Through that package the supply bench holds droop, delay
and duty-cycle distortion to their limits, while the ground bounce misses its 100 mV bound at every corner (211 mV at
ff_hot, -20 C, 3.6 V, Leeward-drive datasheet, section 3.3).

The SG13G2 Process Specification (sections 2.4 and 2.5) rates sg13_hv devices for 3.3 V of VGS at gate lengths of at
least 0.6 um (NMOS) and 0.5 um (pMOS). The level shifter and the output stage use 0.45 um NMOS and 0.40 um pMOS with
VDDH across them, because the final devices at the rated lengths took the delay at ss, 1.08 V, 3.0 V, 85 C with the
package model from 1177 to 1219 ps on the schematic (Design failures, section 23). The VDDH range itself reaches
3.6 V, above that rating at any length, and this stays listed as unmet. The coupling on top of VDDH is bounded on the
nodes the dcd bench takes (the shifter, the gate chains, the pad, the return buffer's input inverter and the tap's
gate, domino and sensor outputs): none leaves the rails by more than 0.21 V, and no terminal pair that the bench takes
is more than VDDH + 0.21 V apart (own rows node_excursion and device_peak, at most 0.25 V, section 4). The series
nodes inside the tap's pad sensors and one-shot stacks (ppq and fn2 among them) float while both of their devices are
off, and the pad's edges drive them beyond this bound; no row takes them, and they stand in `signoff/pending`. The
tap's enable nodes and the gate-to-drain pairs of its release and pad_h devices are not taken either.

## 4 Results

The figures come from `signoff run` of both configurations in the run of `.ci/run` on a clean clone of commit 7ce797f
on 2026-12-26 with an empty HOME. Both gave SIGNOFF OPEN: everything that failed stands in `signoff/pending`, with its
reason. The whole of CI took 49 min 50 s on 8 cores (53 min 46 s on commit ac87c35 and 43 min 59 s on commit 913d43c,
with the same figures), against the 30 minutes the pre-emphasis issue aims at: the tap's
rows run the edges, dcd, eye, supply, ring and sequence benches again with emph = 1, the driver's 611 ngspice runs at
reltol = 1e-4 come to about 5.4 CPU hours, and the function bench, which co-simulates the controller for 470 ns, takes
9 to 13 minutes at each corner. The miss stands in `signoff/pending`. Every row of the driver runs with the four
blocks and the decoupling each extracted from its layout and the pre-emphasis tap as its schematic. Every edge, delay
and duty-cycle figure is the worst of both ends of temperature and VDDH at each of the five corners, and the figures
with mismatch are the worst of 10 fixed seeds at each point. The specification's rows are in the table at the top,
and the datasheet, `doc/datasheet.rst`, gives every row at every corner. The project's own rows with the tap off are
below.

| Own row                                        | Limit            | tt     | Worst  | Worst point                     |
|------------------------------------------------|------------------|--------|--------|---------------------------------|
| pad tpLH - tpHL, 10 seeds                      | at most 30 ps    | 10.0   | 17.8   | sf_cold, 85 C, 3.6 V, seed 7    |
| break-before-make dead time, 10 seeds          | at least 10 ps   | 74.1   | 46.9   | sf_cold, -20 C, 3.6 V, seed 9   |
| sg13_hv node beyond a rail, 10 seeds           | at most 0.25 V   | 0.166  | 0.202  | ss_hot, -20 C, 3.0 V, seed 5    |
| voltage across an sg13_hv device less VDDH     | at most 0.25 V   | 0.170  | 0.202  | ss_hot, -20 C, 3.0 V, seed 5    |
| VDDH droop through the package                 | at most 150 mV   | 66.9   | 76.8   | ff_hot, -20 C, 3.6 V            |
| ground bounce through the package (unmet)      | at most 100 mV   | 151.5  | 191.7  | ff_hot, -20 C, 3.6 V            |
| delay through the package                      | at most 1200 ps  | 864    | 1109   | ss_hot, 85 C, 3.0 V             |
| duty-cycle distortion through the package      | at most 60 ps    | 14.0   | 30.6   | sf_cold, 85 C, 3.6 V, seed 7    |
| pad to ret, rise and fall                      | at most 500 ps   |        | 377    | ss_hot, -20 C, fall             |
| VDDH current with VDDL off, 10 seeds           | at most 2 uA     | 0.0001 | 0.0053 | ff_hot, seed 6                  |
| wrong bits in the 1 and 1.5 Gb/s eyes          | 0                | 0      | 0      | every corner                    |
| fitted model's own delay                       | at most 1200 ps  | 722    | 1097   | ss_hot                          |

The package rows run the 1 pF on the board behind its 1 nH pad wire, with two VDDH and two ground wires; the ground
bounce misses its bound at 11 of the 20 points and stands in `signoff/pending` (Leeward-drive datasheet, section 3.3).
The package duty-cycle row runs its seeds at each corner's worst end of the nominal sweep.

With emph_en high, the same benches give the tap's rows below (Leeward-drive datasheet, section 3.4, gives them all).

| Tap row                                        | Limit            | tt     | Worst  | Worst point                     |
|------------------------------------------------|------------------|--------|--------|---------------------------------|
| propagation delay                              | at most 1200 ps  | 862    | 1111   | ss_hot, 85 C, 3.0 V             |
| pad 20-80% rise into 1 pF                      | at most 300 ps   | 147    | 221    | ss_hot, 85 C, 3.0 V             |
| pad 80-20% fall into 1 pF                      | at most 300 ps   | 155    | 186    | ss_hot, 85 C, 3.0 V             |
| duty-cycle distortion, seeds, each worst end   | at most 60 ps    | 18.5   | 27.8   | ff_hot, 85 C, 3.0 V, seed 6     |
| duty-cycle distortion, seeds, -20 C, 3.6 V     | at most 60 ps    | 10.5   | 25.4   | ff_hot, -20 C, 3.6 V, seed 6    |
| break-before-make dead time, 10 seeds          | at least 10 ps   | 73.3   | 46.2   | sf_cold, -20 C, 3.6 V, seed 9   |
| sg13_hv node beyond a rail, 10 seeds           | at most 0.25 V   | 0.162  | 0.198  | ss_hot, -20 C, 3.0 V, seed 5    |
| voltage across a device less VDDH, 10 seeds    | at most 0.25 V   | 0.169  | 0.198  | ss_hot, -20 C, 3.0 V, seed 5    |
| PRBS7 eye width at 1 Gb/s                      | at least 0.85 UI | 0.991  | 0.973  | ff_hot                          |
| PRBS7 eye height at 1 Gb/s                     | at least 85 %    | 99.99  | 99.65  | ss_hot                          |
| wrong bits at 1 Gb/s                           | at most 0 bits   | 0      | 0      | every corner                    |
| static current, din low                        | at most 2 uA     |        | 0.272  | ff_hot                          |
| static current, din high                       | at most 2 uA     |        | 0.262  | ff_hot                          |
| power, PRBS7 at 2 Gb/s                         | at most 14 mW    | 10.96  | 10.96  | tt                              |
| VDDH droop through the package                 | at most 150 mV   | 69.9   | 98.4   | ff_hot, -20 C, 3.6 V            |
| ground bounce through the package (unmet)      | at most 100 mV   | 148.0  | 201.3  | ff_hot, -20 C, 3.6 V            |
| delay through the package                      | at most 1200 ps  | 866    | 1114   | ss_hot, 85 C, 3.0 V             |
| duty-cycle distortion through the package      | at most 60 ps    | 22.5   | 27.0   | ff_hot, 85 C, 3.0 V             |
| the same, 10 seeds at each corner's worst end  | at most 60 ps    | 23.3   | 29.1   | sf_cold, 85 C, 3.0 V, seed 7    |
| ring cycles in 40 ns                           | at least 8       | 19     | 13     | ss_hot, 85 C                    |
| ring period against loop delays                | at most 10 %     | 0.91   | 1.07   | sf_cold, -20 C                  |
| VDDH current with VDDL off, 10 seeds           | at most 2 uA     |        | 0.0054 | ff_hot, seed 6                  |
| function and test-mode count, emph_en toggled  | at most 0 errors | 0      | 0      | every corner                    |
| tap enable 43 ns after emph_en rises           | at least 90 %    | 100.6  | 99.7   | ss_hot                          |
| tap enable 33 ns after emph_en falls           | at most 10 %     | 0.0000 | 0.0000 | ff_hot                          |

At 2 Gb/s the tap carries every bit at tt, sf_cold and ff_hot but not at fs_hot or at ss_hot, 85 C, 3.0 V, where the
chain's own lag sets the edge; these rows stand in `signoff/pending` after the attempts in Design failures,
section 30. The PRBS7 eye at 2 Gb/s into 1 pF, each sample compared with the bit sent, with the tap off
(`signoff sim` of the eye_2g bench with emph = 0 on commit 92359b9) and on (the CI run of commit 7ce797f):

| Corner  | Wrong bits of 222, off / on | Width (UI), off / on | Height (% of VDDH), off / on |
|---------|-----------------------------|----------------------|------------------------------|
| tt      | 0 / 0                       | 0.936 / 0.932        | 86.4 / 87.6                  |
| sf_cold | 0 / 0                       | 0.958 / 0.951        | 99.2 / 99.1                  |
| ss_hot  | 38 / 38                     | 0.881 / 0.810        | -104.1 / -104.4              |
| ff_hot  | 0 / 0                       | 0.941 / 0.934        | 94.2 / 99.0                  |
| fs_hot  | 24 / 15                     | 0.705 / 0.437        | -29.1 / -31.0                |

At 2 Gb/s a fired one-shot can stay on after the data reverses: at fs_hot the tap NMOS is on with the main pMOS for up
to 255 ps (14.8 mA from VDDH), which `signoff/pending` lists; at 1 Gb/s no such overlap was found at fs_hot or ss_hot.

The core configuration, `signoff/core.toml`, checks every drawn cell alone and the whole top: DRC of the five blocks
and the top, LVS and extraction of the five blocks, and the rows below, each at every corner and both ends of
temperature and VDDH SIGNOFF OPEN in the same run. The drawn top has neither the tap nor the emph_en pin yet, so its LVS, its
extraction, the delay row of the extracted top and the planted open in its ret wire stand in `signoff/pending` until
the tap is drawn.

| Block row                                      | Limit            | tt     | Worst  | Worst point                     |
|------------------------------------------------|------------------|--------|--------|---------------------------------|
| predriver, din to the rising one of inp, inn   | at most 240 ps   | 139    | 216    | ss_hot, 85 C, 3.0 V             |
| level shifter tpLH into the stage              | at most 420 ps   | 304    | 414    | ss_hot, 85 C, 3.0 V             |
| output stage rise into 1 pF                    | at most 300 ps   | 172    | 210    | ss_hot, 85 C, 3.0 V             |
| return buffer, pad to ret                      | at most 500 ps   | 190    | 300    | ss_hot, -20 C, 3.6 V            |
| decoupling on VDDH at 100 MHz                  | at least 34.8 pF | 37.4   | 36.1   | ss_hot, 85 C, 3.0 V             |

The tt column is the worst at tt over the points that the row runs there. The controller's logic bench and reset test
gave 0 failures and 0 unknown outputs, and its routed layout met setup, hold, pulse width and recovery at the slow and
fast standard-cell corners with a 0.8 ns ring clock and a 5 % derate (worst slack 0.110 ns, hold at the fast corner),
with 0 routing violations. The driver's four planted faults (final pMOS width, predriver pMOS width, early window in
the controller, the tap's pad sensing swapped) each fail their row, and the core's shifter drain via fails LVS. The
crossings of the ranges that no corner reaches, and the other end of VDDL at every corner, are in
`doc/crossings.rst` (`make crossings` on a clean clone of commit 184a893, before the tap). Every row held there but
the own skew row, 30.36 ps against 30 ps at sf, VDDL 1.32 V, VDDH 3.6 V, 85 C with one seed of 40. With the output
stage's Xn1_n at 2.2 um that point reads 14.08 ps (`signoff sim` of the dcd bench with that seed on the tree of commit
ea4d5fc); the other crossings were not run again after that change. The Verilog-A model's PRBS15 eye (`make
eye-prbs15`) was run at every corner on commit 39c83aa, before the blocks were drawn, and at tt alone on commit
184a893, where it gave 0.982 UI and 99.3 %.

On the schematic, ss_hot, 85 C, 3.0 V takes 1164 ps (`signoff sim` of the edges bench with `--schematic`, commit
184a893), so the old target of 1100 ps on the schematic, which was to leave 100 ps for extraction, is still missed and
listed in `signoff/pending`.

![pad eye at tt](doc/eye_tt.png)

## 5 Use

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim, OpenVAF, Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3 with numpy, scipy, pytest, matplotlib and the klayout module (`python3 -m pip install numpy scipy pytest
matplotlib klayout`). `signoff` is the project's sign-off tool and is needed for `make check`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

The whole circuit at the typical corner, every bench of the driver, printing its figures:

    make tt

The tests, which build everything from source (device tables, controller, every layout, model), run the pytest
suite, the project's own rule script on every drawn cell and then `signoff run` on both configurations, the
controller's logic bench and OpenROAD flow included:

    make check

The other targets are listed below.

| Target        | Does                                                                                       |
|---------------|--------------------------------------------------------------------------------------------|
| sizing        | rebuilds the device tables and prints the loop's widths of the output stage                |
| rtl           | builds the controller for co-simulation in ngspice                                         |
| logic         | runs the controller's logic bench and reset test in Icarus                                 |
| flow          | runs the controller through the OpenROAD flow and prints its timing figures                |
| layout        | draws every block and the top cell into `build/layout/`                                    |
| rules         | runs `layout/rules.py` (LU.b against 20 um, spacing beside wide metal), fails on a violation |
| model         | compiles the Verilog-A model into `build/model/leeward_drive.osdi`                         |
| eye-prbs15    | fits the model at each corner and prints its PRBS15 eye at 1 Gb/s (about an hour)          |
| crossings     | runs the benches at the crossings of the operating ranges and the other end of VDDL        |
| datasheet     | after `make check`, writes the datasheet's tables and plots, `RUN="..."` names the run     |

## 6 Documents

The datasheet of the IP is `doc/datasheet.rst`. The design review's findings and what covers them are in
`doc/design_review.rst`. Design failures met on the way,
with their causes and fixes, are in `doc/failures.rst`. The crossings are in `doc/crossings.rst`. Open items are
listed in `signoff/pending`.
