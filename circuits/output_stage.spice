* ------------------------------------------------------------------------------
* output_stage.spice   split-gate sg13_hv pad driver with tapered gate chains
* ------------------------------------------------------------------------------
* The final pMOS and NMOS gates have chains of their own. The pMOS chain is driven
* by the level shifter's out and the NMOS chain by out_n, so each pad edge is
* started by a rising shifter output and both edges carry the same shifter delay.
* While both shifter outputs are low both final devices are off and the pad
* capacitance holds the level for that short time.
*
* The stage is break-before-make by timing alone. A turn-off edge starts from
* the falling shifter output, ahead of the rising output that starts the
* turn-on, and the devices that make it (turn-off in the notes) are full
* strength. On a falling pad the pMOS chain has three stages to the NMOS
* chain's two, so Xn1_n is kept small to hold the final NMOS back until gp is
* up. The loop width is the self-loading loop's first cut (make sizing). The
* widths drawn were then set with the edges and dcd benches over the corners,
* and Xn1_n last on the extracted core, for equal pad edges.

.subckt output_stage in_p in_n pad vddh vss p1 n1 gp

* pMOS gate chain, three stages
Xp1_n p1 in_p vss  vss  sg13_hv_nmos w=3.1u  l=0.45u ng=1  $ loop 2.2u, low trip, p1 falls early on a rising out
Xp1_p p1 in_p vddh vddh sg13_hv_pmos w=6u    l=0.40u ng=2  $ loop 2.4u, turn-off, p1 up as soon as out starts to fall
Xp2_n p2 p1   vss  vss  sg13_hv_nmos w=7.7u  l=0.45u ng=2  $ loop 3.8u, turn-off, twice the half share
Xp2_p p2 p1   vddh vddh sg13_hv_pmos w=13.4u l=0.40u ng=4  $ loop 17.4u, lighter than the loop to unload p1
Xp3_n gp p2   vss  vss  sg13_hv_nmos w=17u   l=0.45u ng=4  $ loop 16.4u, pulls the final pMOS gate down
Xp3_p gp p2   vddh vddh sg13_hv_pmos w=27.6u l=0.40u ng=8  $ loop 18.2u, turn-off, gp up before the NMOS turns on

* NMOS gate chain, two stages
Xn1_n n1 in_n vss  vss  sg13_hv_nmos w=2.2u  l=0.45u ng=1  $ loop 2.2u, small, holds the final NMOS back; 1.9u left tpHL 30 ps behind tpLH at sf, 1.32 V, 85 C
Xn1_p n1 in_n vddh vddh sg13_hv_pmos w=6u    l=0.40u ng=2  $ loop 2.4u, turn-off
Xn2_n gn n1   vss  vss  sg13_hv_nmos w=8u    l=0.45u ng=2  $ loop 2.25u, turn-off, gn down before gp falls
Xn2_p gn n1   vddh vddh sg13_hv_pmos w=10.6u l=0.40u ng=4  $ loop 10.2u, pulls the final NMOS gate up

* final stage
Xf_p pad gp vddh vddh sg13_hv_pmos w=80u   l=0.40u ng=16 $ loop 80u for a 200 ps rise into 1 pF, 145 ps at tt
Xf_n pad gn vss  vss  sg13_hv_nmos w=36.4u l=0.45u ng=8  $ loop 36.4u for a 200 ps fall into 1 pF, 134 ps at tt

.ends output_stage
