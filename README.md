# leeward-drive

Leeward-drive is a 1.2 V to 3.3 V level-shifting output driver on IHP SG13G2. It takes core-domain NRZ data at
1 Gb/s and drives a capacitive modulator electrode of 1 pF rail to rail. A return buffer brings the pad back to the
core domain, and in test mode the driver and return buffer close an inverting ring that a SystemVerilog controller
counts.

## 1 Design

Four transistor blocks form the data path. The predriver (sg13_lv, VDDL) selects din or the loopback through NAND
gates and gives a complementary pair through a phase splitter. The level shifter (sg13_hv, VDDH) is cross-coupled,
with a current-limiting pMOS in series with each cross-coupled pMOS. The output stage is a split-gate sg13_hv driver:
the final pMOS and NMOS have gate chains of their own, fed from the two shifter outputs, so that each pad edge is
started by a rising shifter output and both edges carry the same shifter delay. The return buffer is a thick-gate
inverter on VDDL followed by a core inverter.

```
 din ──────> [predriver] ──inp/inn──> [level_shifter] ──out──> [output_stage] ──┬──> pad (1 pF)
 test_en ──┬─> sg13_lv, VDDL          sg13_hv, VDDH   ──out_n─> split-gate      │
           │        ^                                           sg13_hv taper    v
           │        └───────────────── ret <──── [return_buffer] <──────────────┘
           │                            │         hv inverter on VDDL, lv inverter
           v                            v
        [leeward_test]  ring/8 Gray counter, tester window, count, pass, done
```

The gate chains are sized by the self-loading loop in `sizing/` from gm/ID and fT tables swept from the kit. Each
block is one hand-written subcircuit in `circuits/`, and `circuits/leeward_drive.spice` is the top that the benches
include. The controller RTL is in `rtl/` and runs inside ngspice through d_cosim with Icarus.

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

## 3 Results

The figures below come from `signoff run signoff/leeward.toml` on the schematic, with estimated wire loads, in the
run of `.ci/run` on a clean clone of commit ab5ca9d on 2026-12-25 (SIGNOFF OPEN, 5 min 18 s on 8 cores). No block is
drawn yet, so no figure is from an extracted layout. Duty-cycle distortion is the worst of 10 fixed-seed mismatch
samples at each corner. The dcd and ring benches were corrected after that run (commit e637a44), so their rows come
from `signoff sim` of each bench at all five corners on that commit.

| Row                              | Limit          | tt     | Worst  | Worst corner     |
|----------------------------------|----------------|--------|--------|------------------|
| pad 20-80% rise into 1 pF        | at most 300 ps | 148    | 217    | ss_hot           |
| pad 80-20% fall into 1 pF        | at most 300 ps | 165    | 229    | ss_hot           |
| propagation delay                | at most 1200 ps| 762    | 1169   | ss_hot           |
| duty-cycle distortion, 1010      | at most 60 ps  | 19.1   | 42.2   | ss_hot sample 6  |
| PRBS7 eye width at 1 Gb/s        | at least 0.85 UI | 0.992 | 0.970 | fs_hot          |
| PRBS7 eye height at 1 Gb/s       | at least 85%   | 99.9   | 99.3   | ss_hot           |
| static current, din low          | at most 2 uA   |        | 0.213  | ff_hot           |
| static current, din high         | at most 2 uA   |        | 0.202  | ff_hot           |
| power, PRBS7 at 1 Gb/s           | at most 14 mW  | 6.10   |        | tt               |
| whole-circuit errors             | 0              | 0      | 0      | every corner     |
| ring cycles in 40 ns             | at least 8     | 18     | 12     | ss_hot           |
| ring period against loop delays  | at most 10%    | 0.46   | 0.62   | ss_cold          |
| eye width at 1.5 Gb/s (stretch)  | at least 0.8 UI | 0.988 | 0.941  | ss_hot           |
| rise at tt (stretch)             | at most 200 ps | 148    |        | tt               |

The level shifter alone has a tpLH of 393 ps and a tpHL of 156 ps at ss_hot (edges bench, `signoff sim` of the same
tree). Because both pad edges start from a rising shifter output, the pad's |tpLH - tpHL| was 18.6 ps there. The
project's own row pad_edge_skew holds it to 30 ps at every corner, and the run above gave 7.3 ps at tt and 27.1 ps at
fs_hot. The propagation delay leaves 31 ps at ss_hot, which is thin for the extracted core. The ring period was 2105 ps at tt,
with ret high for 1170 ps, 1742 ps at ff_hot and 3248 ps at ss_hot.

The eye below is the tt run's pad waveform, plotted by `doc/plot_eye.py`. The falling edge shows a shoulder near
2.6 V, where the final pMOS is still turning off as the NMOS turns on. It costs fall time (165 ps against a 148 ps
rise at tt) and some crowbar power, both inside their limits.

![pad eye at tt](doc/eye_tt.png)

The rows of the Verilog-A model, the controller's bench and reset test and its OpenROAD flow have no bench yet. They
stand in `signoff/pending` with every other open item, and `signoff run` prints them as open.

## 4 Use

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim, Icarus Verilog, Yosys, the IHP SG13G2 kit
under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The whole circuit at the typical corner, every bench, printing its figures:

    make tt

The tests, which build everything from source, run the pytest suite and then `signoff run` on the configuration:

    make check

`make sizing` rebuilds the device tables and prints the widths of the output stage, which `circuits/output_stage.spice`
carries. `make rtl` builds the controller for co-simulation.

## 5 Documents

The design review's findings and what covers them are in `doc/design_review.rst`. Design failures met on the way,
with their causes and fixes, are in `doc/failures.rst`. Open items are listed in `signoff/pending`.
