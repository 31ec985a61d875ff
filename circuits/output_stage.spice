* ------------------------------------------------------------------------------
* output_stage.spice   split-gate sg13_hv pad driver with tapered gate chains
* ------------------------------------------------------------------------------
* The final pMOS and NMOS gates have chains of their own. The pMOS chain is driven
* by the level shifter's out and the NMOS chain by out_n, so each pad edge is
* started by a rising shifter output and both edges carry the same shifter delay.
* While both shifter outputs are low both final devices are off and the pad
* capacitance holds the level for that short time. Turn-off edges run ahead of
* turn-on edges by the shifter's own skew, so the final stage has no crowbar.
* Widths come from the self-loading loop (sizing/chain.py).

.subckt output_stage in_p in_n pad vddh vss

* pMOS gate chain, three stages
Xp1_n p1 in_p vss  vss  sg13_hv_nmos w=2u  l=0.45u ng=1 $ same load on both shifter outputs
Xp1_p p1 in_p vddh vddh sg13_hv_pmos w=5u  l=0.40u ng=2 $ rising p1 is not timed, ratio 2.5 as a plain gate
Xp2_n p2 p1   vss  vss  sg13_hv_nmos w=5u  l=0.45u ng=2 $ turn-off path, sized to the taper only
Xp2_p p2 p1   vddh vddh sg13_hv_pmos w=14u l=0.40u ng=4 $ turn-on path, rising p2 sets pad rise delay
Xp3_n gp p2   vss  vss  sg13_hv_nmos w=24u l=0.45u ng=8 $ pulls the final pMOS gate down, turn-on edge
Xp3_p gp p2   vddh vddh sg13_hv_pmos w=12u l=0.40u ng=4 $ turn-off edge, ahead by the shifter skew

* NMOS gate chain, two stages
Xn1_n n1 in_n vss  vss  sg13_hv_nmos w=2u  l=0.45u ng=1 $ mirror of Xp1_n, equal shifter loads
Xn1_p n1 in_n vddh vddh sg13_hv_pmos w=5u  l=0.40u ng=2 $ mirror of Xp1_p
Xn2_n gn n1   vss  vss  sg13_hv_nmos w=6u  l=0.45u ng=2 $ turn-off edge, ahead by the shifter skew
Xn2_p gn n1   vddh vddh sg13_hv_pmos w=24u l=0.40u ng=8 $ pulls the final NMOS gate up, turn-on edge

* final stage
Xf_p pad gp vddh vddh sg13_hv_pmos w=90u l=0.40u ng=30 $ 1 pF 20-80% rise within 300 ps at ss_hot
Xf_n pad gn vss  vss  sg13_hv_nmos w=36u l=0.45u ng=12 $ 1 pF 80-20% fall within 300 ps at ss_hot

* estimated wire load
Cw_p1 p1  vss 2f
Cw_p2 p2  vss 4f
Cw_gp gp  vss 12f
Cw_n1 n1  vss 2f
Cw_gn gn  vss 8f
Cw_pad pad vss 20f

.ends output_stage
