* ------------------------------------------------------------------------------
* source.inc   data source inverter and controller input load
* ------------------------------------------------------------------------------
* din comes from a 1.2 V inverter, itself fed through 50 ohm by a source with
* 40 ps edges. ret is loaded by the controller's clock input where the
* controller itself is not in the bench, 8 fF in all as in controller.inc.

.subckt data_source in out vddl vss
Rsrc in in_r 50
Xs_n out in_r vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2 $ about a 4x core inverter
Xs_p out in_r vddl vddl sg13_lv_pmos w=8u l=0.13u ng=4 $ ratio 2 for equal edges
Cw_out out vss 10f
.ends data_source

.subckt ring_load in vddl vss
Xr_n nc in vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 $ with Xr_p 6.4 fF, three flip-flop clock pins
Xr_p nc in vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 $ with Xr_n 6.4 fF, three flip-flop clock pins
Cw_in in vss 2f
.ends ring_load
