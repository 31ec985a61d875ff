# Output stage sizing

## 1 Design

The pad is driven by a split-gate stage of sg13_hv devices into the 1 pF modulator load. The final pMOS and the final
nMOS have gate chains of their own. The pMOS chain (in_p, p1, p2, gp) holds three inverters and the nMOS chain (in_n,
n1, gn) holds two, and every pad edge is started by a rising level shifter output. Only the edge that turns a final
device on is timed. In every chain stage that edge is driven by one device (the timed device), and the other device
(the untimed device) only turns the final device off, ahead of the turn-on by the shifter's skew.

Every device is sized from device tables before the stage is simulated, following "Efficient circuit dimensioning"
(per-transistor optimisation). Widths come from the self-loading iteration of the gm/ID design notes, Example 3.7,
"Iterative sizing to account for self-loading". The stage is sized from the pad backwards, and the input capacitance
of each stage is the load of the stage before it.

## 2 Device tables

`tables.py` sweeps sg13_hv and sg13_lv nMOS and pMOS in ngspice, one single-threaded process per sweep. VGS runs from
0 to VDD in 10 mV steps at VDS = VDD/2 (3.3 V hv and 1.2 V lv by default). The drawn lengths are options and default
to the kit minimum, which is 0.45 um for the hv nMOS, 0.40 um for the hv pMOS (rule Gat.a4) and 0.13 um for both lv
devices. A shorter length is rejected. The corner, temperature and supplies are options as well, and every table
header records its length as `l_um`. Each table holds the following columns.

| Column         | Quantity                                   |
|----------------|--------------------------------------------|
| `vgs_V`        | gate-source voltage, magnitude for pMOS    |
| `id_A_per_um`  | drain current per micron                   |
| `gm_S_per_um`  | transconductance per micron                |
| `gm_id_per_V`  | gm/ID                                      |
| `gds_S_per_um` | output conductance per micron              |
| `cgg_F_per_um` | total gate capacitance per micron          |
| `cdd_F_per_um` | total drain capacitance per micron         |
| `ft_Hz`        | gm / (2 pi Cgg)                            |
| `cgg_fixed_F`  | per-instance part of the gate capacitance  |
| `cdd_fixed_F`  | per-instance part of the drain capacitance |

The PSP operating-point outputs `cgg` and `cdd` hold only the intrinsic charge terms, so the overlap and junction
terms are added (Cgg = cgg + cgsol + cgdol, Cdd = cdd + cgdol + cjd). Every sweep point above 0.1 % of the on-current
must match the model's own `fug` within 1e-4.

The kit's capacitances carry a part that does not scale with width (about 1.2 fF of gate and 0.6 fF of drain for the
hv nMOS). Per-micron values are therefore the slope between a 40 um and an 80 um sweep, both with 5 um fingers, and
the fixed part is written alongside. The fit must predict a 10 um, two-finger device within 2 %, and the result is
written to `scaling_<corner>.txt`.

## 3 Stage sizing

`chain.py` reads the hv tables and applies the rules below.

| Quantity       | Rule                                                                                            |
|----------------|-------------------------------------------------------------------------------------------------|
| Bandwidth      | f = ln 4 / (2 pi t) for a 20-80 % edge time t                                                   |
| Edge targets   | 200 ps at the pad, 120 ps in the nMOS chain and 60 ps in the pMOS chain                         |
| Edge gm        | 2 pi f (C_load + Cdd) for each device's own edge, from Cdd = 0 until the residual is below 1e-6 |
| Cdd of an edge | the driving device on (VGS = VDD) plus the other device off (VGS = 0)                           |
| Timed width    | edge gm over gm per micron at VGS = VDD, VDS = VDD/2                                            |
| Untimed width  | the share (0.5) times its own edge gm over its gm per micron                                    |
| Final stage    | both devices timed, each from the pad load and its own edge, no forced ratio                    |
| Chain stages   | timed device alternates backwards from the final gate, nMOS pulls gp down, pMOS pulls gn up     |
| Stage input    | Cgg of both devices averaged over the 0 to VDD swing                                            |
| Chain end      | the first stage with an input of 25 fF or below whose timed device is its nMOS                  |
| First stage    | one size for both chains, from the heavier load, the nMOS chain target and the larger share     |
| Wire load      | 20 fF on the pad, 10 fF on each final gate and 2 fF on every other chain node                   |
| Fingers        | one finger up to 5 um, else an even count of at most 5 um each                                  |
| Finger grid    | finger width rounded up to 0.05 um, total width at least 0.30 um                                |

The two devices of a stage share their output node, and each loads the other's edge with its off-state drain. Both
edge gm values are therefore iterated together, and the loop is rejected when the largest eigenvalue of its gain
matrix (2 pi f Cdd/gm per device) reaches 1. The loop stops on the fixed-point residual. Stopping at the first change
under 0.1 % ends about 0.1 % short of the fixed point (12.558 mS instead of 12.570 mS with Cdd/gm = 79.6 fF/mS, 1 pF
and 1 GHz).

The first stage sees a rising shifter output, and its nMOS must be the timed device. This makes the pMOS chain count
odd and the nMOS chain count even. A chain whose input is already below 25 fF at a pMOS-timed stage gets one more
stage. A chain that has not ended after six stages, or whose input above 25 fF does not fall below its load, is an
error. The device names in the output follow the netlist, and a chain length that does not fit the netlist's three and
two stages is an error as well.

The pMOS chain has one stage more than the nMOS chain and drives the slower final device. Its stages are therefore
sized for a faster edge, and the two targets were set until the edges bench showed equal pad delays at tt. An untimed
device only turns a final device off, and the shifter's skew starts it early, so it is sized for half its own edge gm.
With the faster pMOS chain this half share drew 12 % more VDDH current than full devices on a 0110 pattern at tt.

## 4 Result

`make sizing` with the typical tables (tt, 25 C, 3.3 V) gives the devices below. The same lines are written to
`build/sizing/chain.txt` with the loop figures of each device, and the load includes the wire estimate.

| Device | Chain | Role    | Width (um) | Fingers | L (um) | Load (fF) | Edge gm (mS) |
|--------|-------|---------|------------|---------|--------|-----------|--------------|
| Xp1_n  | pMOS  | timed   | 2.20       | 1       | 0.45   | 36.0      | 0.444        |
| Xp1_p  | pMOS  | untimed | 2.40       | 1       | 0.40   | 36.0      | 0.445        |
| Xp2_n  | pMOS  | untimed | 3.80       | 1       | 0.45   | 59.1      | 1.543        |
| Xp2_p  | pMOS  | timed   | 17.40      | 4       | 0.40   | 59.1      | 1.609        |
| Xp3_n  | pMOS  | timed   | 16.40      | 4       | 0.45   | 130.3     | 3.346        |
| Xp3_p  | pMOS  | untimed | 18.20      | 4       | 0.40   | 130.3     | 3.367        |
| Xn1_n  | nMOS  | timed   | 2.20       | 1       | 0.45   | 36.0      | 0.444        |
| Xn1_p  | nMOS  | untimed | 2.40       | 1       | 0.40   | 36.0      | 0.445        |
| Xn2_n  | nMOS  | untimed | 2.25       | 1       | 0.45   | 74.5      | 0.915        |
| Xn2_p  | nMOS  | timed   | 10.20      | 4       | 0.40   | 74.5      | 0.934        |
| Xf_p   | final | timed   | 80.00      | 16      | 0.40   | 1020.0    | 7.440        |
| Xf_n   | final | timed   | 36.40      | 8       | 0.45   | 1020.0    | 7.370        |

The shared first stage presents 8.6 fF to each shifter output. The final devices put 120.3 fF on gp and 64.5 fF on gn.

These widths are the first cut. With half-strength turn-off devices the stage was not break-before-make at the ends of
the supply and temperature ranges, so the widths drawn were set afterwards with the edges and dcd benches: full-strength
turn-off devices, a lighter Xp2_p, and a small Xn1_n that holds the final NMOS back on a falling pad. The final
devices keep the loop's widths. Each device line of the output stage netlist notes its loop width.

## 5 Running

The target `sizing` of `sizing.mk` rebuilds the tables and the stage into `build/sizing/` in about 3 s. The make
variables below select its options.

| Variable         | Default                             | Option                          |
|------------------|-------------------------------------|---------------------------------|
| `SIZING_CORNER`  | tt                                  | corner                          |
| `SIZING_TEMP`    | 25                                  | temperature in C                |
| `SIZING_VDDH`    | 3.3                                 | hv supply in V                  |
| `SIZING_VDDL`    | 1.2                                 | lv supply in V                  |
| `SIZING_LENGTHS` | sg13_hv_nmos=0.45 sg13_hv_pmos=0.40 | drawn lengths in um             |
| `SIZING_EDGE`    | 200e-12                             | pad edge target in s            |
| `SIZING_NEDGE`   | 120e-12                             | nMOS chain edge target in s     |
| `SIZING_PEDGE`   | 60e-12                              | pMOS chain edge target in s     |
| `SIZING_FIRST`   | 25e-15                              | largest first stage input in F  |
| `SIZING_SHARE`   | 0.5                                 | untimed share in the nMOS chain |
| `SIZING_PSHARE`  | 0.5                                 | untimed share in the pMOS chain |
| `SIZING_BUILD`   | build/sizing                        | output folder                   |

The tests run with `python3 -m pytest tests/test_sizing.py tests/test_sizing_tables.py tests/test_output_widths.py`.
The last two files run ngspice on the kit, and `test_output_widths.py` compares the loop width noted beside every
device of the output stage netlist, and its length, with the widths and lengths printed by the loop.
