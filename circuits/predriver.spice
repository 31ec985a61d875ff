* ------------------------------------------------------------------------------
* predriver.spice   data or loopback select and complementary drive
* ------------------------------------------------------------------------------
* sel = din while test_en is low and sel = not ret while it is high. A phase
* splitter, an inverter beside an always-on transmission gate, feeds two equal
* drivers, so inp and inn have equally sharp edges. A transmission gate
* straight into the shifter gates left inp with a slow top and made the
* shifter's two sides unequal. The splitter outputs, inp_b and inn_b, also
* leave the block for the level shifter's neutralizing capacitors.

.subckt predriver din test_en ret inp inn inp_b inn_b vddl vss

* loopback inverter
Xlb_n lb_n ret vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on ret
Xlb_p lb_n ret vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 $ ratio 2 for a centred trip point

* test_en complement
Xte_n ten_n test_en vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, not timed
Xte_p ten_n test_en vddl vddl sg13_lv_pmos w=1u   l=0.13u ng=1 $ static, not timed

* data NAND, n1 = !(din & ten_n)
Xa_n1 n1 din   xa   vss  sg13_lv_nmos w=7.2u l=0.13u ng=2 $ fanout 2 into the output NAND
Xa_n2 xa ten_n vss  vss  sg13_lv_nmos w=7.2u l=0.13u ng=2 $ stack at twice the inverter width
Xa_p1 n1 din   vddl vddl sg13_lv_pmos w=7.2u l=0.13u ng=2 $ equal rise and fall with the stack
Xa_p2 n1 ten_n vddl vddl sg13_lv_pmos w=7.2u l=0.13u ng=2 $ static input

* loopback NAND, n2 = !(lb_n & test_en)
Xb_n1 n2 lb_n    xb   vss  sg13_lv_nmos w=3u l=0.13u ng=1 $ ring only, lighter on the loopback inverter
Xb_n2 xb test_en vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 $ ring only
Xb_p1 n2 lb_n    vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 $ ring only
Xb_p2 n2 test_en vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 $ static input

* output NAND, sel = !(n1 & n2)
* Four fingers each, so that the NAND is no taller than the drivers' 5 um fingers.
Xc_n1 sel n1 xc   vss  sg13_lv_nmos w=14.6u l=0.13u ng=4 $ fanout 2 into the splitter
Xc_n2 xc  n2 vss  vss  sg13_lv_nmos w=14.6u l=0.13u ng=4 $ stack at twice the inverter width
Xc_p1 sel n1 vddl vddl sg13_lv_pmos w=14.6u l=0.13u ng=4 $ equal rise and fall with the stack
Xc_p2 sel n2 vddl vddl sg13_lv_pmos w=14.6u l=0.13u ng=4 $ equal rise and fall with the stack

* phase splitter
Xs_n inp_b sel  vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 $ fanout 2 into a driver
Xs_p inp_b sel  vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2 $ ratio 2 for equal edges
Xt_n inn_b vddl sel  vss  sg13_lv_nmos w=4u l=0.13u ng=1 $ always on, delay equal to Xs
Xt_p inn_b vss  sel  vddl sg13_lv_pmos w=8u l=0.13u ng=2 $ always on, passes the high level

* drivers into the shifter gates
Xp_n inp inp_b vss  vss  sg13_lv_nmos w=2.4u l=0.3u ng=1 $ slow fall, the shifter pull-down lets go gently; long for mismatch
Xp_p inp inp_b vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4 $ inp at tt: 40 um pull-down 38-72 fF over the swing, 6 um limiter 12 fF, tap 6-11 fF, drains and wire; fanout 3 from its 27-33 fF on inp_b, where the 4.6 fF MIM from out_n also sits
Xi_n inn inn_b vss  vss  sg13_lv_nmos w=2.4u l=0.3u ng=1 $ equal to the inp driver
Xi_p inn inn_b vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4 $ equal to the inp driver

.ends predriver
