* ------------------------------------------------------------------------------
* supply.sp   1010 at 1 Gb/s through the package model
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3
.include ../circuits/leeward_drive.spice
.include source.inc

* board supplies, ramped from 0 V because the bond wires and the decoupling
* stop the first time steps of a step start
Vbh vddh_b 0 PWL(0 0 3n {vddh})
Vbl vddl_b 0 PWL(0 0 3n {vdd})

* package, each pin in series
Lpkg_h vddh_b pin_h 1n
Rpkg_h pin_h  vddh  0.1
Lpkg_l vddl_b pin_l 1n
Rpkg_l pin_l  vddl  0.1
Lpkg_g vssc   pin_g 1n
Rpkg_g pin_g  0     0.1

* stimulus 0101 from 7 ns, inverted to 1010 by the source inverter, din high
* until then. The source and the ring load sit on the chip's rails, as the
* core logic does. On the board's rails they would leave the chip's rails tied
* to the board only by their gates, and each din edge would ring them at
* about 20 GHz.
Vstim stim vssc PWL(0 0 0.48n 0 0.52n {vdd} 1.48n {vdd} 1.52n 0 2n 0) r=0 td=7n
Xsrc stim din vddl vssc data_source
Vten test_en vssc 0

* device under test, load on the chip ground
Xdut din test_en pad ret vddl vddh vssc leeward_drive
Cload pad vssc 1p
Xret ret vddl vssc ring_load

.save v(din) v(pad) v(din_chip) v(pad_chip) v(vddh) v(vddl) v(vssc) i(Lpkg_h) i(Lpkg_l) i(Lpkg_g)
.tran 2p 18n 0 5p

* ------------------------------------------------------------------------------
* Supply figures
* ------------------------------------------------------------------------------
* The ramp's ringing is down to a few millivolts at 7 ns, where the window
* opens. The window holds ten pad edges. Droop is taken from the board's VDDH,
* because the static current drops under a microvolt in the package, and
* bounce from board ground.

.meas tran vddh_min min v(vddh) from=7n to=18n
.meas tran vssc_max max v(vssc) from=7n to=18n
.meas tran vssc_min min v(vssc) from=7n to=18n

.meas tran droop_mv  param='(vddh-vddh_min)*1e3'
.meas tran bounce_mv param='max(vssc_max,-vssc_min)*1e3'

* ------------------------------------------------------------------------------
* Delay and duty cycle
* ------------------------------------------------------------------------------
* Third pad cycle, pad falls first. din falls at 11.5 ns and rises at 12.5 ns.
* din and pad are taken against vssc, where the source and the load sit.

Bdin_chip din_chip 0 V='v(din)-v(vssc)'
Bpad_chip pad_chip 0 V='v(pad)-v(vssc)'

.meas tran tf3 when v(pad_chip)={vddh/2} fall=3 td=7n
.meas tran tr3 when v(pad_chip)={vddh/2} rise=3 td=7n
.meas tran tf4 when v(pad_chip)={vddh/2} fall=4 td=7n
.meas tran df3 when v(din_chip)={vdd/2}  fall=3 td=7n
.meas tran dr3 when v(din_chip)={vdd/2}  rise=3 td=7n

.meas tran tplh_ps param='(tr3-dr3)*1e12'
.meas tran tphl_ps param='(tf3-df3)*1e12'
.meas tran tpd_ps  param='max(tr3-dr3,tf3-df3)*1e12'
.meas tran dcd_ps  param='abs((tf4-tr3)-(tr3-tf3))/2*1e12'

.end
