* ------------------------------------------------------------------------------
* return_buffer.spice   pad replica down-shifted to VDDL
* ------------------------------------------------------------------------------
* The first inverter is thick-gate on VDDL, so its gate takes the 3.3 V pad. At
* 1.08 V and cold its two thresholds add up to about VDDL, so it trips late on a
* falling pad. ret is measured at VDDL/2.

.subckt return_buffer pad ret vddl vss

* thick-gate input inverter on VDDL
Xh_n rb pad vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 $ strong at any pad high, kept small on the pad
Xh_p rb pad vddl vddl sg13_hv_pmos w=12u l=0.40u ng=2 $ about 0.3 V of overdrive at ss, 1.08 V, -20 C

* restoring inverter
Xl_n ret rb vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 $ low trip point, so ret falls as soon as rb lifts
Xl_p ret rb vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 $ rb falls hard on a rising pad, so this side can be weak

* keeper, holds rb low while Xh_p's channel forms on a falling pad
Xk_rb rb ret vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 $ dip under 0.2 V at the cold corners, 25 ps on ret at ss, -20 C, schematic

.ends return_buffer
