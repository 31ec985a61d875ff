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

| Quantity       | Rule                                                                                        |
|----------------|---------------------------------------------------------------------------------------------|
| Bandwidth      | f = ln 4 / (2 pi t), with t = 200 ps as the 20-80 % design target                           |
| Edge gm        | 2 pi f (C_load + Cdd) for each device's own edge, from Cdd = 0 until the residual < 1e-6    |
| Cdd of an edge | the driving device on (VGS = VDD) plus the other device off (VGS = 0)                       |
| Timed width    | edge gm over gm per micron at VGS = VDD, VDS = VDD/2                                        |
| Untimed width  | the share (1.0) times its own edge gm over its gm per micron                                |
| Final stage    | both devices timed, each from the 1 pF load and its own edge, no forced ratio               |
| Chain stages   | timed device alternates backwards from the final gate, nMOS pulls gp down, pMOS pulls gn up |
| Stage input    | Cgg of both devices averaged over the 0 to VDD swing                                        |
| Chain end      | the first stage with an input of 15 fF or below whose timed device is its nMOS              |
| First stage    | one size for both chains, sized for the heavier of the two first-stage loads                |
| Fingers        | one finger up to 5 um, else an even count of at most 5 um each                              |
| Finger grid    | finger width rounded up to 0.05 um, total width at least 0.30 um                            |

The two devices of a stage share their output node, and each loads the other's edge with its off-state drain. Both
edge gm values are therefore iterated together, and the loop is rejected when the largest eigenvalue of its gain
matrix (2 pi f Cdd/gm per device) reaches 1. The loop stops on the fixed-point residual. Stopping at the first change
under 0.1 % ends about 0.1 % short of the fixed point (12.558 mS instead of 12.570 mS with Cdd/gm = 79.6 fF/mS, 1 pF
and 1 GHz).

The first stage sees a rising shifter output, so its nMOS must be the timed device. This makes the pMOS chain count
odd and the nMOS chain count even. A chain whose input is already below 15 fF at a pMOS-timed stage gets one more
stage. The device names in the output follow the netlist, and a chain length that does not fit the netlist's three
and two stages is an error.

The untimed share is 1.0 because the final pMOS turns off through three stages while the final nMOS turns on through
two, and the 200 ps skew covers only about one stage delay. The table below gives the simulated charge that passed
through the final device which should have been off, for three shares at tt and ss (section 4 gives the bench).

| Share | Rise, tt (fC) | Fall, tt (fC) | Rise, ss (fC) | Fall, ss (fC) | Fall edge, ss (ps) |
|-------|---------------|---------------|---------------|---------------|--------------------|
| 0.5   | 737           | 3066          | 816           | 3230          | 409                |
| 0.75  | 76            | 548           | 60            | 741           | 240                |
| 1.0   | 65            | 110           | 51            | 145           | 216                |

The load charge is about 3.4 pC at tt. With a share of 0.5 both final devices conduct for about 0.7 ns at every
falling edge at tt, and the crowbar current then slows the fall itself.

## 4 Result

`make -f sizing/sizing.mk sizing` with the typical tables (tt, 25 C, 3.3 V) gives the devices below. The same lines
are written to `build/sizing/chain.txt` with the loop figures of each device.

| Device | Chain | Role    | Width (um) | Fingers | L (um) | Load (fF) | Edge gm (mS) |
|--------|-------|---------|------------|---------|--------|-----------|--------------|
| Xp1_n  | pMOS  | timed   | 0.50       | 1       | 0.45   | 12.6      | 0.096        |
| Xp1_p  | pMOS  | untimed | 1.05       | 1       | 0.40   | 12.6      | 0.097        |
| Xp2_n  | pMOS  | untimed | 0.85       | 1       | 0.45   | 22.7      | 0.169        |
| Xp2_p  | pMOS  | timed   | 1.85       | 1       | 0.40   | 22.7      | 0.170        |
| Xp3_n  | pMOS  | timed   | 4.25       | 1       | 0.45   | 119.1     | 0.864        |
| Xp3_p  | pMOS  | untimed | 9.40       | 2       | 0.40   | 119.1     | 0.872        |
| Xn1_n  | nMOS  | timed   | 0.50       | 1       | 0.45   | 12.6      | 0.096        |
| Xn1_p  | nMOS  | untimed | 1.05       | 1       | 0.40   | 12.6      | 0.097        |
| Xn2_n  | nMOS  | untimed | 2.25       | 1       | 0.45   | 63.1      | 0.460        |
| Xn2_p  | nMOS  | timed   | 5.00       | 1       | 0.40   | 63.1      | 0.464        |
| Xf_p   | final | timed   | 79.20      | 16      | 0.40   | 1000.0    | 7.294        |
| Xf_n   | final | timed   | 35.60      | 8       | 0.45   | 1000.0    | 7.225        |

The shared first stage presents 3.7 fF to each shifter output. The gates gp and gn carry 119.1 fF and 63.1 fF.

These widths were simulated in the output stage netlist, with its wire capacitances, and 1 pF on the pad. The inputs
in_p and in_n were complementary 3.3 V ramps of 150 ps, every rising ramp starting 200 ps after the falling ramp of
the other input. Delays are taken from the 50 % point of the rising input to the 50 % point of the pad. The table
below gives the isolated edges, and the edges of 1 Gb/s data were within 6 ps of them.

| Corner          | Rise 20-80 % (ps) | Fall 80-20 % (ps) | in_p to pad rise (ps) | in_n to pad fall (ps) |
|-----------------|-------------------|-------------------|-----------------------|-----------------------|
| tt, 3.3 V, 25 C | 171               | 160               | 574                   | 462                   |
| ss, 3.0 V, 85 C | 243               | 216               | 790                   | 632                   |

Both edges stay under 300 ps at ss, and the 200 ps design target is kept. The pad rise comes 112 ps (tt) to 158 ps
(ss) later than the fall because the pMOS chain has one stage more.

## 5 Running

The target `sizing` in `sizing.mk` rebuilds the tables and the stage into `build/sizing/` in about 3 s. The variables
`SIZING_CORNER`, `SIZING_TEMP`, `SIZING_VDDH`, `SIZING_VDDL`, `SIZING_LENGTHS`, `SIZING_EDGE`, `SIZING_FIRST`,
`SIZING_SHARE` and `SIZING_BUILD` select the corner, temperature, supplies, drawn lengths, edge target, first-stage
load, untimed share and output folder.

The tests run with `python3 -m pytest tests/test_sizing.py tests/test_sizing_tables.py tests/test_output_widths.py`.
The last two files run ngspice on the kit, and `test_output_widths.py` compares every device of the output stage
netlist with the widths, finger counts and lengths printed by the loop.
