# Output chain sizing

## 1 Design

The pad is driven by a tapered chain of sg13_hv inverters between the level shifter and the 1 pF load. Every stage is
sized on its own targets from device tables before the chain is simulated, following "Efficient circuit dimensioning"
(per-transistor optimisation). The stage widths are found by the self-loading iteration of the gm/ID design notes,
Example 3.7, "Iterative sizing to account for self-loading". The chain is sized from the pad backwards, and the input
capacitance of each stage is the load of the stage before it.

## 2 Device tables

`tables.py` sweeps sg13_hv and sg13_lv nMOS and pMOS in ngspice, one single-threaded process per sweep. VGS runs from
0 to VDD in 10 mV steps at VDS = VDD/2 (3.3 V hv and 1.2 V lv by default). The hv devices use L = 0.45 um and the lv
devices L = 0.13 um. The corner, temperature and supplies are options. Each table holds the following columns.

| Column         | Quantity                                      |
|----------------|-----------------------------------------------|
| `vgs_V`        | gate-source voltage, magnitude for pMOS       |
| `id_A_per_um`  | drain current per micron                      |
| `gm_S_per_um`  | transconductance per micron                   |
| `gm_id_per_V`  | gm/ID                                         |
| `gds_S_per_um` | output conductance per micron                 |
| `cgg_F_per_um` | total gate capacitance per micron             |
| `cdd_F_per_um` | total drain capacitance per micron            |
| `ft_Hz`        | gm / (2 pi Cgg)                               |
| `cgg_fixed_F`  | per-instance part of the gate capacitance     |
| `cdd_fixed_F`  | per-instance part of the drain capacitance    |

The PSP operating-point outputs `cgg` and `cdd` hold only the intrinsic charge terms, so the overlap and junction
terms are added (Cgg = cgg + cgsol + cgdol, Cdd = cdd + cgdol + cjd). Every sweep point above 0.1 % of the on-current
must match the model's own `fug` within 1e-4.

The kit's capacitances carry a part that does not scale with width (about 1.2 fF of gate and 0.6 fF of drain for the
hv nMOS). Per-micron values are therefore the slope between a 40 um and an 80 um sweep, both with 5 um fingers, and
the fixed part is written alongside. The fit must predict a 10 um, two-finger device within 2 %, and the result is
written to `scaling_<corner>.txt`.

## 3 Chain sizing

`chain.py` reads the hv tables and applies the rules below to every stage.

| Quantity        | Rule                                                                                 |
|-----------------|--------------------------------------------------------------------------------------|
| Bandwidth       | f = ln 4 / (2 pi t), with t = 200 ps as the 20-80 % design target                    |
| Stage gm        | 2 pi f (C_load + Cdd), iterated from Cdd = 0 until abs(gm_new - gm) / gm < 1e-6      |
| nMOS width      | gm over gm per micron at VGS = VDD, VDS = VDD/2                                      |
| pMOS width      | nMOS width times the ratio of on-currents at abs(VGS) = VDD, abs(VDS) = VDD/2        |
| Drive           | the weaker of the nMOS gm and the matched pMOS gm                                    |
| Cdd             | on device at VGS = VDD plus off device at VGS = 0, heavier of the two edges          |
| Input           | Cgg of both devices averaged over the 0 to VDD swing                                 |
| Stage count     | stages are added until the input falls to 100 fF or below                            |
| Fingers         | even count, at most 5 um each, finger width rounded up to 0.05 um                    |

The loop must stop on the fixed-point residual. Stopping at the first change under 0.1 % ends about 0.1 % short of
the fixed point (12.558 mS instead of 12.570 mS with Cdd/gm = 79.6 fF/mS, 1 pF and 1 GHz). A loop gain
2 pi f Cdd/gm of 1 or more has no fixed point and is rejected.

## 4 Result

`make sizing` with the typical tables (tt, 25 C, 3.3 V) gives a wp/wn ratio of 2.868 and the stages below, numbered
from the level shifter. The same lines are written to `build/sizing/chain.txt`.

| Stage | wn (um) | ng_n | wp (um) | ng_p | Load (fF) | Cdd (fF) | gm (mS) | Input (fF) |
|-------|---------|------|---------|------|-----------|----------|---------|------------|
| 1     | 8.70    | 2    | 24.90   | 6    | 238.1     | 16.66    | 1.766   | 57.7       |
| 2     | 36.40   | 8    | 104.50  | 22   | 1000.0    | 67.89    | 7.402   | 238.1      |

## 5 Running

The target `sizing` in `sizing.mk` rebuilds the tables and the chain into `build/sizing/` in a few seconds. The
variables `SIZING_CORNER`, `SIZING_TEMP`, `SIZING_VDDH`, `SIZING_VDDL`, `SIZING_EDGE` and `SIZING_BUILD` select the
corner, temperature, supplies, edge target and output folder. The tests run with
`python3 -m pytest tests/test_sizing.py tests/test_sizing_tables.py`, and the second file runs ngspice on the kit.
