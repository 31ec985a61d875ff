* ------------------------------------------------------------------------------
* supply.sp   1010 at 1 Gb/s through the package model
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3 emph=0
.include ../circuits/leeward_drive.spice
.include source.inc
.include package.inc

* board supplies, ramped from 0 V because the bond wires and the decoupling
* stop the first time steps of a step start
Vbh vddh_b 0 PWL(0 0 3n {vddh})
Vbl vddl_b 0 PWL(0 0 3n {vdd})

* package
Xpkg vddh_b vddl_b 0 pad_b vddh vddl vssc pad package

* stimulus 0101 from 7 ns, inverted to 1010 by the source inverter, din high
* until then
Vstim stim vssc PWL(0 0 0.48n 0 0.52n {vdd} 1.48n {vdd} 1.52n 0 2n 0) r=0 td=7n
Vten  test_en vssc 0
Bemph emph_en vssc V='emph*v(vddl,vssc)'

* The source inverter and the ring load stand for core logic on the same die,
* so they sit on chip VDDL and chip ground. The modulator is on another die,
* so the 1 pF is on the board side of the pad wire and returns to board ground,
* and each falling edge draws its charge back through the ground wires.
Xsrc stim din vddl vssc data_source
Xdut din test_en emph_en pad ret vddl vddh vssc leeward_drive
Xret ret vddl vssc ring_load
Cload pad_b 0 1p

.save v(din_chip) v(pad_b) v(pad_chip) v(vddh_chip) v(vssc)
.tran 2p 18n 0 5p

* ------------------------------------------------------------------------------
* Supply figures
* ------------------------------------------------------------------------------
* The ramp's ringing is down to a few millivolts at 7 ns, where the window
* opens. The window holds ten pad edges. Droop is the fall of chip VDDH less
* chip ground below the nominal VDDH, which is what the devices see, and bounce
* is chip ground against board ground.

Bvddh_chip vddh_chip 0 V='v(vddh)-v(vssc)'

.meas tran vddh_min min v(vddh_chip) from=7n to=18n
.meas tran vssc_max max v(vssc)      from=7n to=18n
.meas tran vssc_min min v(vssc)      from=7n to=18n

.meas tran droop_mv  param='(vddh-vddh_min)*1e3'
.meas tran bounce_mv param='max(vssc_max,-vssc_min)*1e3'

* ------------------------------------------------------------------------------
* Delay and duty cycle
* ------------------------------------------------------------------------------
* Third pad cycle, pad falls first. din falls at 11.5 ns and rises at 12.5 ns.
* din is taken against chip ground, where its source sits. The pad is taken at
* the board against board ground, because that is the edge the modulator sees,
* with the pad wire's delay in it. The chip-side pad rings near half VDDH on
* each rise, so its crossing would move with that ringing.

Bdin_chip din_chip 0 V='v(din)-v(vssc)'

* chip-side pad, saved for the waveforms only
Bpad_chip pad_chip 0 V='v(pad)-v(vssc)'

.meas tran tf3 when v(pad_b)={vddh/2}    fall=3 td=7n
.meas tran tr3 when v(pad_b)={vddh/2}    rise=3 td=7n
.meas tran tf4 when v(pad_b)={vddh/2}    fall=4 td=7n
.meas tran df3 when v(din_chip)={vdd/2}  fall=3 td=7n
.meas tran dr3 when v(din_chip)={vdd/2}  rise=3 td=7n

.meas tran tplh_ps param='(tr3-dr3)*1e12'
.meas tran tphl_ps param='(tf3-df3)*1e12'
.meas tran tpd_ps  param='max(tr3-dr3,tf3-df3)*1e12'
.meas tran dcd_ps  param='abs((tf4-tr3)-(tr3-tf3))/2*1e12'

.end
