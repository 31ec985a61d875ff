* ------------------------------------------------------------------------------
* emphasis.spice   pre-emphasis tap, a one-shot pair of final devices at the pad
* ------------------------------------------------------------------------------
* With emph_en high, each pad edge gets a second, fast start. The output stage
* starts an edge from the rising shifter output, which lags the falling one by
* about 300 ps at the slow corners. The tap starts it from the falling output's
* side instead: once the chain has turned the other final device off (gp high,
* or n1 high one stage before gn falls), a small final device of the tap drives
* the pad towards the bit that the VDDL data (inp, inn) says, and lets go when
* the pad has crossed (pad_h, pad_p) or when the main chain has caught up (p1,
* n1). Each side is a domino node: a three-device stack pulls it low, pMOS
* devices gated by the same signals precharge it, so no static current flows.
* The enable is a static VDDH copy of emph_en from a keeper-held shifter; it
* gates the pad sensing, so with emph_en low both one-shots stay precharged and
* both tap devices stay off.
*
* The tap is a schematic in this issue. Wire loads are estimated beside the
* devices that carry them (Metal1 and Metal2, 0.2 fF/um).

.subckt emphasis inp inn p1 n1 gp pad emph_en vddh vddl vss

* VDDL complement of emph_en
Xe_n enl_b emph_en vss  vss  sg13_lv_nmos w=0.5u l=0.13u $ static, not timed
Xe_p enl_b emph_en vddl vddl sg13_lv_pmos w=1u   l=0.13u $ static, not timed

* keeper-held enable shifter: enh follows emph_en and holds without VDDL
Xs_n1 enh_b emph_en vss  vss  sg13_hv_nmos w=4u   l=0.45u $ 1.08 V of drive at sf_cold against the fast 3.6 V pull-up; 1 um never flipped there
Xs_n2 enh   enl_b   vss  vss  sg13_hv_nmos w=4u   l=0.45u $ mirror of Xs_n1
Xs_p1 enh_b enh     vddh vddh sg13_hv_pmos w=0.3u l=2u    $ weak, static, the pull-down wins
Xs_p2 enh   enh_b   vddh vddh sg13_hv_pmos w=0.3u l=2u    $ mirror of Xs_p1
Xs_k1 enh_b enh     vss  vss  sg13_hv_nmos w=0.3u l=1u    $ keeper, a full-rail state with VDDL at 0 V
Xs_k2 enh   enh_b   vss  vss  sg13_hv_nmos w=0.3u l=1u    $ mirror of Xs_k1

* pad_p = NOR(pad, enh_b): high while the pad is low and the tap is enabled
Xpp_p1 ppq   pad   vddh vddh sg13_hv_pmos w=2u   l=0.4u  $ trip near mid-rail with Xpp_n1, the release carries on for two stages
Xpp_p2 pad_p enh_b ppq  vddh sg13_hv_pmos w=2u   l=0.4u  $ static enable in series
Xpp_n1 pad_p pad   vss  vss  sg13_hv_nmos w=2u   l=0.45u $ pad_p falls as the pad rises, the P release
Xpp_n2 pad_p enh_b vss  vss  sg13_hv_nmos w=0.5u l=0.45u $ static, holds pad_p low while disabled

* pad_n = NAND(pad, enh), pad_h = not pad_n: high while the pad is high and enabled
Xpn_p1 pad_n pad   vddh vddh sg13_hv_pmos w=2u   l=0.4u  $ pad_n rises as the pad falls, the N release
Xpn_p2 pad_n enh   vddh vddh sg13_hv_pmos w=0.5u l=0.4u  $ static, holds pad_n high while disabled
Xpn_n1 pad_n pad   pnq  vss  sg13_hv_nmos w=2u   l=0.45u $ trip near mid-rail with Xpn_p1
Xpn_n2 pnq   enh   vss  vss  sg13_hv_nmos w=2u   l=0.45u $ static enable in series
Xph_p  pad_h pad_n vddh vddh sg13_hv_pmos w=2u   l=0.4u  $ drives the N stack and precharge, 10 fF
Xph_n  pad_h pad_n vss  vss  sg13_hv_nmos w=2u   l=0.45u $ pad_h low fast, the N release

* N one-shot: fn low once gp is high (main pMOS off), inn high (bit 0), pad high
Xfn_1  fn  gp    fn1  vss  sg13_hv_nmos w=4u   l=0.45u $ latest input nearest the node; 9 fF on gp (about 150 fF) with 4 um of wire
Xfn_2  fn1 inn   fn2  vss  sg13_hv_nmos w=5u   l=0.45u $ VDDL gate, 1.08 V at ss_hot: wider than the others
Xfn_3  fn2 pad_h vss  vss  sg13_hv_nmos w=4u   l=0.45u $ arms the stack while the pad is high
Xfn_r1 fn  pad_h vddh vddh sg13_hv_pmos w=3u   l=0.4u  $ release once the pad has fallen
Xfn_r2 fn  p1    vddh vddh sg13_hv_pmos w=1u   l=0.4u  $ release once the main chain turns the pMOS on (p1 low), two stages before gp
Xfn_k  fn  gtn   vddh vddh sg13_hv_pmos w=0.5u l=1u    $ keeper of the precharged level, weaker than the stack
Xgn_p  gtn fn    vddh vddh sg13_hv_pmos w=6u   l=0.4u  $ tap NMOS gate, about 60 fF with Miller, up in some 60 ps at tt
Xgn_n  gtn fn    vss  vss  sg13_hv_nmos w=3u   l=0.45u $ turn-off, half of Xgn_p

* P one-shot: fp low once n1 is high (main NMOS turning off), inp high (bit 1), pad low
Xfp_1  fp  n1    fp1  vss  sg13_hv_nmos w=3u   l=0.45u $ latest input nearest the node; 9 fF on n1 with 4 um of wire
Xfp_2  fp1 inp   fp2  vss  sg13_hv_nmos w=5u   l=0.45u $ VDDL gate, 1.08 V at ss_hot: wider than the others
Xfp_3  fp2 pad_p vss  vss  sg13_hv_nmos w=4u   l=0.45u $ arms the stack while the pad is low
Xfp_r1 fp  pad_p vddh vddh sg13_hv_pmos w=3u   l=0.4u  $ release once the pad has risen
Xfp_r2 fp  n1    vddh vddh sg13_hv_pmos w=1u   l=0.4u  $ release once the main chain turns the NMOS on (n1 low)
Xfp_k  fp  fpb   vddh vddh sg13_hv_pmos w=0.5u l=1u    $ keeper of the precharged level
Xb1_p  fpb fp    vddh vddh sg13_hv_pmos w=4u   l=0.4u  $ fanout 3 into the 28 fF of Xb2
Xb1_n  fpb fp    vss  vss  sg13_hv_nmos w=2u   l=0.45u $ half of Xb1_p
Xb2_p  gtp fpb   vddh vddh sg13_hv_pmos w=10u  l=0.4u  $ turn-off of the tap pMOS, strong
Xb2_n  gtp fpb   vss  vss  sg13_hv_nmos w=5u   l=0.45u $ tap pMOS gate, about 60 fF with Miller

* tap final devices, about 30 % of the main pair
Xf_p pad gtp vddh vddh sg13_hv_pmos w=24u l=0.4u  ng=4 $ 24 fF of drain on the pad (1 pF); a lone 1 at fs_hot reaches the rail
Xf_n pad gtn vss  vss  sg13_hv_nmos w=24u l=0.45u ng=2 $ equal width: the NMOS tap starts later, from gp, and must catch up

.ends emphasis
