* ------------------------------------------------------------------------------
* level_shifter.spice   contention-reduced 1.2 V to 3.3 V level shifter
* ------------------------------------------------------------------------------
* out follows inp and out_n follows inn. Each cross-coupled pMOS pulls up through
* a limiter pMOS gated by the same side's input, so the pull-up that a turning-on
* NMOS fights sees VSG = VDDH - VDDL instead of VDDH. Each output falls on its own
* NMOS and rises only after the other side has fallen, and the output stage uses
* the rising edges alone.
*
* The predriver's weak NMOS drivers make each pull-down let go slowly, so its
* channel charge leaves through its source and not into the low output. A rising
* input kicks the high output up through its pull-down and limiter. Each output
* therefore has a small MIM capacitor to the complement of its input (inp_b,
* inn_b, from the predriver), which falls as the input rises and cancels that kick.

.subckt level_shifter inp inn inp_b inn_b out out_n vddh vss

* pull-downs, gate drive from VDDL
Xn_outn out_n inp vss vss sg13_hv_nmos w=40u l=0.45u ng=10 $ short fight with the 6 um stack at sf, 1.08 V gate drive, 3.6 V; 48 um loaded inp for no gain
Xn_out  out   inn vss vss sg13_hv_nmos w=40u l=0.45u ng=10 $ mirror of Xn_outn

* cross-coupled pull-ups
Xp_outn mid_n out   vddh vddh sg13_hv_pmos w=6u l=0.40u ng=2 $ with the limiter, a rising output lags its input by 250 ps at tt
Xp_out  mid   out_n vddh vddh sg13_hv_pmos w=6u l=0.40u ng=2 $ mirror of Xp_outn

* limiters
Xl_outn out_n inp mid_n vddh sg13_hv_pmos w=6u l=0.40u ng=2 $ equal to the pull-up, VSG only VDDH - VDDL while its input is high
Xl_out  out   inn mid   vddh sg13_hv_pmos w=6u l=0.40u ng=2 $ mirror of Xl_outn

* neutralizing capacitors, top plate on the output
Xc_outn out_n inp_b cap_cmim w=1.7u l=1.7u $ 4.6 fF, out_n carries the lighter chain input and kicks higher
Xc_out  out   inn_b cap_cmim w=1.4u l=1.4u $ 3.2 fF, keeps the shifter's tpLH at ss_hot within 420 ps (413 ps); device peak 0.21 V with seeds

* keepers, a weak NMOS latch for a full-rail state without VDDL
Xk_out  out   out_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum width, it only outweighs leakage without VDDL; 22.4 ps worst skew with the pair
Xk_outn out_n out   vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ mirror of Xk_out

.ends level_shifter
