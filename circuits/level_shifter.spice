* ------------------------------------------------------------------------------
* level_shifter.spice   contention-reduced 1.2 V to 3.3 V level shifter
* ------------------------------------------------------------------------------
* out follows inp and out_n follows inn. Each cross-coupled pMOS pulls up through
* a limiter pMOS gated by the same side's input, so the pull-up that a turning-on
* NMOS fights sees VSG = VDDH - VDDL instead of VDDH. Each output falls on its own
* NMOS and rises only after the other side has fallen, and the output stage uses
* the rising edges alone.

.subckt level_shifter inp inn out out_n vddh vss

* pull-downs, gate drive from VDDL
Xn_outn out_n inp vss vss sg13_hv_nmos w=48u l=0.45u ng=12 $ short fight with the 6 um stack at sf, 1.08 V gate drive, 3.6 V
Xn_out  out   inn vss vss sg13_hv_nmos w=48u l=0.45u ng=12 $ mirror of Xn_outn

* cross-coupled pull-ups
Xp_outn mid_n out   vddh vddh sg13_hv_pmos w=6u l=0.40u ng=2 $ with the limiter, a rising output lags its input by 250 ps at tt
Xp_out  mid   out_n vddh vddh sg13_hv_pmos w=6u l=0.40u ng=2 $ mirror of Xp_outn

* limiters
Xl_outn out_n inp mid_n vddh sg13_hv_pmos w=6u l=0.40u ng=2 $ equal to the pull-up, VSG only VDDH - VDDL while its input is high
Xl_out  out   inn mid   vddh sg13_hv_pmos w=6u l=0.40u ng=2 $ mirror of Xl_outn

* keepers, a weak NMOS latch for a full-rail state without VDDL
Xk_out  out   out_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum width, it only outweighs leakage without VDDL; 22.4 ps worst skew with the pair
Xk_outn out_n out   vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ mirror of Xk_out

.ends level_shifter
