* ------------------------------------------------------------------------------
* return_buffer.spice   pad replica down-shifted to VDDL
* ------------------------------------------------------------------------------
* The first inverter is thick-gate on VDDL, so its gate takes the 3.3 V pad. At
* 1.08 V and cold its two thresholds add up to about VDDL, so it trips late on a
* falling pad. ret is measured at VDDL/2.

.subckt return_buffer pad ret vddl vss

* thick-gate input inverter on VDDL
Xh_n rb pad vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 $ strong at any pad high, kept small on the pad
Xh_p rb pad vddl vddl sg13_hv_pmos w=6u l=0.40u ng=2 $ under 0.4 V of overdrive at ss_cold

* restoring inverter
Xl_n ret rb vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the loopback gate and the controller
Xl_p ret rb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 $ ratio 2 for equal edges

* estimated wire load
Cw_rb  rb  vss 2f
Cw_ret ret vss 6f

.ends return_buffer
