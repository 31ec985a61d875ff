* ------------------------------------------------------------------------------
* predriver.spice   data or loopback select and complementary drive
* ------------------------------------------------------------------------------
* inp = din and inn = not din while test_en is low, inp = not ret and inn = ret
* while it is high. din is split first, so each output has its own NAND select
* and its last NAND drives the shifter gate directly, three gates from din. The
* transmission gate beside the splitting inverter is smaller than it, because
* its path rises through a NAND pull-down stack that the inverter's path does
* not, and the two sizes set inp against inn over the corners.

.subckt predriver din test_en ret inp inn vddl vss

* loopback inverter
Xlb_n lb_n ret vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on ret
Xlb_p lb_n ret vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 $ ratio 2 for a centred trip point

* test_en complement
Xte_n ten_n test_en vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, not timed
Xte_p ten_n test_en vddl vddl sg13_lv_pmos w=1u   l=0.13u ng=1 $ static, not timed

* phase splitter on din
Xs_n din_b din  vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 $ fanout 3 into a data NAND
Xs_p din_b din  vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2 $ ratio 2 for equal edges
Xt_n din_d vddl din  vss  sg13_lv_nmos w=3u l=0.13u ng=1 $ always on, sized against Xs for inp and inn together
Xt_p din_d vss  din  vddl sg13_lv_pmos w=6u l=0.13u ng=2 $ always on, passes the high level

* data NANDs, ap = !(din & ten_n) and an = !(!din & ten_n)
Xap_n1 ap  din_d xap  vss  sg13_lv_nmos w=13u l=0.13u ng=2 $ fanout 2.5 into the output NAND
Xap_n2 xap ten_n vss  vss  sg13_lv_nmos w=13u l=0.13u ng=2 $ stack at twice the inverter width
Xap_p1 ap  din_d vddl vddl sg13_lv_pmos w=13u l=0.13u ng=2 $ equal rise and fall with the stack
Xap_p2 ap  ten_n vddl vddl sg13_lv_pmos w=13u l=0.13u ng=2 $ static input
Xan_n1 an  din_b xan  vss  sg13_lv_nmos w=13u l=0.13u ng=2 $ mirror of the ap NAND
Xan_n2 xan ten_n vss  vss  sg13_lv_nmos w=13u l=0.13u ng=2 $ mirror of the ap NAND
Xan_p1 an  din_b vddl vddl sg13_lv_pmos w=13u l=0.13u ng=2 $ mirror of the ap NAND
Xan_p2 an  ten_n vddl vddl sg13_lv_pmos w=13u l=0.13u ng=2 $ static input

* loopback NANDs, bp = !(lb_n & test_en) and bn = !(ret & test_en)
Xbp_n1 bp  lb_n    xbp  vss  sg13_lv_nmos w=6u l=0.13u ng=1 $ ring only, a third of the data NAND
Xbp_n2 xbp test_en vss  vss  sg13_lv_nmos w=6u l=0.13u ng=1 $ ring only
Xbp_p1 bp  lb_n    vddl vddl sg13_lv_pmos w=6u l=0.13u ng=1 $ ring only
Xbp_p2 bp  test_en vddl vddl sg13_lv_pmos w=6u l=0.13u ng=1 $ static input
Xbn_n1 bn  ret     xbn  vss  sg13_lv_nmos w=6u l=0.13u ng=1 $ mirror of the bp NAND
Xbn_n2 xbn test_en vss  vss  sg13_lv_nmos w=6u l=0.13u ng=1 $ mirror of the bp NAND
Xbn_p1 bn  ret     vddl vddl sg13_lv_pmos w=6u l=0.13u ng=1 $ mirror of the bp NAND
Xbn_p2 bn  test_en vddl vddl sg13_lv_pmos w=6u l=0.13u ng=1 $ static input

* output NANDs into the shifter gates
Xip_n1 inp ap xip vss  sg13_lv_nmos w=30u l=0.13u ng=4 $ 100 fF of shifter gate and wire
Xip_n2 xip bp vss vss  sg13_lv_nmos w=30u l=0.13u ng=4 $ stack at twice the inverter width
Xip_p1 inp ap vddl vddl sg13_lv_pmos w=30u l=0.13u ng=4 $ equal rise and fall with the stack
Xip_p2 inp bp vddl vddl sg13_lv_pmos w=30u l=0.13u ng=4 $ equal rise and fall with the stack
Xin_n1 inn an xin vss  sg13_lv_nmos w=30u l=0.13u ng=4 $ mirror of the inp NAND
Xin_n2 xin bn vss vss  sg13_lv_nmos w=30u l=0.13u ng=4 $ mirror of the inp NAND
Xin_p1 inn an vddl vddl sg13_lv_pmos w=30u l=0.13u ng=4 $ mirror of the inp NAND
Xin_p2 inn bn vddl vddl sg13_lv_pmos w=30u l=0.13u ng=4 $ mirror of the inp NAND

* estimated wire load
Cw_lbn  lb_n  vss 1f
Cw_dinb din_b vss 2f
Cw_dind din_d vss 2f
Cw_ap   ap    vss 2f
Cw_an   an    vss 2f
Cw_bp   bp    vss 2f
Cw_bn   bn    vss 2f
Cw_inp  inp   vss 8f
Cw_inn  inn   vss 8f

.ends predriver
