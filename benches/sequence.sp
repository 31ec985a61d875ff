* ------------------------------------------------------------------------------
* sequence.sp   supply sequencing, VDDH up before VDDL
* ------------------------------------------------------------------------------
* VDDH ramps up in 10 us while VDDL, the data source and the ring load stay at
* 0 V. VDDL then comes up, and later goes down again with VDDH still on. The
* bench starts from every node at 0 V, as at power-up, so it has no nodesets.
* The ramp is slow because leakage, not the keepers, sets the shifter's state
* while VDDH is under the thresholds, and a 10 ns ramp hides that.

.param vdd=1.2 vddh=3.3 emph=0
.include ../circuits/leeward_drive.spice
.include source.inc

* supplies: VDDH first, VDDL from 20 us to 21 us
Vddh vddh 0 PWL(0 0 10u {vddh})
Vddl vddl 0 PWL(0 0 20u 0 20.01u {vdd} 21u {vdd} 21.01u 0)

* din held low by a source on VDDL, test mode off
Vstim stim 0 PWL(0 0 20u 0 20.01u {vdd})
Xsrc stim din vddl 0 data_source
Vten test_en 0 0

* emph_en from a core of its own, which may hold it high while VDDL is off
Vemph emph_en 0 {emph*1.2}

* device under test
Xdut din test_en emph_en pad ret vddl vddh 0 leeward_drive
Cload pad 0 1p
Xret ret vddl 0 ring_load

.tran 5n 22u uic

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Each current is averaged over the last 100 ns of its state.

.meas tran ih_off  avg i(vddh) from=19.9u to=20u
.meas tran il_off  avg i(vddl) from=19.9u to=20u
.meas tran ih_on   avg i(vddh) from=20.9u to=21u
.meas tran il_on   avg i(vddl) from=20.9u to=21u
.meas tran ih_down avg i(vddh) from=21.9u to=22u
.meas tran pad_off  find v(pad) at=20u
.meas tran pad_on   find v(pad) at=21u
.meas tran pad_down find v(pad) at=22u

.meas tran vddh_off_ua  param='abs(ih_off)*1e6'
.meas tran supply_on_ua param='(abs(ih_on)+abs(il_on))*1e6'
.meas tran vddh_down_ua param='abs(ih_down)*1e6'
.meas tran pad_off_v    param='pad_off'
.meas tran pad_on_v     param='pad_on'
.meas tran pad_down_v   param='pad_down'

.end
