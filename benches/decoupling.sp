* ------------------------------------------------------------------------------
* decoupling.sp   decoupling capacitance, series loss and leakage
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3
.include ../circuits/decoupling.spice

* one copy driven on VDDH, one on VDDL, each at its supply's DC level
Vh  vddh  0 DC {vddh} AC 1
Vl  vddl  0 DC {vdd}
Xdut vddh vddl 0 decoupling

Vh2 vddh2 0 DC {vddh}
Vl2 vddl2 0 DC {vdd} AC 1
Xdut2 vddh2 vddl2 0 decoupling

* 100 MHz, well under the package resonance, so the array reads as C in
* series with its damping resistance
.control
set num_threads=1
op
let leak = (-i(vh) - i(vl)) * 1e6
echo "leakage_ua = $&leak"
ac lin 1 100e6 100e6
let zh = -1 / i(vh)
let zl = -1 / i(vl2)
let ch = -1e12 / (2 * 3.14159265 * 1e8 * imag(zh))
let cl = -1e12 / (2 * 3.14159265 * 1e8 * imag(zl))
let rh = real(zh)
let rl = real(zl)
echo "vddh_pf = $&ch"
echo "vddh_esr_ohm = $&rh"
echo "vddl_pf = $&cl"
echo "vddl_esr_ohm = $&rl"
.endc

.end
