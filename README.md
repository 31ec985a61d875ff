# leeward-drive

Leeward-drive is a 1.2 V to 3.3 V level-shifting output driver on IHP SG13G2. It takes core-domain NRZ data at
1 Gb/s and drives a capacitive modulator electrode of 1 pF rail to rail. A return buffer brings the pad back to the
core domain, and in test mode the driver and return buffer close an inverting ring that a SystemVerilog controller
counts. Every block is drawn, and the top cell `leeward_drive` (53.44 x 272.43 um, 14,559 um2) carries its own supply
decoupling.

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
VDDH and, where the row has mismatch, 10 fixed seeds, with every block extracted from its layout ({{RUN}}).

{{SUMMARY}}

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
wires between them point to point and labels the seven ports at the cell's edge. The shifter is mirror-symmetric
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
supply and temperature ends, run by hand with the source changed, commit 83ba3d6, before the keepers). A weaker driver is not covered.

VDDL should come up with or before VDDH. Without VDDL the keepers hold the shifter in one of its two full-rail states,
so exactly one final device is on, no current flows from VDDH to ground and the pad rests at 0 V or at VDDH. The
`sequence` bench holds this to the 2 uA static limit at every corner with mismatch (section 4).

The supplies reach the chip through a package of 1 nH and 0.1 ohm in series with each of VDDH, VDDL and ground, and
the supply bench holds droop, bounce, delay and duty-cycle distortion to their limits through it (section 4).

The SG13G2 Process Specification (sections 2.4 and 2.5) rates sg13_hv devices for 3.3 V of VGS at gate lengths of at
least 0.6 um (NMOS) and 0.5 um (pMOS). The level shifter and the output stage use 0.45 um NMOS and 0.40 um pMOS with
VDDH across them, because the final devices at the rated lengths took the delay at ss, 1.08 V, 3.0 V, 85 C with the
package model from 1177 to 1219 ps on the schematic (Design failures, section 23). The VDDH range itself reaches
3.6 V, above that rating at any length, and this stays listed as unmet. The coupling on top of VDDH is bounded: no
sg13_hv node leaves the rails by more than {{EXC}} V, and no two terminals of one device are more than VDDH + {{PEAK}} V
apart (own rows node_excursion and device_peak, at most 0.25 V, section 4).

## 4 Results

The figures below come from `signoff run signoff/leeward.toml` in the run of `.ci/run` on a clean clone of commit
59aaeae on 2026-12-25 (SIGNOFF PASS; the whole of CI took 18 min 44 s on 8 cores), with the level shifter and the output stage extracted from their layout and the predriver
and return buffer as schematics with estimated wire loads. Every edge, delay and duty-cycle figure is the worst of both
ends of temperature and VDDH at each of the five corners, and the duty-cycle, skew and dead-time figures are the worst
of 10 fixed-seed mismatch samples at each of those 20 points. The datasheet, `doc/datasheet.rst`, gives every row at
every corner.

| Row                                  | Limit            | tt    | Worst  | Worst point                 |
|--------------------------------------|------------------|-------|--------|-----------------------------|
| pad 20-80% rise into 1 pF            | at most 300 ps   | 175   | 214    | ss_hot, 85 C, 3.0 V         |
| pad 80-20% fall into 1 pF            | at most 300 ps   | 160   | 182    | ss_hot, 85 C, 3.0 V         |
| propagation delay                    | at most 1200 ps  | 853   | 1101   | ss_hot, 85 C, 3.0 V         |
| duty-cycle distortion, 1010          | at most 60 ps    | 14.2  | 29.4   | sf_cold, 85 C, 3.6 V        |
| PRBS7 eye width at 1 Gb/s            | at least 0.85 UI | 0.995 | 0.982  | sf_cold                     |
| PRBS7 eye height at 1 Gb/s           | at least 85%     | 99.95 | 99.38  | ss_hot                      |
| static current, din low or high      | at most 2 uA     |       | 0.264  | ff_hot                      |
| power, PRBS7 at 1 Gb/s               | at most 14 mW    | 5.07  |        | tt                          |
| ring cycles in 40 ns                 | at least 8       | 18    | 12     | ss_hot, 85 C                |
| ring period against loop delays      | at most 10%      | 0.83  | 1.04   | sf_cold, -20 C              |
| model delay against the transistors  | at most 15%      | 0.34  | 0.36   | sf_cold                     |
| VDDH current with VDDL off (own)     | at most 2 uA     | 0.0001| 0.0042 | ff_hot                      |

The tt column is the worst at tt over the points that the row runs there. The controller's logic bench and reset test
gave 0 failures and 0 unknown outputs, and its routed layout met setup, hold, pulse width and recovery at the slow and
fast standard-cell corners with a 0.8 ns ring clock and a 5 % derate (worst slack 0.110 ns, hold at the fast corner),
with 0 routing violations. The core alone is checked by `signoff run signoff/core.toml` (SIGNOFF PASS in the same
run): DRC and LVS of both cells, the shifter's tpLH into the
extracted stage (at most 420 ps, 393 ps worst) and the stage's rise into 1 pF (at most 300 ps, 210 ps worst), and the
planted layout fault caught by LVS. The driver's three planted faults (final pMOS width, predriver pMOS width, early
window in the controller) each fail their row. The crossings of the ranges that no corner reaches are in
`doc/crossings.rst`. The Verilog-A model, fitted at each corner, gave a PRBS15 eye at 1 Gb/s of at least 0.959 UI
and 96.6 % (ss_hot, `make eye-prbs15` on commit 39c83aa), given for every corner in the datasheet.

On the schematic with estimated wire loads the delay at ss_hot, 85 C, 3.0 V is 1167.5 ps (`signoff sim` of the edges
bench with `--schematic`, commit 8d54cd4), so the target of 1100 ps there, which was to leave 100 ps for extraction,
is missed and listed. The extracted core gives 1101 ps at the same point. Its segments, predriver 244 ps, shifter
400 ps and output stage 480 ps, each exceed their share of the delay budget (200, 350 and 450 ps), and at tt the
same segments take 158, 251 and 346 ps against 120, 200 and 250 ps (edges bench, run above). Only the total is a limit
of the specification, and it is met. Both misses are listed in `signoff/pending`.

![pad eye at tt](doc/eye_tt.png)

## 5 Use

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim, OpenVAF, Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3 with numpy, scipy, pytest and the klayout module (matplotlib for the datasheet's plots). The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

The whole circuit at the typical corner, every bench of the driver, printing its figures:

    make tt

The tests, which build everything from source (device tables, controller, core layout, model), run the pytest
suite, the project's own rule script on the drawn core and then `signoff run` on both configurations, the controller's
logic bench and OpenROAD flow included:

    make check

The other targets are listed below.

| Target        | Does                                                                                       |
|---------------|--------------------------------------------------------------------------------------------|
| sizing        | rebuilds the device tables and prints the loop's widths of the output stage                |
| rtl           | builds the controller for co-simulation in ngspice                                         |
| logic         | runs the controller's logic bench and reset test in Icarus                                 |
| flow          | runs the controller through the OpenROAD flow and prints its timing figures                |
| layout        | draws the core into `build/layout/`                                                        |
| rules         | runs `layout/rules.py` (LU.b against 20 um, spacing beside wide metal), fails on a violation |
| model         | compiles the Verilog-A model into `build/model/leeward_drive.osdi`                         |
| eye-prbs15    | fits the model at each corner and prints its PRBS15 eye at 1 Gb/s (about an hour)          |
| crossings     | runs the benches at the crossings of the operating ranges                                  |
| datasheet     | writes the datasheet's tables and plots from the last `signoff run`, `RUN="..."` names it  |

## 6 Documents

The datasheet of the IP is `doc/datasheet.rst`. The design review's findings and what covers them are in
`doc/design_review.rst`. Design failures met on the way,
with their causes and fixes, are in `doc/failures.rst`. The crossings are in `doc/crossings.rst`. Open items are
listed in `signoff/pending`.
