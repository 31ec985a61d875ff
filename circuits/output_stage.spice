* ------------------------------------------------------------------------------
* output_stage.spice   split-gate sg13_hv pad driver with tapered gate chains
* ------------------------------------------------------------------------------
* The final pMOS and NMOS gates have chains of their own. The pMOS chain is driven
* by the level shifter's out and the NMOS chain by out_n, so each pad edge is
* started by a rising shifter output and both edges carry the same shifter delay.
* While both shifter outputs are low both final devices are off and the pad
* capacitance holds the level for that short time. Turn-off edges start early,
* from the falling shifter output.
*
* Widths are those printed by the self-loading loop (make sizing). Timed devices
* make the turn-on edge of the final device and get their full gm; untimed
* devices get half. The pMOS chain has one stage more, so its stages are sized
* for 60 ps edges against 120 ps in the NMOS chain.

.subckt output_stage in_p in_n pad vddh vss

* pMOS gate chain, three stages
Xp1_n p1 in_p vss  vss  sg13_hv_nmos w=3.1u  l=0.45u ng=1  $ timed, shared first stage for equal shifter loads
Xp1_p p1 in_p vddh vddh sg13_hv_pmos w=6u    l=0.40u ng=2  $ untimed, half share
Xp2_n p2 p1   vss  vss  sg13_hv_nmos w=7.7u  l=0.45u ng=2  $ untimed, half share
Xp2_p p2 p1   vddh vddh sg13_hv_pmos w=13.4u l=0.40u ng=4  $ timed, 60 ps edge into Xp3
Xp3_n gp p2   vss  vss  sg13_hv_nmos w=21.2u l=0.45u ng=4  $ timed, pulls the final pMOS gate down in 60 ps
Xp3_p gp p2   vddh vddh sg13_hv_pmos w=27.6u l=0.40u ng=8  $ untimed, half share

* NMOS gate chain, two stages
Xn1_n n1 in_n vss  vss  sg13_hv_nmos w=1.7u  l=0.45u ng=1  $ timed, shared first stage for equal shifter loads
Xn1_p n1 in_n vddh vddh sg13_hv_pmos w=6u    l=0.40u ng=2  $ untimed, half share
Xn2_n gn n1   vss  vss  sg13_hv_nmos w=8u    l=0.45u ng=2  $ untimed, half share
Xn2_p gn n1   vddh vddh sg13_hv_pmos w=13.2u l=0.40u ng=4  $ timed, pulls the final NMOS gate up in 120 ps

* final stage
Xf_p pad gp vddh vddh sg13_hv_pmos w=80u   l=0.40u ng=16 $ loop target 200 ps 20-80% rise into 1 pF
Xf_n pad gn vss  vss  sg13_hv_nmos w=36.4u l=0.45u ng=8  $ loop target 200 ps 80-20% fall into 1 pF

.ends output_stage
